* KULTA largest echo at gain 1/16 under quad mismatch
.include cells/kulta.sp
.param amp=36u echo_start=1n gain1_code=0 gain0_code=0
.include benches/trim.inc
.include benches/channel.inc
.include benches/supplies.inc
.include benches/nodeset.inc

.control
* Take the ss_cold nodesets below 0 C
if $temp < 0
  alterparam nodeset_cold = 1
  reset
end
set filetype=binary

* The step is held to 25 ps as in the walk bench
listing e > quad_offset_listing.txt

* 36 uA at gain 1, the top of the gain 1 band
tran 20p 16n 0 25p
write top_00.raw v(outp) v(outn)

* 600 uA at gain 1/16, with every node kept for the HBT voltages
alterparam amp=600u
alterparam gain1_code=1
reset
tran 20p 16n 0 25p
write large_10.raw
.endc
.end
