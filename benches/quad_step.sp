* KULTA quad delay step
.include cells/kulta.sp
.param amp=5u echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc

* channel blocks
* The drawn quad carries its own wiring, so XP, XN, VCP and VCN get no
* estimated wire load here.
xbias gain1 gain0 walk2 walk1 walk0 vcp vcn vxr ibt ibp ibd iba ith iwalk vdd dvdd 0 bias
xquad inp inn vcp vcn xp xn 0 quad
xtia xp xn tp tn vxr ibt vdd 0 tia
xdisc tp tn pip pin pop pon armp armn iwalk ibd outp outn vdd 0 disc
xpost pip pin pop pon ibp vdd 0 post
xarm tp tn ith armp armn iba vdd 0 arm

* wire loads of the other blocks
cw_tp tp 0 60f
cw_tn tn 0 60f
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

* photodiode and echo
cdiode inp inn 1.6p
cwire_p inp 0 1p
cwire_n inn 0 1p
.include benches/echo.inc

.include benches/supplies.inc
.save v(tp) v(tn)

.control
set num_threads=1

* gain 1 at 5 uA
tran 5p 14n 0 10p
let tia = v(tp) - v(tn)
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
let tia = v(tp) - v(tn)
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
