* KULTA walk over the gain 1 band
.include cells/kulta.sp
.param amp=0 echo_start=1n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc
.save v(outp) v(outn)

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* Stop at the first point past the output's rising crossing, because the delay
* needs nothing later. reset clears the condition, so it follows each reset.
* 12 ns: the output crosses by 10.2 ns at the slowest corner (echo at 1 ns)
* Hold the step to 25 ps. The comparator decides on microvolt differences that
* the truncation error does not see, and 100 ps steps moved the 3 uA delay by 2 ps.
* gain 1, 2 to 36 uA, each echo from the operating point
foreach peak 2u 3u 5u 8u 12u 20u 30u 36u
  alterparam amp=$peak
  reset
  stop when v(outp) > v(outn)
  tran 20p 12n 0 25p
  write walk_{$peak}.raw v(outp) v(outn)
end
.endc
.end
