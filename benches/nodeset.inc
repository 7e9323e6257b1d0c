* Operating-point start
* Newton from the nominal operating point of the same corner converges in
* some 20 iterations, where gmin stepping from zero takes about 1400. The
* supply tells tt and ff_cold apart; ss_cold needs nodeset_cold, which each
* deck sets from the temperature. ss_hot has no set: at 85 C the first
* Newton step drives a self-heating HBT's temperature to NaN, and even a set
* that holds every thermal node left 6 of 8 mismatch samples to gmin
* stepping, each slower than with no set.
.param nodeset_cold=0
.if (vdd == 2.5)
.include benches/nodeset/tt.inc
.elseif (vdd == 2.75)
.include benches/nodeset/ff_cold.inc
.elseif (vdd == 2.25 && nodeset_cold == 1)
.include benches/nodeset/ss_cold.inc
.endif
