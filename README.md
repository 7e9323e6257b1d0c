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

Every figure below is from the clean-clone CI run of commit 7c7d89e (`bash .ci/run` with an empty HOME, 2026-12-20), in which the channel's `signoff run signoff/kulta.toml` simulated the quad (resistance and capacitance) and the TIA (capacitance, its MOS fingers merged) extracted from their layouts and the bias, post-amplifier, discriminator and arm as transistor-level schematics with estimated wire loads on the nets between blocks; no figure comes from a model yet. The commits after it change only the pending list and the documents. The rows are the specification's, held at four corners: tt (2.5 V, 27 C), ss_hot (2.25 V, 85 C), ss_cold (2.25 V, -40 C) and ff_cold (2.75 V, -40 C). Rows with mismatch give the statistic of their fixed-seed samples, or the worst sample. Rows that are not met are listed, with their reasons, in `signoff/pending`.

<!-- results: written by `make report` (kulta/report.py) -->
Run: `signoff run signoff/kulta.toml` on 2026-12-20, with the quad and the TIA extracted from their layouts and the other blocks as schematics. Where a row has several samples at a corner, the cell holds the worst. A blank cell was not measured at that corner.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt | at least 4 |  | 4 |  |  |  |
| function | at least 4 |  | 4 | 4 | 4 | 4 |
| delay_step | at most 10 | ps | 2.783 | 1.967 | 3.701 | 4.798 |
| gain_ratio_4 | reported |  | 0.2198 | 0.2213 | 0.2077 | 0.2185 |
| gain_ratio_16 | reported |  | 0.05468 | 0.05501 | 0.05138 | 0.05453 |
| walk | at most 35 | ps | 16.14 | 13.2 | 26.23 | 20.56 |
| noise | at most 10 | pA/rtHz | 8.689 | 8.572 | 7.626 | 8.823 |
| transimpedance | at least 20 | kOhm | 23.27 | 25.69 | 25.25 | 20.86 |
| bandwidth | 130 to 250 | MHz | 192.4 | 151.7 | 151.8 | 233.3 |
| delay_sigma | at most 5 | ps | 3.168 | 5.193 | 3.246 | 2.765 |
| power | at most 60 | mW | 35.06 |  |  |  |
| vce_max | at most 1.5 | V |  |  |  |  |
| quad_vce | at least 0.5 | V |  |  |  |  |
| emitter_current | at most 1 | % |  |  |  |  |
| input_bias | at least 600 | uA |  |  |  |  |
| tia_loop | at least 45 | deg | 60.12 | 62.42 | 62.22 | 59.36 |
| cmfb_loop | at least 45 | deg | 80.97 | 85.2 | 83.93 | 78.7 |
| offset_loop | at least 45 | deg | 90.15 | 87.26 | 94.75 | 92.94 |
| post_loop | at least 45 | deg | 79.43 | 80.62 | 79.18 | 79.15 |
| bias_loop | at least 45 | deg | 82.13 | 83.72 | 83.29 | 81.08 |
| startup | at most 20 | us |  |  |  |  |
| model_walk | at most 10 | ps |  |  |  |  |
| model_points | at least 200 |  |  |  |  |  |
| jitter | at most 30 | ps | 22.44 | 19.68 | 18.67 | 26.25 |
| logic_bench | at most 0 |  |  |  |  |  |
| logic_reset | at most 0 |  |  |  |  |  |
| flow_route | at most 0 |  |  |  |  |  |
| flow_slack_slow | at least 0 | ns |  |  |  |  |
| flow_slack_fast | at least 0 | ns |  |  |  |  |
| weak_echo_yield | at least 0.9 |  | 1 |  |  |  |
| tia_compression | at most 0.3 | % | 0.2064 | 0.22 | 0.2964 | 0.1052 |
| offset_settle | at most 2 | mV |  |  |  |  |
| tia_offset | at most 3 | mV | 1.638 |  |  |  |
| post_saturation | at most 0.4 | V |  |  |  |  |
| walk_mismatch | at most 35 | ps | 12.26 |  |  |  |
| quad_offset_walk | at most 35 | ps | 8.443 |  |  |  |
| quad_offset_vce | at most 1.5 | V | 1.26 |  |  |  |
| gain_ratio_4_spread | reported |  | 0.04146 |  |  |  |
| gain_ratio_16_spread | reported |  | 0.1705 |  |  |  |
<!-- end of results -->

From the same run's folders: delay_sigma is 3.17, 5.19, 3.25 and 2.77 ps at tt, ss_hot, ss_cold and ff_cold (sample sigma over 20 samples each, every one of which found its operating point by Newton or gmin stepping), so the row is met except at ss_hot; the headroom bench gives vce_max 1.34 and 1.26 V, quad_vce 0.66 and 0.53 V, input_bias 1508 and 1350 uA and post_saturation 0.27 and 0.25 V at tt and ss_hot; start-up settles 15.5 us after the ramp at ss_cold; offset_settle is at most 0.17 mV at tt, ss_cold and ff_cold. weak_echo_yield is 20 of 20, tia_offset has a sigma of 1.64 mV over 20 samples, and the worst walk_mismatch sample is 12.3 ps.

Walk over every band (2 to 600 uA, all three gains) under mismatch, `make walk-mismatch` (`signoff sim signoff/kulta.toml walk --corner tt --samples 10` with the extracted core, 2026-12-20, outside CI, on the cells of commit f77416f, before the TIA's fingers were merged in simulation and its X-clamp bias was redrawn): 14.0 to 27.8 ps over the 10 samples (sigma 4.8 ps), every sample within the 35 ps limit, against 15.5 ps without mismatch. It has not been rerun on the present cells.

A blank cell was not measured, either because the row is judged at fewer corners or because its bench stopped there. The open rows: delay_sigma at ss_hot (5.19 ps against 5, six attempts; the PTAT core, stage 1 of the TIA, its mirror, its common-mode amplifier and its X-clamp bias were rebuilt for it, which brought ss_hot from 19.3 to 5.19 ps and tt from 13.3 to 3.17 ps); and start-up (tt, ss_hot, ff_cold), the headroom rows (ss_cold, ff_cold) and offset_settle (ss_hot), whose benches stop there with "timestep too small" after the kit's HBT self-heating model takes a NaN. The corners at which they stop move with every change of the netlist. The model, the control register and its flow are not built yet. `doc/failures.rst` gives the causes found so far.

## Layout

The matched core is drawn by one KLayout Python script, `layout/core.py`, which places the kit's PCells and draws the routes that the core needs (`make layout`). Both cells pass the kit's DRC and LVS through `signoff run signoff/quad.toml` and `signoff run signoff/tia.toml`, which also simulate each cell's own row on its extracted netlist.

| Cell | Size | Arrangement | Own row |
|---|---|---|---|
| quad | 170.4 x 180.7 um | 10 x 10 npn13G2 units, the outer ring dummies; each straight unit has a crossed twin on the same collector stub and track; emitter resistors interdigitated P N N P P N N P; base bypasses beside the array | quad_delay_step, the change of the TIA output's 50 % point between 5 uA at gain 1 and 80 uA at gain 1/16, at most 10 ps |
| tia | 1701 x 378 um | signal path mirror-symmetric about a vertical axis; stage 1 and stage 2 each as one common-centroid row of 8 units (p n n p n p p n, one end unit per side) between two dummies; Rf and Cf interdigitated ABBA; the integrator and CMFB capacitors as MIM arrays at the two ends | tia_zt, transimpedance at gain 1, at least 20 kOhm; tia_bw, bandwidth 130 to 250 MHz |

Every row of `signoff/kulta.toml` simulates the extracted quad (resistance and capacitance) and the extracted TIA (capacitance), which replace the estimated wire loads on XP, XN, VCP and VCN. Magic gives every finger of a MOS device as a device of its own, 295 in the TIA; `make extract` merges each set of parallel fingers back into one device of ng fingers with the summed drain and source areas and keeps every capacitor (`kulta/merge.py`), and the configuration's `extracted` key hands that netlist to signoff, whose LVS matches it to the schematic. In an extracted cell the stability bench finds each loop's break point by the nets of the named schematic device, and opens every finger of it. The quad's planted layout fault turns the left dummy column into live units, which LVS catches. A longer crossed collector route cannot be caught by any extracted row, because signoff extracts no wire resistance in the routes to an npn13G2 terminal, and that item stands on the pending list with a `tool:` reason. In its place, `layout/routes.py` (run by `make layout`) reads the written GDS, traces each live unit's collector route through its Metal2 stub, its Metal3 row track and the Metal4 trunk to the X bar, names the nets from the drawn labels, and fails when the mean straight and crossed routes to one X node differ by more than 0.5 %. It prints 46.12 um for both to XP and 47.52 um for both to XN. `tests/test_routes.py` applies `tests/faults/quad_route_slip.patch` to a copy (the second cross-quad row typed as a copy of the first, which LVS still matches) and expects the check to fail, as it does with 36.07 against 56.17 um.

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
| `make delay-split` | splits the delay spread under mismatch at ss_hot by block (outside CI; `python3 -m kulta.split --blocks tia:rppd ...` splits by device class) |
| `make bench BENCH=tail CORNER=ss_hot` | prints the post-amplifier's tail impedance against frequency at one corner |

The cells are hand-written SPICE in `cells/`, one block a file, and `cells/kulta.sp` wires them. The benches are plain ngspice decks in `benches/`. What a deck cannot print directly (crossing times, walk spread, loop phase margins, noise means, headroom over all HBTs) is measured by the `kulta` Python package, which has its own tests in `tests/`. The stability bench opens each feedback loop at a named device terminal and measures it by Tian's method with a 0 V probe, so the operating point is unchanged.

## Operating point and arming

Newton alone fails from the start in every operating point of the whole channel, and dynamic gmin stepping takes 1300 to 1600 iterations, 13 to 17 s of a run. The cause was narrowed down but not found (`doc/failures.rst`, "Operating point needs gmin stepping"). A ramped transient operating point stays in the configuration as a fallback, and a run that needs it says "Transient op started" in its log.

The arming comparator trips at 20 mV and releases at 15 mV of TIA output. Its hysteresis current is steered through a 100 ns high-pass, so at DC it splits evenly and no latch closes around the comparator and the TIA offset loop. The steering pair has 100 kOhm in each source, which holds the loop gain through the high-pass near 3: with a weak-inversion pair alone it regenerated again after each flip while the TIA output drifted slowly through the threshold. Full steering now holds for about 25 ns after a trip, an estimate from the gate swing, which covers the echo's crossing.

During start-up the TIA's X-source gate is held within one PMOS threshold of the X common mode, and pulled down while the X common mode is below one NMOS threshold, so stage 1 is biased as the supply ramps rather than about 13 us later.

## Run time

The clean-clone CI run of commit d21a702 (`bash .ci/run` with an empty HOME, 2026-12-20) passed in 3348 s, 56 minutes, on 8 cores, against the 30 minutes planned: 2998 s in the spec check of the channel's `signoff run` and 142 s in its planted fault (SIGNOFF OPEN, every open item on the pending list), then SIGNOFF PASS for the quad and for the TIA. Its figures equal those of the run of commit 7c7d89e that the results above come from (the same values.csv; the two commits differ only in the pending list and the documents).

The table gives the time of each bench in that run, summed over its corners and samples, from each run folder's first and last file (`python3 -m kulta.cputime`). With 8 runs side by side on 8 cores it is close to CPU time; the stab bench runs its own four ngspice processes, so its CPU time is higher.

| Bench | Runs | Seconds |
|---|---|---|
| ac | 4 | 125 |
| gainstep | 4 | 643 |
| headroom | 4 | 2222 |
| jitter | 4 | 275 |
| linearity | 4 | 340 |
| mc | 80 | 4786 |
| offset | 20 | 342 |
| power | 1 | 44 |
| pulse | 4 | 852 |
| pulse2 | 20 | 1032 |
| quad_offset | 10 | 895 |
| ratios | 10 | 495 |
| settle | 8 | 2009 |
| stab | 4 | 945 |
| startup | 4 | 1207 |
| walk | 4 | 2887 |
| walk_gain1 | 10 | 3515 |
| total | | 22614 |

The run before the TIA was extracted into the channel took 17974 s in all, and the first run with the extracted TIA 34893 s, because Magic gives the TIA's multi-finger MOS devices as 295 single fingers. With the fingers merged back into 36 devices (`make extract`) the total is 22614 s, with settle now run at all four corners (2009 s for 8 runs, against 887 s for 2). One 80 ns transient of the whole channel with the drawn core at tt, with its operating point, takes 41.8 s on one thread on an idle machine (`make speed` on the final cells, 2026-12-20; 40.9 s before the X-clamp change), of which the operating point is about 12 s; the plan's 30 s is not met, and the CI's 30 minutes would need the total near 13000 s. The KLU solver cut a transient by 40 % but broke operating points in 4 of 20 mc samples at tt, so Sparse stays (`doc/failures.rst`).

The benches were changed after that run to take fewer time points and operating points (`doc/failures.rst`, "Echo breakpoints set the time step"). The table compares single-bench runs at tt of commit 2ffc240 (before) and of the changed benches (after), on the 8-core machine while other simulations ran (`signoff sim signoff/kulta.toml BENCH --corner tt -j 1`, 2026-12-21; the mc run before was `-j 2`). Seconds are user CPU time from `/usr/bin/time`.

| Bench | Runs | Before (s) | After (s) | Figures before | Figures after |
|---|---|---|---|---|---|
| mc | samples 1 and 2 | 97 | 63 | delay 8568.82 and 8565.37 ps | delay 8568.41 and 8564.81 ps |
| walk | 1 | 721 | 418 | walk_ps 16.14 | walk_ps 16.47 |
| quad_offset | samples 1 and 2 | 209 | 162 | walk_ps 6.157 and 3.441, vce_max_v 1.2559 and 1.2400 | walk_ps 5.924 and 3.379, vce_max_v 1.2559 and 1.2400 |
| settle | no mismatch | 221 | 109 | offset_mv 0.000605 | offset_mv 0.000587 |
| settle at ff_cold | samples 1 and 2 | 562 | 324 | offset_mv 0.000374 and 0.001771 | offset_mv 0.000396 and 0.001772 |
| quad_step (quad.toml) | 1 | 147 | 128 | delay_step_ps 0.87 | delay_step_ps 0.86 |

The other changed benches gave at tt, against the results table above: delay_step 2.797 ps (2.783), gain_ratio_4 0.2198 (0.2198), gain_ratio_16 0.05468 (0.05468), tia_compression 0.2072 % (0.2064), jitter 22.43 ps (22.44), pulses_ok 4 (4), and pulse_ok 1 in samples 1 and 2 of pulse2; walk at ss_hot gave 12.73 ps (13.2). Two runs of `make speed` on the same loaded machine took 36.4 and 40.3 s, against 54.8 and 69.7 s for commit 2ffc240 (41.8 s on an idle machine, above); in the 40.3 s run the operating point took 14.8 s and the transient 25.5 s (876 time points). The 30 s target has not been shown on an idle machine.

## Documents

- `doc/design_review.rst`: the findings of the design reviews, their fixes and the benches that cover them.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossed_corners.rst`: what ran at the crossed corners and what failed there.
- `doc/delay_split.rst`: the delay spread under mismatch at ss_hot, split by block and by device class.
