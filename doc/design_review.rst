Design review
=============

The plan of the channel was reviewed before design work by reviewers who had
no part in it and who worked concrete failing cases through it by hand. The
table below keeps each finding, the fix that the channel carries and the
bench or row that covers it. Findings R1 to R11 come from the first review of
the plan; C1 to C4 come from a second review of the plan and the
specification; D1 to D9 come from a review of the first cut of the whole
channel, E1 to E4 from a review of the revised plan, and F1 to F7 from a
review of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Quad mismatch gives about 3 uA input-referred offset at gain 1, so most
       parts arm with no echo or never arm at 2 uA; at gain 1/16 a pair
       difference saturates the TIA.
     - serious
     - Differential offset loop from the TIA output onto the X-node sources;
       busy is held for 20.48 us after reset or a code change.
     - row offset_loop (stab bench); project row weak_echo_yield (pulse2
       bench, 20 mismatch samples at tt)
   * - R2
     - A CML post output cannot stay linear to 37.5 uA times Zt, and the
       compression delays the CR crossing by 80 to 250 ps.
     - serious
     - CR at the TIA output, post after it and allowed to limit; two-stage
       TIA core linear to 0.45 V per side.
     - row walk; project row tia_compression (linearity bench)
   * - R3
     - A one-junction replica ignores Vc, so the quad's emitter current steps
       by about 20 % between codes.
     - serious
     - Half-quad replica on the same Vc taps with an rsil copy of R_E.
     - rows emitter_current (headroom bench) and delay_step
   * - R4
     - A TIA emitter follower with its collector on VDD sees 1.66 V at
       ss_cold with a 600 uA echo at gain 1/16.
     - serious
     - No follower on VDD; Rf is driven from the stage 2 outputs.
     - row vce_max, with 600 uA echoes at codes 10 and 00 (headroom bench)
   * - R5
     - A single-instance pair after the CR gives about 28 ps of delay sigma.
     - serious
     - Post input of 32 instances per side, arm pair of 16, quad devices of
       16, no m copies and never mm_ok=0.
     - row delay_sigma (mc bench, 20 samples at every corner)
   * - R6
     - A fixed voltage across rsil gives 0.89 mA of input bias at ss_hot, and
       a 600 uA echo then moves the crossing by 21 to 24 ps.
     - moderate
     - 1.5 mA per side at every corner from a reference current through the
       replica.
     - rows walk and input_bias
   * - R7
     - A 600 uA echo at gain 1 lifts X to the PMOS sources' compliance and
       gives the quad 1.8 V collector-emitter.
     - moderate
     - Clamps on X+ and X-.
     - rows vce_max and quad_vce (headroom bench, 600 uA at code 00)
   * - R8
     - With two instances per quad device, gain 1/16 is off by 57 % (sigma).
     - moderate
     - 16 instances per device.
     - stretch rows gain_ratio_4_spread and gain_ratio_16_spread (ratios
       bench, 20 samples)
   * - R9
     - The photodiode between two pins at one DC level has no reverse bias.
     - moderate
     - The diode is biased off-chip and AC-coupled; benches use its AC
       equivalent.
     - application circuit in the README
   * - R10
     - The rising edge at ss_hot lands 9.5 to 9.9 ns after the echo start
       against a 10 ns window.
     - minor
     - The pulse test's window is 1 to 15 ns.
     - pulse bench (pulse_check in kulta/measure.py)
   * - R11
     - The CI estimate was low.
     - minor
     - 8,000 CPU seconds planned for the whole run.
     - CI time of the full run, stated in the README
   * - C1
     - The post-amplifier's offset, 0.65 mV (sigma) with 32 units per side,
       moves the crossing by about 50 ps at 2 uA and uses the whole 5 ps
       delay sigma at 20 uA; the TIA's offset loop does not reach it.
     - serious
     - A slow offset-null loop in the discriminator senses the post output
       and moves the post input's DC difference through the CR shunt bias,
       with the WALK current as its reference, so the loop keeps the walk
       offset and nulls the post's own.
     - row delay_sigma (mc bench); project row walk_mismatch (walk_gain1
       bench, 10 samples at tt)
   * - C2
     - Busy falls for one clock before a pending code change, so a shot can
       meet an unsettled channel.
     - moderate
     - Busy stays high from the end of a window until pending codes are
       copied and settled, and a shot takes priority over copying when idle.
     - row logic_bench (directed sequences for a shot and a code change on
       one edge and a code change inside each window); project rows
       register_settle and register_hold (register bench, kulta_ctrl in the
       whole channel at tt)
   * - C3
     - Nothing checks that the offset loop settles within the 20.48 us
       settle window after a code change.
     - serious
     - Project row offset_settle: TIA output 20 us after a step in either
       direction less its settled value, at most 2 mV, on two mismatch
       samples at every corner.
     - settle bench
   * - C4
     - Quad mismatch at gain 1/16 (sigma 20 % of gain) lets a 600 uA echo
       overdrive the TIA.
     - moderate
     - A per-part trim of the code 10 Vc tap against the quad's mean offset,
       if the untrimmed part misses.
     - project rows quad_offset_walk and quad_offset_vce (quad_offset bench,
       600 uA at gain 1/16 against 36 uA at gain 1, 10 samples at tt)
   * - D1
     - The TIA offset loop's integrator, two separate 5 uA tails on a small
       NMOS pair, left tens of mV (sigma) at the TIA output against a 20 mV
       arm threshold; 3 of 13 samples gave a correct 2 uA pulse.
     - serious
     - One 10 uA common tail, four 40/10 um PMOS per side in their own
       wells, matched 120 kOhm legs to the tail, a degenerated NMOS mirror
       and a passive divider with a pole near 2 MHz ahead of the pair.
     - project row tia_offset (offset bench, sigma of 20 samples at tt);
       weak_echo_yield (pulse2 bench)
   * - D2
     - A code change moved the conducting base of the quad, its emitter
       current collapsed, and X rose to 2.1 V.
     - serious
     - VCP stays on the servoed ladder top and only VCN steps; the VCN switch
       gates slew over about 100 ns; a PMOS limit holds the X common mode
       within about 0.3 V of its target.
     - offset_settle (settle bench, every corner, 2 samples); vce_max and
       quad_vce with both code changes (headroom bench)
   * - D3
     - The settle bench replaced the post and disc by ideal sources and read
       the absolute TIA output.
     - serious
     - The settle bench simulates the whole channel, steps 00 to 10 and 10 to
       00, and reads the TIA output 20 us after each step less its settled
       value at the new code.
     - offset_settle
   * - D4
     - The walk curve was U-shaped, and every non-zero WALK code added walk.
     - serious
     - The Cherry-Hooper first stage now limits before the second, whose
       tail was raised, and the post input and comparator levels were reset,
       so no post or comparator HBT saturates. The WALK step is 0.42 of the
       first cut's, and `make trim` finds an interior code.
     - walk; project rows post_saturation (headroom bench) and walk_mismatch
       (walk_gain1 bench); `make trim` table in benches/trim.inc
   * - D5
     - The null loop's two shunt-bias sinks mismatched by about 1.8 uA
       against a range of +-10 mV, and the 8-unit comparator stage sat
       outside the null.
     - serious
     - One shared sink and resistor set both shunt nodes through matched
       2 kOhm resistors; the actuator covers about +-31 mV; the comparator's
       first stage has 32 units per side; the mc bench prints the null
       integrator's output (null_v).
     - delay_sigma (mc bench); walk_mismatch
   * - D6
     - Newton, gmin and source stepping failed at the cold corners and in
       22 of 80 mismatch samples.
     - serious
     - The arm's hysteresis was steered from its own outputs at DC, which
       closed a latch through the comparator and the TIA offset loop. Its
       steering gates now follow the outputs through a 100 ns high-pass, so
       at DC the hysteresis current splits evenly. The disc's null
       integrator has a bounded DC gain. Self-heating is off in the arm's
       HBTs. It was switched off for stalls at zero current, which were
       later traced to Newton divergences (F1), and turning it on again
       stopped settle at ss_cold in CI. The start-up, headroom and settle benches,
       whose microsecond transients stalled the same way elsewhere, hold
       their time step with trtol=1 (see doc/failures.rst).
     - every bench at every corner; the CI run's logs are searched for the
       transient fallback (see the README)
   * - D7
     - The gain ratios were 12 % low at both steps.
     - moderate
     - None: the card's ohmic emitter resistance of the 16-unit devices
       (1.78 Ohm) explains most of it; Vc stays as specified.
     - gain_ratio_4 and gain_ratio_16 (reported); README, gain ratios
   * - D8
     - The transimpedance and bandwidth margins were thin at the corners.
     - moderate
     - Crossed corners run; see doc/crossed_corners.rst. With stage 1 of
       the TIA at four units per side and the TIA extracted in the channel,
       the bandwidth reached 261 MHz at ff_cold; Cf grew from 5.16 to
       5.37 um square units, which recentred it to 145 to 233 MHz over the
       locked corners (ac bench, 2026-12-20).
     - transimpedance, bandwidth; crossed-corner record
   * - D9
     - The gainstep and walk benches disagreed by 6 ps on one 5 uA echo.
     - moderate
     - The walk burst's earlier echoes left the discriminator out of rest;
       every walk echo now starts from the operating point.
     - walk and gainstep benches on the 5 uA echo at gain 1 (see
       doc/failures.rst)
   * - E1
     - The VCN bypass to VSS shared charge with the ladder top on a code
       change.
     - serious
     - The VCN bypass returns to VCP, which is the ladder top at every code,
       and the switch gates slew.
     - vce_max and quad_vce with both code changes; offset_settle
   * - E2
     - An undegenerated integrator pair slewed after a code change.
     - serious
     - The common-tail pair is degenerated by 120 kOhm legs (about 0.6 V,
       not the 1 V planned, because the tail and pair need 1.14 V at
       2.25 V and -40 C); it stays linear for +-3 V at the TIA output.
     - offset_settle at ss_cold under mismatch
   * - E3
     - A null loop that sensed after the WALK injection would integrate the
       WALK offset away.
     - serious
     - The WALK current stays the reference of the sense network at the post
       output.
     - `make trim` table with an interior best code; walk
   * - E4
     - The CI budget did not fit 30 minutes.
     - serious
     - Walk under mismatch over the gain 1 band only, settle with a 10 ns
       step between edges, the walk echoes as short single runs, and no
       transient fallback. The extracted TIA doubled the time; the channel
       now simulates it with its MOS fingers merged back into multi-finger
       devices (``make extract``). Not met: the CI run and the 80 ns
       transient still take longer than planned.
     - CI time and CPU table in the README
   * - F1
     - Start-up, headroom and settle stopped in ngspice at some corners; the
       stalls were Newton divergences, not self-heating.
     - serious
     - X-source gate clamp and start-up pull-down in the TIA, so stage 1
       turns on with the supply; a held current in the discriminator's dump
       cascode, so EMD never floats; degenerated hysteresis steering in the
       arm, so its loop through the high-pass stays near a gain of 3. The
       post's TAIL2 has no common-mode peak at any corner. Start-up at tt
       and ff_cold, which still stopped at the arm's release and during the
       ramp, runs through with the time step held to the truncation error
       (trtol=1) there.
     - startup, headroom and settle at every corner; tail bench;
       doc/failures.rst
   * - F2
     - delay_sigma at ss_hot rested on a hot-only term and on the draw.
     - serious
     - Split of the spread by block and by device class at ss_hot with the
       same 20 seeds (``make delay-split``, doc/delay_split.rst); no single
       block dominates, so no fix has reached 3.9 ps yet. The mc bench
       prints the X-node bias and the null drive at the operating point.
     - delay_sigma at every corner (pending at ss_hot)
   * - F3
     - CI did not fit a 2-core machine.
     - serious
     - A breakpoint-free echo, 25 ps steps in the delay benches, transients
       stopped at the crossing, and fewer operating points in settle. The
       gmin stepping came from the 40 dummies of the quad and the TIA at
       zero bias, where a kit HBT never converges by Newton: their bases
       now sit on VDUM from the dummy-bias cell, and each deck starts from
       a nodeset of its corner (``make nodesets``), so an operating point
       at tt, ss_cold and ff_cold converges in about 16 Newton iterations.
       ss_hot keeps gmin stepping (self-heating at 85 C, doc/failures.rst).
       The whole CI run takes 11,141 CPU seconds (clean-clone run of commit
       47e741e), within 12,000 but not within 10,000.
     - CPU time and table in the README; ``make speed``
   * - F4
     - post_saturation was judged on a smaller echo than the largest of
       its band.
     - moderate
     - The headroom bench adds 36 uA at gain 1, and the row takes the worse
       of that echo and 600 uA at gain 1/16.
     - post_saturation
   * - F5
     - The stand-in route check read the script's constants.
     - minor
     - ``layout/routes.py`` measures each unit's collector route in the
       written GDS (Metal2 stub, Metal3 track, Metal4 trunk to the bar).
     - ``make layout``; tests/test_routes.py with the planted route slip
   * - F6
     - The TIA's stage rows had no end dummies, and both end units were P
       units.
     - minor
     - A dummy at each end and the order p n n p n p p n, one end unit per
       side on one centroid.
     - tia DRC and LVS; tia_zt and tia_bw
   * - F7
     - The crossed-corner record and walk under mismatch predated the
       final cells.
     - moderate
     - Both rerun on the cells that landed.
     - doc/crossed_corners.rst; ``make walk-mismatch`` in the README

After the repairs, delay_sigma still stood at 13 ps at tt. Its cause was
outside the review's findings: the kit draws each HBT instance's area with
10 % sigma, and the single-unit Q1 of the PTAT core moved every bias current
by 5 % (sigma), to which the TIA's speed, and with it the channel delay, is
sensitive. The core, stage 1 of the TIA and the TIA's current mirror were
rebuilt for it; doc/failures.rst gives the runs that traced it. The last
of it, a few late samples at ss_hot, came from the X clamp, whose margin
below the X common mode is set by the difference of two small bias
currents; those two devices are now drawn at L = 4 um.
