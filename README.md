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
| OUTP, OUTN | output | CML from VDD, at least 0.4 V peak-to-peak differential (OUTP - OUTN from its low to its high state) into 150 fF per side | OUTP - OUTN rises at the timing point and falls when the arming comparator releases |
| GAIN[1:0] | input | DVDD CMOS | 00 gain 1, 01 gain 1/4, 10 and 11 gain 1/16 |
| WALK[2:0] | input | DVDD CMOS | walk compensation code |
| VDD | supply | 2.25 to 2.75 V, ramped from 0 V over at least 10 us | analog supply |
| DVDD | supply | 1.08 to 1.32 V, ramped from 0 V over at least 10 us | code pin level |
| VSS | ground | | |

## Results

Every figure below is from the clean-clone CI run of commit a6ca3f7 (`/usr/bin/time -v bash .ci/run` in a clone beside the working copy, with an empty HOME, CI=true, 2026-12-24). Its `signoff run signoff/kulta.toml` simulated the quad (resistance and capacitance) and the TIA (capacitance, its MOS fingers merged) extracted from their layouts, and the bias, post-amplifier, discriminator, arm and dummy bias as transistor-level schematics with estimated wire loads on the nets between blocks. The model rows come from the Verilog-A model, fitted by the model bench at each corner from transistor runs of the same netlist. The logic rows come from Icarus Verilog and the flow rows from the stock OpenROAD flow. The rows are the specification's, held at four corners: tt (2.5 V, 27 C), ss_hot (2.25 V, 85 C), ss_cold (2.25 V, -40 C) and ff_cold (2.75 V, -40 C), followed by the project's own rows. Rows with mismatch give the statistic of their fixed-seed samples, or the worst sample. Rows that are not met are listed, with their reasons, in `signoff/pending`. The datasheet (`doc/datasheet.rst`) gives the same figures per corner with their sources, and its curves.

<!-- results: written by `make report` (kulta/report.py) -->
Run: `signoff run signoff/kulta.toml` on 2026-12-24, with the quad and the TIA extracted from their layouts and the other blocks as schematics. Where a row has several samples at a corner, the cell holds the worst. A blank cell was not measured at that corner.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| function_tt | at least 4 |  | 4 |  |  |  |
| function | at least 4 |  | 4 | 4 | 4 | 4 |
| delay_step | at most 10 | ps | 2.799 | 2.047 | 3.704 | 4.82 |
| gain_ratio_4 | reported |  | 0.2198 | 0.2213 | 0.2077 | 0.2186 |
| gain_ratio_16 | reported |  | 0.05468 | 0.05501 | 0.05139 | 0.05454 |
| walk | at most 35 | ps | 16.57 | 12.5 | 26.47 | 21.08 |
| noise | at most 10 | pA/rtHz | 8.69 | 8.573 | 7.627 | 8.825 |
| transimpedance | at least 20 | kOhm | 23.27 | 25.69 | 25.25 | 20.86 |
| bandwidth | 130 to 250 | MHz | 192.3 | 151.6 | 151.7 | 233.2 |
| delay_sigma | at most 5 | ps | 4.067 | 5.326 | 3.372 | 3.222 |
| power | at most 60 | mW | 35.12 |  |  |  |
| vce_max | at most 1.5 | V | 1.345 | 1.259 | 1.368 | 1.438 |
| quad_vce | at least 0.5 | V | 0.6598 | 0.538 | 0.8012 | 0.7978 |
| emitter_current | at most 1 | % | 0.003544 | 0.01072 | 0.01354 | 0.01761 |
| input_bias | at least 600 | uA | 1508 | 1350 | 1279 | 1690 |
| tia_loop | at least 45 | deg | 59.99 | 62.3 | 62.1 | 59.22 |
| cmfb_loop | at least 45 | deg | 80.11 | 84.69 | 83.22 | 77.64 |
| offset_loop | at least 45 | deg | 90.12 | 87.24 | 94.72 | 92.92 |
| post_loop | at least 45 | deg | 79.46 | 80.64 | 79.22 | 79.2 |
| bias_loop | at least 45 | deg | 82.1 | 83.71 | 83.28 | 81.04 |
| startup | at most 20 | us | 7.893 | 7.345 | 7.291 | 14.66 |
| model_walk | at most 10 | ps | 5.043 |  |  |  |
| model_points | at least 200 |  | 200 | 200 | 200 | 200 |
| jitter | at most 30 | ps | 22.41 | 19.66 | 18.67 | 26.23 |
| logic_bench | at most 0 |  | 0 |  |  |  |
| logic_reset | at most 0 |  | 0 |  |  |  |
| flow_route | at most 0 |  | 0 |  |  |  |
| flow_slack_slow | at least 0 | ns | 0.4805 |  |  |  |
| flow_slack_fast | at least 0 | ns | 0.2029 |  |  |  |
| weak_echo_yield | at least 0.9 |  | 0.95 |  |  |  |
| tia_compression | at most 0.3 | % | 0.193 | 0.2292 | 0.2938 | 0.08812 |
| offset_settle | at most 2 | mV | 0.02186 | 0.15 | 0.1792 | 0.001864 |
| tia_offset | at most 3 | mV | 1.985 |  |  |  |
| post_saturation | at most 0.4 | V | 0.2746 | 0.2574 | 0.2992 | 0.292 |
| walk_mismatch | at most 35 | ps | 21.59 |  |  |  |
| quad_offset_walk | at most 35 | ps | 7.776 |  |  |  |
| quad_offset_vce | at most 1.5 | V | 1.261 |  |  |  |
| gain_ratio_4_spread | reported |  | 0.04144 |  |  |  |
| gain_ratio_16_spread | reported |  | 0.1704 |  |  |  |
| register_pulse | at least 1 |  | 1 |  |  |  |
| register_settle | at most 2 | mV | 0.0004553 |  |  |  |
| register_hold | at most 0 |  | 0 |  |  |  |
<!-- end of results -->

From the same run's folders: delay_sigma is 4.07, 5.33, 3.37 and 3.22 ps at tt, ss_hot, ss_cold and ff_cold (sample sigma over 20 samples each), so the row is met except at ss_hot. Start-up settles 7.89, 7.35, 7.29 and 14.66 us after the ramp at tt, ss_hot, ss_cold and ff_cold. The headroom rows and offset_settle have figures at every corner and are met. weak_echo_yield is 19 of 20, tia_offset has a sigma of 1.99 mV over 20 samples, and the worst walk_mismatch sample is 21.6 ps. The model's walk curve lies within 5.0 ps of the transistors' at tt, and it gave a crossing at all 200 amplitudes at every corner. The control register passed its bench and reset test, and the flow routed it with no violation and 0.48 and 0.20 ns of hold slack at the slow and fast corners. In the whole channel with the register in the loop the 5 uA echo gave one correct pulse, the TIA output was within 0.0005 mV of its settled value when busy fell, and no code moved in the shot window. The substrate ties over the TIA's mirror units re-drew the TIA's mismatch (its extraction lists the same devices in a new order), so the mismatch rows moved from the clean-clone CI run of commit 47e741e: delay_sigma from 4.03, 6.89, 3.64 and 2.98 ps, tia_offset from 2.29 mV, weak_echo_yield from 20 of 20 the worst walk_mismatch sample from 21.7 ps and the worst quad_offset_walk sample from 8.09 ps. Of the rows without mismatch, offset_settle moved by up to 1 % and register_settle by 0.4 %, and the others by at most 0.1 % in the table's digits.

Walk over every band (2 to 600 uA, all three gains) under mismatch, `make walk-mismatch` (`signoff sim signoff/kulta.toml walk --corner tt --samples 10` with the extracted core, 2026-12-21, outside CI, on the cells of commit 9c52798): 13.7 to 26.4 ps over the 10 samples (sigma 4.67 ps), every sample within the 35 ps limit, against 16.6 ps without mismatch. The run before, on the cells of commit 18bfffc with the dummies unbiased, gave 13.9 to 26.4 ps.

A blank cell was not measured, either because the row is judged at fewer corners or because its bench stopped there. The open row is delay_sigma at ss_hot (5.33 ps against 5; the spread splits into four shares of 2 to 4 ps, `doc/delay_split.rst`).

## Layout

The matched core is drawn by one KLayout Python script, `layout/core.py`, which places the kit's PCells and draws the routes that the core needs (`make layout`). Both cells pass the kit's DRC and LVS through `signoff run signoff/quad.toml` and `signoff run signoff/tia.toml`, which also simulate each cell's own row on its extracted netlist.

| Cell | Size | Arrangement | Own row |
|---|---|---|---|
| quad | 170.4 x 180.7 um | 10 x 10 npn13G2 units, the outer ring dummies with their bases on a Metal2 VDUM rail; each straight unit has a crossed twin on the same collector stub and track; emitter resistors interdigitated P N N P P N N P; base bypasses beside the array | quad_delay_step, the change of the TIA output's 50 % point between 5 uA at gain 1 and 80 uA at gain 1/16, at most 10 ps |
| tia | 1717 x 379 um | signal path mirror-symmetric about a vertical axis; stage 1 and stage 2 each as one common-centroid row of 8 units (p n n p n p p n, one end unit per side) between two dummies, whose bases take VDUM from a track of their own; Rf and Cf interdigitated ABBA; the integrator and CMFB capacitors as MIM arrays at the two ends | tia_zt, transimpedance at gain 1, at least 20 kOhm; tia_bw, bandwidth 130 to 250 MHz |

Every MOS device has its body tie under its sources. A PMOS device with fingers taller than 16 um has a second well tie up its left side, and each 20/20 um NMOS mirror unit of the offset integrator a substrate tie up its left side and over the top of its finger, so that no part of an active lies more than 20 um from a tie (the latch-up rule LU.b). The kit's deck flags an active only when the whole of it lies beyond that distance; a KLayout region measurement run on the written GDS of both cells, which sizes the ties by 20 um and subtracts them from the N+ active outside NWell and the P+ active inside it, left no part over. It is not part of CI.

The dummies of both cells have collector and emitter on VSS and the base on VDUM, which `cells/dmybias.sp` feeds with about 1 uA through 2 MOhm from VDD (0.60 to 0.82 V over the corners). A dummy with every terminal on VSS sat at zero bias, where the kit's HBT never converges by Newton, and forced gmin stepping in every operating point (`doc/failures.rst`, "Operating point needs gmin stepping").

Every row of `signoff/kulta.toml` simulates the extracted quad (resistance and capacitance) and the extracted TIA (capacitance), which replace the estimated wire loads on XP, XN, VCP and VCN. Magic gives every finger of a MOS device as a device of its own, 299 in the TIA; `make extract` merges each set of parallel fingers back into one device of ng fingers with the summed drain and source areas and keeps every capacitor (`kulta/merge.py`), and the configuration's `extracted` key hands that netlist to signoff, whose LVS matches it to the schematic. In an extracted cell the stability bench finds each loop's break point by the nets of the named schematic device, and opens every finger of it. The quad's planted layout fault turns the left dummy column into live units, which LVS catches. A longer crossed collector route cannot be caught by any extracted row, because signoff extracts no wire resistance in the routes to an npn13G2 terminal, and that item stands on the pending list with a `tool:` reason. In its place, `layout/routes.py` (run by `make layout`) reads the written GDS, traces each live unit's collector route through its Metal2 stub, its Metal3 row track and the Metal4 trunk to the X bar, names the nets from the drawn labels, and fails when the mean straight and crossed routes to one X node differ by more than 0.5 %. It prints 46.12 um for both to XP and 47.52 um for both to XN. `tests/test_routes.py` applies `tests/faults/quad_route_slip.patch` to a copy (the second cross-quad row typed as a copy of the first, which LVS still matches) and expects the check to fail, as it does with 36.07 against 56.17 um.

![quad layout](doc/quad_layout.png)
![TIA layout](doc/tia_layout.png)

## Gain ratios

The quad's gain at codes 01 and 10 is 0.21 to 0.22 and 0.052 to 0.055 of the gain at code 00 over the corners, against tanh(Vc/2VT) of 0.25 and 0.0625. Vc is within 0.6 % of VT ln(5/3) and VT ln(17/15) (13.27 and 3.256 mV at tt). The kit's npn13G2 card has an ohmic emitter resistance of 28.5 Ohm per Nx=1 unit, 1.78 Ohm for a 16-unit device. At 1.5 mA per side it lowers both the DC current split and the small-signal split of each pair, and a hand calculation with that resistance gives 0.227 and 0.0565 at 27 C, which accounts for about 9 of the 12 % shortfall. More units per device would lower the error but add collector capacitance at X, so Vc stays as the specification gives it and the ratios are reported, not bound.

## Using the design

You need ngspice 45, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, Icarus Verilog 13 and Yosys for the control register, OpenROAD-flow-scripts under `FLOW_HOME` for its flow, OpenVAF for the model, KLayout and Magic for the layout, and `signoff`, the project's sign-off tool, which runs the benches at every corner and holds each figure to the specification's limit. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand on the pending list the verdict is SIGNOFF OPEN.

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
| `make nodesets` | writes `benches/nodeset/` from the nominal operating point at tt, ss_cold and ff_cold and every gain code; run it after any change to the cells or the layout, because a stale set makes each operating point slower |
| `make speed` | times one 80 ns transient of the whole channel with the drawn core at tt on one thread |
| `make layout-plot` | writes the layout pictures in `doc/` |
| `make crossed` | runs each block's shortest bench at the crossed corners (outside CI) |
| `make walk-mismatch` | runs the walk bench over every band on 10 mismatch samples at tt (outside CI) |
| `make delay-split` | splits the delay spread under mismatch at ss_hot by block (outside CI; `python3 -m kulta.split --blocks tia:rppd ...` splits by device class) |
| `make bench BENCH=tail CORNER=ss_hot` | prints the post-amplifier's tail impedance against frequency at one corner |
| `make logic` | runs the control register's self-checking testbench and reset test in Icarus |
| `make flow` | takes the control register through the kit's stock OpenROAD flow and prints violations and slack at the slow and fast corners |
| `make datasheet RUN=build/signoff/kulta` | writes the datasheet's tables and plots from a full signoff run |
| `make walk-model CORNER=ss_hot` | fits the behavioural model at one corner and draws its 200-point walk curve into `build/` |
| `make long-record` | estimates single-shot jitter and false alarms at tt from the model over a long record (outside CI) |

The cells are hand-written SPICE in `cells/`, one block a file, and `cells/kulta.sp` wires them. The benches are plain ngspice decks in `benches/`. What a deck cannot print directly (crossing times, walk spread, loop phase margins, noise means, headroom over all HBTs) is measured by the `kulta` Python package, which has its own tests in `tests/`. The stability bench opens each feedback loop at a named device terminal and measures it by Tian's method with a 0 V probe, so the operating point is unchanged.

## Behavioural model

The Verilog-A model `model/kulta.va` stands for the whole channel in records too long for the transistors. It holds the quad's per-code gain, large-signal term and delay, the TIA's two poles, the CR high-pass, the post-amplifier as a limiter with one pole and an offset, a comparator made of a tanh limiter with one pole, and the arming comparator with hysteresis that holds the output low between echoes. The file holds only the equations. Every number comes from the model bench (`signoff sim signoff/kulta.toml model --corner tt`), which characterises the blocks at its corner from five short transistor runs of the whole channel, fits the parameters, compiles the model with OpenVAF and runs 200 echoes from 2 to 600 uA with the gain code chosen as in the walk bench. At tt it also runs the walk bench's 14 echoes on the transistors and prints the largest difference between the two walk curves, each taken as delay less the midpoint of its spread.

In `signoff sim signoff/kulta.toml model --corner tt` on 2026-12-21 the walk curves differed by at most 5.2 ps, and all 200 amplitudes gave a crossing. The model's 200 echoes took 6.9 CPU seconds against 662 for the transistors' 14, while other simulations shared the machine, and the whole bench took 931 CPU seconds. The planted fault `tests/faults/ladder_tap_slip.patch` lengthens the middle section of the Vc ladder, which raises the gain of code 01 to about 0.6 and overdrives the TIA at 120 uA. On a patched copy the same bench gave a walk error of 620.6 ps, because the model's quad and TIA have only one cubic term a code.

The row compares the curves at tt only. At ss_hot, where the bench fits but runs no transistor walk, the model's 14 walk amplitudes were compared by hand with `signoff sim signoff/kulta.toml walk --corner ss_hot` (2026-12-21): the curves differ by up to 21.3 ps. There the front-end fit gives the TIA 16 ps more delay at 33 uA than at 2.1 uA, and the model holds one delay for each code, so its gain 1 curve falls by about 20 ps towards 36 uA where the transistors' stays flat. At ss_hot the model's 200 echoes took 5.8 CPU seconds against 601 for the transistors' walk bench.

To run the model on its own, first take the parameter file and the compiled model from a model bench run at your corner, or compile it yourself:

```
signoff sim signoff/kulta.toml model --corner tt --out build/run_model
cp build/run_model/spec/model/tt/kulta_params.inc .
openvaf model/kulta.va -o kulta.osdi
```

`kulta_params.inc` contains three model cards, one for each gain code. Load the compiled model before the circuit is read and include the cards:

```
* echo into the model
.include kulta_params.inc
n1 inp inn outp outn kulta_g1
cdiode inp inn 1.6p
iecho inn inp pulse(0 20u 1n 3n 3n 2n)
cload_p outp 0 150f
cload_n outn 0 150f
.control
pre_osdi kulta.osdi
tran 5p 15n 0 5p
.endc
.end
```

| Terminal or card | Meaning |
|---|---|
| inp, inn | echo current flows into inp and out of inn; each pin sees half the quad's input resistance to its DC level |
| outp, outn | OUTP - OUTN is low between echoes and rises at the timing point |
| kulta_g1, kulta_g4, kulta_g16 | GAIN codes 00, 01 and 10 (11 is 10) |

The model makes no noise. For noise, add a seeded source at the input, as `make long-record` does (below). A parameter set is good only at the corner it was fitted at, and only for echoes of the bench's shape and for WALK code of `benches/trim.inc`.

`make walk-model CORNER=ss_hot` draws the model's 200-point walk curve at one corner into `build/walk_model_ss_hot.png`. `make long-record` estimates single-shot jitter and false alarms at tt from 1,000 echoes each at 2 and 20 uA. It adds a Gaussian noise current to every echo from a seeded `trrandom` source, white to 5 GHz, at the density of the ac bench's `.noise` run (the noise_pa figure, its rms mean over 1 to 150 MHz), and prints every figure as a model estimate. With the parameters of the tt run above and the ac bench's 8.69 pA/rtHz (`python3 -m kulta.record`, seed 1, 2026-12-21), the model estimates single-shot jitter of 202 ps rms at 2 uA and 20.7 ps rms at 20 uA, with no echo missed and no false alarm in the 25 us between the echoes of either record.

## Control register

`kulta_ctrl` (`rtl/kulta_ctrl.sv`) holds the GAIN and WALK codes on DVDD at 100 MHz. A code you request is copied only while it is idle, and each copy, like reset, starts a 2048-cycle settle window for the offset loop. A shot starts a 128-cycle window in which the codes never move. Busy is high in both windows and stays high from one window into the next while a code is pending. `doc/register.rst` gives its ports, its windows, its bench, and the whole-channel run in which it drives the pins through ngspice's d_cosim.

## Operating point and arming

Newton alone fails from the start in every operating point of the whole channel, and dynamic gmin stepping takes 1300 to 1600 iterations, 13 to 17 s of a run. Most of them are spent where the bias block's servo and the TIA's offset integrator come into regulation as the stepping shunt falls below about 0.3 uS (`doc/failures.rst`, "Operating point needs gmin stepping"). No circuit or solver change tried removed it. A ramped transient operating point stays in the configuration as a fallback, and a run that needs it says "Transient op started" in its log.

The arming comparator trips at 20 mV and releases at 15 mV of TIA output. Its hysteresis current is steered through a 100 ns high-pass, so at DC it splits evenly and no latch closes around the comparator and the TIA offset loop. The steering pair has 100 kOhm in each source, which holds the loop gain through the high-pass near 3: with a weak-inversion pair alone it regenerated again after each flip while the TIA output drifted slowly through the threshold. Full steering now holds for about 25 ns after a trip, an estimate from the gate swing, which covers the echo's crossing.

During start-up the TIA's X-source gate is held within one PMOS threshold of the X common mode, and pulled down while the X common mode is below one NMOS threshold, so stage 1 is biased as the supply ramps rather than about 13 us later.

## Run time

The CI run must fit a 2-core machine's two hours: at most 12,000 CPU seconds for the whole run with the model, the flow and the planted faults (user time of `bash .ci/run`). The clean-clone CI run of commit 47e741e (`/usr/bin/time -v bash .ci/run` with an empty HOME, CI=true, 2026-12-21, 8 cores) used 11,046 s of user time and 94 s of system time, 11,141 CPU seconds in all, in 31 min 47 s of wall time, so it meets that bound; the run of commit 0220fc4 before the start-up change used 11,498 s. The clean-clone run of the documents-only commit 9e0a34d (`time bash .ci/run` with an empty HOME, CI=true, 2026-12-21) used 11,340 s of user time and 98 s of system time in 32 min 20 s of wall time, with the same verdicts. The clean-clone run of the documents-only commit 3b5ce63 (`/usr/bin/time -v bash .ci/run` with an empty HOME, CI=true, 2026-12-22, 8 cores of a 2.60 GHz Xeon) used 4,313 s of user time and 30 s of system time, 4,343 CPU seconds in all, in 11 min 55 s of wall time, with the same verdicts and the same figures on the same cells and benches. A clone of commit 5e730b4 beside the working copy (`time bash .ci/run` with an empty HOME, CI=true, 2026-12-22), where signoff also compared the locked limits (lock PASS), used 4,518 s of user time and 31 s of system time in 12 min 28 s of wall time, with the same verdicts. The clean-clone CI run of commit a6ca3f7, which adds the substrate ties over the TIA's mirror units, in a clone beside the working copy (`/usr/bin/time -v bash .ci/run` with an empty HOME, CI=true, 2026-12-24, 8 cores), used 5,447 s of user time and 62 s of system time, 5,509 CPU seconds in all, in 15 min 19 s of wall time, with the same verdicts (lock PASS). A clean clone of commit 02b6bfc beside the working copy (`time bash .ci/run` with an empty HOME, CI=true, 2026-12-24) used 4,982 s of user time and 60 s of system time in 14 min 4 s of wall time, with the same verdicts and a results table identical to the one above. The CPU time of one commit thus moves with the machine by a factor of about 2.6, and the tighter target of 10,000 s for the whole run is met only on the faster machine of 2026-12-22. ss_hot is where most of the time goes: every operating point there still needs gmin stepping (attempt 5 below). The run passed: 149 tests, SIGNOFF OPEN for the channel (only delay_sigma fails, on the pending list; the arm, register and ladder faults caught), SIGNOFF PASS for the quad (its dummy-column fault caught by LVS) and for the TIA.

The clean-clone CI run of commit 7d17b1c, before the dummies were biased and the nodesets added, used 17,646 s of user time and 101 s of system time, 17,747 CPU seconds, in 48 min 13 s.

The table gives the seconds of each bench's runs in the run of commit 47e741e, summed over corners and samples, from each run folder's first and last file (`python3 -m kulta.cputime`). These are wall seconds of runs that shared the 8 cores, so they read above their CPU time. The planted faults add 167 s (arm threshold, the pulse bench at tt), 4 s (register) and 228 s (ladder tap, the model bench at tt).

| Bench | Runs | Seconds |
|---|---|---|
| ac | 4 | 163 |
| flow | 1 | 110 |
| gainstep | 4 | 304 |
| headroom | 4 | 1027 |
| jitter | 4 | 114 |
| linearity | 4 | 160 |
| logic | 1 | 4 |
| mc | 80 | 2220 |
| model | 4 | 584 |
| offset | 20 | 47 |
| power | 1 | 8 |
| pulse | 4 | 486 |
| pulse2 | 20 | 221 |
| quad_offset | 10 | 496 |
| ratios | 10 | 91 |
| register | 1 | 108 |
| settle | 8 | 718 |
| stab | 4 | 267 |
| startup | 4 | 625 |
| walk | 4 | 1477 |
| walk_gain1 | 10 | 1076 |
| total | | 10308 |

Five attempts at the budget, with what each saved:

1. The TIA's extraction with its MOS fingers merged back into multi-finger devices (`make extract`, `kulta/merge.py`): the bench time fell from 34,893 to 22,614 s (clean-clone CI runs of 2026-12-20).
2. A breakpoint-free echo source, a 25 ps step in the benches that measure a delay, transients that stop at the output's crossing, and two operating points instead of four in settle (`doc/failures.rst`, "Echo breakpoints set the time step"): about 29 % of the bench time in single runs at tt (table below). The whole CI run went from about 27,000 s of CPU (451 minutes, a clean-clone run of commit 2ffc240 on a partly busy machine) to 18,656 s, with the TIA's new devices and the arm's resistors added in between.
3. The operating point: Newton fails from the start in every run, and dynamic gmin stepping takes 1300 to 1600 iterations, 13 to 17 s of CPU each, in about 375 operating points, so about a quarter of the run. Nodesets, shunt conductances, self-heating off and bias-side circuit changes were tried and none removed it (`doc/failures.rst`, "Operating point needs gmin stepping"). Nothing was saved.
4. Solver changes for the operating point (2026-12-21, scratch decks at tt and mc at tt with 20 samples): KLU in place of Sparse cut one mc run from 23.4 to 16.3 s of CPU, but 7 of 20 mc samples then found no operating point; an operating point written once and given back as `.ic` or with `uic`, and the stepping options `itl2`, `gminfactor` and `gmin`, saved nothing that held (`doc/failures.rst`, same section). Nothing was saved.
5. The cause of the gmin stepping (2026-12-21): a kit HBT at zero bias never converges by Newton, and the channel had 40 of them, the dummies of the quad's ring and of the TIA's rows with every terminal on VSS. Their bases now take about 25 nA each from the dummy-bias cell, and each deck starts its operating point from a nodeset of its corner and gain code (`make nodesets`). An operating point at tt, ss_cold and ff_cold converges in about 16 Newton iterations, 3 s of CPU against 16 s; ss_hot keeps gmin stepping, because at 85 C the first Newton step drives a self-heating HBT's temperature to NaN (`doc/failures.rst`, same section). The headroom bench's code-change transients now end 2 us after the change. The whole CI run went from 17,747 to 11,498 CPU seconds (the runs of commits 7d17b1c and 0220fc4), and to 11,141 s with start-up measured at every corner (commit 47e741e).

The single-run comparison of attempt 2, at tt, commit 2ffc240 (before) against the changed benches (after), on the 8-core machine while other simulations ran (`signoff sim signoff/kulta.toml BENCH --corner tt -j 1`, 2026-12-21; the mc run before was `-j 2`), in user CPU seconds from `/usr/bin/time`:

| Bench | Runs | Before (s) | After (s) | Figures before | Figures after |
|---|---|---|---|---|---|
| mc | samples 1 and 2 | 97 | 63 | delay 8568.82 and 8565.37 ps | delay 8568.41 and 8564.81 ps |
| walk | 1 | 721 | 418 | walk_ps 16.14 | walk_ps 16.47 |
| quad_offset | samples 1 and 2 | 209 | 162 | walk_ps 6.157 and 3.441, vce_max_v 1.2559 and 1.2400 | walk_ps 5.924 and 3.379, vce_max_v 1.2559 and 1.2400 |
| settle | no mismatch | 221 | 109 | offset_mv 0.000605 | offset_mv 0.000587 |
| settle at ff_cold | samples 1 and 2 | 562 | 324 | offset_mv 0.000374 and 0.001771 | offset_mv 0.000396 and 0.001772 |
| quad_step (quad.toml) | 1 | 147 | 128 | delay_step_ps 0.87 | delay_step_ps 0.86 |

One 80 ns transient of the whole channel with the drawn core at tt (`make speed`, commit 7a9059f, on the 8-core machine while two other simulations ran, 2026-12-21) took 26.3 s on one thread: 1.4 s for the operating point from the tt nodeset and 24.9 s for the transient (882 time points), within the 30 s target. Before the dummies were biased it took 36.4 to 41.8 s, of which the operating point took about 15 s.

## Documents

- `doc/datasheet.rst`: the datasheet, with the pins, the control register, the key parameters, the main curves and every row's result per corner.
- `doc/design_review.rst`: the findings of the design reviews, their fixes and the benches that cover them.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossed_corners.rst`: what ran at the crossed corners and what failed there.
- `doc/delay_split.rst`: the delay spread under mismatch at ss_hot, split by block and by device class.
