* KULTA TIA transimpedance and bandwidth
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc

* channel blocks
* The drawn TIA carries its own wiring, so XP, XN, TP and TN get no
* estimated wire load here.
xbias gain1 gain0 walk2 walk1 walk0 vcp vcn vxr ibt ibp ibd iba ith iwalk vdd dvdd 0 bias
xquad inp inn vcp vcn xp xn 0 quad
xtia xp xn tp tn vxr ibt vdd 0 tia
xdisc tp tn pip pin pop pon armp armn iwalk ibd outp outn vdd 0 disc
xpost pip pin pop pon ibp vdd 0 post
xarm tp tn ith armp armn iba vdd 0 arm

* wire loads of the other blocks
cw_vcp vcp 0 60f
cw_vcn vcn 0 60f
cw_pip pip 0 20f
cw_pin pin 0 20f
cw_pop pop 0 20f
cw_pon pon 0 20f
cw_armp armp 0 30f
cw_armn armn 0 30f
cw_vxr vxr 0 50f
cw_ibt ibt 0 50f
cw_ibp ibp 0 50f
cw_ibd ibd 0 50f
cw_iba iba 0 50f
cw_ith ith 0 50f
cw_iwalk iwalk 0 50f
cload_p outp 0 150f
cload_n outn 0 150f

* code pins at DVDD levels through 1 kOhm
bgain1 gain1_drive 0 v = {gain1_code} * v(dvdd)
bgain0 gain0_drive 0 v = {gain0_code} * v(dvdd)
bwalk2 walk2_drive 0 v = {walk2_code} * v(dvdd)
bwalk1 walk1_drive 0 v = {walk1_code} * v(dvdd)
bwalk0 walk0_drive 0 v = {walk0_code} * v(dvdd)
rgain1 gain1_drive gain1 1k
rgain0 gain0_drive gain0 1k
rwalk2 walk2_drive walk2 1k
rwalk1 walk1_drive walk1 1k
rwalk0 walk0_drive walk0 1k

* photodiode, AC equivalent, with the echo current into INP and out of INN
cdiode inp inn 1.6p
cwire_p inp 0 1p
cwire_n inn 0 1p
iac inn inp dc 0 ac 1

.include benches/supplies.inc

* operating point guess
* Start Newton from the schematic's operating point at typical. From zero,
* gmin and source stepping end in NaN in the HBT self-heating for the
* extracted TIA, and for the schematic too once a resistor moves by 0.5 %.
.include benches/tia_nodeset.inc
.save v(tp) v(tn)

.control
set num_threads=1

* transimpedance at 10 MHz and its -3 dB point above
ac dec 40 100k 2g
let zt = mag(v(tp) - v(tn))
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
