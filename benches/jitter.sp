* KULTA single-shot jitter estimate
.include cells/kulta.sp
.param amp=20u echo_start=1n gain1_code=0 gain0_code=0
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

* noise density at the post input
noise v(xk.pip, xk.pin) iac dec 20 100k 20g
setplot noise1
write jitter_noise.raw onoise_spectrum

* crossing slope at 20 uA, gain 1
* The post input crosses back before the output does, by 10.2 ns at the
* slowest corner; the step is held to 25 ps as in the walk bench.
reset
tran 20p 12n 0 25p
write jitter.raw v(xk.pip) v(xk.pin)
.endc
.end
