* KULTA gain ratios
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

* transimpedance at 10 MHz for codes 00, 01, 10
ac lin 1 10meg 10meg
let zt = v(xk.tp) - v(xk.tn)
write ratio_00.raw zt
alterparam gain0_code=1
reset
ac lin 1 10meg 10meg
let zt = v(xk.tp) - v(xk.tn)
write ratio_01.raw zt
alterparam gain1_code=1
alterparam gain0_code=0
reset
ac lin 1 10meg 10meg
let zt = v(xk.tp) - v(xk.tn)
write ratio_10.raw zt
.endc
.end
