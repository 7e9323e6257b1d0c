* KULTA walk from 2 to 600 uA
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

* Start every echo from the operating point. An echo 60 ns after the one
* before it came 6 ps early at 5 uA, because the discriminator had not
* recovered from the earlier echo.

* Stop at the first point past the output's rising crossing, because the delay
* needs nothing later. reset clears the condition, so it follows each reset.
* 12 ns: the output crosses by 10.2 ns at the slowest corner (echo at 1 ns)
* Hold the step to 25 ps. The comparator decides on microvolt differences that
* the truncation error does not see, and 100 ps steps moved the 3 uA delay by 2 ps.
* gain 1 below 37.5 uA
foreach peak 2u 3u 5u 8u 12u 20u 30u 36u
  alterparam amp=$peak
  reset
  stop when v(outp) > v(outn)
  tran 20p 12n 0 25p
  write walk_{$peak}.raw v(outp) v(outn)
end

* gain 1/4 from 37.5 to 150 uA
alterparam gain0_code=1
foreach peak 40u 70u 120u
  alterparam amp=$peak
  reset
  stop when v(outp) > v(outn)
  tran 20p 12n 0 25p
  write walk_{$peak}.raw v(outp) v(outn)
end

* gain 1/16 from 150 to 600 uA
alterparam gain1_code=1
alterparam gain0_code=0
foreach peak 150u 300u 600u
  alterparam amp=$peak
  reset
  stop when v(outp) > v(outn)
  tran 20p 12n 0 25p
  write walk_{$peak}.raw v(outp) v(outn)
end
.endc
.end
