* KULTA channel under its control register
.include cells/kulta.sp
.param amp=5u echo_start=41.2u
* the register leaves reset at code 00, whose nodesets start the operating point
.param gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/supplies.inc
.include benches/echo.inc
.include benches/nodeset.inc
.save v(outp) v(outn) v(xk.tp) v(xk.tn) v(busy)
.save v(gain1) v(gain0) v(walk2) v(walk1) v(walk0)

* device under test
xk inp inn outp outn gain1 gain0 walk2 walk1 walk0 vdd dvdd 0 kulta

* photodiode and TDC load
cdiode inp inn 1.6p
cwire_p inp 0 1p
cwire_n inn 0 1p
cload_p outp 0 150f
cload_n outn 0 150f

* register inputs at DVDD levels
* The clock's rising edges fall at 1.06 ns + k 10 ns. Reset is released
* between edges. The reset code, 10 with WALK 000, is requested until 20.6
* us, after the reset window, and code 00 with the trimmed WALK code after
* it. The shot covers the edge at 41.151 us, after the settle window of code
* 00, and code 01 is requested inside the shot window.
vclock_enable clock_enable 0 pwl(0 0 1n 0 1.1n {dvdd})
vrst rst_n 0 pwl(0 0 45n 0 45.1n {dvdd})
vshot shot 0 pwl(0 0 41.145u 0 41.1451u {dvdd} 41.155u {dvdd} 41.1551u 0)
vgain1_in gain1_in 0 pwl(0 {dvdd} 20.6u {dvdd} 20.6001u 0)
vgain0_in gain0_in 0 pwl(0 0 41.5u 0 41.5001u {dvdd})
vwalk2_in walk2_in 0 pwl(0 0 20.6u 0 20.6001u {walk2_code * dvdd})
vwalk1_in walk1_in 0 pwl(0 0 20.6u 0 20.6001u {walk1_code * dvdd})
vwalk0_in walk0_in 0 pwl(0 0 20.6u 0 20.6001u {walk0_code * dvdd})

* 100 MHz clock
* Run the clock as a gated ring of one NAND gate in the event-driven domain,
* each delay half a period. An analog clock would put four breakpoints in
* every period, 8,500 periods long, and a step of at most 5 ns on the channel.
.model clock_gate d_nand(rise_delay=5n fall_delay=5n)
aclock [d_clock_enable d_clk] d_clk clock_gate

* register
* One threshold at half DVDD, because an input between two thresholds reads
* as unknown, and a clock edge through unknown counts twice in Verilog.
.model register_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model register_out dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
* Give the register an output delay of at least the largest time step, 20
* ns here. The co-simulation runs ahead of the analog time and otherwise
* cuts the step back to each output change, which stopped the run with
* "timestep too small" at the first code edge.
.model register d_cosim simulation="ivlng" sim_args=["kulta_ctrl_cosim.vvp"] delay=20n
ain [clock_enable rst_n shot gain1_in gain0_in walk2_in walk1_in walk0_in]
+ [d_clock_enable d_rst_n d_shot d_gain1_in d_gain0_in d_walk2_in d_walk1_in d_walk0_in] register_in
aregister [d_clk d_rst_n d_shot d_gain1_in d_gain0_in d_walk2_in d_walk1_in d_walk0_in]
+ [d_gain1 d_gain0 d_walk2 d_walk1 d_walk0 d_busy] register
aout [d_gain1 d_gain0 d_walk2 d_walk1 d_walk0 d_busy]
+ [gain1_drive gain0_drive walk2_drive walk1_drive walk0_drive busy] register_out

* code pins through 1 kOhm
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rwalk2 walk2_drive walk2 1k
rwalk1 walk1_drive walk1 1k
rwalk0 walk0_drive walk0 1k

* 25 ps steps around the echo
* Each corner of this source is a breakpoint, 100 ps apart, and the step
* after a breakpoint starts at a tenth of the gap. This holds the step near
* 25 ps from 5 ns before the echo to 20 ns after its start and leaves it
* free elsewhere. A pulse width of 0 sets no breakpoints.
vgrid grid 0 pulse(0 1 {echo_start-5n} 100p 100p 100p 400p 63)
rgrid grid 0 1k

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* Build the register from its source
shell iverilog -g2012 -s kulta_ctrl_cosim -o kulta_ctrl_cosim.vvp $ROOT/rtl/kulta_ctrl.sv $ROOT/rtl/tb/kulta_ctrl_cosim.sv

tran 1n 42.5u 0 20n
write register.raw v(outp) v(outn) v(xk.tp) v(xk.tn) v(busy) v(gain1) v(gain0) v(walk2) v(walk1) v(walk0)
rusage all
.endc
.end
