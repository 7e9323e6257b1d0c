* KULTA idle supply power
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
* idle transient from the operating point
tran 20p 20n 0 100p
meas tran ivdd avg i(vvdd) from=5n to=20n
meas tran idvdd avg i(vdvdd) from=5n to=20n
let power_mw = -1e3 * (ivdd * mean(v(vdd)) + idvdd * mean(v(dvdd)))
print power_mw
.endc
.end
