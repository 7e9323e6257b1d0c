* KULTA headroom and input bias
.include cells/kulta.sp
.param amp=600u echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.options savecurrents

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary
listing e > headroom_listing.txt

* HBT terminals, the only nodes the transients write
* Every collector, base and emitter net of an HBT in the channel. A net
* missing here stops the run at its first write, and the script stops on a
* device whose node is not in a file.
set terminals = ( v(inn) v(inp) v(outn) v(outp) v(xk.armn) v(xk.armp) v(xk.ith) v(xk.pin) v(xk.pip) v(xk.pon) v(xk.pop) v(xk.vcn) v(xk.vcp) v(xk.xarm.a1n) v(xk.xarm.a1p) v(xk.xarm.a2n) v(xk.xarm.a2p) v(xk.xarm.a3n) v(xk.xarm.a3p) v(xk.xarm.bn) v(xk.xarm.em1) v(xk.xarm.em2) v(xk.xarm.em3) v(xk.xbias.core_base) v(xk.xbias.core_collector) v(xk.xbias.core_emitter) v(xk.xbias.replica_emitter) v(xk.xbias.top) v(xk.xbias.vxr_base) v(xk.xbias.vxr_multiplier) v(xk.xdisc.d1n) v(xk.xdisc.d1p) v(xk.xdisc.d2n) v(xk.xdisc.d2p) v(xk.xdisc.em3) v(xk.xdisc.em4) v(xk.xdisc.em5) v(xk.xdisc.em6) v(xk.xdisc.emd) v(xk.xdisc.s1) v(xk.xn) v(xk.xp) v(xk.xpost.an) v(xk.xpost.ap) v(xk.xpost.emn) v(xk.xpost.emp) v(xk.xpost.tail2) v(xk.xtia.clampbase) v(xk.xtia.clampref) v(xk.xtia.coll1n) v(xk.xtia.coll1p) v(xk.xtia.coll2n) v(xk.xtia.coll2p) v(xk.xtia.load1n) v(xk.xtia.load1p) v(xk.xtia.tail1) v(xk.xtia.tail2) v(xk.vdum) )

* idle at every code, with the device currents
op
write op_00.raw
alterparam gain1_code=1
reset
op
write op_10.raw
alterparam gain1_code=0
alterparam gain0_code=1
reset
op
write op_01.raw
alterparam gain1_code=1
reset
op
write op_11.raw

* 600 uA echo at gain 1, the overload case
alterparam gain1_code=0
alterparam gain0_code=0
reset
tran 20p 60n 0 100p
write echo_00.raw $terminals

* 600 uA echo at gain 1/16
alterparam gain1_code=1
reset
tran 20p 60n 0 100p
write echo_10.raw $terminals

* 36 uA echo at gain 1, the top of its band
alterparam gain1_code=0
alterparam amp=36u
reset
tran 20p 60n 0 100p
write echo36_00.raw $terminals

* code changes 00 to 10 and 10 to 00, without an echo, each from its settled state
* 2 us after the change at 100 ns: the largest VCE and the smallest quad VCE
* come within 0.7 us of it at every corner, and nothing later exceeds them
* (5.1 us runs of the clean-clone CI run of commit 7d17b1c)
alterparam amp=0
alterparam gain1_next=1
alterparam gain1_at=100n
* Hold the time step to the truncation error with trtol=1 (7 by default):
* with larger steps a Newton iterate in these microsecond transients reaches
* an HBT sitting at zero current, the kit's self-heating model returns NaN
* and the run stops with "timestep too small".
reset
option trtol=1
tran 1n 2.1u 0 5n
write step_00_10.raw $terminals
alterparam gain1_code=1
alterparam gain1_next=0
reset
option trtol=1
tran 1n 2.1u 0 5n
write step_10_00.raw $terminals
.endc
.end
