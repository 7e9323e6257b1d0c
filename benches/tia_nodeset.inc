* KULTA TIA bench operating point guess
.nodeset v(armn)=1.617 v(armp)=1.317 v(dvdd)=1.2 v(gain0)=0 v(gain0_drive)=0 v(gain1)=0
.nodeset v(gain1_drive)=0 v(iba)=0.8366 v(ibd)=0.8366 v(ibp)=0.8366 v(ibt)=1.056 v(inn)=0.5299
.nodeset v(inp)=0.5299 v(ith)=1.641 v(iwalk)=1.883 v(outn)=2.5 v(outp)=2.147 v(pin)=1.602
.nodeset v(pip)=1.602 v(pon)=1.883 v(pop)=1.883 v(tn)=1.662 v(tp)=1.662 v(vcn)=1.061
.nodeset v(vcp)=1.319 v(vdd)=2.5 v(vxr)=1.451 v(walk0)=0 v(walk0_drive)=0 v(walk1)=0
.nodeset v(walk1_drive)=0 v(walk2)=0 v(walk2_drive)=0 v(xarm.a1n)=1.956 v(xarm.a1p)=1.801 v(xarm.a2n)=2.184
.nodeset v(xarm.a2p)=1.765 v(xarm.a3n)=2.417 v(xarm.a3p)=2.094 v(xarm.bn)=1.662 v(xarm.em1)=0.9202 v(xarm.em2)=1.164
.nodeset v(xarm.em3)=1.392 v(xarm.hyst)=0.708 v(xarm.s1)=2.086 v(xarm.s2)=2.186 v(xarm.xcsn.1)=2.417 v(xarm.xcsp.1)=2.094
.nodeset v(xarm.xq1n01.s1)=7.209e-10 v(xarm.xq1n01.t)=0.1751 v(xarm.xq1n02.s1)=7.209e-10 v(xarm.xq1n02.t)=0.1751 v(xarm.xq1n03.s1)=7.209e-10 v(xarm.xq1n03.t)=0.1751
.nodeset v(xarm.xq1n04.s1)=7.209e-10 v(xarm.xq1n04.t)=0.1751 v(xarm.xq1n05.s1)=7.209e-10 v(xarm.xq1n05.t)=0.1751 v(xarm.xq1n06.s1)=7.209e-10 v(xarm.xq1n06.t)=0.1751
.nodeset v(xarm.xq1n07.s1)=7.209e-10 v(xarm.xq1n07.t)=0.1751 v(xarm.xq1n08.s1)=7.209e-10 v(xarm.xq1n08.t)=0.1751 v(xarm.xq1n09.s1)=7.209e-10 v(xarm.xq1n09.t)=0.1751
.nodeset v(xarm.xq1n10.s1)=7.209e-10 v(xarm.xq1n10.t)=0.1751 v(xarm.xq1n11.s1)=7.209e-10 v(xarm.xq1n11.t)=0.1751 v(xarm.xq1n12.s1)=7.209e-10 v(xarm.xq1n12.t)=0.1751
.nodeset v(xarm.xq1n13.s1)=7.209e-10 v(xarm.xq1n13.t)=0.1751 v(xarm.xq1n14.s1)=7.209e-10 v(xarm.xq1n14.t)=0.1751 v(xarm.xq1n15.s1)=7.209e-10 v(xarm.xq1n15.t)=0.1751
.nodeset v(xarm.xq1n16.s1)=7.209e-10 v(xarm.xq1n16.t)=0.1751 v(xarm.xq1p01.s1)=7.83e-10 v(xarm.xq1p01.t)=0.09342 v(xarm.xq1p02.s1)=7.83e-10 v(xarm.xq1p02.t)=0.09342
.nodeset v(xarm.xq1p03.s1)=7.83e-10 v(xarm.xq1p03.t)=0.09342 v(xarm.xq1p04.s1)=7.83e-10 v(xarm.xq1p04.t)=0.09342 v(xarm.xq1p05.s1)=7.83e-10 v(xarm.xq1p05.t)=0.09342
.nodeset v(xarm.xq1p06.s1)=7.83e-10 v(xarm.xq1p06.t)=0.09342 v(xarm.xq1p07.s1)=7.83e-10 v(xarm.xq1p07.t)=0.09342 v(xarm.xq1p08.s1)=7.83e-10 v(xarm.xq1p08.t)=0.09342
.nodeset v(xarm.xq1p09.s1)=7.83e-10 v(xarm.xq1p09.t)=0.09342 v(xarm.xq1p10.s1)=7.83e-10 v(xarm.xq1p10.t)=0.09342 v(xarm.xq1p11.s1)=7.83e-10 v(xarm.xq1p11.t)=0.09342
.nodeset v(xarm.xq1p12.s1)=7.83e-10 v(xarm.xq1p12.t)=0.09342 v(xarm.xq1p13.s1)=7.83e-10 v(xarm.xq1p13.t)=0.09342 v(xarm.xq1p14.s1)=7.83e-10 v(xarm.xq1p14.t)=0.09342
.nodeset v(xarm.xq1p15.s1)=7.83e-10 v(xarm.xq1p15.t)=0.09342 v(xarm.xq1p16.s1)=7.83e-10 v(xarm.xq1p16.t)=0.09342 v(xarm.xq2n01.s1)=7.049e-10 v(xarm.xq2n01.t)=0.7062
.nodeset v(xarm.xq2n02.s1)=7.049e-10 v(xarm.xq2n02.t)=0.7062 v(xarm.xq2n03.s1)=7.049e-10 v(xarm.xq2n03.t)=0.7062 v(xarm.xq2n04.s1)=7.049e-10 v(xarm.xq2n04.t)=0.7062
.nodeset v(xarm.xq2p01.s1)=8.744e-10 v(xarm.xq2p01.t)=0.003906 v(xarm.xq2p02.s1)=8.744e-10 v(xarm.xq2p02.t)=0.003906 v(xarm.xq2p03.s1)=8.744e-10 v(xarm.xq2p03.t)=0.003906
.nodeset v(xarm.xq2p04.s1)=8.744e-10 v(xarm.xq2p04.t)=0.003906 v(xarm.xq3n01.s1)=8.362e-10 v(xarm.xq3n01.t)=0.8407 v(xarm.xq3n02.s1)=8.362e-10 v(xarm.xq3n02.t)=0.8407
.nodeset v(xarm.xq3n03.s1)=8.362e-10 v(xarm.xq3n03.t)=0.8407 v(xarm.xq3n04.s1)=8.362e-10 v(xarm.xq3n04.t)=0.8407 v(xarm.xq3p01.s1)=9.674e-10 v(xarm.xq3p01.t)=1.885e-07
.nodeset v(xarm.xq3p02.s1)=9.674e-10 v(xarm.xq3p02.t)=1.885e-07 v(xarm.xq3p03.s1)=9.674e-10 v(xarm.xq3p03.t)=1.885e-07 v(xarm.xq3p04.s1)=9.674e-10 v(xarm.xq3p04.t)=1.885e-07
.nodeset v(xarm.xrc1.dt)=0 v(xarm.xrc2.dt)=0 v(xarm.xrl1n.dt)=0 v(xarm.xrl1p.dt)=0 v(xarm.xrl2n.dt)=0 v(xarm.xrl2p.dt)=0
.nodeset v(xarm.xrl3n.dt)=0 v(xarm.xrl3p.dt)=0 v(xarm.xrsn.dt)=0 v(xarm.xrsp.dt)=0 v(xarm.xrtn.dt)=0 v(xarm.xrtp.dt)=0
.nodeset v(xbias.bottom)=1.061 v(xbias.core_base)=0.7507 v(xbias.core_cascode)=1.651 v(xbias.core_collector)=0.7487 v(xbias.core_emitter)=0.05597 v(xbias.core_gate)=1.427
.nodeset v(xbias.core_left_gate)=1.427 v(xbias.core_mid)=0.02798 v(xbias.gain0_high)=5.903e-12 v(xbias.gain0_low)=2.5 v(xbias.gain1_high)=5.903e-12 v(xbias.gain1_low)=2.5
.nodeset v(xbias.reference)=0.5284 v(xbias.reference1)=0.4931 v(xbias.reference2)=0.4579 v(xbias.reference3)=0.4227 v(xbias.reference4)=0.3875 v(xbias.reference5)=0.3522
.nodeset v(xbias.reference6)=0.317 v(xbias.reference7)=0.2818 v(xbias.reference8)=0.2466 v(xbias.reference9)=0.2113 v(xbias.reference10)=0.1761 v(xbias.reference11)=0.1409
.nodeset v(xbias.reference12)=0.1057 v(xbias.reference13)=0.07045 v(xbias.reference14)=0.03522 v(xbias.replica_emitter)=0.5297 v(xbias.replica_mid)=0.2649 v(xbias.select1_n)=4.075e-10
.nodeset v(xbias.select4_n)=2.5 v(xbias.select16_n)=2.5 v(xbias.servo_gate)=0.5502 v(xbias.servo_mirror)=1.125 v(xbias.servo_out)=0.5502 v(xbias.servo_tail)=1.362
.nodeset v(xbias.sink_gate)=0.9215 v(xbias.startup)=0.005933 v(xbias.tap4)=1.306 v(xbias.tap16)=1.316 v(xbias.top)=1.319 v(xbias.unit_gate)=1.016
.nodeset v(xbias.vxr_base)=0.7828 v(xbias.vxr_multiplier)=1.065 v(xbias.walk0_high)=5.903e-12 v(xbias.walk0_low)=2.5 v(xbias.walk1_high)=5.903e-12 v(xbias.walk1_low)=2.5
.nodeset v(xbias.walk2_high)=5.903e-12 v(xbias.walk2_low)=2.5 v(xbias.walk_drain0)=4.424e-09 v(xbias.walk_drain1)=2.212e-09 v(xbias.walk_drain2)=1.106e-09 v(xbias.xccomp.1)=0.5502
.nodeset v(xbias.xdecode1.stack)=2.038e-10 v(xbias.xdecode4.stack)=2.027 v(xbias.xq1.s1)=3.007e-10 v(xbias.xq1.t)=0 v(xbias.xq2a.s1)=3.003e-10 v(xbias.xq2a.t)=0
.nodeset v(xbias.xq2b.s1)=3.003e-10 v(xbias.xq2b.t)=0 v(xbias.xq2c.s1)=3.003e-10 v(xbias.xq2c.t)=0 v(xbias.xq2d.s1)=3.003e-10 v(xbias.xq2d.t)=0
.nodeset v(xbias.xq2e.s1)=3.003e-10 v(xbias.xq2e.t)=0 v(xbias.xq2f.s1)=3.003e-10 v(xbias.xq2f.t)=0 v(xbias.xq2g.s1)=3.003e-10 v(xbias.xq2g.t)=0
.nodeset v(xbias.xq2h.s1)=3.003e-10 v(xbias.xq2h.t)=0 v(xbias.xqreplica_n1.s1)=5.284e-10 v(xbias.xqreplica_n1.t)=5.565e-05 v(xbias.xqreplica_n2.s1)=5.284e-10 v(xbias.xqreplica_n2.t)=5.565e-05
.nodeset v(xbias.xqreplica_p1.s1)=5.265e-10 v(xbias.xqreplica_p1.t)=0.8551 v(xbias.xqreplica_p2.s1)=5.265e-10 v(xbias.xqreplica_p2.t)=0.8551 v(xbias.xqvxr.s1)=4.251e-10 v(xbias.xqvxr.t)=0.9478
.nodeset v(xbias.xrcore_a.dt)=0 v(xbias.xrcore_b.dt)=0 v(xbias.xrcore_gate.dt)=0 v(xbias.xrgate.dt)=0 v(xbias.xrladder_a.dt)=0 v(xbias.xrladder_b.dt)=0
.nodeset v(xbias.xrladder_c.dt)=0 v(xbias.xrreference1.dt)=0 v(xbias.xrreference2.dt)=0 v(xbias.xrreference3.dt)=0 v(xbias.xrreference4.dt)=0 v(xbias.xrreference5.dt)=0
.nodeset v(xbias.xrreference6.dt)=0 v(xbias.xrreference7.dt)=0 v(xbias.xrreference8.dt)=0 v(xbias.xrreference9.dt)=0 v(xbias.xrreference10.dt)=0 v(xbias.xrreference11.dt)=0
.nodeset v(xbias.xrreference12.dt)=0 v(xbias.xrreference13.dt)=0 v(xbias.xrreference14.dt)=0 v(xbias.xrreference15.dt)=0 v(xbias.xrreplica_a.dt)=0 v(xbias.xrreplica_b.dt)=0
.nodeset v(xbias.xrvxr_bottom.dt)=0 v(xbias.xrvxr_ptat.dt)=0 v(xbias.xrvxr_top.dt)=0 v(xbias.xshift_gain0.inb)=1.2 v(xbias.xshift_gain1.inb)=1.2 v(xbias.xshift_walk0.inb)=1.2
.nodeset v(xbias.xshift_walk1.inb)=1.2 v(xbias.xshift_walk2.inb)=1.2 v(xdisc.actn)=0.7104 v(xdisc.actp)=0.7104 v(xdisc.actt)=0.6705 v(xdisc.d1n)=2.13
.nodeset v(xdisc.d1p)=2.13 v(xdisc.d2n)=2.338 v(xdisc.d2p)=2.08 v(xdisc.di)=1.693 v(xdisc.em3)=1.157 v(xdisc.em4)=1.438
.nodeset v(xdisc.em5)=0.8047 v(xdisc.em6)=1.516 v(xdisc.emd)=1.475 v(xdisc.gn)=1.883 v(xdisc.gp)=1.883 v(xdisc.otat)=1.02
.nodeset v(xdisc.s1)=2.287 v(xdisc.s2)=2.342 v(xdisc.swp)=1.883 v(xdisc.vbc)=1.623 v(xdisc.vbn)=1.603 v(xdisc.vbp)=1.603
.nodeset v(xdisc.vi)=1.693 v(xdisc.vig)=1.693 v(xdisc.xcbd.1)=1.603 v(xdisc.xccn.1)=1.662 v(xdisc.xccp.1)=1.662 v(xdisc.xcgn.1)=1.883
.nodeset v(xdisc.xcgp.1)=1.883 v(xdisc.xcint.1)=2.5 v(xdisc.xq3n01.s1)=8.524e-10 v(xdisc.xq3n01.t)=0.1074 v(xdisc.xq3n02.s1)=8.524e-10 v(xdisc.xq3n02.t)=0.1074
.nodeset v(xdisc.xq3n03.s1)=8.524e-10 v(xdisc.xq3n03.t)=0.1074 v(xdisc.xq3n04.s1)=8.524e-10 v(xdisc.xq3n04.t)=0.1074 v(xdisc.xq3n05.s1)=8.524e-10 v(xdisc.xq3n05.t)=0.1074
.nodeset v(xdisc.xq3n06.s1)=8.524e-10 v(xdisc.xq3n06.t)=0.1074 v(xdisc.xq3n07.s1)=8.524e-10 v(xdisc.xq3n07.t)=0.1074 v(xdisc.xq3n08.s1)=8.524e-10 v(xdisc.xq3n08.t)=0.1074
.nodeset v(xdisc.xq3n09.s1)=8.524e-10 v(xdisc.xq3n09.t)=0.1074 v(xdisc.xq3n10.s1)=8.524e-10 v(xdisc.xq3n10.t)=0.1074 v(xdisc.xq3n11.s1)=8.524e-10 v(xdisc.xq3n11.t)=0.1074
.nodeset v(xdisc.xq3n12.s1)=8.524e-10 v(xdisc.xq3n12.t)=0.1074 v(xdisc.xq3n13.s1)=8.524e-10 v(xdisc.xq3n13.t)=0.1074 v(xdisc.xq3n14.s1)=8.524e-10 v(xdisc.xq3n14.t)=0.1074
.nodeset v(xdisc.xq3n15.s1)=8.524e-10 v(xdisc.xq3n15.t)=0.1074 v(xdisc.xq3n16.s1)=8.524e-10 v(xdisc.xq3n16.t)=0.1074 v(xdisc.xq3n17.s1)=8.524e-10 v(xdisc.xq3n17.t)=0.1074
.nodeset v(xdisc.xq3n18.s1)=8.524e-10 v(xdisc.xq3n18.t)=0.1074 v(xdisc.xq3n19.s1)=8.524e-10 v(xdisc.xq3n19.t)=0.1074 v(xdisc.xq3n20.s1)=8.524e-10 v(xdisc.xq3n20.t)=0.1074
.nodeset v(xdisc.xq3n21.s1)=8.524e-10 v(xdisc.xq3n21.t)=0.1074 v(xdisc.xq3n22.s1)=8.524e-10 v(xdisc.xq3n22.t)=0.1074 v(xdisc.xq3n23.s1)=8.524e-10 v(xdisc.xq3n23.t)=0.1074
.nodeset v(xdisc.xq3n24.s1)=8.524e-10 v(xdisc.xq3n24.t)=0.1074 v(xdisc.xq3n25.s1)=8.524e-10 v(xdisc.xq3n25.t)=0.1074 v(xdisc.xq3n26.s1)=8.524e-10 v(xdisc.xq3n26.t)=0.1074
.nodeset v(xdisc.xq3n27.s1)=8.524e-10 v(xdisc.xq3n27.t)=0.1074 v(xdisc.xq3n28.s1)=8.524e-10 v(xdisc.xq3n28.t)=0.1074 v(xdisc.xq3n29.s1)=8.524e-10 v(xdisc.xq3n29.t)=0.1074
.nodeset v(xdisc.xq3n30.s1)=8.524e-10 v(xdisc.xq3n30.t)=0.1074 v(xdisc.xq3n31.s1)=8.524e-10 v(xdisc.xq3n31.t)=0.1074 v(xdisc.xq3n32.s1)=8.524e-10 v(xdisc.xq3n32.t)=0.1074
.nodeset v(xdisc.xq3p01.s1)=8.524e-10 v(xdisc.xq3p01.t)=0.1074 v(xdisc.xq3p02.s1)=8.524e-10 v(xdisc.xq3p02.t)=0.1074 v(xdisc.xq3p03.s1)=8.524e-10 v(xdisc.xq3p03.t)=0.1074
.nodeset v(xdisc.xq3p04.s1)=8.524e-10 v(xdisc.xq3p04.t)=0.1074 v(xdisc.xq3p05.s1)=8.524e-10 v(xdisc.xq3p05.t)=0.1074 v(xdisc.xq3p06.s1)=8.524e-10 v(xdisc.xq3p06.t)=0.1074
.nodeset v(xdisc.xq3p07.s1)=8.524e-10 v(xdisc.xq3p07.t)=0.1074 v(xdisc.xq3p08.s1)=8.524e-10 v(xdisc.xq3p08.t)=0.1074 v(xdisc.xq3p09.s1)=8.524e-10 v(xdisc.xq3p09.t)=0.1074
.nodeset v(xdisc.xq3p10.s1)=8.524e-10 v(xdisc.xq3p10.t)=0.1074 v(xdisc.xq3p11.s1)=8.524e-10 v(xdisc.xq3p11.t)=0.1074 v(xdisc.xq3p12.s1)=8.524e-10 v(xdisc.xq3p12.t)=0.1074
.nodeset v(xdisc.xq3p13.s1)=8.524e-10 v(xdisc.xq3p13.t)=0.1074 v(xdisc.xq3p14.s1)=8.524e-10 v(xdisc.xq3p14.t)=0.1074 v(xdisc.xq3p15.s1)=8.524e-10 v(xdisc.xq3p15.t)=0.1074
.nodeset v(xdisc.xq3p16.s1)=8.524e-10 v(xdisc.xq3p16.t)=0.1074 v(xdisc.xq3p17.s1)=8.524e-10 v(xdisc.xq3p17.t)=0.1074 v(xdisc.xq3p18.s1)=8.524e-10 v(xdisc.xq3p18.t)=0.1074
.nodeset v(xdisc.xq3p19.s1)=8.524e-10 v(xdisc.xq3p19.t)=0.1074 v(xdisc.xq3p20.s1)=8.524e-10 v(xdisc.xq3p20.t)=0.1074 v(xdisc.xq3p21.s1)=8.524e-10 v(xdisc.xq3p21.t)=0.1074
.nodeset v(xdisc.xq3p22.s1)=8.524e-10 v(xdisc.xq3p22.t)=0.1074 v(xdisc.xq3p23.s1)=8.524e-10 v(xdisc.xq3p23.t)=0.1074 v(xdisc.xq3p24.s1)=8.524e-10 v(xdisc.xq3p24.t)=0.1074
.nodeset v(xdisc.xq3p25.s1)=8.524e-10 v(xdisc.xq3p25.t)=0.1074 v(xdisc.xq3p26.s1)=8.524e-10 v(xdisc.xq3p26.t)=0.1074 v(xdisc.xq3p27.s1)=8.524e-10 v(xdisc.xq3p27.t)=0.1074
.nodeset v(xdisc.xq3p28.s1)=8.524e-10 v(xdisc.xq3p28.t)=0.1074 v(xdisc.xq3p29.s1)=8.524e-10 v(xdisc.xq3p29.t)=0.1074 v(xdisc.xq3p30.s1)=8.524e-10 v(xdisc.xq3p30.t)=0.1074
.nodeset v(xdisc.xq3p31.s1)=8.524e-10 v(xdisc.xq3p31.t)=0.1074 v(xdisc.xq3p32.s1)=8.524e-10 v(xdisc.xq3p32.t)=0.1074 v(xdisc.xq4d01.s1)=8.29e-10 v(xdisc.xq4d01.t)=1.385
.nodeset v(xdisc.xq4d02.s1)=8.29e-10 v(xdisc.xq4d02.t)=1.385 v(xdisc.xq4d03.s1)=8.29e-10 v(xdisc.xq4d03.t)=1.385 v(xdisc.xq4d04.s1)=8.29e-10 v(xdisc.xq4d04.t)=1.385
.nodeset v(xdisc.xq4n01.s1)=8.329e-10 v(xdisc.xq4n01.t)=0.01942 v(xdisc.xq4n02.s1)=8.329e-10 v(xdisc.xq4n02.t)=0.01942 v(xdisc.xq4n03.s1)=8.329e-10 v(xdisc.xq4n03.t)=0.01942
.nodeset v(xdisc.xq4n04.s1)=8.329e-10 v(xdisc.xq4n04.t)=0.01942 v(xdisc.xq4p01.s1)=9.359e-10 v(xdisc.xq4p01.t)=0.02723 v(xdisc.xq4p02.s1)=9.359e-10 v(xdisc.xq4p02.t)=0.02723
.nodeset v(xdisc.xq4p03.s1)=9.359e-10 v(xdisc.xq4p03.t)=0.02723 v(xdisc.xq4p04.s1)=9.359e-10 v(xdisc.xq4p04.t)=0.02723 v(xdisc.xq5n01.s1)=5.868e-10 v(xdisc.xq5n01.t)=1.535
.nodeset v(xdisc.xq5n02.s1)=5.868e-10 v(xdisc.xq5n02.t)=1.535 v(xdisc.xq5n03.s1)=5.868e-10 v(xdisc.xq5n03.t)=1.535 v(xdisc.xq5n04.s1)=5.868e-10 v(xdisc.xq5n04.t)=1.535
.nodeset v(xdisc.xq5p01.s1)=5.761e-10 v(xdisc.xq5p01.t)=2.259e-05 v(xdisc.xq5p02.s1)=5.761e-10 v(xdisc.xq5p02.t)=2.259e-05 v(xdisc.xq5p03.s1)=5.761e-10 v(xdisc.xq5p03.t)=2.259e-05
.nodeset v(xdisc.xq5p04.s1)=5.761e-10 v(xdisc.xq5p04.t)=2.259e-05 v(xdisc.xq6n01.s1)=8.542e-10 v(xdisc.xq6n01.t)=1.905 v(xdisc.xq6n02.s1)=8.542e-10 v(xdisc.xq6n02.t)=1.905
.nodeset v(xdisc.xq6n03.s1)=8.542e-10 v(xdisc.xq6n03.t)=1.905 v(xdisc.xq6n04.s1)=8.542e-10 v(xdisc.xq6n04.t)=1.905 v(xdisc.xq6p01.s1)=1.001e-09 v(xdisc.xq6p01.t)=0.0002443
.nodeset v(xdisc.xq6p02.s1)=1.001e-09 v(xdisc.xq6p02.t)=0.0002443 v(xdisc.xq6p03.s1)=1.001e-09 v(xdisc.xq6p03.t)=0.0002443 v(xdisc.xq6p04.s1)=1.001e-09 v(xdisc.xq6p04.t)=0.0002443
.nodeset v(xdisc.xran.dt)=0 v(xdisc.xrap.dt)=0 v(xdisc.xrbias.dt)=0 v(xdisc.xrc1.dt)=0 v(xdisc.xrc2.dt)=0 v(xdisc.xrl1n.dt)=0
.nodeset v(xdisc.xrl1p.dt)=0 v(xdisc.xrl2n.dt)=0 v(xdisc.xrl2p.dt)=0 v(xdisc.xrleak.dt)=0 v(xdisc.xrmn.dt)=0 v(xdisc.xrmp.dt)=0
.nodeset v(xdisc.xron.dt)=0 v(xdisc.xrop.dt)=0 v(xdisc.xrshn.dt)=0 v(xdisc.xrshp.dt)=0 v(xdisc.xrsn.dt)=0 v(xdisc.xrsp.dt)=0
.nodeset v(xdisc.xrvi.dt)=0 v(xdisc.xrwn.dt)=0 v(xdisc.xrwp.dt)=0 v(xn)=1.451 v(xp)=1.451 v(xpost.an)=1.726
.nodeset v(xpost.ap)=1.726 v(xpost.emn)=0.8814 v(xpost.emp)=0.8814 v(xpost.fbn)=1.804 v(xpost.fbp)=1.804 v(xpost.tail1)=0.8789
.nodeset v(xpost.tail2)=0.9146 v(xpost.xq1n01.s1)=6.912e-10 v(xpost.xq1n01.t)=0.07604 v(xpost.xq1n02.s1)=6.912e-10 v(xpost.xq1n02.t)=0.07604 v(xpost.xq1n03.s1)=6.912e-10
.nodeset v(xpost.xq1n03.t)=0.07604 v(xpost.xq1n04.s1)=6.912e-10 v(xpost.xq1n04.t)=0.07604 v(xpost.xq1n05.s1)=6.912e-10 v(xpost.xq1n05.t)=0.07604 v(xpost.xq1n06.s1)=6.912e-10
.nodeset v(xpost.xq1n06.t)=0.07604 v(xpost.xq1n07.s1)=6.912e-10 v(xpost.xq1n07.t)=0.07604 v(xpost.xq1n08.s1)=6.912e-10 v(xpost.xq1n08.t)=0.07604 v(xpost.xq1n09.s1)=6.912e-10
.nodeset v(xpost.xq1n09.t)=0.07604 v(xpost.xq1n10.s1)=6.912e-10 v(xpost.xq1n10.t)=0.07604 v(xpost.xq1n11.s1)=6.912e-10 v(xpost.xq1n11.t)=0.07604 v(xpost.xq1n12.s1)=6.912e-10
.nodeset v(xpost.xq1n12.t)=0.07604 v(xpost.xq1n13.s1)=6.912e-10 v(xpost.xq1n13.t)=0.07604 v(xpost.xq1n14.s1)=6.912e-10 v(xpost.xq1n14.t)=0.07604 v(xpost.xq1n15.s1)=6.912e-10
.nodeset v(xpost.xq1n15.t)=0.07604 v(xpost.xq1n16.s1)=6.912e-10 v(xpost.xq1n16.t)=0.07604 v(xpost.xq1n17.s1)=6.912e-10 v(xpost.xq1n17.t)=0.07604 v(xpost.xq1n18.s1)=6.912e-10
.nodeset v(xpost.xq1n18.t)=0.07604 v(xpost.xq1n19.s1)=6.912e-10 v(xpost.xq1n19.t)=0.07604 v(xpost.xq1n20.s1)=6.912e-10 v(xpost.xq1n20.t)=0.07604 v(xpost.xq1n21.s1)=6.912e-10
.nodeset v(xpost.xq1n21.t)=0.07604 v(xpost.xq1n22.s1)=6.912e-10 v(xpost.xq1n22.t)=0.07604 v(xpost.xq1n23.s1)=6.912e-10 v(xpost.xq1n23.t)=0.07604 v(xpost.xq1n24.s1)=6.912e-10
.nodeset v(xpost.xq1n24.t)=0.07604 v(xpost.xq1n25.s1)=6.912e-10 v(xpost.xq1n25.t)=0.07604 v(xpost.xq1n26.s1)=6.912e-10 v(xpost.xq1n26.t)=0.07604 v(xpost.xq1n27.s1)=6.912e-10
.nodeset v(xpost.xq1n27.t)=0.07604 v(xpost.xq1n28.s1)=6.912e-10 v(xpost.xq1n28.t)=0.07604 v(xpost.xq1n29.s1)=6.912e-10 v(xpost.xq1n29.t)=0.07604 v(xpost.xq1n30.s1)=6.912e-10
.nodeset v(xpost.xq1n30.t)=0.07604 v(xpost.xq1n31.s1)=6.912e-10 v(xpost.xq1n31.t)=0.07604 v(xpost.xq1n32.s1)=6.912e-10 v(xpost.xq1n32.t)=0.07604 v(xpost.xq1p01.s1)=6.912e-10
.nodeset v(xpost.xq1p01.t)=0.07604 v(xpost.xq1p02.s1)=6.912e-10 v(xpost.xq1p02.t)=0.07604 v(xpost.xq1p03.s1)=6.912e-10 v(xpost.xq1p03.t)=0.07604 v(xpost.xq1p04.s1)=6.912e-10
.nodeset v(xpost.xq1p04.t)=0.07604 v(xpost.xq1p05.s1)=6.912e-10 v(xpost.xq1p05.t)=0.07604 v(xpost.xq1p06.s1)=6.912e-10 v(xpost.xq1p06.t)=0.07604 v(xpost.xq1p07.s1)=6.912e-10
.nodeset v(xpost.xq1p07.t)=0.07604 v(xpost.xq1p08.s1)=6.912e-10 v(xpost.xq1p08.t)=0.07604 v(xpost.xq1p09.s1)=6.912e-10 v(xpost.xq1p09.t)=0.07604 v(xpost.xq1p10.s1)=6.912e-10
.nodeset v(xpost.xq1p10.t)=0.07604 v(xpost.xq1p11.s1)=6.912e-10 v(xpost.xq1p11.t)=0.07604 v(xpost.xq1p12.s1)=6.912e-10 v(xpost.xq1p12.t)=0.07604 v(xpost.xq1p13.s1)=6.912e-10
.nodeset v(xpost.xq1p13.t)=0.07604 v(xpost.xq1p14.s1)=6.912e-10 v(xpost.xq1p14.t)=0.07604 v(xpost.xq1p15.s1)=6.912e-10 v(xpost.xq1p15.t)=0.07604 v(xpost.xq1p16.s1)=6.912e-10
.nodeset v(xpost.xq1p16.t)=0.07604 v(xpost.xq1p17.s1)=6.912e-10 v(xpost.xq1p17.t)=0.07604 v(xpost.xq1p18.s1)=6.912e-10 v(xpost.xq1p18.t)=0.07604 v(xpost.xq1p19.s1)=6.912e-10
.nodeset v(xpost.xq1p19.t)=0.07604 v(xpost.xq1p20.s1)=6.912e-10 v(xpost.xq1p20.t)=0.07604 v(xpost.xq1p21.s1)=6.912e-10 v(xpost.xq1p21.t)=0.07604 v(xpost.xq1p22.s1)=6.912e-10
.nodeset v(xpost.xq1p22.t)=0.07604 v(xpost.xq1p23.s1)=6.912e-10 v(xpost.xq1p23.t)=0.07604 v(xpost.xq1p24.s1)=6.912e-10 v(xpost.xq1p24.t)=0.07604 v(xpost.xq1p25.s1)=6.912e-10
.nodeset v(xpost.xq1p25.t)=0.07604 v(xpost.xq1p26.s1)=6.912e-10 v(xpost.xq1p26.t)=0.07604 v(xpost.xq1p27.s1)=6.912e-10 v(xpost.xq1p27.t)=0.07604 v(xpost.xq1p28.s1)=6.912e-10
.nodeset v(xpost.xq1p28.t)=0.07604 v(xpost.xq1p29.s1)=6.912e-10 v(xpost.xq1p29.t)=0.07604 v(xpost.xq1p30.s1)=6.912e-10 v(xpost.xq1p30.t)=0.07604 v(xpost.xq1p31.s1)=6.912e-10
.nodeset v(xpost.xq1p31.t)=0.07604 v(xpost.xq1p32.s1)=6.912e-10 v(xpost.xq1p32.t)=0.07604 v(xpost.xq2n01.s1)=7.498e-10 v(xpost.xq2n01.t)=2.237 v(xpost.xq2n02.s1)=7.498e-10
.nodeset v(xpost.xq2n02.t)=2.237 v(xpost.xq2n03.s1)=7.498e-10 v(xpost.xq2n03.t)=2.237 v(xpost.xq2n04.s1)=7.498e-10 v(xpost.xq2n04.t)=2.237 v(xpost.xq2n05.s1)=7.498e-10
.nodeset v(xpost.xq2n05.t)=2.237 v(xpost.xq2n06.s1)=7.498e-10 v(xpost.xq2n06.t)=2.237 v(xpost.xq2p01.s1)=7.498e-10 v(xpost.xq2p01.t)=2.237 v(xpost.xq2p02.s1)=7.498e-10
.nodeset v(xpost.xq2p02.t)=2.237 v(xpost.xq2p03.s1)=7.498e-10 v(xpost.xq2p03.t)=2.237 v(xpost.xq2p04.s1)=7.498e-10 v(xpost.xq2p04.t)=2.237 v(xpost.xq2p05.s1)=7.498e-10
.nodeset v(xpost.xq2p05.t)=2.237 v(xpost.xq2p06.s1)=7.498e-10 v(xpost.xq2p06.t)=2.237 v(xpost.xren.dt)=0 v(xpost.xrep.dt)=0 v(xpost.xrfn1.dt)=0
.nodeset v(xpost.xrfn2.dt)=0 v(xpost.xrfp1.dt)=0 v(xpost.xrfp2.dt)=0 v(xpost.xrl1n.dt)=0 v(xpost.xrl1p.dt)=0 v(xpost.xrl2n.dt)=0
.nodeset v(xpost.xrl2p.dt)=0 v(xquad.xcb_n.1)=1.061 v(xquad.xcb_p.1)=1.319 v(xquad.xq1_01.s1)=5.794e-10 v(xquad.xq1_01.t)=0.9983 v(xquad.xq1_02.s1)=5.794e-10
.nodeset v(xquad.xq1_02.t)=0.9983 v(xquad.xq1_03.s1)=5.794e-10 v(xquad.xq1_03.t)=0.9983 v(xquad.xq1_04.s1)=5.794e-10 v(xquad.xq1_04.t)=0.9983 v(xquad.xq1_05.s1)=5.794e-10
.nodeset v(xquad.xq1_05.t)=0.9983 v(xquad.xq1_06.s1)=5.794e-10 v(xquad.xq1_06.t)=0.9983 v(xquad.xq1_07.s1)=5.794e-10 v(xquad.xq1_07.t)=0.9983 v(xquad.xq1_08.s1)=5.794e-10
.nodeset v(xquad.xq1_08.t)=0.9983 v(xquad.xq1_09.s1)=5.794e-10 v(xquad.xq1_09.t)=0.9983 v(xquad.xq1_10.s1)=5.794e-10 v(xquad.xq1_10.t)=0.9983 v(xquad.xq1_11.s1)=5.794e-10
.nodeset v(xquad.xq1_11.t)=0.9983 v(xquad.xq1_12.s1)=5.794e-10 v(xquad.xq1_12.t)=0.9983 v(xquad.xq1_13.s1)=5.794e-10 v(xquad.xq1_13.t)=0.9983 v(xquad.xq1_14.s1)=5.794e-10
.nodeset v(xquad.xq1_14.t)=0.9983 v(xquad.xq1_15.s1)=5.794e-10 v(xquad.xq1_15.t)=0.9983 v(xquad.xq1_16.s1)=5.794e-10 v(xquad.xq1_16.t)=0.9983 v(xquad.xq2_01.s1)=5.812e-10
.nodeset v(xquad.xq2_01.t)=6.463e-05 v(xquad.xq2_02.s1)=5.812e-10 v(xquad.xq2_02.t)=6.463e-05 v(xquad.xq2_03.s1)=5.812e-10 v(xquad.xq2_03.t)=6.463e-05 v(xquad.xq2_04.s1)=5.812e-10
.nodeset v(xquad.xq2_04.t)=6.463e-05 v(xquad.xq2_05.s1)=5.812e-10 v(xquad.xq2_05.t)=6.463e-05 v(xquad.xq2_06.s1)=5.812e-10 v(xquad.xq2_06.t)=6.463e-05 v(xquad.xq2_07.s1)=5.812e-10
.nodeset v(xquad.xq2_07.t)=6.463e-05 v(xquad.xq2_08.s1)=5.812e-10 v(xquad.xq2_08.t)=6.463e-05 v(xquad.xq2_09.s1)=5.812e-10 v(xquad.xq2_09.t)=6.463e-05 v(xquad.xq2_10.s1)=5.812e-10
.nodeset v(xquad.xq2_10.t)=6.463e-05 v(xquad.xq2_11.s1)=5.812e-10 v(xquad.xq2_11.t)=6.463e-05 v(xquad.xq2_12.s1)=5.812e-10 v(xquad.xq2_12.t)=6.463e-05 v(xquad.xq2_13.s1)=5.812e-10
.nodeset v(xquad.xq2_13.t)=6.463e-05 v(xquad.xq2_14.s1)=5.812e-10 v(xquad.xq2_14.t)=6.463e-05 v(xquad.xq2_15.s1)=5.812e-10 v(xquad.xq2_15.t)=6.463e-05 v(xquad.xq2_16.s1)=5.812e-10
.nodeset v(xquad.xq2_16.t)=6.463e-05 v(xquad.xq3_01.s1)=5.794e-10 v(xquad.xq3_01.t)=0.9983 v(xquad.xq3_02.s1)=5.794e-10 v(xquad.xq3_02.t)=0.9983 v(xquad.xq3_03.s1)=5.794e-10
.nodeset v(xquad.xq3_03.t)=0.9983 v(xquad.xq3_04.s1)=5.794e-10 v(xquad.xq3_04.t)=0.9983 v(xquad.xq3_05.s1)=5.794e-10 v(xquad.xq3_05.t)=0.9983 v(xquad.xq3_06.s1)=5.794e-10
.nodeset v(xquad.xq3_06.t)=0.9983 v(xquad.xq3_07.s1)=5.794e-10 v(xquad.xq3_07.t)=0.9983 v(xquad.xq3_08.s1)=5.794e-10 v(xquad.xq3_08.t)=0.9983 v(xquad.xq3_09.s1)=5.794e-10
.nodeset v(xquad.xq3_09.t)=0.9983 v(xquad.xq3_10.s1)=5.794e-10 v(xquad.xq3_10.t)=0.9983 v(xquad.xq3_11.s1)=5.794e-10 v(xquad.xq3_11.t)=0.9983 v(xquad.xq3_12.s1)=5.794e-10
.nodeset v(xquad.xq3_12.t)=0.9983 v(xquad.xq3_13.s1)=5.794e-10 v(xquad.xq3_13.t)=0.9983 v(xquad.xq3_14.s1)=5.794e-10 v(xquad.xq3_14.t)=0.9983 v(xquad.xq3_15.s1)=5.794e-10
.nodeset v(xquad.xq3_15.t)=0.9983 v(xquad.xq3_16.s1)=5.794e-10 v(xquad.xq3_16.t)=0.9983 v(xquad.xq4_01.s1)=5.813e-10 v(xquad.xq4_01.t)=6.463e-05 v(xquad.xq4_02.s1)=5.813e-10
.nodeset v(xquad.xq4_02.t)=6.463e-05 v(xquad.xq4_03.s1)=5.813e-10 v(xquad.xq4_03.t)=6.463e-05 v(xquad.xq4_04.s1)=5.813e-10 v(xquad.xq4_04.t)=6.463e-05 v(xquad.xq4_05.s1)=5.813e-10
.nodeset v(xquad.xq4_05.t)=6.463e-05 v(xquad.xq4_06.s1)=5.813e-10 v(xquad.xq4_06.t)=6.463e-05 v(xquad.xq4_07.s1)=5.813e-10 v(xquad.xq4_07.t)=6.463e-05 v(xquad.xq4_08.s1)=5.813e-10
.nodeset v(xquad.xq4_08.t)=6.463e-05 v(xquad.xq4_09.s1)=5.813e-10 v(xquad.xq4_09.t)=6.463e-05 v(xquad.xq4_10.s1)=5.813e-10 v(xquad.xq4_10.t)=6.463e-05 v(xquad.xq4_11.s1)=5.813e-10
.nodeset v(xquad.xq4_11.t)=6.463e-05 v(xquad.xq4_12.s1)=5.813e-10 v(xquad.xq4_12.t)=6.463e-05 v(xquad.xq4_13.s1)=5.813e-10 v(xquad.xq4_13.t)=6.463e-05 v(xquad.xq4_14.s1)=5.813e-10
.nodeset v(xquad.xq4_14.t)=6.463e-05 v(xquad.xq4_15.s1)=5.813e-10 v(xquad.xq4_15.t)=6.463e-05 v(xquad.xq4_16.s1)=5.813e-10 v(xquad.xq4_16.t)=6.463e-05 v(xquad.xre_n1.dt)=0
.nodeset v(xquad.xre_n2.dt)=0 v(xquad.xre_n3.dt)=0 v(xquad.xre_n4.dt)=0 v(xquad.xre_p1.dt)=0 v(xquad.xre_p2.dt)=0 v(xquad.xre_p3.dt)=0
.nodeset v(xquad.xre_p4.dt)=0 v(xtia.clampbase)=2.025 v(xtia.clampref)=1.316 v(xtia.cmfbdiode)=1.249 v(xtia.cms1)=0.5777 v(xtia.cms2)=0.5777
.nodeset v(xtia.coll1n)=1.331 v(xtia.coll1p)=1.331 v(xtia.coll2n)=1.327 v(xtia.coll2p)=1.328 v(xtia.gate)=1.247 v(xtia.limitgate)=0.7002
.nodeset v(xtia.limitref)=0.3553 v(xtia.load1n)=1.675 v(xtia.load1p)=1.674 v(xtia.millermid)=1.317 v(xtia.mirrord)=0.3072 v(xtia.mirroro)=0.3072
.nodeset v(xtia.offsensen)=0.665 v(xtia.offsensep)=0.665 v(xtia.otadiode)=1.062 v(xtia.otaout)=1.061 v(xtia.otasourcen)=1.454 v(xtia.otasourcep)=1.454
.nodeset v(xtia.otatail)=2.067 v(xtia.pbias)=1.573 v(xtia.replica)=2.129 v(xtia.sense)=1.451 v(xtia.sensegate)=1.451 v(xtia.sourcen)=2.141
.nodeset v(xtia.sourcep)=2.141 v(xtia.tail1)=0.6326 v(xtia.tail2)=0.8547 v(xtia.trim)=1.317 v(xtia.trimfilter)=1.317 v(xtia.trimgate)=1.317
.nodeset v(xtia.trimlow)=1.317 v(xtia.trimref)=1.317 v(xtia.trimsn)=2.108 v(xtia.trimsp)=2.108 v(xtia.trimtail)=2.191
