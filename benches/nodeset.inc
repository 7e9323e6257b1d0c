* Operating-point start
* Newton from the nominal operating point of the same corner and gain code
* converges in some 20 iterations, where gmin stepping from zero takes about
* 1400. The supply tells tt and ff_cold apart; ss_cold needs nodeset_cold,
* which each deck sets from the temperature. ss_hot has no set: at 85 C the
* first Newton step drives a self-heating HBT's temperature to NaN, and even
* a set that holds every thermal node left 6 of 8 mismatch samples to gmin
* stepping, each slower than with no set.
.param nodeset_cold=0
.if (vdd == 2.5 && gain1_code == 0 && gain0_code == 0)
.include benches/nodeset/tt_00.inc
.elseif (vdd == 2.5 && gain1_code == 0 && gain0_code == 1)
.include benches/nodeset/tt_01.inc
.elseif (vdd == 2.5 && gain1_code == 1 && gain0_code == 0)
.include benches/nodeset/tt_10.inc
.elseif (vdd == 2.5 && gain1_code == 1 && gain0_code == 1)
.include benches/nodeset/tt_11.inc
.elseif (vdd == 2.75 && gain1_code == 0 && gain0_code == 0)
.include benches/nodeset/ff_cold_00.inc
.elseif (vdd == 2.75 && gain1_code == 0 && gain0_code == 1)
.include benches/nodeset/ff_cold_01.inc
.elseif (vdd == 2.75 && gain1_code == 1 && gain0_code == 0)
.include benches/nodeset/ff_cold_10.inc
.elseif (vdd == 2.75 && gain1_code == 1 && gain0_code == 1)
.include benches/nodeset/ff_cold_11.inc
.elseif (vdd == 2.25 && nodeset_cold == 1 && gain1_code == 0 && gain0_code == 0)
.include benches/nodeset/ss_cold_00.inc
.elseif (vdd == 2.25 && nodeset_cold == 1 && gain1_code == 0 && gain0_code == 1)
.include benches/nodeset/ss_cold_01.inc
.elseif (vdd == 2.25 && nodeset_cold == 1 && gain1_code == 1 && gain0_code == 0)
.include benches/nodeset/ss_cold_10.inc
.elseif (vdd == 2.25 && nodeset_cold == 1 && gain1_code == 1 && gain0_code == 1)
.include benches/nodeset/ss_cold_11.inc
.endif
