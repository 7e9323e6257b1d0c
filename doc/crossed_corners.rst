Crossed corners
===============

The locked corners pair slow transistors with high resistors and fast
transistors with low ones. The crossed corners below pair them the other way,
or put the fast process at the hot end of the range with the low supply. They
are defined in ``signoff/crossed/kulta.toml``, which adds them to the
channel's configuration, and ``make crossed`` runs each block's shortest
bench there: startup for the bias block, headroom for the quad, ac for the
TIA, pulse for the post-amplifier, discriminator and arm, and stab for the
loops. The locked corners stay as they are, and ss at -40 C and 2.25 V is the
locked ss_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature
     - Resistors and capacitors, HBT
   * - ff_hot_low
     - ff, 2.25 V, 85 C
     - bcs, bcs
   * - ss_rbcs_hot_low
     - ss, 2.25 V, 85 C
     - bcs, wcs
   * - ss_rbcs_cold_high
     - ss, 2.75 V, -40 C
     - bcs, wcs
   * - ff_rwcs_hot_low
     - ff, 2.25 V, 85 C
     - wcs, bcs
   * - ff_rwcs_cold_high
     - ff, 2.75 V, -40 C
     - wcs, bcs

What ran
--------
``make crossed`` of 2026-12-21 ran all five corners on the cells that
landed: the quad and the TIA extracted (the TIA with its end dummies and
start-up devices), the arm with its degenerated steering pair and the
discriminator with its held dump cascode, and the benches with the
breakpoint-free echo. Each run used one ngspice thread. The table is the
run's ``build/crossed/table.md`` in short.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_rbcs_hot_low
     - ss_rbcs_cold_high
     - ff_rwcs_hot_low
     - ff_rwcs_cold_high
   * - ac: noise, pA/rtHz
     - 9.78
     - 9.85
     - 8.88
     - 8.51
     - 7.58
   * - ac: transimpedance, kOhm
     - 21.17
     - 20.97
     - 20.74
     - 25.87
     - 25.38
   * - ac: bandwidth, MHz
     - 233.4
     - 229.1
     - 239.8
     - 152.6
     - 150.1
   * - pulse: correct codes
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
   * - stab: TIA, CMFB, offset, post, bias loops, deg
     - 60.3, 84.4, 84.8, 79.9, 82.5
     - 60.4, 85.7, 82.8, 82.2, 83.9
     - 58.1, 77.9, 91.2, 81.3, 84.7
     - 62.3, 83.7, 89.2, 78.7, 83.0
     - 62.3, 80.0, 97.1, 77.7, 81.7
   * - headroom: vce_max V, quad_vce V, post_saturation V
     - 1.305, 0.526, 0.274
     - 1.324, 0.560, 0.271
     - 1.458, 0.815, 0.293
     - 1.238, 0.505, 0.259
     - 1.374, 0.785, 0.274
   * - headroom: input_bias uA, emitter_current %
     - 1786, 0.006186
     - 1784, 0.02538
     - 1701, 0.08405
     - 1353, 0.00475
     - 1281, 0.01183
   * - startup: settling after the ramp, us
     - stopped at 20.1 us
     - stopped at 16.8 us
     - 5.45
     - stopped at 29.4 us
     - stopped at 7.4 us


What failed
-----------
Every row that ran is met. Headroom now runs through at ff_hot_low, where it
stopped in the earlier record, because the discriminator's dump-cascode
emitter no longer floats while armed (doc/failures.rst). Start-up settles 5.45 us after the ramp at ss_rbcs_cold_high and stops in ngspice at the other four crossed corners, at 20.1, 16.8, 29.4 and 7.4 us, with "timestep too small". Where
it stops, ngspice names a post-amplifier HBT, which is stale, as at the
locked corners tt and ff_cold: the channel's start-up stays on the pending
list, and these corners stand under crossed_corners there.

The earlier record (2026-12-20, before the TIA's fingers were merged and its
X clamp redrawn) missed nothing either where its runs finished; its start-up
runs stopped or ran over 30 minutes at four corners.
