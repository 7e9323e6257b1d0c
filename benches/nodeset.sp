* KULTA nominal operating point for the nodesets
.include cells/kulta.sp
.param amp=0 echo_start=1n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc

.control
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end

op
wrnodev operating_point.ic
let vdum_v = v(xk.vdum)
echo "vdum_v = $&vdum_v"
.endc
.end
