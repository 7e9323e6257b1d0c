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
``make crossed`` of 2026-12-20 ran all five corners on the channel with the
quad and the TIA extracted, after the PTAT core, stage 1 of the TIA and Cf
had been rebuilt, and before the TIA's common-mode amplifier was enlarged
(doc/failures.rst). Each run used one ngspice thread; the start-up bench
then still held its time step with ``trtol=1``. The table is the run's
``build/crossed/table.md`` in short.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_rbcs_hot_low
     - ss_rbcs_cold_high
     - ff_rwcs_hot_low
     - ff_rwcs_cold_high
   * - ac: noise, pA/rtHz
     - 9.42
     - 9.48
     - 8.59
     - 8.21
     - 7.36
   * - ac: transimpedance, kOhm
     - 21.14
     - 20.94
     - 20.74
     - 25.81
     - 25.38
   * - ac: bandwidth, MHz
     - 223.7
     - 222.8
     - 239.4
     - 144.9
     - 150.0
   * - pulse: correct codes
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
     - 4 of 4
   * - stab: TIA, CMFB, offset, post, bias loops, deg
     - 62.1, 89.2, 84.8, 79.9, 82.6
     - 61.7, 89.5, 82.8, 82.2, 83.9
     - 58.1, 86.3, 91.3, 81.3, 85.1
     - 64.5, 88.8, 89.2, 78.7, 83.1
     - 62.4, 87.2, 97.1, 77.7, 82.0
   * - headroom: vce_max V, quad_vce V, post_saturation V
     - stopped at 12.1 ns in the 600 uA echo ("timestep too small" in a
       TIA HBT)
     - 1.319, 0.604, 0.261
     - 1.456, 0.723, 0.281
     - 1.233, 0.572, 0.253
     - 1.372, 0.697, 0.271
   * - headroom: input_bias uA, emitter_current %
     - stopped
     - 1784, 0.026
     - 1701, 0.084
     - 1353, 0.005
     - 1281, 0.012
   * - startup: settling after the ramp, us
     - 7.83
     - stopped at 16.5 us (post's second stage)
     - not finished in 30 minutes
     - stopped at 35.0 us (post's second stage)
     - not finished in 30 minutes

What failed and what was mended
-------------------------------
The earlier run (two corners, before the rebuild) missed the noise row at
both hot corners with low-resistance passives, 10.01 and 10.09 pA/rtHz.
Four units per side in stage 1 of the TIA lowered the base-resistance noise
at X, and the same corners now give 9.42 and 9.48 pA/rtHz. With stage 1
rebuilt and the TIA extracted, the bandwidth reached 261 MHz at the locked
ff_cold corner; Cf was recentred (5.16 to 5.37 um square units), which is
the D8 repair, and the crossed corners now span 144.9 to 239.4 MHz. The
transimpedance keeps at least 20.74 kOhm.

What fails is numerical, not the circuit: four of the five start-up runs
and the headroom run at ff_hot_low stop in ngspice's time step, where the
kit's HBT self-heating model takes a NaN (doc/failures.rst), or, with
``trtol=1``, take over 30 minutes at the cold corners. Where they ran, the
rows are met. These cases stand on the pending list under crossed_corners.
The earlier bench faults (headroom counting the quad's dummies, start-up
watching renamed quad devices) were mended before this run.
