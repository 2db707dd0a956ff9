Design review
=============

The plan of crown-trim was reviewed before design work began. Each fault below was shown by a worked case
against the requirements, and the plan was fixed before the first cut was drawn. The last column names the
run or test that shows the fix. Runs named ``powerup`` and the other benches are those of
``signoff/crown_trim.toml``.

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - R1
     - A separate PTAT hold bias made the DAC step searched at -40 C 0.78 of the step applied afterwards
       (1.19 at 85 C). A 5 mV offset powered up cold kept 1.4 mV.
     - blocker
     - The loop starts closed and ``hold`` opens the loop switch, so PGATE keeps its own closed-loop bias
       on the mirror gates. The DAC reference is a copy of PGATE, so the search runs at the core's own
       current at every temperature.
     - ``powerup`` offset over 20 seeds at tt (row offset_residual), and the same seeds at ss_cold and ff_hot
       in ``make corner-seeds`` (``doc/recorded_runs.rst``).
   * - R2
     - The comparator decided at a NAND threshold near 0.8 V while the loop holds OUT at PGATE (0.27 V cold),
       leaving 0.5 mV at 60 dB and about 1 mV of drift.
     - major
     - A decision stage compares OUT with the held PGATE. The DC loop gain is 69.0 to 70.4 dB over the
       three corners (``loop`` dc_gain_db), a little short of the 70 dB aim at ff_hot.
     - ``powerup`` offset_residual and tc at every corner, ``loop`` dc_gain_db.
   * - R3
     - The Vref budget used 6.4 mV per mV of offset and one mirror pair. The core gives about 7.7 mV per mV
       and a mirror error of d3 + 0.55 d1 - 1.55 d2, so the plan summed to 1.85 percent against 1.5.
     - major
     - Mirrors of 80/20 um (0.1 percent per pair), untrimmed offset sigma under 2 mV, and the whole PGATE
       load in the loop analysis. A DC sweep of the trim code on a hand netlist of the first cut gave 7.4 mV of
       Vref per mV of offset.
     - ``powerup`` vref_trimmed over 20 seeds, ``loop`` phase_margin_deg. The model's yield is not built yet.
   * - R4
     - With a 1 ms ramp at ss_cold the search ran at 1.43 to 1.46 V and READY rose 85 us before the supply
       reached 1.62 V.
     - major
     - A supply detector in ``ct_startup`` and the core sense release the SAR reset through a two-flop
       synchroniser. The first cut compared divided VDD with VOUT and left a hole (D7, V3). The detector
       now compares a VBE branch with a VBE and dVBE branch fed from divided VDD.
     - ``powerup`` ready_time and ``reset`` (rows reset_pulses and reset_release) at every corner, and the
       1 ms ramps of ``make slow-ramp``.
   * - R5
     - The kick only started the bias cell, so a closed-loop start or a dip after READY could leave the core
       at zero current.
     - major
     - The start-up stays armed. While VA is below a replica VBE (biased at 0.5 uA from the constant-gm
       cell, 42 mV below a running core) it pulls PGATE down and lifts LOADP.
     - ``startup`` (row core_startup) at every corner, and the 10 us dip to 1.2 V of ``make supply-dip``.
   * - R6
     - A power-up may cost 4 CPU minutes, and seeded rows at every corner would pass the CI time limit.
     - major
     - Seeds stay at tt and the power-up bench also gives the temperature sweep, so a whole run makes 25
       power-ups. Timed before the other benches were built, the power-up bench ran its 21 runs at tt in
       1 min 48 s on 8 cores. One power-up with its temperature sweep takes 31 s on one thread, and the
       whole ``.ci/run`` took 230 s on 8 cores.
     - the wall time that ``.ci/run`` prints.
   * - R7
     - 16 fixed units against a binary 0 to 31 gave -16 to +15 LSB.
     - minor
     - 15.5 fixed units (15 units and a half unit of two in series) give plus or minus 15.5 LSB. A further
       half unit on the fixed side while CAL is high makes the search round to the nearest code.
     - ``powerup`` code, and ``dac_endpoints`` (rows dac_monotonic, dac_low_span and dac_high_span) at every
       corner.
   * - R8
     - The core alone gives about 80 uV of noise from 10 Hz to 100 kHz, leaving 60 uV for the amplifier.
     - minor
     - Mirrors in moderate inversion and 1.5 uA in each side of the input pair.
     - ``noise`` vn_uvrms (stretch row).
   * - S1
     - If one plate of the Miller capacitor stays on the first stage during the search, 7.5 pF remain there
       and a trial 7 LSB low keeps LOADP 150 mV off for the next one, so a later bit is kept wrongly.
     - major
     - Both plates are freed during ``hold`` by their own switches, so neither LOADP nor OUT carries the
       capacitor and PGATE is not loaded. Each plate keeps its charge and returns to the same voltage.
     - ``powerup`` offset_residual over 20 seeds (0.013 to 0.282 mV).

Departures of the first cut from the plan
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Id
     - Departure
     - Reason
   * - D1
     - The mirrors are 80/20 um, not 80/24 um.
     - 20 um is the longest length that the kit's pfet_01v8 model bins cover.
   * - D2
     - The amplifier's load mirror, its second stage, the bias cell's mirror and the calibration switches
       are lvt devices.
     - A pfet_01v8 at 1.5 uA needs 1.19 V of VSG at ss, -40 C, which leaves LOADM at 0.43 V on a 1.62 V
       supply and the input pair about 0.1 V of VDS. Standard-threshold transmission gates did not conduct at
       mid-rail there, which cut the Miller capacitor out and made the loop unstable at that corner.
   * - D3
     - The DAC units are NMOS devices that sink from LOADM (binary) and LOADP (15.5 fixed), mirrored from a
       PMOS copy of PGATE at 1/8 of M1.
     - A 20 nA PMOS unit needs 60 um or more of length, and an NMOS switch at the top of a PMOS unit did
       not conduct because of its body effect. Sinking from LOADM has the sign of sourcing into LOADP.
   * - D4
     - Both plates of the Miller capacitor are freed in calibration, rather than one tied to PGATE.
     - Case S1, and the capacitor then loads neither PGATE nor OUT.
   * - D5
     - ``ct_startup`` has the extra ports IBIAS and LOADP, and its kick lifts LOADP as well as pulling PGATE
       down.
     - With the input pair off, the fixed DAC units pull LOADP low and the second stage holds PGATE high.
       For a code below 15.5 that is a stable dead state, which the first-cut DC analysis found at code 0
       and which a weak PGATE pull-down cannot break.
   * - D6
     - ``ct_amp_output`` has no LOADM port, and the decision stage's reference leg is switched by CAL.
     - Nothing in the output stage uses LOADM, and the stage then draws no current after READY.
   * - D7
     - The first cut's supply detector compared divided VDD with VOUT as planned, but below about 1.3 V VOUT
       has not risen, so the comparator reported a good supply early.
     - Replaced (V3). The detector now needs no VOUT, and ``ct_startup`` has no VOUT port.
   * - D8
     - ``ct_trim_dac`` has a CAL port, which switches in a half unit on LOADP during the search.
     - Without it the SAR ends on the code below the balance point, and the residual reaches 1 LSB of one
       sign instead of half an LSB of either sign.
   * - D9
     - The second stage's sink is ten stacks of two IBIAS units rather than five single units.
     - V4. A stack carries half the current of a unit with about twice its output resistance, so the sink
       stays a copy of the bias cell's own device.
   * - D10
     - The supply detector is a VBE against VBE and dVBE comparison fed from divided VDD, with its own
       pnp units, rather than a comparison of divided VDD with VOUT.
     - V3. VOUT is not valid at low supply, and the threshold of the new detector rests only on VBE, dVBE
       and resistor ratios.

Review of the first cut
-----------------------

The first cut was reviewed against the specification once it met every transistor row on the schematic.
The runs named are those of ``signoff/crown_trim.toml`` unless another configuration is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - V1
     - ``draw.py`` typed out every leaf cell as a grid of devices whose every pin was a net label, with no
       wires, so no cell could be read as a circuit. The DAC's reference diode was one instance with
       mult=44, so its 44 units shared one mismatch draw.
     - major
     - Every leaf cell is drawn by hand with wires, repeated devices as instance arrays, and ``draw.py``
       and its tables are gone. The netlists of the six redrawn cells were compared once with the tables'
       output: the same instances, connections and parameters apart from V2, with array names
       (``XR3A_5`` became ``XR3A[5]``, net ``R3A_5`` became ``R3A_[5]``) and the diode as 44 units.
       ``ct_startup`` was redesigned under V3 instead.
     - ``check_netlist.py`` on every build (missing symbols, junction areas, port order, m and mult,
       unlabelled nets). The one-off comparison is not part of CI.
   * - V2
     - Every res_high_po outside the supply detector was 1 um wide, which is not one of the kit's widths
       and can't be drawn legally.
     - major
     - The resistors are the kit's 1.41 um device, ``res_high_po_1p41``, which Magic extracts, with the
       lengths rescaled for the same values. The supply detector uses the 0.35 um device. The noise bench
       checks the filter resistor's body against its thermal noise, because the core's units are arrays
       whose names ``.noise`` can't reach. One extracted R2 unit gave 8.04 nV/sqrt(Hz) at VREF against
       8.21 nV/sqrt(Hz) of thermal noise in a run at tt outside CI.
     - LVS of ``ct_core`` (``signoff/ct_core.toml``), and the noise bench's resistor check at every corner.
   * - V3
     - Neither comparator in ``ct_startup`` was biased at low supply, both flags came from plain inverters,
       and the detector compared against VOUT. With a 1 ms ramp at ss_cold RST_N was high from 0.61 to
       1.00 V, the SAR calibrated at 0.84 to 0.88 V and READY rose at 0.90 V. A 10 us dip to 1.2 V at tt
       left SUPPLY_OK high.
     - blocker
     - Each flag can rise only through a current from the bias cell and reads low by default. The supply
       detector (D10) releases at 1.49 to 1.54 V over the corners and crossings, with 20.9 mV of sigma over
       the 20 seeds at tt (``make reset-seeds``). Down-ramp runs outside CI gave a falling threshold of
       1.42 to 1.48 V. The first cut's netlist on the reset bench gives 1 pulse at tt and 2 at ss_cold.
     - ``reset`` (rows reset_pulses and reset_release) and ``reset_fast`` (row reset_fast_core) at every
       corner, ``make slow-ramp``, ``make supply-dip`` and ``make reset-seeds``, and the review of the
       change below (C1, C2).
   * - V4
     - The DC loop gain was 67.8 dB at ff, 85 C and 1.62 V and 69.0 to 70.4 dB at the locked corners, short
       of the 70 dB that R2 asks for.
     - minor
     - The second-stage sink is stacked (D9). The loop gain is now 71.1 to 75.4 dB at both ends of the
       supply at every corner and at the crossings, with the phase margin within 1 degree of before.
     - ``loop`` (row loop_dc_gain at 1.62 and 1.98 V at every corner), and ``make crossings``.
   * - V5
     - When HOLD fell, OUT was 0.37 V from the held PGATE and VOUT jumped by 43 mV at tt before settling.
     - minor
     - The Miller capacitor's switches follow CAL, as the plan had them, so the capacitor returns two
       cycles before the loop switch closes. VOUT now leaves its path to the new value by 3.1 to 3.6 mV at the three corners, and by up to
       36 mV in seeds whose code lies far from mid-scale (``make corner-seeds``).
     - ``powerup`` figure hold_step_mv at every corner (printed, with no row).

Review of the start-up change
-----------------------------

The redesigned ``ct_startup`` (V3) was reviewed by a reviewer who had no part in it and had only the
specification, the change and the netlists of the cells that it connects to. The reviewer ran about 45
short ngspice runs of ``ct_analog`` at the three corners and at five crossings, with supply ramps of 1 us
to 1 ms, 10 us dips to 1.2 V and 20 seeds of the bias and start-up cells at tt and ss_cold. No fault was
shown in the detector's threshold over corners and seeds (6 sigma to 1.62 V at ss_cold), its 85 mV of
hysteresis, the supply flag at low supply, the dip, the current or the core sense margin once the core
runs. The SAR, the extracted layout and mismatch at ff were not part of that review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - C1
     - At ff, 85 C, CORE_OK read high with the core off on supply ramps of 1 to 3 us, and RST_N was high
       for up to 0.9 us with VA at 0 V. With no tail current the sense pair's output CY floated high,
       which read as a running core, and the bias cell's kick grounded IBSU, so the flag's current source
       charged CORE_HI at once. The 20 us ramp showed a false CORE_OK behind a low SUPPLY_OK.
     - major
     - The sense pair's inputs are exchanged, so that CY is pulled low only by a running core and a
       floating CY reads as a dead core. CY itself closes the flag's switch, and its inverter is gone.
     - ``reset_fast`` (row reset_fast_core) at every corner. With the cell as reviewed the same bench gives
       VA at -0.4 mV when RST_N rises at ff_hot, and 96.1 percent of its final value now. Ramps of 2, 3, 5
       and 20 us at ff_hot gave 96.3 to 99.96 percent in runs outside CI.
   * - C2
     - The reset bench runs only the 1 ms ramp, judges only RST_N, has no dip, and counts pulses against a
       fixed 1.5 V rather than the detector's own threshold.
     - minor
     - The 1.5 V count is the one that the reset requirement sets, and the release itself is bounded by
       row reset_release (1.45 to 1.58 V). Fast ramps are judged against VA in ``reset_fast``, and the dip
       is in ``make supply-dip``. Each bench takes its logic floor from its own copy of the reset gate,
       because that floor moves with the ramp rate.
     - ``reset``, ``reset_fast`` and ``make supply-dip``.

Review of the curvature correction and the safe pin
---------------------------------------------------

Before the curvature correction was built, the signed-off design was reviewed with runs of its own (W1 to
W7), and the plan of the correction and the pin's protection was reviewed on paper (P1, P4 and P5; P2 and
P3 concern a power-down mode that is not built yet). The figures of the fixes come from the runs named,
on the circuits of the commit that carries this file.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Shown by
   * - W1
     - In a dip to 1.2 V VREF peaked at 1.691, 1.525 and 0.914 V at tt, ss_cold and ff_hot, and on a 1 ms
       ramp at ss_cold it reached 1.305 V before RST_N was released. The loop drives PGATE low while the
       supply is short, and the mirrors then run fully on.
     - blocker
     - A replica of the mirrors in the amplifier's output cell floors PGATE with a limited current and
       stops the core kick there, so the circuit itself bounds the gate. A shunt in the filter holds VREF
       at VSS until about 9 us after both flags are good again. VREF peaks at 0.8006 to 0.8019 V in the dips and
       at 0.8000 to 0.8014 V on the 1 ms ramp.
     - ``dip`` (row dip_vref_peak), ``startup`` (row vref_peak), fault pin_shunt_off, ``make supply-dip``
       and ``make slow-ramp``
   * - W2
     - In the same dip at tt VREF left its 0.5 percent band 0.38 us after the dip began and READY fell only
       at 1.64 us, with VREF at 0.690 V.
     - major
     - The supply comparator now runs at 1 uA with 0.42/8 um loads, and a 200 fF capacitor from VDD to VE2
       carries a fast fall ahead of the divider. READY is high outside the band for at most 0.38
       us in those dips.
     - ``dip`` (row dip_ready_false)
   * - W3
     - Over 20 seeds at ff_hot the detector released at 1.4454 to 1.5277 V, one seed below 1.45 V.
     - major
     - The divider and the hysteresis unit were resized to centre the release, and the faster comparator
       keeps it in place. Over 20 seeds the release runs from 1.490 to 1.543 V at tt, 1.507 to 1.555 V at ss_cold and 1.470 to 1.528 V at ff_hot.
     - ``make reset-seeds`` at tt, ss_cold and ff_hot
   * - W4
     - ``dac_endpoints`` took its step from the DAC's own end points, so the spans below and above zero
       always added up to 31 steps, and a DAC of half-size units passed.
     - major
     - Rows dac_low_reach and dac_high_reach bound the offset that codes 0 and 31 move away from zero, at
       least 4.6 mV each (four sigma of the untrimmed offset at ss_cold). The reach is 6.3 to 7.0 mV.
     - ``dac_endpoints`` (rows dac_low_reach and dac_high_reach)
   * - W5
     - The model took VOUT, VBE, dVBE and the resistances from the core's own sweep, so with no offset it
       returned the transistors' Vref by construction.
     - major
     - The model's core is built from fixtures of one pnp unit, one resistor unit and the mirrors at 27 C,
       and nothing in its Vref(T) comes from the whole core at another temperature. It carries the
       correction as a branch of its own.
     - ``model`` (row model_agreement), ``tests/test_model.py``
   * - W6
     - The model's worst tc over 1000 draws at tt was 33.9 ppm/C, while 3 of 20 transistor seeds lay above
       it, up to 44.2 ppm/C.
     - minor
     - Every device group is seeded at six temperatures, so its error changes with temperature as the
       kit's does, and the DAC's step errors are drawn with the offset.
     - ``make model-crossings`` and the spread at tt in ``doc/recorded_runs.rst``
   * - W7
     - At ff_hot the glitch at the end of calibration was 24 to 36 mV below mid-scale and 1 to 9 mV above,
       which the documents described as growing with the distance from mid-scale. In 8 of 60 samples the
       residual offset exceeded half a step.
     - minor
     - The cause was leakage of two pmos switch halves into the floating Miller capacitor and the held
       PGATE. Both are now standard 0.5 um devices, and codes 13 to 19 at ff_hot gave 0.5 to 4.8 mV in
       runs with an offset placed in the amplifier, made when the fix went in. The
       residual above half a step comes from searching at the uncalibrated loop's current, and it is
       explained in ``doc/failures.rst``.
     - ``powerup`` figure hold_glitch_mv, ``doc/failures.rst``
   * - P1
     - A correction fed into VA and VB through resistors adds low-impedance paths to both nodes, costs
       about 3.7 dB of loop gain and raises the gain from offset to Vref to about 12 mV per mV.
     - major
     - The correction current is held across R4 by a forcing amplifier of its own, and matched nmos
       copies sink it equally from VA and VB, so both nodes see only high impedances. The gain from
       offset to Vref fell from about 7.55 to about 7.0 mV per mV. Loop DC gain is at least 72.3 dB.
     - ``loop`` (rows loop_dc_gain and loop_phase_margin), ``powerup`` over 20 seeds (row vref_trimmed)
   * - P4
     - A dip to 1.2 V and straight back is below the detector's falling threshold for about 0.7 us, shorter
       than the detector's delay, so no flag sees it while the loop drives PGATE down.
     - major
     - The gate floor (W1) bounds PGATE without the detector, and the dip bench runs a dip straight back
       and one held for 10 us in the same transient.
     - ``dip`` (rows dip_vref_peak and dip_ready_false)
   * - P5
     - Shallow fast dips that stay above the detector's threshold move VREF out of its 0.5 percent band
       for about a microsecond, and no practical flag follows that.
     - minor
     - Treated as the line-transient response, recorded for steps between 1.98 and 1.62 V with 1 us edges
       (14.3 to 16.4 mV at the three corners) and given in the datasheet.
     - ``make line-step``
