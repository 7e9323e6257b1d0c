* KULTA nominal operating points for the nodesets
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

* operating point at every gain code
op
wrnodev operating_point_00.ic
let vdum_v = v(xk.vdum)
echo "vdum_v = $&vdum_v"

alterparam gain1_code = 0
alterparam gain0_code = 1
reset
op
wrnodev operating_point_01.ic

alterparam gain1_code = 1
alterparam gain0_code = 0
reset
op
wrnodev operating_point_10.ic

alterparam gain1_code = 1
alterparam gain0_code = 1
reset
op
wrnodev operating_point_11.ic
.endc
.end
