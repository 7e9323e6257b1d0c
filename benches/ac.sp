* KULTA transimpedance at each gain, bandwidth and noise at gain 1
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
iac inn inp dc 0 ac 1

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* transimpedance from INP/INN to the TIA output
ac dec 40 100k 2g
let zt = v(xk.tp) - v(xk.tn)
write ac.raw zt

* input-referred noise on a linear grid, 1 to 150 MHz
* Reset first: after a ramped operating point the next analysis would keep
* the supplies at their ramp's start.
reset
noise v(xk.tp, xk.tn) iac lin 150 1meg 150meg
setplot noise1
write noise.raw inoise_spectrum

* transimpedance at gain 1/4 and 1/16 for the datasheet's plot, after the
* gain 1 figures so that those runs stay as they were
alterparam gain0_code=1
reset
ac dec 20 100k 2g
let zt = v(xk.tp) - v(xk.tn)
write ac_01.raw zt
alterparam gain1_code=1
alterparam gain0_code=0
reset
ac dec 20 100k 2g
let zt = v(xk.tp) - v(xk.tn)
write ac_10.raw zt
.endc
.end
