* KULTA channel delay under mismatch
.include cells/kulta.sp
.param amp=20u echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.save v(outp) v(outn) v(xk.xdisc.vi) v(xk.xdisc.di)
.save v(xk.xp) v(xk.xn) v(xk.xtia.clampbase) v(xk.xtia.limitgate)

.control
set filetype=binary

* 16 ns: the output crosses by 14.2 ns at the slowest corner (echo at 5 ns)
* code 00, gain 1, 20 uA
tran 20p 16n 0 100p
write mc.raw v(outp) v(outn) v(xk.xdisc.vi) v(xk.xdisc.di) v(xk.xp) v(xk.xn) v(xk.xtia.clampbase) v(xk.xtia.limitgate)
.endc
.end
