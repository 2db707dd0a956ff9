Recorded runs
=============

These runs are too long for CI and are made by the make targets named in each section. Every run
simulates ``ct_core`` and ``ct_amp_input`` from their extracted layouts and the other cells from their
schematics, with the SAR in co-simulation wherever a power-up is run. The seeds at the slow and fast
corners, the model's runs and the spread against the transistors were made on the circuits of the commit
that carries this file. The crossings, slow ramps, supply dips, line steps and detector seeds were made
one change earlier, before the gate floor's pull-up was made to open while HOLD is high (commit 069e735).
That change acts only during the search. The reset and line-step benches never start one, and every
power-up in the other runs calibrated once and ended on code 16.
Failures are kept as they were printed.

Mismatch at the slow and fast corners
-------------------------------------

``make corner-seeds`` runs the power-up bench over the 20 fixed seeds at ss_cold and at ff_hot. Each seed
gets its own 27 C power-up and its own temperature sweep.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_cold, 20 seeds
     - ff_hot, 20 seeds
   * - Vref after calibration
     - 0.784 to 0.816 V
     - 0.7953 to 0.8123 V
     - 0.7952 to 0.8090 V
   * - Residual offset
     - 1 mV at most
     - 0.010 to 0.390 mV
     - 0.008 to 0.257 mV
   * - Temperature coefficient, each seed's own 27 C code
     - 50 ppm/C at most
     - 2.36 to 26.0 ppm/C
     - 1.23 to 28.7 ppm/C (19 seeds)
   * - Time to READY
     - 100 us at most
     - 56.5 to 57.5 us
     - 55.1 to 56.1 us
   * - Glitch at the end of calibration
     -
     - 0.22 to 4.4 mV
     - 0.71 to 5.9 mV
   * - Supply current after READY
     - (40 uA at tt)
     - 28.3 to 30.5 uA
     - 42.6 to 45.1 uA
   * - Code found
     -
     - 7 to 24
     - 8 to 23

Every seed meets the offset and Vref limits and every power-up raised READY. At ff_hot the temperature
sweep of seed 18 stopped on a failed gmin stepping in ngspice, so that seed has no temperature coefficient,
and the bench judges it as a run that gave no value. Its power-up ended on code 14 with 0.078 mV of
residual offset. ``signoff sim`` also judges the supply current row at ff_hot, which the specification
holds at tt only, and prints it as missed. The glitch now stays under 6 mV in every seed, where
it reached 36 mV at ff_hot before the switch halves of the output cell were changed.

A first run of this target, before the gate floor's pull-up was made to open while HOLD is high, had two
seeds at ss_cold (8 and 19) that never raised READY. The floor tripped in the search, lifted the held gate
and reset the SAR at every retry (``doc/failures.rst``).

Crossings of the ranges
-----------------------

``make crossings`` runs each block's shortest bench (power-up, loop, start-up, the two reset benches and the
DAC end points) at three corners beyond the locked ones: ff at 85 C and 1.62 V with low resistors and
capacitors (ff_hot_low_supply), ss at -40 C and 1.62 V with low resistors and capacitors (ss_cold_low_rc),
and ff at 85 C and 1.98 V with high resistors and capacitors (ff_hot_high_rc). Slow and cold at 1.62 V is the
locked ss_cold corner itself.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low_supply
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - Vref after calibration
     - 0.784 to 0.816 V
     - 0.7994 V
     - 0.8003 V
     - 0.8003 V
   * - Temperature coefficient, 27 C code (tc_corrected)
     - 10 ppm/C at most
     - 2.54 ppm/C
     - 1.31 ppm/C
     - 0.87 ppm/C
   * - Time to READY
     - 100 us at most
     - 55.5 us
     - 56.5 us
     - 56.1 us
   * - Supply current after READY
     - (40 uA at tt)
     - 41.8 uA
     - 39.1 uA
     - 33.4 uA
   * - Glitch at the end of calibration
     -
     - 2.7 mV
     - 2.8 mV
     - 2.6 mV
   * - Loop phase margin at 1.62 and 1.98 V
     - 45 degrees at least
     - 65.6, 65.4
     - 69.6, 59.6
     - 73.1, 74.0
   * - Loop DC gain at 1.62 and 1.98 V
     - 70 dB at least
     - 72.3, 73.5 dB
     - 73.0, 75.0 dB
     - 73.3, 74.5 dB
   * - Vref after a 1 ms ramp, loop closed
     - 0.784 to 0.816 V
     - 0.7994 V
     - 0.8003 V
     - 0.8003 V
   * - Highest Vref over the 1 ms ramp (vref_peak)
     - 0.84 V at most
     - 0.7995 V
     - 0.8006 V
     - 0.8005 V
   * - Release of RST_N, 1 ms ramp
     - 1.45 to 1.58 V
     - 1.496 V
     - 1.537 V
     - 1.500 V
   * - RST_N pulses below 1.5 V
     - none
     - 0
     - 0
     - 0
   * - Lowest VA while RST_N is high, 1 us ramp
     - 50 percent of final at least
     - 98.9
     - 99.9
     - 74.0
   * - Trim reach below and above zero offset
     - 15 LSB at least each
     - 15.94, 15.06
     - 15.67, 15.33
     - 15.75, 15.25
   * - Offset that codes 0 and 31 reach
     - 4.6 mV at least each
     - 6.83, 6.45 mV
     - 7.07, 6.92 mV
     - 6.48, 6.27 mV
   * - Trim codes 0, 15, 16, 31 out of order
     - none
     - 0
     - 0
     - 0

Every block works at the crossings and every row holds except the supply current at ff_hot_low_supply,
which the specification holds at tt only and which ``signoff sim`` judges at every corner, so it prints
that row as missed. The fast-ramp release at ff_hot_high_rc is the lowest of all runs: VA reaches its
value early in the ramp, RST_N rises, and the loop then rings VA down to 74 percent of its final value for a
few microseconds, well inside the SAR's 16 settling cycles. The row's bound of 50 percent separates such a
running core from a dead one, whose VA stays near 0 V.

Slow supply ramps
-----------------

``make slow-ramp`` powers the reference up from a 1 ms supply ramp through 10 ohm at ss_cold and ff_hot,
with the SAR in co-simulation.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - Supply at the release of RST_N
     - 1.530 V
     - 1.496 V
   * - Supply while the search ran
     - 1.560 to 1.598 V
     - 1.532 to 1.579 V
   * - READY rises, time and supply
     - 1001.5 us, 1.620 V
     - 812.5 us, 1.608 V
   * - Rises of READY, and rises before the release of RST_N
     - 1, 0
     - 1, 0
   * - Time from 1.62 V to READY and Vref within 0.5 percent (limit 100 us)
     - 1.5 us
     - -5.7 us
   * - Highest Vref over the ramp, and the supply there
     - 0.8028 V at 1.605 V
     - 0.8031 V at 1.585 V
   * - Vref, and code found
     - 0.8012 V, 16
     - 0.7998 V, 16

READY never rises before the supply has passed the detector's threshold. At ff_hot the search ends below
1.62 V and READY rises 5.7 us before the supply reaches it, with the same code and Vref as the 20 us
power-up. The highest Vref lies 1.6 and 3.3 mV above the final value. Before the gate floor and the pin
hold Vref reached 1.305 V at ss_cold.

Supply dips after READY
-----------------------

``make supply-dip`` runs the ``dip`` bench of sign-off: a power-up from the 20 us ramp, then two dips of
the supply to 1.2 V with 1 us edges, the first straight back at 90 us and the second held for 10 us at
167 us, in one transient.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Highest Vref from the first dip to the end (dip_vref_peak)
     - 0.84 V at most
     - 0.8009 V
     - 0.8019 V
     - 0.8006 V
   * - Longest time READY is high with Vref outside 0.5 percent (dip_ready_false)
     - 0.5 us at most
     - 0.134 us
     - 0
     - 0.377 us
   * - Vref leaves its band, after the start of each dip
     -
     - 0.40 us
     - 0.39 us
     - 0.33 us
   * - RST_N falls, after the start of each dip
     -
     - 0.53 us
     - 0.37 us
     - 0.70 us
   * - Time from 1.62 V to READY after the second dip
     - (100 us)
     - 56.8 us
     - 56.5 us
     - 57.0 us
   * - Vref and code before the dips and at the end
     -
     - 0.8003 V, 16 and 16
     - 0.8012 V, 16 and 16
     - 0.7998 V, 16 and 16

Both dips give the same times, since the supply is still falling when RST_N falls. The gate floor keeps the
mirrors near their running current while the supply is low, and the pin is held at VSS until about 9 us
after both flags are good, so Vref never rises above its settled value. Before this change the same dip
took Vref to 1.691, 1.525 and 0.914 V while READY was low. At ss_cold RST_N falls before Vref leaves its
band. At ff_hot the supply comparator's feed-forward capacitor and its 1 uA tail bring RST_N down 0.70 us
into the dip, 0.12 us within the row.

Line transient
--------------

``make line-step`` steps the supply from the corner's value to 1.98 V, then to 1.62 V and back with 1 us
edges, with the calibration at rest, and gives Vref's largest move from its level before each step.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest move, 1.98 to 1.62 V
     - 16.4 mV
     - 16.3 mV
     - 15.4 mV
   * - Largest move, 1.62 to 1.98 V
     - 14.7 mV
     - 14.5 mV
     - 14.3 mV
   * - Settled shift between 1.98 and 1.62 V
     - 0.32 mV
     - 0.18 mV
     - 0.43 mV
   * - Lowest RST_N
     - 1.62 V
     - 1.62 V
     - 1.62 V

Such steps stay above the supply detector's falling threshold, so RST_N and READY stay high while Vref is
out of its 0.5 percent band. This is the reference's line-transient response, which no supply flag can
follow to 0.5 percent.

Supply detector over the seeds
------------------------------

``make reset-seeds`` runs the reset bench on its 1 ms ramp over the 20 fixed seeds at tt, ss_cold and
ff_hot.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Supply at the release of RST_N, without mismatch
     - 1.45 to 1.58 V
     - 1.515 V
     - 1.531 V
     - 1.496 V
   * - Supply at the release of RST_N, 20 seeds
     - 1.45 to 1.58 V
     - 1.490 to 1.543 V
     - 1.507 to 1.555 V
     - 1.470 to 1.528 V
   * - Sigma over the seeds
     -
     - 16.2 mV
     - 14.5 mV
     - 17.3 mV
   * - RST_N pulses below 1.5 V
     - none
     - 0
     - 0
     - 0
   * - Logic floor of the reset gate
     -
     - 0.28 to 0.36 V
     - 0.57 to 0.63 V
     - 0.09 to 0.20 V

Every seed releases inside the limits at every corner. The nearest seed is 20 mV above the lower limit at
ff_hot and 25 mV below the upper one at ss_cold, more than one sigma either way. Before the detector was
recentred the seeds at ff_hot ran from 1.4454 to 1.5277 V, one of them below 1.45 V.

The model's spread against the transistors
------------------------------------------

The ``model`` bench of sign-off draws a thousand parts at tt from seeded runs of every device group at six
temperatures, and the power-up bench runs 20 transistor seeds at tt, each at its own 27 C code. Both
figures below come from the sign-off run of the commit that carries this file.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model, 1000 draws
     - Model, median range of 50 groups of 20
     - Transistors, 20 seeds
   * - Temperature coefficient
     - 0.81 to 56.2 ppm/C (median 11.4, 95th percentile 32.6)
     - 2.0 to 33.8 ppm/C
     - 3.03 to 26.20 ppm/C
   * - Vref after calibration
     - 0.7873 to 0.8103 V
     - 0.7930 to 0.8059 V
     - 0.7949 to 0.8102 V

The model's spread of Vref matches the seeds (a sigma of 3.6 mV). Its spread of the temperature
coefficient is now wider than the seeds', where it used to be narrower. Split by device group in a
scratch run, Q1 alone gives a median of 7.9 and a 95th percentile of 23.1 ppm/C, because the kit draws a
pnp's mismatch on BF and ISE and the resulting error of Q1's VBE at -40 C and at 85 C is nearly
uncorrelated (0.05). The forcing amplifier's offset adds 1.5 mV of Vref sigma that calibration cannot see,
and M2 2.1 mV. Whether the model overstates Q1's shapes or the 20 seeds are a lucky draw was not settled,
which would need a seed-for-seed comparison. The group medians, the sigma and the split by device group
were computed afterwards from the draws of an earlier run of the same bench, before one switch was added
to the amplifier's output cell, which changed the seeded draws.

The model at the crossings
--------------------------

``make model-crossings`` runs the ``model`` bench at the three crossing corners. Each run takes its
parameters from its own fixtures, compares the model with a DC sweep of the whole circuit at the code of
the model's own calibration (16 at every crossing), and calibrates a thousand draws.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low_supply
     - ss_cold_low_rc
     - ff_hot_high_rc
   * - Model against transistors (limit 1.5 mV)
     - 0.040 mV
     - 0.024 mV
     - 0.076 mV
   * - Calibration yield over 1000 draws (stretch, 99 percent)
     - 99.8 percent
     - 99.7 percent
     - 99.6 percent
   * - Gain from amplifier offset to Vref
     - 6.85 mV/mV
     - 7.19 mV/mV
     - 6.84 mV/mV
   * - Untrimmed offset, sigma
     - 1.04 mV
     - 1.15 mV
     - 1.07 mV
   * - Largest residual offset
     - 0.347 mV
     - 0.371 mV
     - 0.304 mV
   * - Vref over the draws
     - 0.7888 to 0.8113 V
     - 0.7885 to 0.8124 V
     - 0.7872 to 0.8110 V
   * - Temperature coefficient, 95th percentile and largest
     - 32.2, 54.3 ppm/C
     - 31.7, 58.5 ppm/C
     - 30.9, 54.7 ppm/C
   * - Output noise, 10 Hz to 100 kHz
     - 223 uV
     - 187 uV
     - 257 uV

The noise follows the resistor corner, because the core's thermal noise grows with its resistors.

Trim linearity
--------------

``make trim-linearity`` balances the amplifier, its DAC and its start-up at every code, on the core's VA and
PGATE at the corner's own temperature, without mismatch, and compares each code with the model's straight
line.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest departure from the model's line
     - 0.046 LSB (code 28)
     - 0.040 LSB (code 24)
     - 0.049 LSB (code 28)
   * - Largest step error
     - 0.024 LSB (15 to 16)
     - 0.023 LSB (15 to 16)
     - 0.023 LSB (15 to 16)
   * - Steps that do not rise
     - 0
     - 0
     - 0

The DAC's own mismatch is not in this run. The model draws it as a step error of each bit, from seeded
amplifiers.

Noise down to 0.1 Hz
--------------------

``make noise-wide`` runs the model's noise from 0.1 Hz to 100 kHz, from the same ``.noise`` runs of the
core on its ideal loop, the amplifier and the filter. It gives 236.8 uV at tt, 232.9 uV at ss_cold and
236.8 uV at ff_hot, against 221.5, 216.5 and 221.9 uV from 10 Hz, so the two decades below 10 Hz add about
85 uV in quadrature, nearly all flicker noise. The model stops at 100 kHz because it takes the gain from the
amplifier's input noise to Vref as flat, which no longer holds near the loop's crossover.
