# crown-trim

crown-trim is a 0.8 V current-mode bandgap reference for a SKY130 microcontroller. It runs from the 1.8 V
rail that it shares with the CPU core and the flash charge pump, over 1.62 to 1.98 V and -40 to 85 C.
At every power-up the error amplifier is turned into a comparator with its inputs shorted at the core's
VBE, a 5-bit SAR sets a binary-weighted trim current in the amplifier's first-stage load, and the loop is
closed again before READY rises. The calibrated reference then holds 0.800 V on its pin.

```
                ct_startup                   ct_core                        ct_amp
 VDD ──┬── SUPPLY_OK, CORE_OK, kick ──► PGATE ◄── M1 M2 M3 ◄── loop switch ◄── OUT, gate floor
       │        PROTECT                  │   │   │                             │
       │          └──────────────────►  VA  VB  VOUT ──► ct_filter ──► VREF (2 pF pin)
       │                          Q1, R3a   R1, 8 x Q2, R3b   10 kohm, 10 pF, pin shunt
       │              correction: MQ, 2 x Q3, R4 held at VA, equal sinks from VA and VB
       │                                 │   │
       │                                 └───┴──► INM, INP (both on VA in calibration)
       │   ct_trim_dac: 15.5 fixed units on LOADP (16 during the search), units 1 2 4 8 16 on LOADM
       │   decision stage (OUT against the held PGATE) ──► CMP
 CLK ──┴──► ct_sar (SystemVerilog) ──► hold, cal, trim[4:0], READY
```

The core's first-order sum bows by about 2 mV over temperature, because Q1's VBE carries a T ln T term.
A second-order correction removes it. Q3 runs at a flat current from MQ, a copy of the mirrors, and a
forcing amplifier holds R4 between a copy of VA and Q3's emitter, so R4 carries (VBE1 - VBE3)/R4, which
grows as VT ln T. Matched nmos copies sink that current equally from VA and VB, so both nodes keep their
high impedance. A replica of the mirrors in the amplifier's output cell floors PGATE with a limited
current, so that a short supply dip cannot leave the mirrors fully on, and a shunt in the filter holds
VREF at VSS until about 9 us after the supply and core flags are good.

## Results

Every figure below comes from `make check`, as `.ci/run` runs it (the three `signoff run` calls).
Transistor figures are simulated in ngspice with `ct_core` and `ct_amp_input` extracted from their drawn
layouts (Magic, capacitance only) and the other cells as schematics. The rows of the `model` bench come
from the Python model, whose parameters the same bench takes from block simulations at each corner, and the
`sar` and `flow` rows from Icarus and OpenROAD. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and
capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors and capacitors). The mismatch run is 20 fixed seeds
at tt.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| Vref after calibration | 0.788 to 0.812 V at tt, 0.784 to 0.816 V elsewhere | 0.8003 V | 0.8012 V | 0.7998 V | powerup |
| Vref after calibration, 20 seeds | 0.788 to 0.812 V | 0.7949 to 0.8102 V | | | powerup |
| residual offset, 20 seeds | 1 mV at most | 0.006 to 0.436 mV | | | powerup |
| temperature coefficient (box, -40 to 85 C, 27 C code) | 50 ppm/C at most | 1.26 | 4.20 | 4.12 | powerup |
| temperature coefficient, 20 seeds | 50 ppm/C at most | 3.03 to 26.20 | | | powerup |
| temperature coefficient with the correction (tc_corrected) | 10 ppm/C at most | 1.26 | 4.20 | 4.12 | powerup |
| temperature coefficient, 20 seeds (tc_seeds_stretch, stretch, missed) | 25 ppm/C at most | 3.03 to 26.20 | | | powerup |
| time to READY and Vref within 0.5 percent | 100 us at most | 55.5 us | 56.5 us | 56.1 us | powerup |
| supply current after READY | 40 uA at most, at tt | 35.7 uA | 29.4 uA | 43.9 uA | powerup |
| DC PSRR | 45 dB at least | 60.9 dB | 61.7 dB | 59.9 dB | psrr |
| ripple, 50 mV 10 MHz square on the supply | 10 mV peak to peak at most | 0.37 mV | 0.36 mV | 0.39 mV | ripple |
| loop phase margin | 45 degrees at least | 71.1 | 77.3 | 65.4 | loop |
| loop DC gain at 1.62 and 1.98 V | 70 dB at least | 74.0 to 75.5 dB | 74.3 to 76.3 dB | 72.3 to 73.5 dB | loop |
| Vref after a 1 ms ramp, loop closed from the start | 0.784 to 0.816 V | 0.8003 V | 0.8012 V | 0.7998 V | startup |
| highest Vref over that ramp (vref_peak) | 0.84 V at most | 0.8005 V | 0.8014 V | 0.8000 V | startup |
| highest Vref over two dips to 1.2 V (dip_vref_peak) | 0.84 V at most | 0.8009 V | 0.8019 V | 0.8006 V | dip |
| READY high with Vref outside 0.5 percent in those dips (dip_ready_false) | 0.5 us at most | 0.134 us | 0 | 0.377 us | dip |
| supply at the release of RST_N, 1 ms ramp | 1.45 to 1.58 V | 1.515 V | 1.531 V | 1.496 V | reset |
| RST_N pulses below 1.5 V, 1 ms ramp | none | 0 | 0 | 0 | reset |
| lowest VA while RST_N is high, 1 us ramp | 50 percent of final at least | 99.3 | 99.9 | 94.8 | reset_fast |
| trim reach below and above zero offset | 15 LSB at least each | 15.71, 15.29 | 15.64, 15.36 | 15.82, 15.18 | dac_endpoints |
| offset that codes 0 and 31 reach (dac_low_reach, dac_high_reach) | 4.6 mV at least each | 6.68, 6.50 mV | 6.99, 6.87 mV | 6.59, 6.33 mV | dac_endpoints |
| trim codes 0, 15, 16, 31 out of order | none | 0 | 0 | 0 | dac_endpoints |
| output noise, 10 Hz to 100 kHz (stretch) | 100 uV at most | 197.1 uV | 186.2 uV | 203.8 uV | noise |
| VOUT of `ct_core` alone at its balancing PGATE | 0.784 to 0.816 V | 0.7994 V | 0.8000 V | 0.7993 V | balance (`signoff/ct_core.toml`) |
| offset of the input pair and load mirror alone, 20 seeds | 7 mV at most | 0.12 to 1.83 mV | | | pair (`signoff/ct_amp_input.toml`) |
| model against transistors, Vref over -40 to 85 C at the held code | 1.5 mV at most | 0.050 mV | 0.075 mV | 0.032 mV | model |
| calibration yield, 1000 model draws (stretch) | 99 percent at least | 99.7 percent | 99.6 percent | 99.8 percent | model |
| SAR testbench failures | none | 0 | | | sar |
| unknown SAR outputs in the reset test | none | 0 | | | sar |
| worst setup slack, slow and fast, 5 percent derate | 0 ns at least | 18.58 ns | | | flow |
| worst hold slack, slow and fast, 5 percent derate | 0 ns at least | 0.177 ns | | | flow |
| routing, antenna and electrical violations | none | 0 | | | flow |

The rows of the reset benches, the loop gain, the trim end points and reach, the pin's peaks, the honesty of
READY in a dip, the corrected temperature coefficient and the two drawn cells are the project's own. Both
drawn cells are clean in DRC (Magic's full rules and the kit's KLayout deck) and match their schematics in
LVS. `ct_core` is 195.5 by 161.9 um (31,647 um2, 24,932 um2 before the correction) and `ct_amp_input` 33.0
by 44.9 um (1,481 um2).

The calibration found code 16 at every corner and codes 7 to 24 over the seeds. The trim step is 0.425 mV
at tt. When the loop closes at the end of calibration, VOUT leaves its path to the new value by 2.9, 0.6
and 2.8 mV at the three corners (`hold_glitch_mv`, with no row). The glitch used to grow for codes below
mid-scale at ff_hot (24 to 36 mV for codes 13 to 15), because two pmos switch halves leaked into the
floating Miller capacitor and the held PGATE at 85 C. Those halves are now standard 0.5 um devices, and
codes 13 to 19 with an offset placed in the amplifier at ff_hot gave 0.5 to 4.8 mV (power-up runs on the
schematic with the core extracted, outside CI, made when that fix went in). The supply current at
ss_cold and ff_hot is given for reference, since the row applies at tt.

The stretch row on the seeds' temperature coefficient is missed by one seed. Seed 13 ends its search on
code 24 with 0.436 mV of residual offset, one step from the nearest code, and its coefficient at that code
is 26.2 ppm/C against 25. The next worst seed gives 21.0 ppm/C. The search does not always end on the
nearest code (`doc/failures.rst`), and that is not fixed.

The curvature correction brought the temperature coefficient from 20.6, 21.7 and 19.6 ppm/C to 1.3, 4.2
and 4.1 ppm/C at the three corners. It costs about 2 uA of supply current (the reference draws 35.7 uA at
tt, 32.8 uA before the correction, the pin's protection and the faster supply flag) and about a quarter of
the noise power. A `.noise` run of the noise bench's circuit at tt with its per-device summary (outside CI,
schematic with the core extracted) attributes 97 uV of the 197 uV to the correction (92
uV to its copies and forcing amplifier, 30 uV to Q3 and 10 uV to R4), 94 uV to Q1, 85 uV to the mirrors,
79 uV to the amplifier's input pair and load mirror and 51 uV to the core's resistors. The noise bench gave
150 uV before the correction.

The noise is an estimate from `.noise` of the reference with its calibration at rest, because ngspice has
no periodic noise analysis, and it misses the stretch row.

The pin is safe through supply events. While the supply is short the loop drives PGATE down, and the
mirrors would run fully on when it returns. A replica of the mirrors in the amplifier's output cell floors
PGATE with a limited current, so the circuit itself bounds the gate even in a dip too short for any flag.
A shunt in the filter holds VREF at VSS until about 9 us after both flags are good again. VREF then peaks
at 0.8019 V over two dips to 1.2 V and at 0.8014 V on a 1 ms ramp, against 1.691 and 1.305 V in the same
dip and in `make slow-ramp` before the change. The supply
comparator runs at 1 uA with a feed-forward capacitor to its divider node, and in the dips to 1.2 V READY
falls within 0.38 us of Vref leaving its band. A shallower brown-out, such as one to 1.4 V with 1 us edges
at ff_hot, trips the detector later and leaves READY high for longer with Vref out of its band. Supply
steps between 1.98 and 1.62 V with 1 us edges stay above the detector's threshold and move Vref by up
to 16.4 mV (`make line-step`, schematic with the core extracted), which is the reference's line-transient
response and no flag follows.

The model describes the reference by its own device equations: Vref is R2 times the mirror ratio times
the sum of dVBE over R1, VBE over R3 and the correction current (VBE1 - VBE3)/R4, solved with the
amplifier's input offset held between VA and VB and the forcing amplifier's offset between VA and VC, and
the trim is 15.5 fixed units against 31 binary ones. The `model` bench fits each part on a fixture of its
own: one pnp unit (the kit's saturation-current law with its temperature exponent and band gap), one
resistor unit with two temperature coefficients, the mirrors and the correction's copies at 27 C, the
forcing amplifier alone, and the amplifier, DAC and start-up at codes 15, 16 and 17. Nothing in its
Vref(T) comes from the whole core at another temperature. Every spread comes from seeded runs of the
device groups and of 30 amplifiers at six temperatures. The bench then compares its Vref with a DC sweep
of the whole circuit at the code that its own calibration finds (code 16 at every corner), and runs the
SAR's search on a thousand draws. The gain from amplifier offset to Vref is 6.85 to 7.18 mV per mV over
the corners (about 7.7 before the correction), and that from the forcing amplifier's offset 2.98 to 3.18
mV per mV. The untrimmed offset has a sigma of 1.04 to 1.19 mV, which the trim covers in every draw. The
model's temperature coefficient over the draws has a median of 11.0 to 11.7 ppm/C and a 95th percentile of
32.6 to 32.8 ppm/C, and its worst draw reaches 55.1 to 62.7 ppm/C, so a few parts in a thousand would miss
the specification's 50 ppm/C. The yield row counts them with the offset and Vref rows.

The SAR's testbench sweeps the offset in eighths of a step from 3 steps below code 0 to 3 above code 31,
checks every phase length and output against the phase table, and restarts the SAR from a reset in every
phase. Its reset test starts every register unknown. The flow takes `ct_sar` through OpenROAD-flow-scripts
on sky130_fd_sc_hd at 1 MHz, repaired at ss_n40C_1v60 and ff_n40C_1v95, to 115 cells in a routed die of
3,106 um2.

Five planted faults, each a patch in `tests/faults/` that sign-off applies to a copy, are caught in the
same runs: the core sense's inputs exchanged in `ct_startup` (row core_startup), one Q2 emitter tied to
ground in the drawn core (LVS of `ct_core`), one bit of the SAR decided on the wrong comparator polarity
(sar_bench), the 16-unit array of the trim's bit 4 drawn with 15 units, which moves the model away from
the transistors by 2.9 to 3.2 mV (model_agreement), and the gate of the pin shunt tied to VSS, which lets
VREF rise to about 1.29 V on the 1 ms ramp at ss_cold (vref_peak).

The datasheet is `doc/datasheet.rst`, and `make datasheet` makes its curves. The runs too long for CI
(seeds at ss_cold and ff_hot, slow supply ramps, supply dips, line steps, the detector over the seeds at
three corners, every block's shortest bench at the crossings of the ranges, and the model at the
crossings, over every trim code and over a wide noise band) are make targets, and their results stand in
`doc/recorded_runs.rst`.

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and `d_cosim`, xschem,
Magic, netgen, KLayout, Icarus Verilog 13, Yosys with its slang front end, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3.11 with numpy and pytest (and matplotlib for
`make datasheet`), and
`signoff`, the sign-off tool that judges every row of the specification. The last line of `signoff run` is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
in `signoff/pending`, which also holds the two missed stretch rows (noise and the seeds' temperature
coefficient) with their figures; `make check` prints it before the sign-off runs.

Two commands do all the set-up on a fresh machine:

```
make powerup    # netlists the schematics, draws the layouts, builds the SAR, and runs one power-up at tt
make check      # installs pytest and numpy, builds everything, runs the tests and signoff run on each configuration
```

The recorded runs are `make corner-seeds`, `make slow-ramp`, `make supply-dip`, `make line-step`,
`make reset-seeds`, `make crossings`, `make model-crossings`, `make trim-linearity` and `make noise-wide`. `make pictures` draws
the layout pictures in `doc/`, `make datasheet` draws the datasheet's curves, and `make flow` runs the SAR's
flow alone.

`.ci/run` calls `make check` and prints its own wall time.

## Contents

| path | contents |
|---|---|
| `design/xschem/` | leaf cells as xschem schematics, and the check of their netlists |
| `design/spice/` | `ct_amp` and `ct_analog`, hand-written SPICE above the leaf cells |
| `design/rtl/` | the calibration SAR in SystemVerilog, its co-simulation wrapper, its testbench and its reset test |
| `design/flow/` | the SAR's OpenROAD flow configuration, constraints and timing check |
| `model/` | the Python model of the reference |
| `layout/` | Magic Tcl scripts of the drawn cells `ct_core` and `ct_amp_input`, and the script that draws their pictures in `doc/` |
| `benches/` | ngspice decks, the power-up, model and flow command benches, the measurement code, the datasheet's plot script, and `records.toml`, the configuration of the recorded runs and crossing corners |
| `signoff/` | the sign-off configurations (`crown_trim` and the drawn cells), the locked limits and the pending list |
| `tests/` | tests of the measurement code, the model and the flow's report reading, their cases, and the planted faults |
| `doc/` | the datasheet and its curves, the plan review, the design failures met so far, the recorded runs and the pictures of the drawn cells |
