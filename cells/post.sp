* KULTA Cherry-Hooper post-amplifier

.subckt post PIP PIN POP PON IBP VDD VSS

* tail mirror, 2.5 uA/um at L 1u
xmref IBP IBP VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=9.5p ad=9.5p ps=51.9u pd=51.9u
* 0.5 mA
xmtail1 TAIL1 IBP VSS VSS sg13_hv_nmos w=200u l=1u ng=20 as=39.9p ad=39.9p ps=218u pd=218u
* 2.4 mA
xmtail2 TAIL2 IBP VSS VSS sg13_hv_nmos w=960u l=1u ng=96 as=182.4p ad=182.4p ps=1011.6u pd=1011.6u

* input pair, PIP side
* 7.8 uA per unit. The pair limits at about 50 mV of input, before the second stage runs out of range, so no stage saturates.
xq1p01 AN PIP EMP VSS npn13G2 Nx=1
xq1p02 AN PIP EMP VSS npn13G2 Nx=1
xq1p03 AN PIP EMP VSS npn13G2 Nx=1
xq1p04 AN PIP EMP VSS npn13G2 Nx=1
xq1p05 AN PIP EMP VSS npn13G2 Nx=1
xq1p06 AN PIP EMP VSS npn13G2 Nx=1
xq1p07 AN PIP EMP VSS npn13G2 Nx=1
xq1p08 AN PIP EMP VSS npn13G2 Nx=1
xq1p09 AN PIP EMP VSS npn13G2 Nx=1
xq1p10 AN PIP EMP VSS npn13G2 Nx=1
xq1p11 AN PIP EMP VSS npn13G2 Nx=1
xq1p12 AN PIP EMP VSS npn13G2 Nx=1
xq1p13 AN PIP EMP VSS npn13G2 Nx=1
xq1p14 AN PIP EMP VSS npn13G2 Nx=1
xq1p15 AN PIP EMP VSS npn13G2 Nx=1
xq1p16 AN PIP EMP VSS npn13G2 Nx=1
xq1p17 AN PIP EMP VSS npn13G2 Nx=1
xq1p18 AN PIP EMP VSS npn13G2 Nx=1
xq1p19 AN PIP EMP VSS npn13G2 Nx=1
xq1p20 AN PIP EMP VSS npn13G2 Nx=1
xq1p21 AN PIP EMP VSS npn13G2 Nx=1
xq1p22 AN PIP EMP VSS npn13G2 Nx=1
xq1p23 AN PIP EMP VSS npn13G2 Nx=1
xq1p24 AN PIP EMP VSS npn13G2 Nx=1
xq1p25 AN PIP EMP VSS npn13G2 Nx=1
xq1p26 AN PIP EMP VSS npn13G2 Nx=1
xq1p27 AN PIP EMP VSS npn13G2 Nx=1
xq1p28 AN PIP EMP VSS npn13G2 Nx=1
xq1p29 AN PIP EMP VSS npn13G2 Nx=1
xq1p30 AN PIP EMP VSS npn13G2 Nx=1
xq1p31 AN PIP EMP VSS npn13G2 Nx=1
xq1p32 AN PIP EMP VSS npn13G2 Nx=1

* input pair, PIN side
xq1n01 AP PIN EMN VSS npn13G2 Nx=1
xq1n02 AP PIN EMN VSS npn13G2 Nx=1
xq1n03 AP PIN EMN VSS npn13G2 Nx=1
xq1n04 AP PIN EMN VSS npn13G2 Nx=1
xq1n05 AP PIN EMN VSS npn13G2 Nx=1
xq1n06 AP PIN EMN VSS npn13G2 Nx=1
xq1n07 AP PIN EMN VSS npn13G2 Nx=1
xq1n08 AP PIN EMN VSS npn13G2 Nx=1
xq1n09 AP PIN EMN VSS npn13G2 Nx=1
xq1n10 AP PIN EMN VSS npn13G2 Nx=1
xq1n11 AP PIN EMN VSS npn13G2 Nx=1
xq1n12 AP PIN EMN VSS npn13G2 Nx=1
xq1n13 AP PIN EMN VSS npn13G2 Nx=1
xq1n14 AP PIN EMN VSS npn13G2 Nx=1
xq1n15 AP PIN EMN VSS npn13G2 Nx=1
xq1n16 AP PIN EMN VSS npn13G2 Nx=1
xq1n17 AP PIN EMN VSS npn13G2 Nx=1
xq1n18 AP PIN EMN VSS npn13G2 Nx=1
xq1n19 AP PIN EMN VSS npn13G2 Nx=1
xq1n20 AP PIN EMN VSS npn13G2 Nx=1
xq1n21 AP PIN EMN VSS npn13G2 Nx=1
xq1n22 AP PIN EMN VSS npn13G2 Nx=1
xq1n23 AP PIN EMN VSS npn13G2 Nx=1
xq1n24 AP PIN EMN VSS npn13G2 Nx=1
xq1n25 AP PIN EMN VSS npn13G2 Nx=1
xq1n26 AP PIN EMN VSS npn13G2 Nx=1
xq1n27 AP PIN EMN VSS npn13G2 Nx=1
xq1n28 AP PIN EMN VSS npn13G2 Nx=1
xq1n29 AP PIN EMN VSS npn13G2 Nx=1
xq1n30 AP PIN EMN VSS npn13G2 Nx=1
xq1n31 AP PIN EMN VSS npn13G2 Nx=1
xq1n32 AP PIN EMN VSS npn13G2 Nx=1

* emitter degeneration
* 8 Ohm against re 104 Ohm
xrep EMP TAIL1 VSS rppd w=20u l=0.5u b=0
xren EMN TAIL1 VSS rppd w=20u l=0.5u b=0

* first stage loads
* Only 0.125 mA flows here. The rest of the collector current comes from the outputs through Rf, which puts AN and AP 0.15 V below the outputs.
xrl1p VDD AP VSS rppd w=1u l=23.3u b=0
xrl1n VDD AN VSS rppd w=1u l=23.3u b=0

* shunt-feedback stage
* 200 uA per unit, near peak fT
xq2p01 PON AP TAIL2 VSS npn13G2 Nx=1
xq2p02 PON AP TAIL2 VSS npn13G2 Nx=1
xq2p03 PON AP TAIL2 VSS npn13G2 Nx=1
xq2p04 PON AP TAIL2 VSS npn13G2 Nx=1
xq2p05 PON AP TAIL2 VSS npn13G2 Nx=1
xq2p06 PON AP TAIL2 VSS npn13G2 Nx=1
xq2n01 POP AN TAIL2 VSS npn13G2 Nx=1
xq2n02 POP AN TAIL2 VSS npn13G2 Nx=1
xq2n03 POP AN TAIL2 VSS npn13G2 Nx=1
xq2n04 POP AN TAIL2 VSS npn13G2 Nx=1
xq2n05 POP AN TAIL2 VSS npn13G2 Nx=1
xq2n06 POP AN TAIL2 VSS npn13G2 Nx=1

* feedback resistors
* 1.2 kOhm a side sets the gain near 10 and the limited output near +-0.3 V a side.
* Split in two so that each loop has a net with exactly two terminals (FBP, FBN) for loop breaking.
xrfp1 POP FBP VSS rppd w=2u l=4.48u b=0
xrfp2 FBP AN VSS rppd w=2u l=4.48u b=0
xrfn1 PON FBN VSS rppd w=2u l=4.48u b=0
xrfn2 FBN AP VSS rppd w=2u l=4.48u b=0

* output loads
* 450 Ohm holds the outputs near VDD - 0.6 V, which keeps the comparator's first stage out of saturation at full swing.
xrl2p VDD POP VSS rppd w=4u l=6.8u b=0
xrl2n VDD PON VSS rppd w=4u l=6.8u b=0

.ends post
