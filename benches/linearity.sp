* KULTA TIA compression at 37.5 uA
.include cells/kulta.sp
.param amp=3.75u echo_start=1n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.save v(xk.tp) v(xk.tn)

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* 12 ns holds the TIA peak; the step is held to 25 ps as in the walk bench

* small echo for the reference gain
tran 20p 12n 0 25p
write small.raw v(xk.tp) v(xk.tn)

* largest echo the TIA takes, 37.5 uA at gain 1
alterparam amp=37.5u
reset
tran 20p 12n 0 25p
write large.raw v(xk.tp) v(xk.tn)
.endc
.end
