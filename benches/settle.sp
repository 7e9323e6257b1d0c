* KULTA offset settling after a gain change
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.param gain1_at=100n
.save v(xk.tp) v(xk.tn) v(xk.vcn)

* Hold the time step to the truncation error with trtol=1 (7 by default):
* with larger steps a Newton iterate in these microsecond transients reaches
* an HBT sitting at zero current, the kit's self-heating model returns NaN
* and the run stops with "timestep too small".
.option trtol=1

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* Take each settled output from the first point of a step transient, which is
* the operating point at the code before the step; a separate op at that code
* would solve the same circuit again.

* step from code 00 to code 10
* The 20 ns step limit holds only between the edges; the code edge itself
* is a breakpoint of the drive and is resolved finely.
alterparam gain1_code=0
alterparam gain1_next=1
reset
tran 1n 20.1u 0 20n
let output_10 = v(xk.tp) - v(xk.tn)
let settled_00 = output_10[0]
let vcn_00 = v(xk.vcn)[0]
echo settled at code 00: $&settled_00 V, VCN $&vcn_00 V
meas tran after_10 find output_10 at=20.1u
echo 20 us after the step to code 10: $&after_10 V
set settled_00 = "$&settled_00"
set after_10 = "$&after_10"

* step from code 10 to code 00
alterparam gain1_code=1
alterparam gain1_next=0
reset
tran 1n 20.1u 0 20n
let output_00 = v(xk.tp) - v(xk.tn)
let settled_10 = output_00[0]
let vcn_10 = v(xk.vcn)[0]
echo settled at code 10: $&settled_10 V, VCN $&vcn_10 V
meas tran after_00 find output_00 at=20.1u
echo 20 us after the step to code 00: $&after_00 V

let error_10 = abs($after_10 - settled_10)
let error_00 = abs(after_00 - $settled_00)
let worst = error_10
if error_00 > error_10
  let worst = error_00
end
let offset_mv = 1e3 * worst
print offset_mv
.endc
.end
