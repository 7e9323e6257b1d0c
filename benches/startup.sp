* KULTA bias start-up
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc

* supplies ramp over 10 us
vvdd vdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 10u {dvdd})
.include benches/startup.inc

.csparam supply = {vdd}

.control
set filetype=binary

* Hold the time step to the truncation error with trtol=1 (7 by default) at
* tt and ff_cold. At the default the run stops there with timestep too
* small, 25 us in at tt as the arm releases and 7.8 us in at ff_cold during
* the ramp. At 2.25 V both ss corners run through at the default, and
* ss_cold ran over 13 minutes with trtol=1.
if supply > 2.3
  option trtol=1
end

* start from all nodes at 0 V
tran 1n 40u 0 10n uic
write startup.raw
.endc
.end
