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
``make crossed`` of 2026-12-21 ran all five corners on the cells of commit
47e741e: the quad and the TIA extracted with their dummies biased from
VDUM, the nodesets of the locked corners (a crossed corner takes the set of
the locked corner with its supply, or none at 2.25 V and 85 C), and the
start-up deck with trtol=1 above 2.3 V. Each run used one ngspice thread.
The table is the run's ``build/crossed/table.md`` in short.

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
     - 233.5
     - 229.2
     - 240.0
     - 152.7
     - 150.2
   * - pulse: correct codes
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
   * - stab: TIA, CMFB, offset, post, bias loops, deg
     - 60.2, 84.4, 84.8, 79.9, 82.5
     - 60.4, 85.7, 82.8, 82.2, 83.9
     - 58.0, 77.9, 91.2, 81.3, 84.7
     - 62.3, 83.7, 89.2, 78.7, 83.0
     - 62.3, 80.0, 97.1, 77.7, 81.7
   * - headroom: vce_max V, quad_vce V, post_saturation V
     - 1.305, 0.526, 0.274
     - 1.323, 0.560, 0.271
     - 1.458, 0.815, 0.294
     - 1.237, 0.505, 0.259
     - 1.374, 0.785, 0.279
   * - headroom: input_bias uA, emitter_current %
     - 1786, 0.006187
     - 1784, 0.02535
     - 1701, 0.08410
     - 1353, 0.004756
     - 1281, 0.01183
   * - startup: settling after the ramp, us
     - stopped at 20.1 us
     - stopped at 16.8 us
     - over 30 minutes
     - stopped at 29.5 us
     - 16.23

What failed
-----------
Every row that ran is met. Start-up settles 16.23 us after the ramp at
ff_rwcs_cold_high, where it stopped at 7.4 us before the time step was held
to the truncation error above 2.3 V. At the three corners at 2.25 V and
85 C it runs with the default tolerance and stops with "timestep too small"
at 20.1, 16.8 and 29.5 us, naming the post-amplifier's xq2n06, as the
locked tt and ff_cold did at the default. A scratch copy of the
ff_hot_low run with trtol=1 ran through (179 s of CPU). At
ss_rbcs_cold_high, slow transistors at 2.75 V and -40 C, trtol=1 applies
and the run did not finish in its 30 minutes, as ss_cold did not in 13
minutes with that tolerance; at the default it settled in 5.45 us in the
record before.

The record before (2026-12-21, dummies at zero bias, start-up at the default
tolerance everywhere) settled 5.45 us at ss_rbcs_cold_high and stopped at
the other four corners. The earlier record (2026-12-20, before the TIA's
fingers were merged and its X clamp redrawn) missed nothing either where its
runs finished; its start-up runs stopped or ran over 30 minutes at four
corners.
