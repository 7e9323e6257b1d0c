# KULTA

KULTA is the stop-path receiver channel of a pulsed time-of-flight laser rangefinder in IHP SG13G2. It takes the current pulse of an external photodiode, 2 to 600 uA peak, and gives a differential timing pulse for the TDC whose delay holds within ±10 ps while the front-end gain steps from 1 to 1/16. Gain is set in current mode by an npn13G2 Gilbert quad that works as a common-base buffer, so the input impedance and the DC current into the TIA stay the same at every code. A two-stage shunt-feedback HBT TIA turns the current into a voltage, a CR high-pass at its output turns the pulse peak into a zero crossing, and a Cherry-Hooper post-amplifier and a two-stage ECL comparator mark that crossing. An arming comparator on the TIA output enables the comparator for the length of the echo. A slow offset loop holds the TIA output at zero, and a second one nulls the post-amplifier's offset against the WALK reference.

```
 photodiode      GAIN[1:0]                                      WALK[2:0]
 (off-chip bias,    |                                               |
  AC-coupled)   +---v---+  VCP/VCN                                  v
 INP ---+       | bias  |-----+                  +------------- disc -------------+
        |       +-------+     |                  | CR high-pass -> post -> stage 1 |
 INN ---+                     v                  |  offset null      stage 2, CML  |--> OUTP/OUTN
        +-----------------> quad --X--> tia --T--+                       ^        |    (TDC)
                        (common base) (2-stage,  |                       |        |
                                       CMFB,     +----> arm -------------+--------+
                                       offset loop)
```

## Application circuit

The photodiode is reverse-biased off-chip and AC-coupled to INP and INN through capacitors much larger than its own 1.6 pF. INP and INN sit at the same DC level, about 0.5 V, so the diode gets no bias from the chip.

```
        VBIAS (reverse bias)
          |
         R1 (bias resistor, a few kOhm)
          |          Cc2 (>> 1.6 pF)
          +---||---------------------- INN
          |
         --- photodiode, cathode up
         / \
          |          Cc1 (>> 1.6 pF)
          +---||---------------------- INP
          |
         R2 (bias resistor, a few kOhm)
          |
         GND
```

The photocurrent leaves the anode, so the echo current flows into INP and out of INN. The testbenches model this by its AC equivalent: the echo current flowing into INP and out of INN, in parallel with 1.6 pF between the pins and 1.0 pF of wiring from each pin to VSS.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | input | DC-coupled, 0.35 to 0.7 V | photodiode input; echo current flows into INP and out of INN |
| OUTP, OUTN | output | CML from VDD, at least 0.4 V differential into 150 fF per side | OUTP - OUTN rises at the timing point and falls when the arming comparator releases |
| GAIN[1:0] | input | DVDD CMOS | 00 gain 1, 01 gain 1/4, 10 and 11 gain 1/16 |
| WALK[2:0] | input | DVDD CMOS | walk compensation code |
| VDD | supply | 2.25 to 2.75 V | analog supply |
| DVDD | supply | 1.08 to 1.32 V | code pin level |
| VSS | ground | | |

## Results

Every figure below is from the one full clean-clone CI run of this work (`bash .ci/run` with an empty HOME, commit 677f59e, 2026-12-20), in which the channel's `signoff run signoff/kulta.toml` simulated the quad (resistance and capacitance) and the TIA (capacitance) extracted from their layouts and the bias, post-amplifier, discriminator and arm as transistor-level schematics with estimated wire loads on the nets between blocks; no figure comes from a model yet. The rows are the specification's, held at four corners: tt (2.5 V, 27 C), ss_hot (2.25 V, 85 C), ss_cold (2.25 V, -40 C) and ff_cold (2.75 V, -40 C). Rows with mismatch give the statistic of their fixed-seed samples, or the worst sample. Rows that are not met are listed, with their reasons, in `signoff/pending`.

<!-- results: written by `make report` (kulta/report.py) -->
Run: `signoff run signoff/kulta.toml` on 2026-12-20, with the quad and the TIA extracted from their layouts and the other blocks as schematics. Where a row has several samples at a corner, the cell holds the worst. A blank cell was not measured at that corner.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt | at least 4 |  | 4 |  |  |  |
| function | at least 4 |  | 4 | 4 | 4 | 4 |
| delay_step | at most 10 | ps | 2.825 | 1.97 | 3.646 | 4.758 |
| gain_ratio_4 | reported |  | 0.2198 | 0.2213 | 0.2077 | 0.2185 |
| gain_ratio_16 | reported |  | 0.05468 | 0.05501 | 0.05138 | 0.05454 |
| walk | at most 35 | ps | 15.53 | 14 | 26.68 | 20.67 |
| noise | at most 10 | pA/rtHz | 8.383 | 8.266 | 7.394 | 8.546 |
| transimpedance | at least 20 | kOhm | 23.27 | 25.63 | 25.25 | 20.86 |
| bandwidth | 130 to 250 | MHz | 190.8 | 145.1 | 151.4 | 232.6 |
| delay_sigma | at most 5 | ps |  |  |  |  |
| power | at most 60 | mW | 35.06 |  |  |  |
| vce_max | at most 1.5 | V |  |  |  |  |
| quad_vce | at least 0.5 | V |  |  |  |  |
| emitter_current | at most 1 | % |  |  |  |  |
| input_bias | at least 600 | uA |  |  |  |  |
| tia_loop | at least 45 | deg | 60.32 | 64.25 | 62.13 | 59.29 |
| cmfb_loop | at least 45 | deg | 81.13 | 85.4 | 83.73 | 78.96 |
| offset_loop | at least 45 | deg | 90.15 | 87.26 | 94.75 | 92.94 |
| post_loop | at least 45 | deg | 79.47 | 80.64 | 79.23 | 79.22 |
| bias_loop | at least 45 | deg | 82.14 | 83.73 | 83.28 | 81.09 |
| startup | at most 20 | us |  |  |  |  |
| model_walk | at most 10 | ps |  |  |  |  |
| model_points | at least 200 |  |  |  |  |  |
| jitter | at most 30 | ps | 21.71 | 19.06 | 18.18 | 25.49 |
| logic_bench | at most 0 |  |  |  |  |  |
| logic_reset | at most 0 |  |  |  |  |  |
| flow_route | at most 0 |  |  |  |  |  |
| flow_slack_slow | at least 0 | ns |  |  |  |  |
| flow_slack_fast | at least 0 | ns |  |  |  |  |
| weak_echo_yield | at least 0.9 |  | 1 |  |  |  |
| tia_compression | at most 0.3 | % | 0.2357 | 0.3827 | 0.2632 | 0.02786 |
| offset_settle | at most 2 | mV | 0.0218 |  |  |  |
| tia_offset | at most 3 | mV | 1.093 |  |  |  |
| post_saturation | at most 0.4 | V |  |  |  |  |
| walk_mismatch | at most 35 | ps | 22.65 |  |  |  |
| quad_offset_walk | at most 35 | ps | 7.292 |  |  |  |
| quad_offset_vce | at most 1.5 | V | 1.264 |  |  |  |
| gain_ratio_4_spread | reported |  | 0.04145 |  |  |  |
| gain_ratio_16_spread | reported |  | 0.1704 |  |  |  |
<!-- end of results -->

From the same run's folders: delay_sigma is 5.14, 11.15, 4.55 and 3.67 ps at tt, ss_hot, ss_cold and ff_cold (sample sigma over 20 samples, 19 at ss_hot, where sample 8 found no operating point), so the row is met at the two cold corners and not at tt or ss_hot; the headroom bench gives vce_max 1.34, 1.26 and 1.37 V, quad_vce 0.68, 0.59 and 0.70 V, input_bias 1508, 1350 and 1279 uA and post_saturation 0.27, 0.25 and 0.30 V at tt, ss_hot and ss_cold; start-up settles 13.2 us after the ramp at tt and 15.5 us at ss_cold. weak_echo_yield is 20 of 20, tia_offset has a sigma of 1.09 mV over 20 samples, and the worst walk_mismatch sample is 22.7 ps.

Walk over every band (2 to 600 uA, all three gains) under mismatch, `make walk-mismatch` (`signoff sim signoff/kulta.toml walk --corner tt --samples 10` on the final cells with the extracted core, 2026-12-20, outside CI): 14.0 to 27.8 ps over the 10 samples (sigma 4.8 ps), every sample within the 35 ps limit, against 15.5 ps without mismatch.

A blank cell was not measured, either because the row is judged at fewer corners or because its bench stopped there. The open rows: delay_sigma at tt and ss_hot (four attempts; the PTAT core, stage 1 of the TIA, its mirror and its common-mode amplifier were rebuilt for it, which brought tt from 13.3 to 5.14 ps and ss_hot from 19.3 to 11.15 ps); tia_compression at ss_hot (0.38 %, a regression of the four-unit TIA stage 1); and start-up (ss_hot, ff_cold), the headroom rows (ff_cold) and offset_settle, which ran at tt only in that run (0.022 mV) and now runs at every corner as the design review asks, and whose bench stops at ss_hot (`signoff sim signoff/kulta.toml settle --corner tt,ss_hot,ss_cold --samples 2`, 2026-12-20), where ngspice stops with "timestep too small" after the kit's HBT self-heating model takes a NaN. The model, the control register and its flow are not built yet. `doc/failures.rst` gives the causes found so far.

## Layout

The matched core is drawn by one KLayout Python script, `layout/core.py`, which places the kit's PCells and draws the routes that the core needs (`make layout`). Both cells pass the kit's DRC and LVS through `signoff run signoff/quad.toml` and `signoff run signoff/tia.toml`, which also simulate each cell's own row on its extracted netlist.

| Cell | Size | Arrangement | Own row |
|---|---|---|---|
| quad | 170.4 x 180.7 um | 10 x 10 npn13G2 units, the outer ring dummies; each straight unit has a crossed twin on the same collector stub and track; emitter resistors interdigitated P N N P P N N P; base bypasses beside the array | quad_delay_step, the change of the TIA output's 50 % point between 5 uA at gain 1 and 80 uA at gain 1/16, at most 10 ps |
| tia | 1688 x 377 um | signal path mirror-symmetric about a vertical axis; stage 1 and stage 2 each as one 8-unit common-centroid block; Rf and Cf interdigitated ABBA; the integrator and CMFB capacitors as MIM arrays at the two ends | tia_zt, transimpedance at gain 1, at least 20 kOhm; tia_bw, bandwidth 130 to 250 MHz |

Every row of `signoff/kulta.toml` simulates the extracted quad (resistance and capacitance) and the extracted TIA (capacitance), which replace the estimated wire loads on XP, XN, VCP and VCN. Magic gives every finger of a MOS device as a device of its own, 295 in the TIA; `make extract` merges each set of parallel fingers back into one device of ng fingers with the summed drain and source areas and keeps every capacitor (`kulta/merge.py`), and the configuration's `extracted` key hands that netlist to signoff, whose LVS matches it to the schematic. In an extracted cell the stability bench finds each loop's break point by the nets of the named schematic device, and opens every finger of it. The quad's planted layout fault turns the left dummy column into live units, which LVS catches. A longer crossed collector route cannot be caught by any extracted row, because signoff extracts no wire resistance in the routes to an npn13G2 terminal, and that item stands on the pending list with a `tool:` reason.

![quad layout](doc/quad_layout.png)
![TIA layout](doc/tia_layout.png)

## Gain ratios

The quad's gain at codes 01 and 10 is 0.21 to 0.22 and 0.052 to 0.055 of the gain at code 00 over the corners, against tanh(Vc/2VT) of 0.25 and 0.0625. Vc is within 0.6 % of VT ln(5/3) and VT ln(17/15) (13.27 and 3.256 mV at tt). The kit's npn13G2 card has an ohmic emitter resistance of 28.5 Ohm per Nx=1 unit, 1.78 Ohm for a 16-unit device. At 1.5 mA per side it lowers both the DC current split and the small-signal split of each pair, and a hand calculation with that resistance gives 0.227 and 0.0565 at 27 C, which accounts for about 9 of the 12 % shortfall. More units per device would lower the error but add collector capacitance at X, so Vc stays as the specification gives it and the ratios are reported, not bound.

## Using the design

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with numpy and pytest (`requirements.txt`), and `signoff`, the project's sign-off tool, which runs the benches at every corner and holds each figure to the specification's limit. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand on the pending list the verdict is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | runs the pulse test on the whole channel at tt and prints its results |
| `make bench BENCH=ac CORNER=ss_hot` | runs one bench at one corner |
| `make test` | runs the pytest suite and `signoff run` on every configuration in `signoff/` |
| `make tables` | writes gm/IC tables of npn13G2 and the hv MOS devices at tt into `build/tables/` |
| `make trim` | finds the WALK code with the least walk at tt and writes `benches/trim.inc` |
| `make report` | writes the results table above from the last full run |
| `make layout` | draws the quad and the TIA into `build/layout/` with the kit's PCells |
| `make extract` | extracts both through `signoff extract` into `build/extracted/` and writes the TIA's netlist with its MOS fingers merged, which the channel simulates |
| `make speed` | times one 80 ns transient of the whole channel with the drawn core at tt on one thread |
| `make layout-plot` | writes the layout pictures in `doc/` |
| `make crossed` | runs each block's shortest bench at the crossed corners (outside CI) |
| `make walk-mismatch` | runs the walk bench over every band on 10 mismatch samples at tt (outside CI) |

The cells are hand-written SPICE in `cells/`, one block a file, and `cells/kulta.sp` wires them. The benches are plain ngspice decks in `benches/`. What a deck cannot print directly (crossing times, walk spread, loop phase margins, noise means, headroom over all HBTs) is measured by the `kulta` Python package, which has its own tests in `tests/`. The stability bench opens each feedback loop at a named device terminal and measures it by Tian's method with a 0 V probe, so the operating point is unchanged.

## Operating point and arming

Newton or gmin stepping finds the whole channel's operating point at every corner and gain code, and in all but 1 of the 80 mismatch samples of the mc bench in the clean-clone CI run of 2026-12-20 (sample 8 at ss_hot, where the ramped fallback stops in an HBT of the extracted TIA too). The arming comparator trips at 20 mV and releases at 15 mV of TIA output. Its hysteresis current is steered through a 100 ns high-pass, so at DC it splits evenly and no latch closes around the comparator and the TIA offset loop; the release point therefore holds for about 100 ns after a trip, which covers an echo. A ramped transient operating point stays in the configuration as a fallback, and a run that needs it says "Transient op started" in its log.

## Run time

The one full clean-clone run of this work (`bash .ci/run` with an empty HOME, commit 677f59e, 2026-12-20) spent 4405 s, 73 minutes, in the spec check of the channel's `signoff run` on 8 cores, against the 30 minutes planned. It ended SIGNOFF FAIL: tia_compression missed at ss_hot and was not listed, and offset_settle, then judged at tt only, was met there while listed; both are settled on the pending list and in the configuration since, and `make test` stopped before the quad and TIA configurations. Those ran alone on the final layouts (`signoff run signoff/tia.toml` and `signoff run signoff/quad.toml`, SIGNOFF PASS, 2026-12-20).

The table gives the time of each bench in that run, summed over its corners and samples, from each run folder's first and last file (`python3 -m kulta.cputime`). With 8 runs side by side on 8 cores it is close to CPU time; the stab bench runs its own four ngspice processes, so its CPU time is higher.

| Bench | Runs | Seconds |
|---|---|---|
| ac | 4 | 290 |
| gainstep | 4 | 1476 |
| headroom | 4 | 3453 |
| jitter | 4 | 501 |
| linearity | 4 | 640 |
| mc | 80 | 6971 |
| offset | 20 | 538 |
| power | 1 | 69 |
| pulse | 4 | 2057 |
| pulse2 | 20 | 1792 |
| quad_offset | 10 | 1603 |
| ratios | 10 | 889 |
| settle | 2 | 887 |
| stab | 4 | 1139 |
| startup | 4 | 1391 |
| walk | 4 | 4887 |
| walk_gain1 | 10 | 6310 |
| total | | 34893 |

The total is about twice that of the run before the TIA was extracted into the channel (17974 s): the extraction splits every multi-finger MOS device of the TIA into its fingers, 295 hv MOS instances in place of 56, and adds 983 capacitors. One 40 ns pulse run of the whole channel with its operating point takes about 2057 / 16 = 129 s in that run, so an 80 ns transient takes several times the 30 s planned. No mc run fell back on the transient operating point except ss_hot sample 8, where that fallback failed as well.

## Documents

- `doc/design_review.rst`: the findings of the design reviews, their fixes and the benches that cover them.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossed_corners.rst`: what ran at the crossed corners and what failed there.
