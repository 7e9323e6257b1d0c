* Nodesets at ff_cold, code 00, written by kulta/nodeset.py (make nodesets)
.nodeset v(xk.xbias.core_gate)=1.6968
.nodeset v(xk.xbias.core_left_gate)=1.6968
.nodeset v(xk.xbias.xrcore_gate.dt)=0
.nodeset v(xk.xbias.core_cascode)=1.70186
.nodeset v(vdd)=2.75
.nodeset v(xk.xbias.core_base)=0.805288
.nodeset v(xk.xbias.core_collector)=0.805244
.nodeset v(xk.xbias.core_emitter)=0.071224
.nodeset v(xk.xbias.core_mid)=0.035612
.nodeset v(xk.xbias.xrcore_a.dt)=0
.nodeset v(xk.xbias.xrcore_b.dt)=0
.nodeset v(xk.xbias.startup)=0.00815932
.nodeset v(xk.xbias.sink_gate)=0.906598
.nodeset v(xk.xbias.unit_gate)=0.996323
.nodeset v(xk.ibt)=1.02608
.nodeset v(xk.ibp)=0.82357
.nodeset v(xk.ibd)=0.82357
.nodeset v(xk.iba)=0.82357
.nodeset v(xk.ith)=1.85183
.nodeset v(xk.xbias.walk_drain0)=1.87371e-10
.nodeset v(xk.iwalk)=2.11202
.nodeset v(xk.xbias.walk0_high)=3.55643e-11
.nodeset v(xk.xbias.walk_drain1)=9.36855e-11
.nodeset v(xk.xbias.walk1_high)=3.55643e-11
.nodeset v(xk.xbias.walk_drain2)=1.72982
.nodeset v(xk.xbias.walk2_high)=2.75
.nodeset v(xk.vxr)=1.44452
.nodeset v(xk.xbias.vxr_multiplier)=1.14754
.nodeset v(xk.xbias.xrvxr_ptat.dt)=0
.nodeset v(xk.xbias.vxr_base)=0.844372
.nodeset v(xk.xbias.xrvxr_top.dt)=0
.nodeset v(xk.xbias.xrvxr_bottom.dt)=0
.nodeset v(xk.xbias.top)=1.25784
.nodeset v(xk.xbias.servo_gate)=0.486327
.nodeset v(xk.xbias.bottom)=1.06028
.nodeset v(xk.xbias.tap16)=1.25534
.nodeset v(xk.xbias.xrladder_a.dt)=0
.nodeset v(xk.xbias.tap4)=1.24768
.nodeset v(xk.xbias.xrladder_b.dt)=0
.nodeset v(xk.xbias.xrladder_c.dt)=0
.nodeset v(xk.vcp)=1.25775
.nodeset v(xk.vcn)=1.06028
.nodeset v(xk.xbias.slew16_n)=2.75
.nodeset v(xk.xbias.slew4_n)=2.75
.nodeset v(xk.xbias.slew1_n)=1.20754e-09
.nodeset v(xk.xbias.select16_n)=2.75
.nodeset v(xk.xbias.xrslew16.dt)=0
.nodeset v(xk.xbias.select4_n)=2.75
.nodeset v(xk.xbias.xrslew4.dt)=0
.nodeset v(xk.xbias.select1_n)=1.20754e-09
.nodeset v(xk.xbias.xrslew1.dt)=0
.nodeset v(xk.xbias.xshift_gain1.inb)=1.32
.nodeset v(gain1)=0
.nodeset v(dvdd)=1.32
.nodeset v(xk.xbias.gain1_low)=2.75
.nodeset v(xk.xbias.gain1_high)=3.55643e-11
.nodeset v(xk.xbias.xshift_gain0.inb)=1.32
.nodeset v(gain0)=0
.nodeset v(xk.xbias.gain0_low)=2.75
.nodeset v(xk.xbias.gain0_high)=3.55643e-11
.nodeset v(xk.xbias.xshift_walk2.inb)=4.97304e-12
.nodeset v(walk2)=1.32
.nodeset v(xk.xbias.walk2_low)=3.55643e-11
.nodeset v(xk.xbias.xshift_walk1.inb)=1.32
.nodeset v(walk1)=0
.nodeset v(xk.xbias.walk1_low)=2.75
.nodeset v(xk.xbias.xshift_walk0.inb)=1.32
.nodeset v(walk0)=0
.nodeset v(xk.xbias.walk0_low)=2.75
.nodeset v(xk.xbias.xdecode1.stack)=6.03771e-10
.nodeset v(xk.xbias.xdecode4.stack)=2.12523
.nodeset v(xk.xbias.replica_emitter)=0.40813
.nodeset v(xk.xbias.replica_mid)=0.204065
.nodeset v(xk.xbias.xrreplica_a.dt)=0
.nodeset v(xk.xbias.xrreplica_b.dt)=0
.nodeset v(xk.xbias.reference)=0.405958
.nodeset v(xk.xbias.reference1)=0.378895
.nodeset v(xk.xbias.xrreference1.dt)=0
.nodeset v(xk.xbias.reference2)=0.351831
.nodeset v(xk.xbias.xrreference2.dt)=0
.nodeset v(xk.xbias.reference3)=0.324767
.nodeset v(xk.xbias.xrreference3.dt)=0
.nodeset v(xk.xbias.reference4)=0.297703
.nodeset v(xk.xbias.xrreference4.dt)=0
.nodeset v(xk.xbias.reference5)=0.270639
.nodeset v(xk.xbias.xrreference5.dt)=0
.nodeset v(xk.xbias.reference6)=0.243575
.nodeset v(xk.xbias.xrreference6.dt)=0
.nodeset v(xk.xbias.reference7)=0.216511
.nodeset v(xk.xbias.xrreference7.dt)=0
.nodeset v(xk.xbias.reference8)=0.189447
.nodeset v(xk.xbias.xrreference8.dt)=0
.nodeset v(xk.xbias.reference9)=0.162383
.nodeset v(xk.xbias.xrreference9.dt)=0
.nodeset v(xk.xbias.reference10)=0.135319
.nodeset v(xk.xbias.xrreference10.dt)=0
.nodeset v(xk.xbias.reference11)=0.108256
.nodeset v(xk.xbias.xrreference11.dt)=0
.nodeset v(xk.xbias.reference12)=0.0811916
.nodeset v(xk.xbias.xrreference12.dt)=0
.nodeset v(xk.xbias.reference13)=0.0541278
.nodeset v(xk.xbias.xrreference13.dt)=0
.nodeset v(xk.xbias.reference14)=0.0270639
.nodeset v(xk.xbias.xrreference14.dt)=0
.nodeset v(xk.xbias.xrreference15.dt)=0
.nodeset v(xk.xbias.servo_tail)=1.24975
.nodeset v(xk.xbias.servo_mirror)=1.09657
.nodeset v(xk.xbias.servo_out)=0.486327
.nodeset v(xk.xbias.xccomp.1)=0.486327
.nodeset v(xk.xbias.xrgate.dt)=0
.nodeset v(xk.xquad.x0.dt)=0
.nodeset v(xk.xquad.x1.dt)=0
.nodeset v(xk.xquad.x2.dt)=0
.nodeset v(xk.xquad.x3.dt)=0
.nodeset v(xk.xquad.x4.dt)=0
.nodeset v(xk.xquad.x5.dt)=0
.nodeset v(xk.xquad.x6.dt)=0
.nodeset v(xk.xquad.x7.dt)=0
.nodeset v(xk.xquad.x8.dt)=0
.nodeset v(xk.xquad.x9.dt)=0
.nodeset v(xk.xquad.x10.dt)=0
.nodeset v(xk.xquad.x11.dt)=0
.nodeset v(xk.xquad.x12.dt)=0
.nodeset v(xk.xquad.x13.dt)=0
.nodeset v(xk.xquad.x14.dt)=0
.nodeset v(xk.xquad.x15.dt)=0
.nodeset v(xk.xquad.x16.dt)=0
.nodeset v(xk.xquad.x17.dt)=0
.nodeset v(xk.xquad.x18.dt)=0
.nodeset v(xk.xquad.x19.dt)=0
.nodeset v(xk.xquad.x20.dt)=0
.nodeset v(xk.xquad.x21.dt)=0
.nodeset v(xk.xquad.x22.dt)=0
.nodeset v(xk.xquad.x23.dt)=0
.nodeset v(xk.xquad.x24.dt)=0
.nodeset v(xk.xquad.x25.dt)=0
.nodeset v(xk.xquad.x26.dt)=0
.nodeset v(xk.xquad.x27.dt)=0
.nodeset v(xk.xquad.x28.dt)=0
.nodeset v(xk.xquad.x29.dt)=0
.nodeset v(xk.xquad.x30.1)=1.06028
.nodeset v(xk.xquad.x31.1)=1.25775
.nodeset v(xk.xquad.x32.dt)=0
.nodeset v(xk.xquad.x33.dt)=0
.nodeset v(xk.xn)=1.44488
.nodeset v(inp)=0.408772
.nodeset v(xk.xp)=1.44489
.nodeset v(xk.vdum)=0.815265
.nodeset v(inn)=0.408802
.nodeset v(xk.xtia.otaout)=1.02892
.nodeset v(xk.xtia.x0.1)=1.02892
.nodeset v(xk.xtia.millermid)=1.47605
.nodeset v(xk.xtia.pbias)=1.83088
.nodeset v(xk.xtia.trimtail)=2.34451
.nodeset v(xk.xtia.tail1)=0.605037
.nodeset v(xk.xtia.trim)=1.47605
.nodeset v(xk.tn)=1.87728
.nodeset v(xk.xtia.x4.dt)=0
.nodeset v(xk.xtia.tail2)=1.03535
.nodeset v(xk.xtia.load1n)=1.90958
.nodeset v(xk.xtia.coll1n)=1.60672
.nodeset v(xk.xtia.sourcep)=2.40045
.nodeset v(xk.xtia.gate)=1.52875
.nodeset v(xk.xtia.trimsn)=2.25934
.nodeset v(xk.xtia.trimfilter)=1.47741
.nodeset v(xk.xtia.cms2)=0.579387
.nodeset v(xk.xtia.limitgate)=0.676877
.nodeset v(xk.xtia.x12.1)=1.44488
.nodeset v(xk.tp)=1.87739
.nodeset v(xk.xtia.x13.1)=1.02892
.nodeset v(xk.xtia.x14.1)=1.02892
.nodeset v(xk.xtia.otadiode)=1.05984
.nodeset v(xk.xtia.mirrord)=0.304284
.nodeset v(xk.xtia.coll2n)=1.60112
.nodeset v(xk.xtia.offsensep)=0.750953
.nodeset v(xk.xtia.otasourcep)=1.5553
.nodeset v(xk.xtia.x24.dt)=0
.nodeset v(xk.xtia.limitref)=0.314847
.nodeset v(xk.xtia.x25.dt)=0
.nodeset v(xk.xtia.x26.1)=1.47741
.nodeset v(xk.xtia.x29.1)=1.02892
.nodeset v(xk.xtia.x32.dt)=0
.nodeset v(xk.xtia.trimsp)=2.25873
.nodeset v(xk.xtia.trimgate)=1.47605
.nodeset v(xk.xtia.sourcen)=2.40045
.nodeset v(xk.xtia.coll2p)=1.60238
.nodeset v(xk.xtia.mirroro)=0.304269
.nodeset v(xk.xtia.startpull)=0.00367262
.nodeset v(xk.xtia.sense)=1.44488
.nodeset v(xk.xtia.otatail)=2.16178
.nodeset v(xk.xtia.otasourcen)=1.55527
.nodeset v(xk.xtia.x66.dt)=0
.nodeset v(xk.xtia.x67.dt)=0
.nodeset v(xk.xtia.cmfbdiode)=1.44808
.nodeset v(xk.xtia.sensegate)=1.44488
.nodeset v(xk.xtia.cms1)=0.579479
.nodeset v(xk.xtia.x80.1)=1.44489
.nodeset v(xk.xtia.x84.1)=1.02892
.nodeset v(xk.xtia.x85.1)=1.02892
.nodeset v(xk.xtia.trimlow)=1.47605
.nodeset v(xk.xtia.x88.dt)=0
.nodeset v(xk.xtia.load1p)=1.9093
.nodeset v(xk.xtia.x90.dt)=0
.nodeset v(xk.xtia.x97.1)=1.02892
.nodeset v(xk.xtia.x98.1)=1.9093
.nodeset v(xk.xtia.x104.dt)=0
.nodeset v(xk.xtia.offsensen)=0.750911
.nodeset v(xk.xtia.x114.dt)=0
.nodeset v(xk.xtia.x125.dt)=0
.nodeset v(xk.xtia.x129.dt)=0
.nodeset v(xk.xtia.x137.dt)=0
.nodeset v(xk.xtia.x141.dt)=0
.nodeset v(xk.xtia.clampbase)=2.06978
.nodeset v(xk.xtia.x143.1)=2.06978
.nodeset v(xk.xtia.x161.dt)=0
.nodeset v(xk.xtia.x163.1)=1.02892
.nodeset v(xk.xtia.x164.1)=1.02892
.nodeset v(xk.xtia.clampref)=1.28587
.nodeset v(xk.xtia.x173.dt)=0
.nodeset v(xk.xtia.coll1p)=1.60665
.nodeset v(xk.xtia.x177.1)=1.47605
.nodeset v(xk.xtia.x178.dt)=0
.nodeset v(xk.xtia.x179.dt)=0
.nodeset v(xk.xtia.x180.1)=1.02892
.nodeset v(xk.xtia.x186.1)=1.02892
.nodeset v(xk.xtia.x195.1)=1.02892
.nodeset v(xk.xtia.x198.1)=1.52875
.nodeset v(xk.xtia.x207.dt)=0
.nodeset v(xk.xtia.x218.1)=1.02892
.nodeset v(xk.xtia.x220.dt)=0
.nodeset v(xk.xtia.x236.dt)=0
.nodeset v(xk.xtia.x238.dt)=0
.nodeset v(xk.xtia.replica)=2.30303
.nodeset v(xk.xtia.x244.dt)=0
.nodeset v(xk.xtia.x247.1)=1.52875
.nodeset v(xk.xtia.x249.1)=1.02892
.nodeset v(xk.xtia.x253.1)=1.44488
.nodeset v(xk.xtia.x254.dt)=0
.nodeset v(xk.xtia.x264.1)=1.02892
.nodeset v(xk.xtia.x265.dt)=0
.nodeset v(xk.xtia.x272.1)=1.90958
.nodeset v(xk.xtia.x278.1)=1.52875
.nodeset v(xk.xtia.x279.dt)=0
.nodeset v(xk.xtia.x281.dt)=0
.nodeset v(xk.xtia.x282.dt)=0
.nodeset v(xk.xtia.x284.dt)=0
.nodeset v(xk.xtia.x292.1)=1.02892
.nodeset v(xk.xtia.x298.dt)=0
.nodeset v(xk.xtia.x306.1)=0.750953
.nodeset v(xk.xtia.x310.dt)=0
.nodeset v(xk.xtia.x317.dt)=0
.nodeset v(xk.xtia.x318.1)=1.44489
.nodeset v(xk.xtia.trimref)=1.47741
.nodeset v(xk.xtia.x325.dt)=0
.nodeset v(xk.xtia.x328.1)=1.52875
.nodeset v(xk.xtia.x332.dt)=0
.nodeset v(xk.xtia.x333.dt)=0
.nodeset v(xk.xtia.x336.1)=1.02892
.nodeset v(xk.xtia.x340.dt)=0
.nodeset v(xk.xtia.x343.dt)=0
.nodeset v(xk.xtia.x349.1)=1.02892
.nodeset v(xk.xtia.x351.1)=0.750911
.nodeset v(xk.xtia.x363.dt)=0
.nodeset v(xk.xdisc.xccp.1)=1.87739
.nodeset v(xk.pip)=1.83459
.nodeset v(xk.xdisc.xccn.1)=1.87728
.nodeset v(xk.pin)=1.83499
.nodeset v(xk.xdisc.vbp)=1.83489
.nodeset v(xk.xdisc.xrshp.dt)=0
.nodeset v(xk.xdisc.vbn)=1.83529
.nodeset v(xk.xdisc.xrshn.dt)=0
.nodeset v(xk.xdisc.vbc)=1.85554
.nodeset v(xk.xdisc.xrbias.dt)=0
.nodeset v(xk.xdisc.xrmp.dt)=0
.nodeset v(xk.xdisc.xrmn.dt)=0
.nodeset v(xk.xdisc.xcbd.1)=1.83489
.nodeset v(xk.pop)=2.11222
.nodeset v(xk.xdisc.swp)=2.11222
.nodeset v(xk.xdisc.xrwp.dt)=0
.nodeset v(xk.pon)=2.11707
.nodeset v(xk.xdisc.xrwn.dt)=0
.nodeset v(xk.xdisc.gp)=2.11222
.nodeset v(xk.xdisc.xrsp.dt)=0
.nodeset v(xk.xdisc.gn)=2.11202
.nodeset v(xk.xdisc.xrsn.dt)=0
.nodeset v(xk.xdisc.xcgp.1)=2.11222
.nodeset v(xk.xdisc.xcgn.1)=2.11202
.nodeset v(xk.xdisc.di)=1.66187
.nodeset v(xk.xdisc.sop)=1.10386
.nodeset v(xk.xdisc.vi)=1.66496
.nodeset v(xk.xdisc.son)=1.10374
.nodeset v(xk.xdisc.otat)=0.778138
.nodeset v(xk.xdisc.xrsop.dt)=0
.nodeset v(xk.xdisc.xrson.dt)=0
.nodeset v(xk.xdisc.xcint.1)=2.75
.nodeset v(xk.xdisc.xrleak.dt)=0
.nodeset v(xk.xdisc.vig)=1.66496
.nodeset v(xk.xdisc.xrvi.dt)=0
.nodeset v(xk.xdisc.actp)=0.701867
.nodeset v(xk.xdisc.actn)=0.701066
.nodeset v(xk.xdisc.actt)=0.661227
.nodeset v(xk.xdisc.xrap.dt)=0
.nodeset v(xk.xdisc.xran.dt)=0
.nodeset v(xk.xdisc.d1p)=2.38839
.nodeset v(xk.xdisc.em3)=1.31347
.nodeset v(xk.xdisc.d1n)=2.35044
.nodeset v(xk.xdisc.xrc1.dt)=0
.nodeset v(xk.xdisc.xrl1p.dt)=0
.nodeset v(xk.xdisc.xrl1n.dt)=0
.nodeset v(xk.xdisc.d2n)=2.57077
.nodeset v(xk.xdisc.em4)=1.60223
.nodeset v(xk.xdisc.d2p)=2.30744
.nodeset v(xk.xdisc.emd)=1.6626
.nodeset v(xk.armp)=1.53556
.nodeset v(xk.xdisc.em5)=0.97938
.nodeset v(xk.armn)=1.84762
.nodeset v(xk.xdisc.s2)=2.58115
.nodeset v(xk.xdisc.xrc2.dt)=0
.nodeset v(xk.xdisc.xrl2p.dt)=0
.nodeset v(xk.xdisc.xrl2n.dt)=0
.nodeset v(outn)=2.75
.nodeset v(xk.xdisc.em6)=1.69508
.nodeset v(outp)=2.38158
.nodeset v(xk.xdisc.xrop.dt)=0
.nodeset v(xk.xdisc.xron.dt)=0
.nodeset v(xk.xpost.tail1)=1.0349
.nodeset v(xk.xpost.tail2)=1.08844
.nodeset v(xk.xpost.an)=1.95632
.nodeset v(xk.xpost.emp)=1.03763
.nodeset v(xk.xpost.ap)=1.95584
.nodeset v(xk.xpost.emn)=1.03768
.nodeset v(xk.xpost.xrep.dt)=0
.nodeset v(xk.xpost.xren.dt)=0
.nodeset v(xk.xpost.xrl1p.dt)=0
.nodeset v(xk.xpost.xrl1n.dt)=0
.nodeset v(xk.xpost.fbp)=2.03427
.nodeset v(xk.xpost.xrfp1.dt)=0
.nodeset v(xk.xpost.xrfp2.dt)=0
.nodeset v(xk.xpost.fbn)=2.03645
.nodeset v(xk.xpost.xrfn1.dt)=0
.nodeset v(xk.xpost.xrfn2.dt)=0
.nodeset v(xk.xpost.xrl2p.dt)=0
.nodeset v(xk.xpost.xrl2n.dt)=0
.nodeset v(xk.xarm.xrtp.dt)=0
.nodeset v(xk.xarm.bn)=1.87244
.nodeset v(xk.xarm.xrtn.dt)=0
.nodeset v(xk.xarm.hystgatep)=1.69157
.nodeset v(xk.xarm.hystsrcp)=0.769342
.nodeset v(xk.xarm.hystgaten)=1.69157
.nodeset v(xk.xarm.hystsrcn)=0.769416
.nodeset v(xk.xarm.hyst)=0.501936
.nodeset v(xk.xarm.xchp.1)=1.84762
.nodeset v(xk.xarm.xchn.1)=1.53556
.nodeset v(xk.xarm.hystmid)=1.69157
.nodeset v(xk.xarm.xrhp.dt)=0
.nodeset v(xk.xarm.xrhn.dt)=0
.nodeset v(xk.xarm.xrmp.dt)=0
.nodeset v(xk.xarm.xrmn.dt)=0
.nodeset v(xk.xarm.a1n)=2.21152
.nodeset v(xk.xarm.em1)=1.05754
.nodeset v(xk.xarm.a1p)=2.01714
.nodeset v(xk.xarm.xrc1.dt)=0
.nodeset v(xk.xarm.xrl1p.dt)=0
.nodeset v(xk.xarm.xrl1n.dt)=0
.nodeset v(xk.xarm.a2n)=2.42758
.nodeset v(xk.xarm.em2)=1.3585
.nodeset v(xk.xarm.a2p)=1.99366
.nodeset v(xk.xarm.s2)=2.42777
.nodeset v(xk.xarm.xrc2.dt)=0
.nodeset v(xk.xarm.xrl2p.dt)=0
.nodeset v(xk.xarm.xrl2n.dt)=0
.nodeset v(xk.xarm.a3n)=2.66418
.nodeset v(xk.xarm.em3)=1.57418
.nodeset v(xk.xarm.a3p)=2.33097
.nodeset v(xk.xarm.xrl3p.dt)=0
.nodeset v(xk.xarm.xrl3n.dt)=0
.nodeset v(xk.xarm.xrsp.dt)=0
.nodeset v(xk.xarm.xrsn.dt)=0
.nodeset v(xk.xarm.xcsp.1)=2.33097
.nodeset v(xk.xarm.xcsn.1)=2.66418
.nodeset v(xk.xarm.xrsrcp.dt)=0
.nodeset v(xk.xarm.xrsrcn.dt)=0
.nodeset v(xk.xdummy.xrfeed.dt)=0
.nodeset v(gain1_step)=0
.nodeset v(gain1_drive)=0
.nodeset v(gain0_drive)=0
.nodeset v(walk2_drive)=1.32
.nodeset v(walk1_drive)=0
.nodeset v(walk0_drive)=0
