* KULTA channel testbench harness
* The bench sets amp, echo_start, the code levels (0 or 1) and the supplies.

* device under test
xk inp inn outp outn gain1 gain0 walk2 walk1 walk0 vdd dvdd 0 kulta

* code pins at DVDD levels through 1 kOhm, as from the register
* GAIN1 can step to gain1_next at gain1_at with a 100 ps edge.
.param gain1_next={gain1_code} gain1_at=1
vgain1_step gain1_step 0 pwl(0 0 {gain1_at} 0 {gain1_at+100p} 1)
bgain1 gain1_drive 0 v = v(dvdd) * ({gain1_code} + ({gain1_next} - {gain1_code}) * v(gain1_step))
bgain0 gain0_drive 0 v = {gain0_code} * v(dvdd)
bwalk2 walk2_drive 0 v = {walk2_code} * v(dvdd)
bwalk1 walk1_drive 0 v = {walk1_code} * v(dvdd)
bwalk0 walk0_drive 0 v = {walk0_code} * v(dvdd)
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rwalk2 walk2_drive walk2 1k
rwalk1 walk1_drive walk1 1k
rwalk0 walk0_drive walk0 1k

* photodiode, AC equivalent of the off-chip biased diode
cdiode inp inn 1.6p
cwire_p inp 0 1p
cwire_n inn 0 1p
.include benches/echo.inc

* TDC input load
cload_p outp 0 150f
cload_n outn 0 150f
