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
The run of 2026-12-20 (``make crossed``, stopped before the end to free the
machine for the CI run) covered ff_hot_low and part of ss_rbcs_hot_low on
the channel with the extracted quad. The other three corners did not run.

.. list-table::
   :header-rows: 1

   * - Bench
     - ff_hot_low
     - ss_rbcs_hot_low
   * - ac
     - 21.21 kOhm, 226.6 MHz, noise 10.01 pA/rtHz (misses 10)
     - 20.96 kOhm, 220.9 MHz, noise 10.09 pA/rtHz (misses 10)
   * - pulse
     - 4 of 4 codes correct
     - 4 of 4 codes correct
   * - stab
     - TIA 68.2, CMFB 90.4, offset 86.7, post 78.2, bias 82.7 deg
     - not run
   * - headroom
     - no figure (bench fault, mended)
     - not finished
   * - startup
     - transient stopped at 12.9 us, "timestep too small" in the arm's
       third stage (mended, see below)
     - no figure (bench fault, mended)

What failed and what was mended
-------------------------------
Two failures were faults of the benches, not of the circuit. The headroom
figure counted the quad's HBTs from the listing and found 100 instead of 64,
because the extracted quad carries its 36 dummies; it now counts the devices
whose emitters sit on INP or INN. The start-up bench watched two quad HBTs
by name, and the extraction renames them, so one watched current read zero;
it now watches the drop across the emitter resistors (V(INP) and V(INN)).

The noise row misses at both hot crossed corners with low-resistance
passives, by 0.1 and 0.9 %. The thermal noise current of the rsil emitter
resistors and of the X-source degeneration rises with temperature and falls
with resistance, and the locked ss_hot corner pairs the hot end with high
resistors (8.7 pA/rtHz there). The transimpedance and bandwidth keep their
margins at both corners (at least 20.96 kOhm, at most 226.6 MHz), so Rf and
Cf were not recentred. The noise misses stand on the pending list.

The start-up transient at ff_hot_low stopped with "timestep too small" in
the arm's third stage 2.9 us after the ramp, in two runs. The same deck ran
through with the first cut's arm, and with the new arm with self-heating off
in its HBTs, and both settled 2.9 us after the ramp (scratch copies of the
run folder, 2026-12-20). The kit's thermal model stalls where a switching
stage leaves one side at zero current, as it did in the PTAT core, and the
arm's units dissipate tens of uW, so self-heating is now off in every arm
unit.
