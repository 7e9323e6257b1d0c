* KULTA channel delay under mismatch
.include cells/kulta.sp
.param amp=20u echo_start=1n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.save v(outp) v(outn) v(xk.xdisc.vi) v(xk.xdisc.di)
.save v(xk.xp) v(xk.xn) v(xk.xtia.clampbase) v(xk.xtia.limitgate)

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* 12 ns: the output crosses by 10.2 ns at the slowest corner (echo at 1 ns)
* Hold the step to 25 ps. The comparator decides on microvolt differences that
* the truncation error does not see, and 100 ps steps moved the 3 uA delay by 2 ps.
* Stop at the first point past the output's rising crossing, because the delay
* needs nothing later. reset clears the condition, so it follows each reset.
* code 00, gain 1, 20 uA
stop when v(outp) > v(outn)
tran 20p 12n 0 25p
write mc.raw v(outp) v(outn) v(xk.xdisc.vi) v(xk.xdisc.di) v(xk.xp) v(xk.xn) v(xk.xtia.clampbase) v(xk.xtia.limitgate)
.endc
.end
