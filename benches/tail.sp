* KULTA post-amplifier tail impedance
.include cells/kulta.sp
.param amp=0 echo_start=5n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc

* test current into the post's tail node, AC only
itail 0 xk.xpost.tail2 dc 0 ac 1
.save v(xk.xpost.tail2)

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary
op
ac dec 40 1meg 100g
write tail.raw v(xk.xpost.tail2)

* magnitude and phase against frequency
let f = real(frequency)
let mag = abs(v(xk.xpost.tail2))
let phase = 180 / pi * cph(v(xk.xpost.tail2))
wrdata tail_ac.txt mag phase
let tail_z_ohm = mag[0]
let tail_phase_max_deg = vecmax(phase)

* Find the largest magnitude above 100 MHz and, if it is a local peak, its
* Q from the points 3 dB below it on either side.
let count = length(mag)
let top = 0
let index = 0
while index < count
  if f[index] >= 100e6
    if mag[index] > mag[top]
      let top = index
    end
  end
  if f[index] < 100e6
    let top = index + 1
  end
  let index = index + 1
end
let tail_peak_ohm = mag[top]
let tail_peak_ghz = f[top] / 1e9
let tail_q = 0
let low = top
while low > 0 & mag[low] > mag[top] / sqrt(2)
  let low = low - 1
end
let high = top
while high < count - 1 & mag[high] > mag[top] / sqrt(2)
  let high = high + 1
end
if top > 0 & top < count - 1 & mag[top] > mag[top - 1] & mag[top] > mag[top + 1]
  if mag[low] <= mag[top] / sqrt(2) & mag[high] <= mag[top] / sqrt(2)
    let tail_q = f[top] / (f[high] - f[low])
  end
else
  echo no local peak above 100 MHz
end
print tail_z_ohm tail_phase_max_deg tail_peak_ohm tail_peak_ghz tail_q
.endc
.end
