* KULTA bias start-up
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc

* supplies ramp over 10 us
vvdd vdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
.include benches/startup.inc

.control
set filetype=binary

* start from all nodes at 0 V
tran 1n 40u 0 10n uic
write startup.raw
.endc
.end
