Design failures
===============

Each note gives what failed, its cause and the fix. Runs are named by bench
and corner as `signoff sim signoff/kulta.toml BENCH --corner CORNER`, or by
the block deck that showed the failure. The block decks were scratch
decks of the block design work and are not in the repository, so their
figures cannot be rerun from it; the signoff benches can.

TIA offset loop could not pull negative offsets
-----------------------------------------------
The first offset loop left -19 to -1445 mV at the TIA output 21 us after a
negative offset step of 75 to 150 uA per side at X, at every corner (block
settle decks of the TIA at tt, ss_hot, ss_cold and ff_cold). The PMOS trim
pair balanced near the bottom of the single-stage NMOS integrator's output
range, so the trim gate could not go lower. The fix is a two-stage
integrator (degenerated input pair, PMOS common-source output, Miller
capacitor with a series zero resistor) and a trim reference taken from a
1/20 replica of one trim device. The same decks then left at most 0.14 mV
after steps of both signs.

Quad collector-emitter voltage under overload at ss_hot
-------------------------------------------------------
With the TIA alone on ideal bias, a 600 uA echo at code 00 took the
smallest quad VCE to 0.496 V at ss_hot, against the specification's 0.5 V.
The X clamps are exponential, so a lower threshold raises their idle
current, which loads X and cuts the bandwidth. Three clamp resistors were
tried at 242, 205 and 170 um: smallest quad VCE 0.496, 0.511 and 0.525 V
against ss_hot bandwidth 133.3, 130.8 and 127.1 MHz, so the first stayed.
In the whole channel, with the real bias generator, the headroom bench
gives 0.576 V at ss_hot (`signoff run signoff/kulta.toml`, 2026-12-20), and
the quad_vce row is met at every corner.

Whole-channel operating point failed with a behavioural echo source
-------------------------------------------------------------------
The first harness drove the echo from a behavioural current source scaled
by a unit pulse node. The whole channel's operating point then failed in
gmin and source stepping at tt, although the same blocks converged without
that source. The echo is now a piecewise-linear current source whose
values are parameter expressions, and the operating point converges in
dynamic gmin stepping.

Differential loop probe drove both sides in phase
-------------------------------------------------
The first stab bench set the AC magnitude and phase of each probe source in
one `alter` command. ngspice applied only the magnitude, so the "antiphase"
probe of the TIA's differential loop was a common-mode probe and showed a
loop gain of 0.002. Each parameter now has its own `alter`, and the TIA
loop shows 68.5 degrees at 615 MHz at tt.

Quad bias follows the rsil corner
---------------------------------
The plan asks for 1.5 mA per side at every corner. The replica servo holds
k times I_REF, and I_REF is a delta-VBE over rsil, so the quad current
follows the rsil sheet resistance: 1.29 to 1.72 mA per side across the four
corners (block DC decks of the bias generator). The specification's bound
of more than 600 uA holds with margin. A current independent of rsil would
need a reference that the kit does not have on chip.

Operating point at the cold corners
-----------------------------------
Newton, gmin and source stepping failed for some gain codes at ss_cold and
ff_cold on the whole channel (pulse and ac benches), although every block
converged alone. The transient fallback then stopped with "timestep too
small" in the PTAT core's diode unit, the kit's self-heating stall at zero
current when cold. The core units now run without self-heating, and the
benches fall back on a transient operating point with the supplies ramped
over 10 us and 30 us to settle. Note that after such a ramped operating
point ngspice leaves the supplies at the ramp's start for the next analysis
of the same circuit: the noise run after the AC run read 4e13 pA/rtHz at
the cold corners. Every bench therefore resets the circuit before each
analysis after its first.

Gain code change collapses the quad's emitter current
-----------------------------------------------------
A step from code 00 to code 10 (settle bench at tt, and the front end alone)
moves VCP down by about 120 mV and VCN up by about 100 mV at once. The quad's
emitter node drops from 0.53 to 0.40 V, so its current falls by a quarter
until the replica servo restores the ladder's common mode, which takes more
than 100 ns. Meanwhile the X sources push X to 2.1 V, the quad sees 1.67 V
collector-emitter and the TIA's stage 1 saturates; ngspice then stops with
"timestep too small" in stage 1 about 106 ns after the step, with or without
HBT self-heating. The offset_settle row therefore has no figure yet. The fix
to try is a ladder that places VCP and VCN symmetrically about the servoed
common mode, so that the emitter node moves by only VT ln 2 between codes,
and a common-mode limit on X.

Operating point under mismatch
------------------------------
In the full run of 2026-12-20 (`signoff run signoff/kulta.toml`), 22 of
the 80 mismatch samples of the mc bench (7 at tt, 12 at ss_hot, 3 at
ff_cold), 7 of the 20 of the pulse2 bench and 12 of 20 of the ratios bench
found no operating point: Newton, gmin and source stepping
failed, and the ramped transient fallback stopped with "timestep too small"
in the PTAT core, the TIA's stage 1 or the discriminator's stage 1. The
delay_sigma and weak_echo_yield rows therefore stand on the pending list.
The next step is a start-up path that keeps the TIA's stage 1 out of
saturation while X is still unbiased, which also serves the code-change
case above.

Weak echoes under mismatch
--------------------------
Of the 13 mismatch samples of the pulse2 bench (2 uA at gain 1, tt) that
found an operating point, 3 gave a correct pulse; the others gave no
crossing, a pulse under 1.5 ns or a pulse that started before the echo. The
likely cause, not yet measured, is the offset of the TIA's offset-loop
integrator, whose input is an hv-NMOS pair of 10 by 2 um: the loop nulls the
TIA output only to that offset, and the arm threshold is 20 mV against a
44 mV peak. A bipolar or much larger MOS input pair for that integrator is
the fix to try.

Delay sigma
-----------
The mc bench gives 13.1, 9.5, 6.9 and 7.8 ps of delay sigma at 20 uA at tt,
ss_hot, ss_cold and ff_cold (limit 5 ps) over the samples that ran. The post-amplifier's own offset is nulled by the loop in
the discriminator, so the spread comes from later in the chain or from the
loop's own integrator; the contributions have not been separated yet.

Walk echoes were not at rest
----------------------------
The walk bench gave 8471.3 ps for a 5 uA echo at gain 1 and tt, and the
gainstep bench 8477.0 ps for the same echo. Single-echo runs of the whole
channel at tt (scratch decks, 2026-12-20) gave 8477.05 ps with the echo 5 ns
after the operating point, 8476.99 ps with a 10 ps time step and 8477.03 ps
with the echo 125 ns in, and 8471.31 ps as the third echo of the walk burst.
So neither the time step nor settling after the operating point was the
cause. The earlier echoes of the burst, 60 ns apart, left the post output
1.8 mV (0.18 mV at the post input) away from rest when the next echo
arrived. The bias network of the discriminator's CR shunts, 2.5 kOhm per
side against a 10 pF differential bypass, has a time constant of about
50 ns by hand, which fits that slow return; it was not isolated in a run of
its own. Every walk echo now starts from the
operating point in a run of its own, and the 5 uA echo at gain 1 gives
8477.0 ps in both benches at tt (`signoff sim signoff/kulta.toml walk
--corner tt`, 2026-12-20). The short runs also need less simulated time
than the bursts did.
