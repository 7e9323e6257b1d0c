* KULTA delay step across gain codes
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

* 12 ns holds the crossing and the TIA peak; the step is as in the walk bench.
* Each run stops past the rising crossing, after the TIA has peaked.

* gain 1 at 5 uA
stop when v(outp) > v(outn)
tran 20p 12n 0 25p
write step_00.raw v(outp) v(outn) v(xk.tp) v(xk.tn)

* gain 1/4 at 20 uA
alterparam amp=20u
alterparam gain0_code=1
reset
stop when v(outp) > v(outn)
tran 20p 12n 0 25p
write step_01.raw v(outp) v(outn) v(xk.tp) v(xk.tn)

* gain 1/16 at 80 uA
alterparam amp=80u
alterparam gain1_code=1
alterparam gain0_code=0
reset
stop when v(outp) > v(outn)
tran 20p 12n 0 25p
write step_10.raw v(outp) v(outn) v(xk.tp) v(xk.tn)
.endc
.end
