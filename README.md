# crown-trim

crown-trim is a 0.8 V current-mode bandgap reference for a SKY130 microcontroller. It runs from the 1.8 V
rail that it shares with the CPU core and the flash charge pump, over 1.62 to 1.98 V and -40 to 85 C.
At every power-up the error amplifier is turned into a comparator with its inputs shorted at the core's
VBE, a 5-bit SAR sets a binary-weighted trim current in the amplifier's first-stage load, and the loop is
closed again before READY rises. The calibrated reference then holds 0.800 V on its pin.

```
                ct_startup                   ct_core                        ct_amp
 VDD ──┬── SUPPLY_OK, CORE_OK, kick ──► PGATE ◄── M1 M2 M3 ◄── loop switch ◄── OUT
       │                                 │   │   │                             │
       │                                VA  VB  VOUT ──► ct_filter ──► VREF (2 pF pin)
       │                          Q1, R3a   R1, 8 x Q2, R3b   10 kohm, 10 pF
       │                                 │   │
       │                                 └───┴──► INM, INP (both on VA in calibration)
       │   ct_trim_dac: 15.5 fixed units on LOADP (16 during the search), units 1 2 4 8 16 on LOADM
       │   decision stage (OUT against the held PGATE) ──► CMP
 CLK ──┴──► ct_sar (SystemVerilog) ──► hold, cal, trim[4:0], READY
```

## Results

Every figure below comes from a schematic simulation in ngspice, run by `signoff run
signoff/crown_trim.toml` (the whole run that `make check` makes). No block is drawn yet, so no figure
comes from an extracted layout, and the Python model is not built yet. Corners are tt (1.8 V, 27 C),
ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low resistors
and capacitors). The mismatch run is 20 fixed seeds at tt.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| Vref after calibration | 0.788 to 0.812 V at tt, 0.784 to 0.816 V elsewhere | 0.8015 V | 0.8013 V | 0.7990 V | powerup |
| Vref after calibration, 20 seeds | 0.788 to 0.812 V | 0.7952 to 0.8061 V | | | powerup |
| residual offset, 20 seeds | 1 mV at most | 0.013 to 0.282 mV | | | powerup |
| temperature coefficient (box, -40 to 85 C, 27 C code) | 50 ppm/C at most | 19.7 | 20.5 | 18.8 | powerup |
| temperature coefficient, 20 seeds | 50 ppm/C at most | 10.0 to 29.5 | | | powerup |
| time to READY and Vref within 0.5 percent | 100 us at most | 55.5 us | 56.5 us | 55.1 us | powerup |
| supply current after READY | 40 uA at most, at tt | 31.2 uA | 25.9 uA | 38.2 uA | powerup |
| DC PSRR | 45 dB at least | 55.4 dB | 53.7 dB | 55.2 dB | psrr |
| ripple, 50 mV 10 MHz square on the supply | 10 mV peak to peak at most | 0.106 mV | 0.111 mV | 0.102 mV | ripple |
| loop phase margin | 45 degrees at least | 66.6 | 79.0 | 63.9 | loop |
| Vref after a 1 ms ramp, loop closed from the start | 0.784 to 0.816 V | 0.8014 V | 0.8013 V | 0.7990 V | startup |
| output noise, 10 Hz to 100 kHz (stretch) | 100 uV at most | 150.9 uV | 144.8 uV | 154.0 uV | noise |

The noise is an estimate from `.noise` of the reference with its calibration at rest, because ngspice has no
periodic noise analysis. It misses the stretch row, mostly through the input pair, the pnp Q1 and the
mirrors. The calibration found code 16 at every corner, and codes 10 to 21 over the 20 seeds, with 0.13 mV of
offset left at tt. The supply current at ss_cold and ff_hot is given for reference, since the row applies
at tt.

The rows of the model, the SAR testbench and its flow are not built yet. They stand in `signoff/pending`
with every other part that is not built, and `signoff run` ends in SIGNOFF OPEN until they are done.

## Set-up

The project needs the sky130A PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and `d_cosim`, xschem,
Icarus Verilog 13, Yosys, GNU make, Python 3.11 with numpy and pytest, and `signoff`, the sign-off tool
that judges every row of the specification. The last line of `signoff run` is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

```
make powerup    # netlists the schematics, builds the SAR, and runs one power-up at tt (READY time and Vref)
make check      # installs pytest and numpy, builds everything, runs the tests and signoff run whole
```

`.ci/run` calls `make check` and prints its own wall time.

## Contents

| path | contents |
|---|---|
| `design/xschem/` | leaf cells as xschem schematics, and the check of their netlists |
| `design/spice/` | `ct_amp` and `ct_analog`, hand-written SPICE above the leaf cells |
| `design/rtl/` | the calibration SAR in SystemVerilog and its co-simulation wrapper |
| `layout/` | Magic Tcl scripts of the drawn cells `ct_core` and `ct_amp_input`, and the script that draws their pictures in `doc/` |
| `benches/` | ngspice decks, the power-up command bench and the measurement code |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, their cases, and the planted faults |
| `doc/` | the plan review and the design failures met so far |
