Control register
================

The control register ``kulta_ctrl`` holds the GAIN and WALK codes of the
channel and keeps them still while the channel needs them still. It runs
from DVDD on a 100 MHz clock, and its outputs drive the GAIN and WALK pins
directly. A code that you request is copied only while the register is
idle, and every copy starts a settle window long enough for the TIA offset
loop to settle at the new code. A shot starts a shot window that covers the
longest echo, and the codes never move inside it. The source is
``rtl/kulta_ctrl.sv``.

Ports
-----

======== ========= ===== ==================================================
Port     Direction Width Function
======== ========= ===== ==================================================
clk      input     1     100 MHz clock, rising edge
rst_n    input     1     asynchronous reset, active low
shot     input     1     laser shot, sampled on the rising edge
gain_in  input     2     requested GAIN code
walk_in  input     3     requested WALK code
gain     output    2     GAIN code to the channel, registered
walk     output    3     WALK code to the channel, registered
busy     output    1     high in a shot or settle window, registered
======== ========= ===== ==================================================

Windows
-------

The register is either idle or in one window. Busy is high in both windows,
and the outputs hold while busy is high.

============ ============= ============================================
State        Length        Entered by
============ ============= ============================================
idle         any           the end of a window with no code pending
shot window  128 cycles    a shot while idle (1.28 us)
settle       2048 cycles   reset, or a copied code (20.48 us)
============ ============= ============================================

Reset sets GAIN to 10 (gain 1/16) and WALK to 000 and starts a settle
window. Hold rst_n low until VDD and DVDD have been in range for 20 us, the
startup row's limit, because at power-up the offset loop needs longer than
the settle window. While idle, the register compares gain_in and walk_in
with its outputs on each rising edge, and when they differ it copies both
and starts a settle window.

Drive shot high for one clock cycle to start a shot window. If shot stays
high, a new shot window starts on the first idle edge after each one ends.

Shots and code changes together
-------------------------------

The rules below hold on every rising edge.

- A shot while idle is taken before a code change on the same edge. The
  shot window starts with the old codes, and the new codes are copied when
  it ends.
- A shot while busy is dropped, including on the last edge of a window. It
  is not stored, and it neither starts nor lengthens a window. Busy tells the
  range controller that the channel was not ready, so an echo timed in a
  settle window must be discarded.
- A code requested inside a window is copied on the edge that ends the
  window, and a settle window starts on that same edge. Busy then stays
  high without a gap from the first window into the second.
- A code that changes and changes back inside a window leaves nothing
  pending, so busy falls when the window ends.

The register in the channel
---------------------------

The register bench (``benches/register.sp``) runs the whole channel at tt
with ``kulta_ctrl`` in the loop. Icarus Verilog runs the register inside
ngspice through the XSPICE ``d_cosim`` model, which the deck builds from
``rtl/kulta_ctrl.sv`` before the transient. Clock, reset, shot and the
requested codes come from the deck's sources, and the register's gain and
walk outputs drive the GAIN and WALK pins at DVDD levels with 100 ps edges
through 1 kOhm. The run follows the sequence below.

========== ==============================================================
Time       Event at the pins
========== ==============================================================
0          reset held, GAIN and WALK low at the operating point
20 ns      reset code 10 with WALK 000 on the pins, busy high
45 ns      reset released, reset code requested
20.542 us  reset window ends, busy falls
20.6 us    code 00 with the trimmed WALK code (100) requested
20.621 us  code 00 and WALK 100 on the pins, busy high for the settle
41.102 us  settle window ends, busy falls
41.145 us  shot high for one clock cycle
41.172 us  busy high for the shot window
41.2 us    5 uA echo starts
41.5 us    code 01 requested inside the shot window
42.451 us  shot window ends, code 01 on the pins, busy stays high
========== ==============================================================

The operating point has every code pin low, which is code 00, so the TIA
output at the operating point is the settled value at code 00. The WALK
pins act behind the CR high-pass and do not move it. The bench prints the
figures below.

================ ================================================== ==========
Figure           Meaning                                            Limit
================ ================================================== ==========
pulses_ok        one correct timing pulse for the echo inside the   at least 1
                 shot window, by the rules of the pulse test
offset_mv        TIA output when busy falls after the settle        at most 2
                 window, less its settled value at code 00, in mV
code_moves       edges on the GAIN and WALK pins inside the shot    at most 0
                 window
settle_window_us time from busy rising to busy falling for code 00  reported
busy_falls       falling edges of busy in the whole run, 2 when     reported
                 busy stays high from the shot window into the
                 next settle window
================ ================================================== ==========

The run of ``signoff sim signoff/kulta.toml register --corner tt`` on commit
3b84aa2 gave one correct pulse (delay 8.576 ns, width
2.93 ns, swing 0.73 V), offset_mv of 0.00044 mV against a settled value of
-0.039 mV, a settle window of 20.481 us, no code edge in the shot window,
and code 01 on the pins 1.280 us after busy rose for the shot. It took 236
CPU seconds on one thread, 63 s of them in the operating point, with time
steps of 22 ps on average from 5 ns before the echo to 20 ns after it.

Note that the co-simulation delays every register output by 20 ns, one
largest time step of the transient, so busy and the codes reach the pins
20 ns after the clock edge. With a shorter delay the co-simulation cut the
analog step back to each output change, and the run stopped at the first
code edge.

Verification
------------

``make logic`` runs the self-checking testbench and the reset test in Icarus
Verilog, and signoff runs the same command as the bench ``logic``. The
testbench applies directed sequences and a seeded random sequence of 60,000
cycles, and compares gain, walk and busy on every cycle with a reference
model in ``kulta/logic.py``, which is written from the rules above and not
from the RTL. Some random code changes and shots are aimed at the last
cycles of a window. The reset test holds reset with every other input
unknown, then pulses reset at random phases with random inputs, and counts
output bits that are unknown or floating. It runs on the RTL and on the
generic gates from Yosys, because an ``if`` on an unknown takes its else
branch in RTL simulation, which would hide a register left out of the
reset.

``make flow`` takes the register through the stock OpenROAD flow of the kit
(``flow/config.mk``) on a 160 x 160 um die, and times the routed design at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners of the standard
cells with a 5 % derate on early and late paths.

================================ ========== ==========================
Figure                           Value      Limit
================================ ========== ==========================
logic bench mismatches           0          0
unknown outputs after reset      0          0
flow violations                  0          0
worst slack, slow corner         0.4805 ns  at least 0 (hold limited)
worst slack, fast corner         0.2029 ns  at least 0 (hold limited)
================================ ========== ==========================

These figures are from ``signoff sim signoff/kulta.toml logic`` and
``signoff sim signoff/kulta.toml flow`` on commit 3b84aa2. The logic bench
took 6 CPU seconds, and the flow 155 CPU seconds on 2 cores. The worst
setup slack is 6.60 ns at the slow corner.
