* KULTA pulse test
.include cells/kulta.sp
.param amp=5u echo_start=1n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.save v(outp) v(outn) v(xk.tp) v(xk.tn)

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* code 00, gain 1, 5 uA
tran 20p 36n 0 100p
write pulse_00.raw v(outp) v(outn) v(xk.tp) v(xk.tn)

* code 01, gain 1/4, 20 uA
alterparam amp=20u
alterparam gain0_code=1
reset
tran 20p 36n 0 100p
write pulse_01.raw v(outp) v(outn) v(xk.tp) v(xk.tn)

* code 10, gain 1/16, 80 uA
alterparam amp=80u
alterparam gain1_code=1
alterparam gain0_code=0
reset
tran 20p 36n 0 100p
write pulse_10.raw v(outp) v(outn) v(xk.tp) v(xk.tn)

* code 11, gain 1/16, 80 uA
alterparam gain0_code=1
reset
tran 20p 36n 0 100p
write pulse_11.raw v(outp) v(outn) v(xk.tp) v(xk.tn)
.endc
.end
