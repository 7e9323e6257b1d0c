* KULTA TIA transimpedance and bandwidth
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
iac inn inp dc 0 ac 1

* TP and TN keep the channel's estimated wire load here as well as the
* drawn TIA's own wiring, which errs on the slow side.
.save v(xk.tp) v(xk.tn)

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set num_threads=1

* transimpedance at 10 MHz and its -3 dB point above
ac dec 40 100k 2g
let zt = mag(v(xk.tp) - v(xk.tn))
meas ac zt_ref find zt at=10meg
let edge = zt_ref / sqrt(2)
meas ac bw when zt=$&edge fall=1 from=10meg
echo "10 MHz: $&zt_ref Ohm, -3 dB at $&bw Hz"

let zt_kohm = zt_ref / 1e3
let bw_mhz = bw / 1e6
echo "zt_kohm = $&zt_kohm"
echo "bw_mhz = $&bw_mhz"
.endc
.end
