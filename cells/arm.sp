* KULTA arming comparator

.subckt arm TP TN ITH ARMP ARMN IBA VDD VSS

* bias mirror, 2.5 uA/um at L 1u
xmref IBA IBA VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=9.5p ad=9.5p ps=51.9u pd=51.9u

* threshold resistors
* 10 uA of ITH and half the 2.5 uA hysteresis current through 2 kOhm set the
* trip point at 20 mV; with the hysteresis current steered to BN the release
* is at 15 mV. These currents are drawn from TP, and the TIA offset loop
* absorbs the imbalance.
xrtp TP ITH VSS rppd w=2u l=15.3u b=0
xrtn TN BN VSS rppd w=2u l=15.3u b=0

* hysteresis steering
* The steering gates follow ARMP and ARMN through a 100 ns high-pass and
* both rest at the outputs' common mode. Steered from DC, the hysteresis
* closed a latch around the whole comparator and the TIA offset loop, in
* which no operating-point method converged; at DC the current now splits
* evenly, and during an echo it steers fully.
xmhp ITH hystgatep hystsrcp VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmhn BN hystgaten hystsrcn VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmht HYST IBA VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xchp ARMN hystgatep cap_cmim w=18.3u l=18.3u
xchn ARMP hystgaten cap_cmim w=18.3u l=18.3u
xrhp hystgatep hystmid VSS rhigh w=0.5u l=74u b=0
xrhn hystgaten hystmid VSS rhigh w=0.5u l=74u b=0
xrmp ARMP hystmid VSS rhigh w=0.5u l=740u b=0
xrmn ARMN hystmid VSS rhigh w=0.5u l=740u b=0

* input pair
* 12.5 uA per unit, sixteen units a side
* Self-heating is off in every arm unit. With the card's 11.4 kK/W for
* Nx=1, rth times power at the operating point of the conducting side is
* at most 0.17, 0.13, 0.16 and 0.23 K per unit here (15, 12, 14 and 20 uW)
* at tt, ss_hot, ss_cold and ff_cold. The stalls it was once blamed for
* were Newton divergences, not self-heating. Turned back on, it let settle
* at ss_cold stop on a discriminator HBT in CI (failure log), so it stays
* off while the rise is this small.
xq1p01 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p02 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p03 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p04 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p05 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p06 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p07 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p08 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p09 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p10 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p11 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p12 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p13 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p14 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p15 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1p16 A1N ITH EM1 VSS npn13G2 Nx=1 selft=0
xq1n01 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n02 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n03 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n04 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n05 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n06 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n07 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n08 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n09 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n10 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n11 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n12 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n13 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n14 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n15 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xq1n16 A1P BN EM1 VSS npn13G2 Nx=1 selft=0
xmt1 EM1 IBA VSS VSS sg13_hv_nmos w=160u l=1u ng=16 as=32.3p ad=32.3p ps=176.5u pd=176.5u
* Common resistor keeps the input pair VCE below 1.4 V with TP at VDD - 0.8 V and -40 C.
xrc1 VDD S1 VSS rppd w=2u l=7.6u b=0
xrl1p S1 A1P VSS rppd w=2u l=7.6u b=0
xrl1n S1 A1N VSS rppd w=2u l=7.6u b=0

* second stage
* Self-heating off: rth times power at most 0.71, 0.58, 0.65 and 0.86 K per
* unit (62, 51, 58 and 76 uW) at tt, ss_hot, ss_cold and ff_cold
xq2p01 A2N A1P EM2 VSS npn13G2 Nx=1 selft=0
xq2p02 A2N A1P EM2 VSS npn13G2 Nx=1 selft=0
xq2p03 A2N A1P EM2 VSS npn13G2 Nx=1 selft=0
xq2p04 A2N A1P EM2 VSS npn13G2 Nx=1 selft=0
xq2n01 A2P A1N EM2 VSS npn13G2 Nx=1 selft=0
xq2n02 A2P A1N EM2 VSS npn13G2 Nx=1 selft=0
xq2n03 A2P A1N EM2 VSS npn13G2 Nx=1 selft=0
xq2n04 A2P A1N EM2 VSS npn13G2 Nx=1 selft=0
xmt2 EM2 IBA VSS VSS sg13_hv_nmos w=160u l=1u ng=16 as=32.3p ad=32.3p ps=176.5u pd=176.5u
xrc2 VDD S2 VSS rppd w=4u l=11.4u b=0
xrl2p S2 A2P VSS rppd w=2u l=7.6u b=0
xrl2n S2 A2N VSS rppd w=2u l=7.6u b=0

* third stage
* Self-heating off: rth times power at most 0.84, 0.69, 0.77 and 1.04 K per
* unit (74, 61, 67 and 92 uW) at tt, ss_hot, ss_cold and ff_cold
xq3p01 A3N A2P EM3 VSS npn13G2 Nx=1 selft=0
xq3p02 A3N A2P EM3 VSS npn13G2 Nx=1 selft=0
xq3p03 A3N A2P EM3 VSS npn13G2 Nx=1 selft=0
xq3p04 A3N A2P EM3 VSS npn13G2 Nx=1 selft=0
xq3n01 A3P A2N EM3 VSS npn13G2 Nx=1 selft=0
xq3n02 A3P A2N EM3 VSS npn13G2 Nx=1 selft=0
xq3n03 A3P A2N EM3 VSS npn13G2 Nx=1 selft=0
xq3n04 A3P A2N EM3 VSS npn13G2 Nx=1 selft=0
xmt3 EM3 IBA VSS VSS sg13_hv_nmos w=160u l=1u ng=16 as=32.3p ad=32.3p ps=176.5u pd=176.5u
xrl3p VDD A3P VSS rppd w=2u l=5.7u b=0
xrl3n VDD A3N VSS rppd w=2u l=5.7u b=0

* level shift to the steering pair
* 100 uA through 7.5 kOhm drops the outputs 0.75 V, with a small capacitor across for the edges
xrsp A3P ARMP VSS rppd w=1u l=28.5u b=0
xrsn A3N ARMN VSS rppd w=1u l=28.5u b=0
xcsp A3P ARMP cap_cmim w=8u l=8u
xcsn A3N ARMN cap_cmim w=8u l=8u
xmsp ARMP IBA VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=9.5p ad=9.5p ps=51.9u pd=51.9u
xmsn ARMN IBA VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=9.5p ad=9.5p ps=51.9u pd=51.9u

* steering degeneration
* The source resistors bound the steering pair's transconductance to 1/100k.
* Undegenerated, the pair in weak inversion gave the hysteresis loop a gain
* of about 12 through the high-pass, and at ss_hot the comparator regenerated
* from the tails of its transfer while the TIA output drifted through the
* threshold, so it flipped back as the high-pass decayed. Placed last to keep
* the mismatch draws of every other instance.
xrsrcp hystsrcp HYST VSS rhigh w=0.5u l=36.8u b=0
xrsrcn hystsrcn HYST VSS rhigh w=0.5u l=36.8u b=0

.ends arm
