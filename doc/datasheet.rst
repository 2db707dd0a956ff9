crown-trim datasheet
====================

crown-trim is a 0.8 V current-mode bandgap reference for a SKY130 microcontroller. It runs from the 1.8 V
rail shared with the CPU core and the flash charge pump, over 1.62 to 1.98 V and -40 to 85 C. At every
power-up it cancels the offset of its own error amplifier with a 5-bit trim, and then holds a calibrated
0.800 V on VREF. READY rises within 100 us of the supply reaching 1.62 V.

Every figure in this manual names the run that made it and says whether it comes from the transistors or
from the Python model. Transistor figures are ngspice simulations with ``ct_core`` and ``ct_amp_input``
extracted from their drawn layouts (Magic, capacitance only) and the other analog cells as schematics, with
junction areas and estimated wire loads. They come from ``make check`` (the sign-off run of CI) unless a
recorded run is named, and the recorded runs are described in ``doc/recorded_runs.rst``. The corners are tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 85 C, low
resistors and capacitors). The mismatch run is 20 fixed seeds at tt.

Block diagram
-------------

::

                ct_startup                   ct_core                        ct_amp
   VDD ──┬── SUPPLY_OK, CORE_OK, kick ──► PGATE ◄── M1 M2 M3 ◄── loop switch ◄── OUT, gate floor
         │        PROTECT                  │   │   │                             │
         │          └──────────────────►  VA  VB  VOUT ──► ct_filter ──► VREF
         │                          Q1, R3a   R1, 8 x Q2, R3b   10 kohm, 10 pF, pin shunt
         │              correction: MQ, 2 x Q3, R4 held at VA, equal sinks from VA and VB
         │                                 │   │
         │                                 └───┴──► INM, INP (both on VA in calibration)
         │   ct_trim_dac: 15.5 fixed units on LOADP (16 during the search), units 1 2 4 8 16 on LOADM
         │   decision stage (OUT against the held PGATE) ──► CMP
   CLK ──┴──► ct_sar ──► HOLD, CAL, TRIM[4:0], READY

The core sums a PTAT current (dVBE over R1, from pnp_05v5 devices in a 1:8 ratio) and a CTAT current (VBE
over R3) in PMOS mirrors and returns the sum into R2. Every resistor is a series string of one
res_high_po unit, so that the ratios hold over temperature. A second-order correction adds a current that
grows as VT ln T and cancels the bow of Q1's VBE: a forcing amplifier holds R4 between a copy of VA and the
emitter of Q3, which runs at a flat current from MQ, and matched nmos copies sink the R4 current equally
from VA and VB. A two-stage Miller amplifier with an nfet_01v8_lvt input pair holds VA equal to VB. The
start-up cell kicks the core and the amplifier's bias, rests once both run, and holds the SAR in reset
until the supply and the core are up. A replica of the mirrors in the amplifier's output cell floors
PGATE, so that the mirrors never run fully on after a short supply dip, and a shunt in the filter holds
VREF at VSS until about 9 us after both flags are good.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V, shared with the digital core
   * - VSS
     - supply
     - ground
   * - CLK
     - input
     - 1 MHz calibration clock from the microcontroller, sky130_fd_sc_hd levels
   * - VREF
     - output
     - calibrated 0.800 V behind the 10 kohm, 10 pF filter, for a load of 2 pF and no DC current; held at
       VSS until about 9 us after the supply and the core are up
   * - READY
     - output
     - high once the calibration has ended and VREF has settled, low in reset

The SAR's own signals (RST_N, CMP, HOLD, CAL and TRIM[4:0]) stay inside the block.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 85 C
   * - Supply ramp to 1.62 V
     - 1 us
     - 20 us
     - 1 ms
   * - CLK frequency
     -
     - 1 MHz
     -
   * - Load on VREF
     -
     - 2 pF
     - 2 pF, no DC current

The supply ramps of 1 us and 1 ms are those of the reset benches (``reset_fast`` and ``reset``). The
power-up bench ramps the supply in 20 us through 10 ohm and drives CLK through 1 kohm into a
sky130_fd_sc_hd clock buffer with 1 ns edges.

Electrical characteristics
--------------------------

Transistor figures are from ``make check`` on the commit that carries this file, unless another run is named.
Minimum and maximum are taken over the three corners, and over the 20 seeds where the seeds are named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical (tt)
     - Maximum
     - Limit
     - Source
   * - VREF after calibration, corners
     - 0.7998 V
     - 0.8003 V
     - 0.8012 V
     - 0.784 to 0.816 V
     - powerup, transistors
   * - VREF after calibration, 20 seeds at tt
     - 0.7949 V
     -
     - 0.8102 V
     - 0.788 to 0.812 V
     - powerup, transistors
   * - VREF after calibration, 20 seeds at ss_cold and ff_hot
     - 0.7952 V
     -
     - 0.8123 V
     - 0.784 to 0.816 V
     - ``make corner-seeds``, transistors
   * - Temperature coefficient, box method, -40 to 85 C, code of a 27 C power-up
     - 1.26 ppm/C
     - 1.26 ppm/C
     - 4.20 ppm/C
     - 50 ppm/C (10 ppm/C, project's own row)
     - powerup, transistors
   * - Temperature coefficient, 20 seeds at tt
     - 3.03 ppm/C
     -
     - 26.20 ppm/C
     - 50 ppm/C (25 ppm/C stretch, missed)
     - powerup, transistors
   * - Residual input offset after calibration, 20 seeds at tt
     - 0.006 mV
     -
     - 0.436 mV
     - 1 mV
     - powerup, transistors
   * - Time from VDD at 1.62 V to READY, VREF within 0.5 percent
     - 55.5 us
     - 55.5 us
     - 56.5 us
     - 100 us
     - powerup, transistors
   * - Supply current after READY
     - 29.4 uA
     - 35.7 uA
     - 43.9 uA
     - 40 uA at tt
     - powerup, transistors
   * - DC PSRR
     - 59.9 dB
     - 60.9 dB
     -
     - 45 dB
     - psrr, transistors
   * - VREF ripple, 50 mV 10 MHz square of 1 ns edges on VDD
     -
     - 0.37 mV
     - 0.39 mV
     - 10 mV peak to peak
     - ripple, transistors
   * - VREF move for a supply step between 1.98 and 1.62 V, 1 us edges
     - 14.3 mV
     - 16.4 mV
     - 16.4 mV
     -
     - ``make line-step``, transistors
   * - Highest VREF over a 1 ms supply ramp
     - 0.8000 V
     - 0.8005 V
     - 0.8014 V
     - 0.84 V
     - startup, transistors
   * - Highest VREF over two supply dips to 1.2 V, 1 us edges
     - 0.8006 V
     - 0.8009 V
     - 0.8019 V
     - 0.84 V
     - dip, transistors
   * - Time READY stays high with VREF outside 0.5 percent in those dips
     - 0
     - 0.134 us
     - 0.377 us
     - 0.5 us
     - dip, transistors
   * - Supply at the release of RST_N, 1 ms ramp, 20 seeds at each corner
     - 1.470 V
     - 1.515 V
     - 1.555 V
     - 1.45 to 1.58 V
     - ``make reset-seeds``, transistors
   * - Loop phase margin
     - 65.4 deg
     - 71.1 deg
     -
     - 45 deg
     - loop, transistors
   * - Loop DC gain at 1.62 and 1.98 V
     - 72.3 dB
     - 74.0 dB
     -
     - 70 dB
     - loop, transistors
   * - Output noise, 10 Hz to 100 kHz
     - 186 uV
     - 197 uV
     - 204 uV
     - 100 uV (stretch, missed)
     - noise, transistors (.noise estimate)
   * - Output noise, 10 Hz to 100 kHz
     - 216.5 uV
     - 221.5 uV
     - 221.9 uV
     -
     - model
   * - Trim step, input-referred
     - 0.417 mV
     - 0.425 mV
     - 0.446 mV
     -
     - model bench fixtures, transistors
   * - Gain from amplifier offset to VREF
     - 6.85 mV/mV
     - 7.00 mV/mV
     - 7.18 mV/mV
     -
     - model
   * - Gain from the correction's forcing amplifier offset to VREF
     - 2.98 mV/mV
     - 3.06 mV/mV
     - 3.18 mV/mV
     -
     - model
   * - Model against transistors, VREF over -40 to 85 C at the same held code
     - 0.032 mV
     - 0.050 mV
     - 0.075 mV
     - 1.5 mV
     - model and transistors
   * - Calibration yield, 1000 model draws
     - 99.6 percent
     - 99.7 percent
     -
     - 99 percent (stretch)
     - model

The supply current at ff_hot exceeds 40 uA by 3.9 uA. The specification holds the supply current at the
typical corner only. The SAR's own current is not in the transistor simulation. Of the 35.7 uA at tt, the
curvature correction takes about 2 uA. A supply step that stays above the detector's falling threshold
leaves READY high while VREF moves, because no practical flag can follow a 0.5 percent error. This is the
reference's line-transient response.

Offset before calibration
-------------------------

The untrimmed offset is the input-referred offset of the amplifier with its trim at mid-scale, in closed
loop. The model bench takes its spread from 30 seeded runs of the amplifier, its DAC and its start-up at
six temperatures, and draws a thousand samples of it with the core's mismatch (``model``, at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean
     - Sigma
     - 3 sigma
     - Drift sigma
     - Trim range covers
   * - tt
     - 0.12 mV
     - 1.08 mV
     - 3.25 mV
     - 0.63 uV/C
     - 100 percent
   * - ss_cold
     - 0.16 mV
     - 1.19 mV
     - 3.56 mV
     - 0.76 uV/C
     - 100 percent
   * - ff_hot
     - 0.07 mV
     - 1.04 mV
     - 3.12 mV
     - 0.50 uV/C
     - 100 percent

The trim reaches 15.5 steps either side of zero, 6.3 to 7.0 mV over the corners (``dac_endpoints``), which
is more than five sigma of the untrimmed offset at every corner. The histogram below shows the thousand
draws at tt before and after calibration.

Power-up sequence
-----------------

The loop is closed from the first moment of the supply ramp. The start-up cell pulls PGATE down until
the core runs and then rests. RST_N, the AND of SUPPLY_OK and CORE_OK, releases the SAR once the supply is
above about 1.5 V and the core conducts (1.50 to 1.53 V at the corners on a 1 ms ramp, ``reset``). A fall of
SUPPLY_OK resets the SAR, drops READY and starts a new calibration. A dip to 1.2 V with 1 us edges drops
RST_N 0.37 to 0.70 us after the dip begins (``make supply-dip``).

The pin has two modes. While either flag is low, and for about 9 us after both are good (a 1.25 pF
capacitor charged from IBSU), PROTECT is high and a shunt after the filter holds VREF at VSS. The SAR runs
its closed-loop settling meanwhile, so the hold ends before the search begins and READY rises no later
than without it. Once PROTECT falls, VREF follows VOUT through the 10 kohm, 10 pF filter.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clock cycles
     - HOLD
     - CAL
     - TRIM
     - READY
   * - reset, then two-flop synchroniser
     - 2 after release
     - 0
     - 0
     - 10000
     - 0
   * - closed-loop settle
     - 16
     - 0
     - 0
     - 10000
     - 0
   * - hold PGATE, then comparator settle
     - 1 + 4
     - 1
     - 0, then 1
     - 10000
     - 0
   * - bits 4 to 0, each set, wait and decide
     - 4 each, 20 in all
     - 1
     - 1
     - search
     - 0
   * - restore the inputs and the Miller capacitor
     - 2
     - 1
     - 0
     - final
     - 0
   * - close the loop and settle
     - 12
     - 0
     - 0
     - final
     - 0, then 1

With HOLD high, the loop switch opens and PGATE keeps the bias of the closed loop on the mirrors' gate
capacitance. CAL then moves INP from VB to VA, switches the Miller capacitor out and enables the decision
stage, which compares OUT with the held PGATE. The comparator's answer is read through a two-flop
synchroniser on the last cycle of each bit, so it must settle within two clock cycles of each trim step.
On a 20 us ramp READY rises 56.1 to 57.5 us after the supply reaches 1.62 V (powerup and ``make
corner-seeds``).

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - ``ct_core`` (pnp array, resistor network, mirrors, curvature correction)
     - 31,647 um2 (195.5 by 161.9 um)
     - drawn, Magic
   * - ``ct_amp_input`` (input pair and load mirror)
     - 1,481 um2 (33.0 by 44.9 um)
     - drawn, Magic
   * - ``ct_sar`` (115 cells of sky130_fd_sc_hd)
     - 3,106 um2 die, 2,734 um2 core
     - flow, routed by OpenROAD
   * - the other analog cells
     - about 36,200 um2
     - estimate
   * - whole block
     - about 72,000 um2 before top-level wiring
     - estimate

The estimate for the cells not drawn was made before the pin's protection was added. It takes the area of
their devices from the schematics (8,980 um2 of transistors and resistors, counting 0.5 um of margin round
each device) times 2.24, the ratio of the first drawn core to its own devices, and adds the MIM capacitors
at their drawn size (the 20 pF Miller capacitor, the 10 pF filter capacitor and four small ones in the
start-up cell, 15,400 um2). The protection adds two MIM capacitors (1.25 pF and 0.2 pF, 725 um2) and a few
small devices, which the figure above includes only as those capacitors.

Known limits
------------

- When the loop closes at the end of calibration, VOUT leaves its path to the new value by 0.6 to 2.9 mV
  at the corners (powerup, ``hold_glitch_mv``) and by up to 5.9 mV over the seeds at ss_cold and
  ff_hot (``make corner-seeds``). It settles before READY rises.
- The output noise misses the 100 uV stretch row, and the curvature correction added about a quarter of
  the noise power (a ``.noise`` run at tt with its per-device summary, outside CI, schematic with the core
  extracted). ngspice has no periodic noise analysis and its devices are silent in transient, so both
  noise figures come from ``.noise`` of the reference at rest with the calibration done. They leave out the
  noise folded by the clock and the SAR's switching. The model's figure (221.5 uV at tt) lies 12 percent
  above that of the whole circuit (197 uV), and it treats the gain from the amplifier's input noise to
  VREF as flat, which holds only well below the loop's crossover.
- A supply step that stays above the detector's threshold moves VREF by up to 16.4 mV with READY high
  (``make line-step``).
- The model's temperature coefficient over a thousand draws reaches 55 to 63 ppm/C in its worst draw,
  so a few parts in a thousand would miss 50 ppm/C. The 20 transistor seeds at tt reach 26.2 ppm/C.
- The search does not always end on the nearest code. Over the 20 seeds at tt two parts end one step
  away, with 0.436 mV of residual offset, and one of them misses the 25 ppm/C stretch row (26.2 ppm/C).

Curves
------

.. figure:: vref_temperature.png

   VREF over temperature at the three corners, each at the code of its own 27 C power-up (powerup,
   transistors).

.. figure:: powerup.png

   Power-up at tt on a 20 us supply ramp (powerup, transistors with the SAR in co-simulation).

.. figure:: loop_gain.png

   Loop gain and phase, broken at the amplifier output with the whole PGATE load (loop, transistors).

.. figure:: psrr.png

   Supply rejection from 1 Hz to 1 MHz (psrr, transistors).

.. figure:: noise.png

   Output noise density at tt (noise, transistors, ``.noise`` estimate).

.. figure:: offset_histogram.png

   Input offset before and after calibration over a thousand draws at tt (model).

.. figure:: ct_core.png

   The drawn core: the pnp array in a 3x3 common centroid ringed by dummies, the resistor network and the
   mirrors.

.. figure:: ct_amp_input.png

   The drawn input pair and load mirror.
