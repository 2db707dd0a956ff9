Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix. The runs were ngspice
simulations at the corner named, on a hand netlist of the circuit while it was sized (the entries up to the
slow comparator), on the netlists of the xschem cells after that, and with ``ct_core`` and
``ct_amp_input`` extracted from their layouts once those were drawn.

Mirror length beyond the model
  The plan's 80/24 um mirrors stopped ngspice with no valid model. The pfet_01v8 bins end at L = 20 um.
  The mirrors are now 80/20 um.

Pull-up device rejected at ss
  A pfet_01v8 of 0.42/20 um in the start-up stopped the loop analysis at ss with "Pclm is not positive",
  a fault of that model bin. The device is now 0.55 um wide, which lands in a bin that passes at every
  corner.

Bias current three times too high
  With 6 resistor units the constant-gm cell ran at 3 uA, and the whole reference drew 58 uA at tt. The
  bias resistor is now 18 units (about 75 kohm, 1 uA) and the reference draws 31 uA.

Trim DAC not monotonic
  The first DAC used PMOS units on PGATE with NMOS switches into LOADP. Code 15 gave 7.9 mV of input offset
  correction and code 16 gave 1.6 mV. The switches sat at the top of the units, 1.2 V above their body, and
  their threshold rose until they conducted only about 170 nA, so the bits did not add. PMOS switches
  fixed the sum but made the step 1.3 mV, because a 20 nA unit needs far more length than two 15 um
  devices. The DAC now mirrors a PMOS copy of PGATE into NMOS units of 0.42/15 um that sink from LOADM and
  LOADP through switches at their bottom, with a step of 0.47 mV.

Dead state at low trim codes
  At codes 0 and 8 the DC solution had the core off with PGATE at 1.7 V. With the input pair off, the
  fixed DAC units pull LOADP low, the second stage turns fully on and holds PGATE high. A weak pull-down on
  PGATE cannot win against it. The start-up kick now also lifts LOADP while the core is off, so the second
  stage lets go of PGATE at any code.

Loop unstable at ss, -40 C
  The loop gain showed a flat shelf from 10 kHz to 200 kHz and a phase margin of -65 degrees at ss, 1.62 V,
  -40 C. The standard-threshold transmission gates of the Miller capacitor sat near 0.87 V and conducted
  neither way, which removed the compensation. The calibration switches are now lvt pairs. Earlier, with a
  10 pF capacitor, the margin was 35 degrees at tt. The capacitor is now 20 pF with about 20 kohm in series.

Slow comparator decisions
  During the search the first stage drove 1.2 pF of second-stage gate, so a trial within 0.7 LSB of balance
  took up to 3.9 us to cross, while the SAR decides two cycles after each step. The second-stage device is
  now 26/2 um in place of 52/4 um, and the same trial crosses in 0.9 us.

READY time at a 1.62 V corner
  At ss_cold the supply node behind the 10 ohm source impedance never reached 1.62 V, so the first READY
  measurement started its clock at a later glitch and gave 12 us. The bench now takes the supply ahead of
  its source impedance, which reaches 1.62 V at the end of the ramp, and gives 56.5 us.

Trim step drifting with temperature
  Four of the 20 mismatch samples at tt missed the 50 ppm/C row, up to 67.7 ppm/C, and they were the ones
  whose code lay far from mid-scale. A 3 mV offset placed in the input pair of the schematic left a
  residual that moved by 1.1 mV from -40 to 85 C. The DAC's diode was a 4/2 um device while the units are
  0.42/15 um, and the ratio of the two geometries moved the unit current by a third over temperature while
  the reference current moved by 6 percent. The diode is now 44 units of the unit's own geometry in
  parallel, the step holds within 1 percent from -40 to 85 C, and the worst sample gives 29.9 ppm/C.

Residual offset on one side only
  The SAR keeps a bit while the code is still too low, so it ends on the largest code below the balance
  point and the residual lay between 0 and 1 LSB, always of one sign. At tt the balance lay at 15.7, the
  search ended at 15 and left 0.35 mV, while code 16 leaves 0.13 mV. A half unit now sinks from LOADP
  while CAL is high, so the search compares against the code less half an LSB and ends on the nearest
  code. Over the 20 seeds at tt the largest residual fell from 0.44 mV to 0.28 mV.

Trim DAC diode on one mismatch draw
  The DAC's reference diode was one instance with mult=44, so its 44 units shared one mismatch draw. It is
  now 44 separate units, drawn as an instance array.

Resistor width outside the kit
  Every res_high_po outside the supply detector was 1 um wide, which is not a width that the kit draws.
  The resistors are now the 1.41 um device (``res_high_po_1p41``, which Magic also extracts), with lengths
  of 17.37, 42.75 and 85.07 um for the same 4.278, 10.12 and 19.87 kohm. The head is a smaller share of the
  wider unit, and the temperature coefficient at tt rose from 19.68 to 19.85 ppm/C on the schematic.

Latch-up spacing in the mirror block
  With only a tap ring round the drawn mirror block, the p-diffusion of its inner rows lay up to 31 um from
  an n-tap (LU.3). N-tap strips now run between the rows, at a row pitch of 13 um.

Wide-metal spacing in the pnp frame
  The metal1 frame of each pnp lay 0.225 um from the emitter metal, and metal wider than 3 um needs
  0.28 um (met1.3b). The gap is now 0.325 um.

Via enclosure in the drawn cells
  Magic's via1 and via2 need extra metal on two opposite sides (via.5a, met2.5, via2.4a, met3.4). The via
  procedure of the layout scripts now stretches both metals along the wire.

Open input-pair strips
  The first LVS of ct_amp_input found 7 devices against 2, because each metal2 lane ran from the centre of
  a row to one side only and missed the strips on the other. The lanes now span the whole row.

Noise probe lost on the drawn core
  The noise bench named one R2 unit of the core, which extraction renumbers, so the bench stopped on the
  extracted core. It now checks the body of the filter resistor, the same 1.41 um device, whose noise reaches
  VREF whole below the filter pole.

Loop gain short at fast, hot and low supply
  The loop gain was 67.8 dB at ff, 85 C and 1.62 V, against the 70 dB that keeps the move of PGATE over
  temperature from costing offset. The five sink units of the second stage gave three quarters of the
  conductance at OUT. Each unit is now a stack of two, in ten stacks, which carry the same current with
  about twice the output resistance, and the worst loop gain is 71.1 dB with the phase margin unchanged.

Glitch at the end of calibration
  The Miller capacitor and the loop switch both followed HOLD, so the loop closed with OUT 0.37 V from the
  held PGATE and VOUT jumped by 43 mV at tt. The capacitor's switches now follow CAL, which falls two cycles
  before HOLD. In a power-up at tt with the core extracted, OUT returned to the held PGATE within 0.4 mV
  before the loop closed, and VOUT now leaves its path to the new value by 3.5 mV at tt (the power-up
  bench's hold_glitch_mv). Seeds whose code lies far from mid-scale still show up to 36 mV.

Trim end points judged with the loop closed
  A first DAC end-point bench held each code with the loop closed. Code 0 then put 7 mV of offset on the
  loop, which moved the core current, and so the DAC step, by about 2 percent per mV, and the end points
  read 14.7 and 16.3 LSB either side of zero. A calibrated part runs near zero offset, so the bench now
  holds PGATE at its closed-loop value, as the search does, and finds each code's offset where OUT crosses
  the held gate.

Flag pulse when the bias cell started
  With a tail mirrored from IBIAS, the supply comparator's pair switched on at 0.85 V at tt while its
  loads could not yet carry the current. It drew channel charge out of both drains, lifted SY for about
  0.5 us, and SUPPLY_OK pulsed. The tail is now a 20-unit resistor, so the pair runs from the first volt
  of supply.

Default pull-up too weak
  Two standard 0.55/20 um pfets gave about 1 pA at 0.5 V, less than the leakage of the flag's sink, so the
  flags read high from 0.38 to 0.79 V of supply at tt. The supply flag's pull-up is now three lvt
  0.42/20 um pfets in series.

Temperature sweep needing true gmin
  With the core flag as a weak pull-up against an IBIAS sink, gmin stepping held the flag at "core
  running", and dynamic gmin stepping failed at 18 of the 26 points of the power-up bench's sweep, which
  the bench rejects. The core flag's default is now a pull-down, and the sweep converges without a
  fallback. The bench also requires CORE_OK high at every point of the sweep.

Flags following a ramp at ss, -40 C
  Below 0.55 V the flag inverters were slower than the supply ramp. Each flag now has 50 fF of
  cap_mim_m3_1 to VSS, and the supply flag's pre-flag node 50 fF to VDD.

Flag inverters at 85 C
  Below 0.3 V at ff, an inverter of a 1/0.15 um pfet and a 0.42/0.15 um nfet held its output high with its
  input at the supply. The inverters that must output low use the kit's output-stage sizes (a 1 um hvt
  pfet and a 0.65 um nfet).

Long nfet model bin
  An nfet_01v8 of 0.42/20 um stopped the simulation at ss with "Pclm is not positive", as the pfet of that
  size had. The core flag's pull-down is 0.55/20 um.

Supply comparator offset magnified
  The detector's branches differ by only 62.5 mV for each volt of supply, so 1 mV of comparator offset
  moves the threshold by 16 mV. An lvt 8/4 um pair alone gave 1.4 mV of sigma. The comparator is now four
  standard 8/4 um nfets a side with lvt 0.5/16 um loads, about 0.75 mV of sigma.

Reset bench reading a dead gate
  At ss_cold the kit's and2 sat at 0.57 of the supply up to 0.58 V with both inputs low. The reset benches
  count RST_N only above the supply at which a copy of the and2 with its inputs low reads within a tenth
  of the supply of VSS (0.31 V at tt, 0.60 V at ss_cold, 0.12 V at ff_hot), and only when RST_N comes within
  a tenth of the supply of VDD.

Core flag high with the core off on a fast ramp
  On supply ramps of 1 to 3 us at ff, 85 C, RST_N rose with VA still at 0 V. With no tail current the core
  sense pair's output floated high, which read as a running core, while the bias cell's kick grounded
  IBSU and made the flag's current source strong. The pair's inputs are now exchanged, so a floating
  output reads as a dead core, and the ``reset_fast`` bench checks VA while RST_N is high on a 1 us ramp.

Vref overshoot after a supply dip
  During a dip to 1.2 V the loop drives PGATE low, and when the supply returns the mirrors run fully on
  for about 5 us, so Vref rose to about 1.7 V at tt. The same happened on a 1 ms ramp at ss_cold, where
  Vref reached 1.305 V before RST_N was released. A dip back within 1 us passes before the supply flag
  can see it, so a flag alone cannot stop this. The amplifier's output cell now floors PGATE near a
  replica of the mirrors, and a shunt in the filter holds the pin at VSS until about 9 us after both
  flags are good again (``dip`` and ``startup``, rows dip_vref_peak and vref_peak).

Emitters cut off by a removed wire load
  Taking the wire-load capacitor Cw4 out of the drawn ``ct_core`` also removed the wire from the eight Q2
  emitters to their VE label, and xschem named the emitters ``net1[0]`` to ``net1[7]``. The netlist check
  looked only for names like ``net1`` and passed the cell. The wire is back, and the check now also fails
  on unlabelled bus nets.

Model fixture on a spurious solution
  The model bench first closed the core's loop with an unlimited ideal amplifier on PGATE. At ff the DC
  sweep jumped near -30 C to a solution with PGATE at 34 kV and VA at 0.89 V, and two of the sweep's points
  were nonsense. The ideal amplifier's output is now held between ground and the supply, which leaves only
  the running solution.

Model fixture without an operating point at ff, -40 C
  With the core's ideal loop and the amplifier's self-biased cells in one deck, the operating point at ff,
  -40 C failed under the header's simulator settings (``ngbehavior=hsa``), although the same deck ran when
  tried without them. The amplifier now runs in decks of its own, on sources that follow the core's VA and
  PGATE over temperature (``pwl(temper, ...)``).

Model seeds in one deck
  Forty copies of the amplifier in one deck, each with its own mismatch draw, took 5.5 GB and had not
  finished after 11 minutes. Each seeded amplifier now runs in its own deck with its own seed.

Model fixtures reading the transistors' own answer
  The model took VBE, dVBE, the string resistances and VOUT from a sweep of the whole core on an ideal loop,
  so with no offset it returned the transistors' Vref by construction and ``model_agreement`` tested only
  the offset and trim terms. The core's part now comes from a fixture of one pnp unit (the kit's law for
  its saturation current, with a drifting emission coefficient), one resistor unit with two temperature
  coefficients, and the mirrors at 27 C with their output conductance. M3 sits at VOUT, 0.22 V above VB
  at 85 C, so without the conductance its ratio moved 0.5 percent over temperature.

Model spread of the temperature coefficient too narrow
  The model's worst temperature coefficient over a thousand draws at tt was 33.9 ppm/C while transistor
  seeds reached 44.2 ppm/C. The kit draws a pnp's saturation current and its XTI from one number, and a
  mirror's error follows gm/Id, so both move with temperature, while the model held each error constant.
  Every device group is now seeded at six temperatures and drawn as shapes over temperature, and the trim
  DAC's step error of each bit is drawn with the offset.

Correction current in Q3
  In the first cut of the curvature correction the R4 current flowed into Q3, so Q3's current was no
  longer flat and only about a tenth of the curvature was removed. MNQ now takes the R4 current back out
  of VQ, and Q3 runs at MQ's flat current.

Correction copies of unequal width
  The correction's copies were 2 and 4 um devices, and Vref moved by about 8 mV at the ss corner of the
  fets. They are now repeated unit devices.

Forcing amplifier tail stuck at VDD
  The first start bias of the correction's forcing amplifier pushed a PMOS current into its tail, and the
  DC solution settled with the tail at VDD and the correction off. The bias now comes through an NMOS
  diode.

Wide-metal spacing beside Q3
  With solid dummy plates diagonal to the Q3 frames, Magic flagged met1.3a at the inner corners of the
  neighbouring Q2 frames. Those four dummies keep open frames with their emitter tied on metal2.

Start-up margin with the lower Q1 current
  With R1 at 8 units Q1 runs at 1.6 uA in place of 2.5 uA, VA fell by 9 to 12 mV, and CORE_OK fell at
  -40 C in 2 of 20 seeds at code 16. The start-up's replica is now 1.2 um wide (0.3 uA), and the sense
  margin is 25.5 to 31 mV over those seeds.

Slow start of the correction
  A 0.14 uA tail slewed the forcing amplifier's output from VDD over about 40 us, so the correction settled
  only after HOLD and the glitch at the end of calibration reached 30 mV at ff_hot. A start-up boost, a
  flat share of tail current, 10/10 um loads and a second MD and MN0 fixed it.

Correction oscillating at ss_cold
  The first boost of the forcing amplifier released too near SINK's operating level and oscillated with a
  period of about 10 us at ss_cold. Its release device MSN is now 2.5/0.25 um, which lets go well below
  that level.

Gmin stepping in the corrected core's sweep
  At tt on the schematic, dynamic gmin stepping failed once between -40 and -35 C in the power-up bench's
  DC sweep, which the bench rejects. A larger start bias of the forcing amplifier removed it.

Glitch at the end of calibration below mid-scale
  At ff_hot the loop closed with VOUT 24 to 36 mV off its path for codes 13 to 15, against 1 to 9 mV for
  codes 16 to 18, so the glitch followed the side of mid-scale and not the distance from it. During the
  search the Miller capacitor floats between its open switches. Whenever OUT sat near VDD, the lvt pmos
  half of the switch on OUT leaked about 75 nA at 85 C into the floating plate, and the 0.15 um pmos half
  of the loop switch about 13 nA into the held PGATE. With bit 4 cleared, LOADP swings lower and OUT higher in
  the later trials, so a code below mid-scale lost 20 to 25 mV of the capacitor's voltage before the
  loop closed. Both pmos halves are now standard devices of 0.5 um, which leak a few fA there. With an
  offset placed in the amplifier at ff_hot, codes 13, 15, 17 and 19 now give 4.8, 3.8, 0.5 and 1.4 mV.
  A first fix with the pmos halves removed broke the operating point of a seeded amplifier fixture,
  because the freed plate then had no DC path with OUT high.

Residual offset above half a step
  The search does not always end on the nearest code. It runs on the current of the uncalibrated loop,
  whose Vref is off by about 1 percent for each mV of untrimmed offset, and the DAC copies PGATE, so a
  part 3 mV off is searched with units about 3 percent away from those of the calibrated loop. For codes
  six steps from mid-scale that moves the boundary between two codes by up to 0.2 step. The model as it
  stood before its fixtures were rebuilt, with ideal DAC units, put 20 of a thousand draws at tt above
  half a step, 13 of them among the 64 with more than 2 mV of untrimmed offset. The step itself also differs between parts (0.39 to 0.52 mV
  over 30 seeds of the amplifier, DAC and start-up on a fixed core at tt), so half a nominal step is not
  each part's own. In those 30 seeds the search, run on the DC balance of each code, always ended on the
  nearest code, so the DAC's own mismatch was not the cause, and at 85 C the leakage into the held PGATE
  (above) added to it.
  In the sign-off run after the curvature correction, seeds 11 and 13 at tt (codes 7 and 24) ended a whole
  step from the nearest code, with 0.436 mV of residual, which takes seed 13 to 26.2 ppm/C against the 25
  ppm/C stretch row. A whole step is more than the mechanism above explains, and the cause was not found.
  Seed 13 gave the same code with and without the new switch of the gate floor.

Gate floor too close to the running level
  The replica that sets the floor on PGATE must stay below PGATE's running level at every corner and
  still catch a falling gate early. It is a 0.6/20 um copy of the mirrors at 0.25 uA, whose gate sits
  50 to 250 mV below PGATE over the corners.

Leakage of the floor switch onto the held gate
  The device that lifts PGATE at the floor sits on the gate that is held during the search. It is 1 um
  long so that its leakage does not move the held gate.

Second stage of the supply comparator moving its threshold
  A stronger pfet second stage pulled SUPPLY_LOW up before the pair had balanced and moved the release.
  The stage (MSF) was cut to a width over length of 1/4, and it now scales with the loads, 0.84/4 um
  against 0.42/8 um.

Filter of 200 kohm
  The pin's filter was once enlarged to two sections of 20 and 180 kohm, which delayed Vref's move in a
  dip enough for READY to fall in time. It departs from the filter of the specification (10 kohm and
  10 pF) and slows the pin's recovery, so the filter is back to one section, and the supply flag was made
  faster instead (below).

Supply flag too slow for READY
  With the specification's filter Vref left its 0.5 percent band 0.33 us into a 1 us dip to 1.2 V at
  ff_hot, while RST_N fell only at 0.86 us, so READY stayed high for 0.53 us against 0.5 us. The delay
  was the pole of the comparator's 0.5/16 um mirror loads at 0.5 uA. Doubling the tail current alone gave
  0.72 us, but moved the release at ss_cold from about 1.53 to 1.576 V, because the long loads then ran
  at a higher gate voltage. A larger feed-forward capacitor to VE2 (12 and 14 um square) was faster, but
  a supply step from 1.98 to 1.62 V then tripped RST_N at tt and ss_cold. The tail is now 1 uA and the
  loads 0.42/8 um, with the second stage scaled to keep the balance point, and RST_N falls 0.71 us into
  the dip at ff_hot with the release unmoved.

Seeded amplifier fixtures on a transient operating point
  Some seeded amplifier fixtures of the model bench (seed 30 at tt) found no operating point at -40 C,
  and ngspice's transient fallback left the start-up's DLY node at 0.89 V and PROTECT at 0.82 V, which
  is no state of the circuit. The amplifier's own gate node reaches DC only through the closed loop
  switch. Each fixture now guesses that node 20 mV below the core's gate, sweeps upward from -40 C, and
  allows 400 Newton iterations.

Model bench stopped on the faulted circuit at ff_hot
  In the copy with the bit-4 fault, one point of the whole circuit's temperature sweep at ff_hot needed
  true gmin stepping after dynamic gmin stepping failed, and the power-up bench's patterns stopped the
  run. The model bench now runs that sweep under its own patterns, which still refuse the transient
  fallback and failed source stepping and still check CORE_OK.

Gate floor tripped in the search
  Over 20 seeds at ss_cold, 2 power-ups never raised READY. In seed 8 the floor comparator fell about
  0.26 us after the SAR set bit 3, with PGATE steady at 0.303 V, and the floor's pull-up lifted the held
  gate by about 50 mV. The mirrors starved, VA fell to 0.61 V, CORE_OK fell and reset the SAR, and the same
  happened at every retry. PGATE did not move before the trip, so the disturbance came through the
  comparator or its replica, and its path was not traced further. At ss_cold the replica sits only about
  50 mV below PGATE. The pull-up now passes through a switch that is open while HOLD is high, since the
  gate is held then and the loop cannot drive it down. The run also showed that ngspice's compatibility
  mode matters here: the same deck without ``ngbehavior=hsa`` raised READY.
