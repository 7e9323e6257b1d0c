* KULTA settled TIA output offset at gain 1
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
op
let offset_mv = 1e3 * (v(xk.tp) - v(xk.tn))
let trim_v = v(xk.xtia.trim)
echo integrator output $&trim_v V
print offset_mv
.endc
.end
