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

Every figure below is from `signoff run signoff/kulta.toml` of 2026-12-20 on the final cells, in a work tree rather than a clean clone, with the quad extracted from its layout and the other blocks as transistor-level schematics with estimated wire loads on the inter-block nets; no figure comes from a model yet. The rows are the specification's, held by `signoff run signoff/kulta.toml` at four corners: tt (2.5 V, 27 C), ss_hot (2.25 V, 85 C), ss_cold (2.25 V, -40 C) and ff_cold (2.75 V, -40 C). Rows with mismatch give the statistic of their fixed-seed samples. Rows that are not met are listed, with their reasons, in `signoff/pending`.

<!-- results: written by `make report` (kulta/report.py) -->
Run: `signoff run signoff/kulta.toml` on 2026-12-20, with the quad extracted from its layout and the other blocks as schematics. A blank cell was not measured at that corner.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt | at least 4 |  | 4 |  |  |  |
| function | at least 4 |  | 4 | 4 | 4 | 4 |
| delay_step | at most 10 | ps | 2.648 | 1.907 | 3.638 | 4.584 |
| gain_ratio_4 | reported |  | 0.2208 | 0.2218 | 0.2091 | 0.22 |
| gain_ratio_16 | reported |  | 0.05493 | 0.05514 | 0.05174 | 0.0549 |
| walk | at most 35 | ps | 17.08 | 19.07 | 28.41 | 21.71 |
| noise | at most 10 | pA/rtHz | 8.872 | 8.688 | 7.768 | 9.132 |
| transimpedance | at least 20 | kOhm | 23.35 | 25.64 | 25.36 | 21 |
| bandwidth | 130 to 250 | MHz | 195 | 148.7 | 158.4 | 240.1 |
| delay_sigma | at most 5 | ps |  |  |  |  |
| power | at most 60 | mW | 34.75 |  |  |  |
| vce_max | at most 1.5 | V |  |  |  |  |
| quad_vce | at least 0.5 | V |  |  |  |  |
| emitter_current | at most 1 | % |  |  |  |  |
| input_bias | at least 600 | uA |  |  |  |  |
| tia_loop | at least 45 | deg | 66.99 | 70.15 | 69.03 | 66.89 |
| cmfb_loop | at least 45 | deg | 89.85 | 90.22 | 90.04 | 89.77 |
| offset_loop | at least 45 | deg | 92.13 | 88.97 | 96.58 | 95.17 |
| post_loop | at least 45 | deg | 78.11 | 79.41 | 78.3 | 77.86 |
| bias_loop | at least 45 | deg | 82.63 | 83.94 | 83.64 | 81.82 |
| startup | at most 20 | us |  |  |  |  |
| model_walk | at most 10 | ps |  |  |  |  |
| model_points | at least 200 |  |  |  |  |  |
| jitter | at most 30 | ps | 22.81 | 20.05 | 18.67 | 26.72 |
| logic_bench | at most 0 |  |  |  |  |  |
| logic_reset | at most 0 |  |  |  |  |  |
| flow_route | at most 0 |  |  |  |  |  |
| flow_slack_slow | at least 0 | ns |  |  |  |  |
| flow_slack_fast | at least 0 | ns |  |  |  |  |
| weak_echo_yield | at least 0.9 |  |  |  |  |  |
| tia_compression | at most 0.3 | % | 0.05319 | 0.1484 | 0.06388 | 0.1636 |
| offset_settle | at most 2 | mV |  |  |  |  |
| tia_offset | at most 3 | mV |  |  |  |  |
| post_saturation | at most 0.4 | V |  |  |  |  |
| walk_mismatch | at most 35 | ps | 14.76 |  |  |  |
| quad_offset_walk | at most 35 | ps | 2.884 |  |  |  |
| quad_offset_vce | at most 1.5 | V | 1.286 |  |  |  |
| gain_ratio_4_spread | reported |  |  |  |  |  |
| gain_ratio_16_spread | reported |  |  |  |  |  |
<!-- end of results -->

The table keeps one value per row and corner as signoff records it. From the same run's folders: tia_offset has a sigma of 0.93 mV over 20 samples, weak_echo_yield is 20 of 20, the worst walk_mismatch sample is 24.5 ps, the worst quad_offset_walk 8.9 ps and quad_offset_vce 1.31 V, and the headroom bench gives vce_max 1.35, 1.26 and 1.38 V, quad_vce 0.68, 0.57 and 0.71 V, input_bias 1516, 1354 and 1290 uA, emitter_current 0.003 to 0.012 % and post_saturation 0.27, 0.25 and 0.29 V at tt, ss_hot and ss_cold; at ff_cold that bench stopped.

A blank cell was not measured, either because the row is judged at fewer corners or because its bench stopped there. Every row that is not met, and every bench that stopped, stands on `signoff/pending` with its reason. The main open rows are delay_sigma (13.3, 19.3, 7.6 and 6.4 ps at tt, ss_hot, ss_cold and ff_cold against 5 ps, 18 of 20 samples at ss_hot; the spread starts in the TIA loop and is not yet traced), and startup and the headroom rows at the corners where ngspice stalls in the kit's HBT self-heating model in a limiting stage of the post-amplifier or discriminator. The model, the control register and its flow are not built yet. `doc/failures.rst` gives the causes found so far.

## Layout

The matched core is drawn by one KLayout Python script, `layout/core.py`, which places the kit's PCells and draws the routes that the core needs (`make layout`). Both cells pass the kit's DRC and LVS through `signoff run signoff/quad.toml` and `signoff run signoff/tia.toml`, which also simulate each cell's own row on its extracted netlist.

| Cell | Size | Arrangement | Own row |
|---|---|---|---|
| quad | 170.4 x 180.7 um | 10 x 10 npn13G2 units, the outer ring dummies; each straight unit has a crossed twin on the same collector stub and track; emitter resistors interdigitated P N N P P N N P; base bypasses beside the array | quad_delay_step, the change of the TIA output's 50 % point between 5 uA at gain 1 and 80 uA at gain 1/16, at most 10 ps |
| tia | 1623 x 377 um | signal path mirror-symmetric about a vertical axis; stage 1 and stage 2 each as one 8-unit common-centroid block; Rf and Cf interdigitated ABBA; the integrator and CMFB capacitors as MIM arrays at the two ends | tia_zt, transimpedance at gain 1, at least 20 kOhm; tia_bw, bandwidth 130 to 250 MHz |

Every row of `signoff/kulta.toml` simulates the extracted quad (resistance and capacitance) and the extracted TIA (capacitance), which replace the estimated wire loads on XP, XN, VCP and VCN. In an extracted cell the stability bench finds each loop's break point by the nets of the named schematic device, and opens every finger of it. The quad's planted layout fault turns the left dummy column into live units, which LVS catches. A longer crossed collector route cannot be caught by any extracted row, because signoff extracts no wire resistance in the routes to an npn13G2 terminal, and that item stands on the pending list with a `tool:` reason.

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
| `make layout-plot` | writes the layout pictures in `doc/` |
| `make crossed` | runs each block's shortest bench at the crossed corners (outside CI) |
| `make walk-mismatch` | runs the walk bench over every band on 10 mismatch samples at tt (outside CI) |

The cells are hand-written SPICE in `cells/`, one block a file, and `cells/kulta.sp` wires them. The benches are plain ngspice decks in `benches/`. What a deck cannot print directly (crossing times, walk spread, loop phase margins, noise means, headroom over all HBTs) is measured by the `kulta` Python package, which has its own tests in `tests/`. The stability bench opens each feedback loop at a named device terminal and measures it by Tian's method with a 0 V probe, so the operating point is unchanged.

## Operating point and arming

Newton or gmin stepping finds the whole channel's operating point at every corner and gain code, and in all but 2 of the 80 mismatch samples of the mc bench in the full run of 2026-12-20 (two at ss_hot, where the PTAT core stalls the ramped fallback too). The arming comparator trips at 20 mV and releases at 15 mV of TIA output. Its hysteresis current is steered through a 100 ns high-pass, so at DC it splits evenly and no latch closes around the comparator and the TIA offset loop; the release point therefore holds for about 100 ns after a trip, which covers an echo. A ramped transient operating point stays in the configuration as a fallback, and a run that needs it says "Transient op started" in its log.

## Run time

The one full clean-clone run of this work (`bash .ci/run` with an empty HOME, commit ba556d0, 2026-12-20) spent 2285 s in the channel's `signoff run` on 8 cores, 38 minutes, against the 30 minutes planned. It stopped there with SIGNOFF FAIL: the headroom, startup and settle benches stalled in ngspice's time step in switching HBT stages (self-heating is off in the arm since; see doc/failures.rst) and the planted arm fault no longer applied to the new arm (rewritten since). The quad and TIA configurations did not run in it; alone, `signoff run signoff/quad.toml` takes about 7 minutes and `signoff/tia.toml` about 1.5 minutes on 2 jobs.

The table gives the time of each bench in that run, summed over its corners and samples, from each run folder's first and last file (`python3 -m kulta.cputime`). With 8 runs side by side on 8 cores it is close to CPU time; the stab bench runs its own four ngspice processes, so its CPU time is higher.

| Bench | Runs | Seconds |
|---|---|---|
| ac | 4 | 147 |
| gainstep | 4 | 630 |
| headroom | 4 | 1730 |
| jitter | 4 | 300 |
| linearity | 4 | 337 |
| mc | 80 | 3910 |
| offset | 20 | 236 |
| power | 1 | 26 |
| pulse | 4 | 824 |
| pulse2 | 20 | 997 |
| quad_offset | 10 | 878 |
| ratios | 10 | 376 |
| settle | 2 | 426 |
| stab | 4 | 459 |
| startup | 4 | 632 |
| walk | 4 | 2742 |
| walk_gain1 | 10 | 3326 |
| total | | 17974 |

One 40 ns pulse run of the whole channel at tt, with its operating point, took 37 s on one ngspice thread while the machine was busy (`signoff sim signoff/kulta.toml pulse --corner tt`, 2026-12-20), so an 80 ns transient takes about a minute, twice the 30 s planned. The largest costs are the mismatch samples of the mc and walk_gain1 benches and the 14 single-echo runs of the walk bench at each corner.


## Documents

- `doc/design_review.rst`: the findings of the design reviews, their fixes and the benches that cover them.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossed_corners.rst`: what ran at the crossed corners and what failed there.
