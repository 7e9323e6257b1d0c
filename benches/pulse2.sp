* KULTA weak echo under mismatch
.include cells/kulta.sp
.param amp=2u echo_start=1n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.save v(outp) v(outn)

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* code 00, gain 1, 2 uA
tran 20p 24n 0 100p
write pulse2.raw v(outp) v(outn)
.endc
.end
