* KULTA headroom and input bias
.include cells/kulta.sp
.param amp=600u echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.options savecurrents

.control
set filetype=binary
listing e > headroom_listing.txt

* 600 uA echo at gain 1, the overload case; its first point is the idle state
tran 20p 60n 0 100p
write echo_00.raw

* 600 uA echo at gain 1/16
alterparam gain1_code=1
reset
tran 20p 60n 0 100p
write echo_10.raw

* code changes 00 to 10 and 10 to 00, without an echo, each from its settled state
alterparam amp=0
alterparam gain1_code=0
alterparam gain1_next=1
alterparam gain1_at=100n
* Hold the time step to the truncation error with trtol=1 (7 by default):
* with larger steps a Newton iterate in these microsecond transients reaches
* an HBT sitting at zero current, the kit's self-heating model returns NaN
* and the run stops with "timestep too small".
reset
option trtol=1
tran 1n 5.1u 0 5n
write step_00_10.raw
alterparam gain1_code=1
alterparam gain1_next=0
reset
option trtol=1
tran 1n 5.1u 0 5n
write step_10_00.raw

* idle at codes 01 and 11
alterparam gain1_code=0
alterparam gain1_next=0
alterparam gain0_code=1
reset
op
write op_01.raw
alterparam gain1_code=1
alterparam gain1_next=1
reset
op
write op_11.raw
.endc
.end
