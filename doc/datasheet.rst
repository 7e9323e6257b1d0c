KULTA receiver channel
======================

KULTA is the fully differential stop-path receiver channel of a pulsed
time-of-flight laser rangefinder in IHP SG13G2. It takes the current pulse of
an external photodiode, 2 to 600 uA peak, and gives the TDC a differential
timing pulse whose delay holds within ±10 ps while the front-end gain steps
from 1 to 1/16. The gain is set in current mode by an npn13G2 Gilbert quad
that works as a common-base buffer, so the input impedance and the DC current
into the TIA are the same at every code. A two-stage shunt-feedback HBT TIA
turns the current into a voltage, a CR high-pass at its output turns the
pulse peak into a zero crossing, and a Cherry-Hooper post-amplifier and a
two-stage ECL comparator mark that crossing. An arming comparator on the TIA
output enables the comparator for the length of the echo, and the control
register kulta_ctrl holds the gain and walk codes steady while an echo is in
flight or the offset loop settles.

Application circuit
-------------------

The photodiode is reverse-biased off-chip and AC-coupled between INP and INN
through capacitors much larger than its own 1.6 pF. INP and INN sit at the
same DC level, about 0.5 V, so the chip puts no bias on the diode. The
photocurrent leaves the anode, so the echo current flows into INP and out of
INN.

::

       VBIAS (reverse bias)
         |
        R1 (a few kOhm)
         |    Cc2 (>> 1.6 pF)       +-------------------+
         +---||---------------------| INN          OUTP |------- TDC input
         |                          |                   |
        ---  photodiode,            |       KULTA       |     150 fF per side
        / \  cathode up             |                   |
         |    Cc1 (>> 1.6 pF)       |              OUTN |------- TDC input
         +---||---------------------| INP               |
         |                          |    GAIN  WALK     |
        R2 (a few kOhm)             +-----^-----^-------+
         |                                |     |     VDD, DVDD, VSS
        GND                          kulta_ctrl (DVDD)

OUTP and OUTN are CML outputs referred to VDD and drive the TDC input
directly. Their swing is specified into 150 fF per side. GAIN[1:0] and
WALK[2:0] are CMOS inputs at DVDD levels and are driven by kulta_ctrl, which
changes them only when no echo is expected. VDD feeds the analog channel and
DVDD the code pins and the register. VSS is the common ground.

The WALK code is set once for every corner from the walk bench at tt (``make
trim``), and every figure in this document uses code 100. The testbenches
model the photodiode by its AC equivalent: the echo current into INP and out
of INN, 1.6 pF between the pins and 1.0 pF of wiring from each pin to VSS.
They drive the code pins at DVDD levels with 100 ps edges through 1 kOhm, and
load each output with 150 fF.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - INP, INN
     - input
     - DC-coupled, 0.35 to 0.7 V
     - photodiode input, echo current into INP and out of INN
   * - OUTP, OUTN
     - output
     - CML from VDD, at least 0.4 V peak-to-peak differential (OUTP - OUTN
       from its low to its high state) into 150 fF per side
     - OUTP - OUTN rises at the timing point and falls when the arming
       comparator releases
   * - GAIN[1:0]
     - input
     - DVDD CMOS
     - 00 gain 1, 01 gain 1/4, 10 and 11 gain 1/16
   * - WALK[2:0]
     - input
     - DVDD CMOS
     - walk compensation code, an offset current in the discriminator's
       offset-null loop
   * - VDD
     - supply
     - 2.25 to 2.75 V, ramped from 0 V over at least 10 us
     - analog supply
   * - DVDD
     - supply
     - 1.08 to 1.32 V, ramped from 0 V over at least 10 us
     - code pin level and supply of kulta_ctrl
   * - VSS
     - ground
     - 0 V
     - ground of the channel and of kulta_ctrl

Control register
----------------

kulta_ctrl is a SystemVerilog register on DVDD, clocked at 100 MHz, that sits
between the rangefinder's logic and the code pins. Its full description and
its bench are in the document *Control register kulta_ctrl*.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - clock, 100 MHz
   * - rst_n
     - in
     - reset, asserted low
   * - shot
     - in
     - laser shot, starts an echo window
   * - gain_in[1:0], walk_in[2:0]
     - in
     - requested codes
   * - gain[1:0], walk[2:0]
     - out
     - codes to GAIN[1:0] and WALK[2:0]
   * - busy
     - out
     - high during a window and while codes are pending

.. list-table::
   :header-rows: 1

   * - Window
     - Started by
     - Length
   * - echo
     - shot
     - 128 cycles (1.28 us, 190 m of range)
   * - settle
     - a change of gain_in or walk_in, and reset
     - 2048 cycles (20.48 us), for the offset loop

Reset gives gain 10 (1/16) and walk 000. While idle, the register copies
gain_in and walk_in to its outputs on every clock. Busy is high in both
windows, and the outputs hold while it is high. It stays high from the end of
a window until pending codes have been copied and have settled. When a shot
arrives while the register is idle, it takes priority over copying, and the
codes are copied after its window. Hold rst_n low until VDD and DVDD have been
in range for 20 us, the startup row's limit, because at power-up the offset
loop needs longer than the settle window.

Key parameters
--------------

The rows are held at four corners: tt (2.5 V, 27 C), ss_hot (2.25 V, 85 C),
ss_cold (2.25 V, -40 C) and ff_cold (2.75 V, -40 C).

.. key parameters: generated by `make datasheet` (kulta/sheet.py) from a signoff run, do not edit

Every figure here comes from the clean-clone CI run of commit a6ca3f7, with
the quad (resistance and capacitance) and the TIA (capacitance) simulated from
their extracted layouts and the other blocks as transistor-level schematics
with estimated wire loads. Such a figure is marked "extracted core". Min and
max are taken over the corners at which the row is judged, and typ is the
figure at tt. Where a row has several mismatch samples at a corner, the worst
is taken.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
     - Status
   * - Delay change across gain codes, 5, 20 and 80 uA (half spread)
     - 2.047
     - 2.799
     - 4.82
     - ps
     - at most 10
     - extracted core
     - met
   * - Walk, 2 to 600 uA (half spread)
     - 12.5
     - 16.57
     - 26.47
     - ps
     - at most 35
     - extracted core
     - met
   * - Input-referred noise, mean over 1 to 150 MHz at gain 1
     - 7.627
     - 8.69
     - 8.825
     - pA/rtHz
     - at most 10
     - extracted core, estimate
     - met
   * - Transimpedance at gain 1
     - 20.86
     - 23.27
     - 25.69
     - kOhm
     - at least 20
     - extracted core
     - met
   * - Bandwidth at gain 1 (-3 dB)
     - 151.6
     - 192.3
     - 233.2
     - MHz
     - 130 to 250
     - extracted core
     - met
   * - Gain at code 01 relative to code 00
     - 0.2077
     - 0.2198
     - 0.2213
     -
     - reported
     - extracted core
     - reported
   * - Gain at code 10 relative to code 00
     - 0.05139
     - 0.05468
     - 0.05501
     -
     - reported
     - extracted core
     - reported
   * - Delay sigma at 20 uA at gain 1 (code 00) under mismatch
     - 3.222
     - 4.067
     - 5.326
     - ps
     - at most 5
     - extracted core
     - unmet
   * - Supply power, idle
     - tt only
     - 35.12
     - tt only
     - mW
     - at most 60
     - extracted core
     - met
   * - Jitter at 20 uA
     - 18.67
     - 22.41
     - 26.23
     - ps
     - at most 30
     - extracted core, estimate
     - met (stretch)
   * - Supply VDD
     - 2.25
     - 2.5
     - 2.75
     - V
     - operating range, ramped from 0 V over at least 10 us
     - corners run: tt, ss_hot, ss_cold, ff_cold
     - covered
   * - Supply DVDD
     - 1.08
     - 1.2
     - 1.32
     - V
     - operating range, ramped from 0 V over at least 10 us
     - corners run: tt, ss_hot, ss_cold, ff_cold
     - covered
   * - Temperature
     - -40
     - 27
     - 85
     - C
     - operating range
     - corners run: tt, ss_hot, ss_cold, ff_cold
     - covered

.. end of key parameters

Typical curves
--------------

The walk plot shows the model's curve over 200 amplitudes beside the
transistors' when the model's output is present (``make walk-model``), and
says that it is missing otherwise.

.. curves: generated by `make datasheet` (kulta/sheet.py) from a signoff run, do not edit

The curves and the table below come from the clean-clone CI run of commit
a6ca3f7.

.. figure:: transimpedance.png

   Transimpedance from INP/INN to the TIA output at each gain code at tt
   (extracted core, ac bench).

.. figure:: walk.png

   Channel delay less the middle of its spread against echo amplitude at tt, with
   the gain code of each band (extracted core, walk bench).

.. figure:: delay_codes.png

   Channel delay at each gain code less the middle of its spread, at every corner
   (extracted core, gainstep bench).

.. figure:: noise.png

   Input-referred noise density at gain 1 at every corner (extracted core, .noise
   estimate, ac bench).

Delay from the echo's start to the rising crossing of OUTP - OUTN at each gain
code (extracted core, gainstep bench):

.. list-table::
   :header-rows: 1

   * - GAIN
     - Gain
     - Echo (uA)
     - tt (ns)
     - ss_hot (ns)
     - ss_cold (ns)
     - ff_cold (ns)
   * - 00
     - 1
     - 5
     - 8.5769
     - 9.1620
     - 8.9512
     - 8.0727
   * - 01
     - 1/4
     - 20
     - 8.5825
     - 9.1660
     - 8.9586
     - 8.0824
   * - 10
     - 1/16
     - 80
     - 8.5801
     - 9.1629
     - 8.9562
     - 8.0808

.. end of curves

Long-record estimates
---------------------

Single-shot jitter and false alarms need thousands of echoes, which only the
behavioural model can run. ``make long-record`` fits the model at tt, adds a
seeded Gaussian noise current at the input density of the ac bench's
``.noise`` run (8.69 pA/rtHz, white to 5 GHz) and runs 1,000 echoes at each
amplitude, 40 ns apart. A rising crossing outside the 15 ns after an echo's
start counts as a false alarm, which gives 25 us of record between the
echoes of each amplitude. The figures below are model
estimates from ``python3 -m kulta.record`` with seed 1 on 2026-12-21, with the
parameters of the model bench's run at tt. The jitter row of the
specification is a separate estimate from ``.noise`` and the slope at the
timing point, and it gives 22.4 ps at 20 uA at tt.

.. list-table::
   :header-rows: 1

   * - Echo peak
     - Jitter (rms)
     - Missed echoes
     - False alarms
     - Source
   * - 2 uA
     - 202 ps
     - 0 of 1,000
     - 0
     - model, estimate
   * - 20 uA
     - 20.7 ps
     - 0 of 1,000
     - 0
     - model, estimate

Results
-------

These tables hold every row of the specification and every row that the
project adds. A row is met only where signoff judges it met at every corner
and sample at which it is held. A stretch row is printed and gates nothing.

.. results: generated by `make datasheet` (kulta/sheet.py) from a signoff run, do not edit

Every figure comes from the clean-clone CI run of commit a6ca3f7. Where a row
has several mismatch samples at a corner, the cell holds the worst, or the
row's statistic where it is judged by one. "not judged" marks a corner at
which the row is not held, and "missing" a figure the run did not give.

Rows of the specification
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - Status
   * - function_tt
     - at least 4
     -
     - 4
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - function
     - at least 4
     -
     - 4
     - 4
     - 4
     - 4
     - extracted core
     - met
   * - delay_step
     - at most 10
     - ps
     - 2.799
     - 2.047
     - 3.704
     - 4.82
     - extracted core
     - met
   * - gain_ratio_4
     - reported
     -
     - 0.2198
     - 0.2213
     - 0.2077
     - 0.2186
     - extracted core
     - reported
   * - gain_ratio_16
     - reported
     -
     - 0.05468
     - 0.05501
     - 0.05139
     - 0.05454
     - extracted core
     - reported
   * - walk
     - at most 35
     - ps
     - 16.57
     - 12.5
     - 26.47
     - 21.08
     - extracted core
     - met
   * - noise
     - at most 10
     - pA/rtHz
     - 8.69
     - 8.573
     - 7.627
     - 8.825
     - extracted core, estimate
     - met
   * - transimpedance
     - at least 20
     - kOhm
     - 23.27
     - 25.69
     - 25.25
     - 20.86
     - extracted core
     - met
   * - bandwidth
     - 130 to 250
     - MHz
     - 192.3
     - 151.6
     - 151.7
     - 233.2
     - extracted core
     - met
   * - delay_sigma
     - at most 5
     - ps
     - 4.067
     - 5.326
     - 3.372
     - 3.222
     - extracted core
     - unmet
   * - power
     - at most 60
     - mW
     - 35.12
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - vce_max
     - at most 1.5
     - V
     - 1.345
     - 1.259
     - 1.368
     - 1.438
     - extracted core
     - met
   * - quad_vce
     - at least 0.5
     - V
     - 0.6598
     - 0.538
     - 0.8012
     - 0.7978
     - extracted core
     - met
   * - emitter_current
     - at most 1
     - %
     - 0.003544
     - 0.01072
     - 0.01354
     - 0.01761
     - extracted core
     - met
   * - input_bias
     - at least 600
     - uA
     - 1508
     - 1350
     - 1279
     - 1690
     - extracted core
     - met
   * - tia_loop
     - at least 45
     - deg
     - 59.99
     - 62.3
     - 62.1
     - 59.22
     - extracted core
     - met
   * - cmfb_loop
     - at least 45
     - deg
     - 80.11
     - 84.69
     - 83.22
     - 77.64
     - extracted core
     - met
   * - offset_loop
     - at least 45
     - deg
     - 90.12
     - 87.24
     - 94.72
     - 92.92
     - extracted core
     - met
   * - post_loop
     - at least 45
     - deg
     - 79.46
     - 80.64
     - 79.22
     - 79.2
     - extracted core
     - met
   * - bias_loop
     - at least 45
     - deg
     - 82.1
     - 83.71
     - 83.28
     - 81.04
     - extracted core
     - met
   * - startup
     - at most 20
     - us
     - 7.893
     - 7.345
     - 7.291
     - 14.66
     - extracted core
     - met
   * - model_walk
     - at most 10
     - ps
     - 5.043
     - not judged
     - not judged
     - not judged
     - model
     - met
   * - model_points
     - at least 200
     -
     - 200
     - 200
     - 200
     - 200
     - model
     - met
   * - jitter
     - at most 30
     - ps
     - 22.41
     - 19.66
     - 18.67
     - 26.23
     - extracted core, estimate
     - met (stretch)
   * - logic_bench
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - not judged
     - RTL in Icarus
     - met
   * - logic_reset
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - not judged
     - RTL in Icarus
     - met
   * - flow_route
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - not judged
     - OpenROAD flow
     - met
   * - flow_slack_slow
     - at least 0
     - ns
     - 0.4805
     - not judged
     - not judged
     - not judged
     - OpenROAD flow
     - met
   * - flow_slack_fast
     - at least 0
     - ns
     - 0.2029
     - not judged
     - not judged
     - not judged
     - OpenROAD flow
     - met

Rows of the project
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Source
     - Status
   * - weak_echo_yield
     - at least 0.9
     -
     - 0.95
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - tia_compression
     - at most 0.3
     - %
     - 0.193
     - 0.2292
     - 0.2938
     - 0.08812
     - extracted core
     - met
   * - offset_settle
     - at most 2
     - mV
     - 0.02186
     - 0.15
     - 0.1792
     - 0.001864
     - extracted core
     - met
   * - tia_offset
     - at most 3
     - mV
     - 1.985
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - post_saturation
     - at most 0.4
     - V
     - 0.2746
     - 0.2574
     - 0.2992
     - 0.292
     - extracted core
     - met
   * - walk_mismatch
     - at most 35
     - ps
     - 21.59
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - quad_offset_walk
     - at most 35
     - ps
     - 7.776
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - quad_offset_vce
     - at most 1.5
     - V
     - 1.261
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - gain_ratio_4_spread
     - reported
     -
     - 0.04144
     - not judged
     - not judged
     - not judged
     - extracted core
     - reported
   * - gain_ratio_16_spread
     - reported
     -
     - 0.1704
     - not judged
     - not judged
     - not judged
     - extracted core
     - reported
   * - register_pulse
     - at least 1
     -
     - 1
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - register_settle
     - at most 2
     - mV
     - 0.0004553
     - not judged
     - not judged
     - not judged
     - extracted core
     - met
   * - register_hold
     - at most 0
     -
     - 0
     - not judged
     - not judged
     - not judged
     - extracted core
     - met

Unmet rows
~~~~~~~~~~

Each unmet row with signoff's result and the reason on the pending list:

- delay_sigma: 5.326103 ps (at most 5) at ss_hot, sigma of 20 samples; 4 values
  from 3.2223 to 5.3261, 1 outside. Reason: eight attempts (first cut 13.1 ps at
  tt; post and null loop rebuilt, about 12 ps; new TIA integrator and arm, 13.3,
  19.3, 7.6 and 6.4 ps at tt, ss_hot, ss_cold and ff_cold; PTAT core of 16 and
  64 separate units, four-unit TIA stage 1, larger TIA mirror and CMFB
  amplifier, 5.14, 11.15, 4.55 and 3.67 ps; the TIA's MOS fingers merged in
  simulation, 4.18, 14.28, 3.09 and 2.24 ps; the X clamp's bias devices at L = 4
  um, 3.17, 5.19, 3.25 and 2.77 ps in the clean-clone CI run of commit 7c7d89e;
  the spread split by block and device class at ss_hot with the same 20 seeds
  (make delay-split, doc/delay_split.rst), which found no dominant block: the
  TIA's MOS devices and passives, the bias block's HBTs, the post's HBTs and the
  discriminator each give 2 to 4 ps alone; with the TIA's end dummies and
  start-up devices, which re-draw the TIA, 3.87, 5.66, 3.62 and 2.97 ps, signoff
  sim of mc on 2026-12-21; with the dummies' bases on VDUM, whose extraction
  lists the TIA's devices in a new order and so re-draws it, 4.03, 6.89, 3.64
  and 2.98 ps in the clean-clone CI run of commit 0220fc4), met at tt, ss_cold
  and ff_cold, best 5.19 ps at ss_hot against 5.

Row definitions
~~~~~~~~~~~~~~~

- function_tt: gain codes 00, 01, 10, 11 that each give exactly one correct
  timing pulse for a 3 ns-rise echo (5, 20, 80, 80 uA).
- function: the same pulse test at every corner.
- delay_step: half the spread of channel delay at 5, 20 and 80 uA peak for gains
  1, 1/4 and 1/16 (extracted core).
- gain_ratio_4: measured gain of code 01 relative to code 00, reported and not
  bound.
- gain_ratio_16: measured gain of code 10 relative to code 00, reported and not
  bound.
- walk: half the spread of channel delay for 2 to 600 uA peak, gain code chosen
  per amplitude, compensation set once at typical (extracted core).
- noise: input-referred noise at the TIA output, rms mean of the density over 1
  to 150 MHz at gain 1 (.noise estimate).
- transimpedance: differential transimpedance at gain 1, from the input current
  to the TIA output.
- bandwidth: small-signal -3 dB bandwidth at gain 1 at the TIA output (extracted
  core).
- delay_sigma: channel delay sigma at 20 uA peak input at gain 1 (code 00) under
  fixed-seed mismatch.
- power: supply power from VDD and DVDD, idle, taken from a transient.
- vce_max: largest collector-emitter voltage of any HBT, idle and during 600 uA
  echoes at gain 1/16 and at gain 1.
- quad_vce: smallest collector-emitter voltage of a quad HBT, idle and during
  600 uA echoes at gain 1/16 and at gain 1.
- emitter_current: largest change of the quad's total emitter current between
  gain codes, as a share of its value at gain 1.
- input_bias: DC input bias current per side, from the rsil resistors.
- tia_loop: phase margin of the TIA differential loop.
- cmfb_loop: phase margin of the TIA common-mode feedback loop.
- offset_loop: phase margin of the TIA output offset loop.
- post_loop: smallest phase margin of the post-amplifier's local feedback loops.
- bias_loop: smallest phase margin of the bias generator's feedback loops.
- startup: time from VDD and DVDD reaching their final values until every bias
  current is within 1 % of its final value, from all nodes at 0 V.
- model_walk: largest difference between the model's and the transistors' walk
  curves.
- model_points: amplitudes over which the model, fitted at the same corner,
  gives a walk curve.
- jitter: single-shot jitter at 20 uA peak input, an estimate from .noise and
  slope.
- logic_bench: mismatches of the control logic against its reference model in
  the self-checking bench.
- logic_reset: outputs left unknown after reset in Icarus.
- flow_route: routing and DRC violations of the stock OpenROAD flow.
- flow_slack_slow: worst setup or hold slack at the slow logic corner with a 5 %
  derate.
- flow_slack_fast: worst setup or hold slack at the fast logic corner with a 5 %
  derate.
- weak_echo_yield: share of mismatch samples that give one correct timing pulse
  for a 2 uA echo at gain 1.
- tia_compression: departure of the TIA output peak at 37.5 uA from ten times
  its peak at 3.75 uA, either sign, at gain 1.
- offset_settle: TIA output 20 us after a step from code 00 to 10 and from 10 to
  00, less its settled value at the new code, the larger of the two, under
  mismatch.
- tia_offset: spread of the settled TIA output (TP - TN) at gain 1 under
  mismatch.
- post_saturation: largest forward base-collector voltage of any post or
  discriminator HBT during 600 uA at gain 1/16, which puts the largest TIA swing
  of every band into the CR; above 0.4 V the junction starts to conduct and
  overdrive recovery adds walk.
- walk_mismatch: half the spread of channel delay for 2 to 36 uA at gain 1,
  every mismatch sample within the walk limit.
- quad_offset_walk: half the difference in delay between 600 uA at gain 1/16 and
  36 uA at gain 1, every mismatch sample within the walk limit.
- quad_offset_vce: largest collector-emitter voltage of any HBT during 600 uA at
  gain 1/16, every mismatch sample.
- gain_ratio_4_spread: relative spread of the code 01 gain ratio under mismatch.
- gain_ratio_16_spread: relative spread of the code 10 gain ratio under
  mismatch.
- register_pulse: one correct timing pulse for a 5 uA echo at gain 1 inside the
  shot window, with kulta_ctrl co-simulated in Icarus and driving GAIN and WALK.
- register_settle: TIA output when busy falls after the register's settle window
  for the step from code 10 to 00, less its settled value at code 00.
- register_hold: edges on the GAIN and WALK pins inside the shot window, while a
  new code is requested in it.

.. end of results

Layout
------

The quad and the TIA are drawn as the matched core by ``layout/core.py`` with
the kit's PCells. Both pass the kit's DRC and LVS. The other blocks have no
layout yet and are simulated as schematics with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Arrangement
   * - quad
     - 170.4 x 180.7 um
     - 10 x 10 npn13G2 units with the outer ring as dummies (bases on a
       Metal2 VDUM rail), each straight unit with a crossed twin on the same
       collector stub and track, emitter resistors interdigitated
   * - tia
     - 1717 x 379 um
     - signal path mirror-symmetric about a vertical axis, both stages as
       common-centroid rows between dummies (bases on a VDUM track), Rf and
       Cf interdigitated ABBA

.. figure:: quad_layout.png

   The quad.

.. figure:: tia_layout.png

   The TIA.

Regenerating the tables
-----------------------

The generated parts of this document are written from a full signoff run by
``make datasheet``, which reads the run's ``spec/values.csv``, its
``report.json`` and the benches' raw files. Give another run folder and its
name with ``make datasheet RUN=folder RUN_NAME="..."``. An input that the run
lacks is listed under the curves as missing.
