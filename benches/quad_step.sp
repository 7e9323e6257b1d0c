* KULTA quad delay step
.include cells/kulta.sp
.param amp=5u echo_start=5n gain1_code=0 gain0_code=0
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
set num_threads=1

* gain 1 at 5 uA
tran 5p 14n 0 10p
let tia = v(xk.tp) - v(xk.tn)
meas tran base_00 avg tia from=3n to=5n
meas tran top_00 max tia from=5n to=14n
let half_00 = base_00 + 0.5 * (top_00 - base_00)
meas tran t_00 when tia=$&half_00 rise=1 from=5n
echo "gain 1: baseline $&base_00 V, peak $&top_00 V, 50 % at $&t_00 s"
set time_00 = $&t_00
set swing_00 = "$&top_00 - $&base_00"

* gain 1/16 at 80 uA
alterparam amp=80u
alterparam gain1_code=1
reset
tran 5p 14n 0 10p
let tia = v(xk.tp) - v(xk.tn)
meas tran base_10 avg tia from=3n to=5n
meas tran top_10 max tia from=5n to=14n
let half_10 = base_10 + 0.5 * (top_10 - base_10)
meas tran t_10 when tia=$&half_10 rise=1 from=5n
echo "gain 1/16: baseline $&base_10 V, peak $&top_10 V, 50 % at $&t_10 s"
set time_10 = $&t_10
set swing_10 = "$&top_10 - $&base_10"

* step between the codes
let step = abs($time_10 - $time_00) * 1e12
let ratio = ($swing_10) / ($swing_00) * 5 / 80
echo "gain_ratio_16 = $&ratio"
echo "delay_step_ps = $&step"
.endc
.end
