* Nodesets at ss_cold, code 11, written by kulta/nodeset.py (make nodesets)
.nodeset v(xk.xbias.core_gate)=1.13112
.nodeset v(xk.xbias.core_left_gate)=1.13112
.nodeset v(xk.xbias.xrcore_gate.dt)=0
.nodeset v(xk.xbias.core_cascode)=1.79814
.nodeset v(vdd)=2.25
.nodeset v(xk.xbias.core_base)=0.810614
.nodeset v(xk.xbias.core_collector)=0.803865
.nodeset v(xk.xbias.core_emitter)=0.0710523
.nodeset v(xk.xbias.core_mid)=0.0355262
.nodeset v(xk.xbias.xrcore_a.dt)=0
.nodeset v(xk.xbias.xrcore_b.dt)=0
.nodeset v(xk.xbias.startup)=0.00500679
.nodeset v(xk.xbias.sink_gate)=0.970373
.nodeset v(xk.xbias.unit_gate)=1.05508
.nodeset v(xk.ibt)=1.08318
.nodeset v(xk.ibp)=0.895327
.nodeset v(xk.ibd)=0.895327
.nodeset v(xk.iba)=0.895327
.nodeset v(xk.ith)=1.47115
.nodeset v(xk.xbias.walk_drain0)=1.287e-10
.nodeset v(xk.iwalk)=1.695
.nodeset v(xk.xbias.walk0_high)=1.6708e-12
.nodeset v(xk.xbias.walk_drain1)=6.43497e-11
.nodeset v(xk.xbias.walk1_high)=1.6708e-12
.nodeset v(xk.xbias.walk_drain2)=1.19059
.nodeset v(xk.xbias.walk2_high)=2.25
.nodeset v(xk.vxr)=1.44981
.nodeset v(xk.xbias.vxr_multiplier)=1.15481
.nodeset v(xk.xbias.xrvxr_ptat.dt)=0
.nodeset v(xk.xbias.vxr_base)=0.849381
.nodeset v(xk.xbias.xrvxr_top.dt)=0
.nodeset v(xk.xbias.xrvxr_bottom.dt)=0
.nodeset v(xk.xbias.top)=1.24674
.nodeset v(xk.xbias.servo_gate)=0.37497
.nodeset v(xk.xbias.bottom)=1.0519
.nodeset v(xk.xbias.tap16)=1.24428
.nodeset v(xk.xbias.xrladder_a.dt)=0
.nodeset v(xk.xbias.tap4)=1.23676
.nodeset v(xk.xbias.xrladder_b.dt)=0
.nodeset v(xk.xbias.xrladder_c.dt)=0
.nodeset v(xk.vcp)=1.24657
.nodeset v(xk.vcn)=1.24413
.nodeset v(xk.xbias.slew16_n)=-2.72372e-11
.nodeset v(xk.xbias.slew4_n)=2.25
.nodeset v(xk.xbias.slew1_n)=2.25
.nodeset v(xk.xbias.select16_n)=-2.72372e-11
.nodeset v(xk.xbias.xrslew16.dt)=0
.nodeset v(xk.xbias.select4_n)=2.25
.nodeset v(xk.xbias.xrslew4.dt)=0
.nodeset v(xk.xbias.select1_n)=2.25
.nodeset v(xk.xbias.xrslew1.dt)=0
.nodeset v(xk.xbias.xshift_gain1.inb)=3.08407e-12
.nodeset v(gain1)=1.08
.nodeset v(dvdd)=1.08
.nodeset v(xk.xbias.gain1_low)=1.6708e-12
.nodeset v(xk.xbias.gain1_high)=2.25
.nodeset v(xk.xbias.xshift_gain0.inb)=3.08407e-12
.nodeset v(gain0)=1.08
.nodeset v(xk.xbias.gain0_low)=1.6708e-12
.nodeset v(xk.xbias.gain0_high)=2.25
.nodeset v(xk.xbias.xshift_walk2.inb)=3.08402e-12
.nodeset v(walk2)=1.08
.nodeset v(xk.xbias.walk2_low)=1.6708e-12
.nodeset v(xk.xbias.xshift_walk1.inb)=1.08
.nodeset v(walk1)=0
.nodeset v(xk.xbias.walk1_low)=2.25
.nodeset v(xk.xbias.xshift_walk0.inb)=1.08
.nodeset v(walk0)=0
.nodeset v(xk.xbias.walk0_low)=2.25
.nodeset v(xk.xbias.xdecode1.stack)=0.00225818
.nodeset v(xk.xbias.xdecode4.stack)=9.41807e-13
.nodeset v(xk.xbias.replica_emitter)=0.405636
.nodeset v(xk.xbias.replica_mid)=0.202818
.nodeset v(xk.xbias.xrreplica_a.dt)=0
.nodeset v(xk.xbias.xrreplica_b.dt)=0
.nodeset v(xk.xbias.reference)=0.403718
.nodeset v(xk.xbias.reference1)=0.376803
.nodeset v(xk.xbias.xrreference1.dt)=0
.nodeset v(xk.xbias.reference2)=0.349889
.nodeset v(xk.xbias.xrreference2.dt)=0
.nodeset v(xk.xbias.reference3)=0.322974
.nodeset v(xk.xbias.xrreference3.dt)=0
.nodeset v(xk.xbias.reference4)=0.29606
.nodeset v(xk.xbias.xrreference4.dt)=0
.nodeset v(xk.xbias.reference5)=0.269145
.nodeset v(xk.xbias.xrreference5.dt)=0
.nodeset v(xk.xbias.reference6)=0.242231
.nodeset v(xk.xbias.xrreference6.dt)=0
.nodeset v(xk.xbias.reference7)=0.215316
.nodeset v(xk.xbias.xrreference7.dt)=0
.nodeset v(xk.xbias.reference8)=0.188402
.nodeset v(xk.xbias.xrreference8.dt)=0
.nodeset v(xk.xbias.reference9)=0.161487
.nodeset v(xk.xbias.xrreference9.dt)=0
.nodeset v(xk.xbias.reference10)=0.134573
.nodeset v(xk.xbias.xrreference10.dt)=0
.nodeset v(xk.xbias.reference11)=0.107658
.nodeset v(xk.xbias.xrreference11.dt)=0
.nodeset v(xk.xbias.reference12)=0.0807435
.nodeset v(xk.xbias.xrreference12.dt)=0
.nodeset v(xk.xbias.reference13)=0.053829
.nodeset v(xk.xbias.xrreference13.dt)=0
.nodeset v(xk.xbias.reference14)=0.0269145
.nodeset v(xk.xbias.xrreference14.dt)=0
.nodeset v(xk.xbias.xrreference15.dt)=0
.nodeset v(xk.xbias.servo_tail)=1.32836
.nodeset v(xk.xbias.servo_mirror)=1.15002
.nodeset v(xk.xbias.servo_out)=0.37497
.nodeset v(xk.xbias.xccomp.1)=0.37497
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
.nodeset v(xk.xquad.x30.1)=1.24413
.nodeset v(xk.xquad.x31.1)=1.24657
.nodeset v(xk.xquad.x32.dt)=0
.nodeset v(xk.xquad.x33.dt)=0
.nodeset v(xk.xn)=1.45001
.nodeset v(inp)=0.405961
.nodeset v(xk.xp)=1.45002
.nodeset v(xk.vdum)=0.78885
.nodeset v(inn)=0.405983
.nodeset v(xk.xtia.otaout)=1.08588
.nodeset v(xk.xtia.x0.1)=1.08588
.nodeset v(xk.xtia.millermid)=0.926537
.nodeset v(xk.xtia.pbias)=1.25381
.nodeset v(xk.xtia.trimtail)=1.89247
.nodeset v(xk.xtia.tail1)=0.604294
.nodeset v(xk.xtia.trim)=0.926537
.nodeset v(xk.tn)=1.49383
.nodeset v(xk.xtia.x4.dt)=0
.nodeset v(xk.xtia.tail2)=0.601351
.nodeset v(xk.xtia.load1n)=1.48219
.nodeset v(xk.xtia.coll1n)=1.06981
.nodeset v(xk.xtia.sourcep)=1.91845
.nodeset v(xk.xtia.gate)=0.937059
.nodeset v(xk.xtia.trimsn)=1.81722
.nodeset v(xk.xtia.trimfilter)=0.926589
.nodeset v(xk.xtia.cms2)=0.514997
.nodeset v(xk.xtia.limitgate)=0.639686
.nodeset v(xk.xtia.x12.1)=1.45001
.nodeset v(xk.tp)=1.49385
.nodeset v(xk.xtia.x13.1)=1.08588
.nodeset v(xk.xtia.x14.1)=1.08588
.nodeset v(xk.xtia.otadiode)=1.09456
.nodeset v(xk.xtia.mirrord)=0.268679
.nodeset v(xk.xtia.coll2n)=1.06971
.nodeset v(xk.xtia.offsensep)=0.59754
.nodeset v(xk.xtia.otasourcep)=1.48325
.nodeset v(xk.xtia.x24.dt)=0
.nodeset v(xk.xtia.limitref)=0.325911
.nodeset v(xk.xtia.x25.dt)=0
.nodeset v(xk.xtia.x26.1)=0.926589
.nodeset v(xk.xtia.x29.1)=1.08588
.nodeset v(xk.xtia.x32.dt)=0
.nodeset v(xk.xtia.trimsp)=1.81719
.nodeset v(xk.xtia.trimgate)=0.926536
.nodeset v(xk.xtia.sourcen)=1.91845
.nodeset v(xk.xtia.coll2p)=1.07082
.nodeset v(xk.xtia.mirroro)=0.268676
.nodeset v(xk.xtia.startpull)=0.00324954
.nodeset v(xk.xtia.sense)=1.45001
.nodeset v(xk.xtia.otatail)=2.01882
.nodeset v(xk.xtia.otasourcen)=1.48324
.nodeset v(xk.xtia.x66.dt)=0
.nodeset v(xk.xtia.x67.dt)=0
.nodeset v(xk.xtia.cmfbdiode)=0.907595
.nodeset v(xk.xtia.sensegate)=1.45001
.nodeset v(xk.xtia.cms1)=0.515026
.nodeset v(xk.xtia.x80.1)=1.45002
.nodeset v(xk.xtia.x84.1)=1.08588
.nodeset v(xk.xtia.x85.1)=1.08588
.nodeset v(xk.xtia.trimlow)=0.926536
.nodeset v(xk.xtia.x88.dt)=0
.nodeset v(xk.xtia.load1p)=1.48189
.nodeset v(xk.xtia.x90.dt)=0
.nodeset v(xk.xtia.x97.1)=1.08588
.nodeset v(xk.xtia.x98.1)=1.48189
.nodeset v(xk.xtia.x104.dt)=0
.nodeset v(xk.xtia.offsensen)=0.59753
.nodeset v(xk.xtia.x114.dt)=0
.nodeset v(xk.xtia.x125.dt)=0
.nodeset v(xk.xtia.x129.dt)=0
.nodeset v(xk.xtia.x137.dt)=0
.nodeset v(xk.xtia.x141.dt)=0
.nodeset v(xk.xtia.clampbase)=2.08888
.nodeset v(xk.xtia.x143.1)=2.08888
.nodeset v(xk.xtia.x161.dt)=0
.nodeset v(xk.xtia.x163.1)=1.08588
.nodeset v(xk.xtia.x164.1)=1.08588
.nodeset v(xk.xtia.clampref)=1.30031
.nodeset v(xk.xtia.x173.dt)=0
.nodeset v(xk.xtia.coll1p)=1.06975
.nodeset v(xk.xtia.x177.1)=0.926536
.nodeset v(xk.xtia.x178.dt)=0
.nodeset v(xk.xtia.x179.dt)=0
.nodeset v(xk.xtia.x180.1)=1.08588
.nodeset v(xk.xtia.x186.1)=1.08588
.nodeset v(xk.xtia.x195.1)=1.08588
.nodeset v(xk.xtia.x198.1)=0.937059
.nodeset v(xk.xtia.x207.dt)=0
.nodeset v(xk.xtia.x218.1)=1.08588
.nodeset v(xk.xtia.x220.dt)=0
.nodeset v(xk.xtia.x236.dt)=0
.nodeset v(xk.xtia.x238.dt)=0
.nodeset v(xk.xtia.replica)=1.85174
.nodeset v(xk.xtia.x244.dt)=0
.nodeset v(xk.xtia.x247.1)=0.937059
.nodeset v(xk.xtia.x249.1)=1.08588
.nodeset v(xk.xtia.x253.1)=1.45001
.nodeset v(xk.xtia.x254.dt)=0
.nodeset v(xk.xtia.x264.1)=1.08588
.nodeset v(xk.xtia.x265.dt)=0
.nodeset v(xk.xtia.x272.1)=1.48219
.nodeset v(xk.xtia.x278.1)=0.937059
.nodeset v(xk.xtia.x279.dt)=0
.nodeset v(xk.xtia.x281.dt)=0
.nodeset v(xk.xtia.x282.dt)=0
.nodeset v(xk.xtia.x284.dt)=0
.nodeset v(xk.xtia.x292.1)=1.08588
.nodeset v(xk.xtia.x298.dt)=0
.nodeset v(xk.xtia.x306.1)=0.59754
.nodeset v(xk.xtia.x310.dt)=0
.nodeset v(xk.xtia.x317.dt)=0
.nodeset v(xk.xtia.x318.1)=1.45002
.nodeset v(xk.xtia.trimref)=0.92659
.nodeset v(xk.xtia.x325.dt)=0
.nodeset v(xk.xtia.x328.1)=0.937059
.nodeset v(xk.xtia.x332.dt)=0
.nodeset v(xk.xtia.x333.dt)=0
.nodeset v(xk.xtia.x336.1)=1.08588
.nodeset v(xk.xtia.x340.dt)=0
.nodeset v(xk.xtia.x343.dt)=0
.nodeset v(xk.xtia.x349.1)=1.08588
.nodeset v(xk.xtia.x351.1)=0.59753
.nodeset v(xk.xtia.x363.dt)=0
.nodeset v(xk.xdisc.xccp.1)=1.49385
.nodeset v(xk.pip)=1.44815
.nodeset v(xk.xdisc.xccn.1)=1.49383
.nodeset v(xk.pin)=1.44856
.nodeset v(xk.xdisc.vbp)=1.44902
.nodeset v(xk.xdisc.xrshp.dt)=0
.nodeset v(xk.xdisc.vbn)=1.44945
.nodeset v(xk.xdisc.xrshn.dt)=0
.nodeset v(xk.xdisc.vbc)=1.46599
.nodeset v(xk.xdisc.xrbias.dt)=0
.nodeset v(xk.xdisc.xrmp.dt)=0
.nodeset v(xk.xdisc.xrmn.dt)=0
.nodeset v(xk.xdisc.xcbd.1)=1.44902
.nodeset v(xk.pop)=1.69518
.nodeset v(xk.xdisc.swp)=1.69518
.nodeset v(xk.xdisc.xrwp.dt)=0
.nodeset v(xk.pon)=1.69957
.nodeset v(xk.xdisc.xrwn.dt)=0
.nodeset v(xk.xdisc.gp)=1.69518
.nodeset v(xk.xdisc.xrsp.dt)=0
.nodeset v(xk.xdisc.gn)=1.695
.nodeset v(xk.xdisc.xrsn.dt)=0
.nodeset v(xk.xdisc.xcgp.1)=1.69518
.nodeset v(xk.xdisc.xcgn.1)=1.695
.nodeset v(xk.xdisc.di)=1.1011
.nodeset v(xk.xdisc.sop)=0.692344
.nodeset v(xk.xdisc.vi)=1.10482
.nodeset v(xk.xdisc.son)=0.69223
.nodeset v(xk.xdisc.otat)=0.395042
.nodeset v(xk.xdisc.xrsop.dt)=0
.nodeset v(xk.xdisc.xrson.dt)=0
.nodeset v(xk.xdisc.xcint.1)=2.25
.nodeset v(xk.xdisc.xrleak.dt)=0
.nodeset v(xk.xdisc.vig)=1.10482
.nodeset v(xk.xdisc.xrvi.dt)=0
.nodeset v(xk.xdisc.actp)=0.201013
.nodeset v(xk.xdisc.actn)=0.200135
.nodeset v(xk.xdisc.actt)=0.168451
.nodeset v(xk.xdisc.xrap.dt)=0
.nodeset v(xk.xdisc.xran.dt)=0
.nodeset v(xk.xdisc.d1p)=1.93343
.nodeset v(xk.xdisc.em3)=0.891968
.nodeset v(xk.xdisc.d1n)=1.90357
.nodeset v(xk.xdisc.xrc1.dt)=0
.nodeset v(xk.xdisc.xrl1p.dt)=0
.nodeset v(xk.xdisc.xrl1n.dt)=0
.nodeset v(xk.xdisc.d2n)=2.0966
.nodeset v(xk.xdisc.em4)=1.14438
.nodeset v(xk.xdisc.d2p)=1.87211
.nodeset v(xk.xdisc.emd)=1.18584
.nodeset v(xk.armp)=1.17933
.nodeset v(xk.xdisc.em5)=0.572754
.nodeset v(xk.armn)=1.44639
.nodeset v(xk.xdisc.s2)=2.10548
.nodeset v(xk.xdisc.xrc2.dt)=0
.nodeset v(xk.xdisc.xrl2p.dt)=0
.nodeset v(xk.xdisc.xrl2n.dt)=0
.nodeset v(outn)=2.24999
.nodeset v(xk.xdisc.em6)=1.21503
.nodeset v(outp)=1.93313
.nodeset v(xk.xdisc.xrop.dt)=0
.nodeset v(xk.xdisc.xron.dt)=0
.nodeset v(xk.xpost.tail1)=0.644872
.nodeset v(xk.xpost.tail2)=0.685389
.nodeset v(xk.xpost.an)=1.55896
.nodeset v(xk.xpost.emp)=0.647095
.nodeset v(xk.xpost.ap)=1.55843
.nodeset v(xk.xpost.emn)=0.647136
.nodeset v(xk.xpost.xrep.dt)=0
.nodeset v(xk.xpost.xren.dt)=0
.nodeset v(xk.xpost.xrl1p.dt)=0
.nodeset v(xk.xpost.xrl1n.dt)=0
.nodeset v(xk.xpost.fbp)=1.62707
.nodeset v(xk.xpost.xrfp1.dt)=0
.nodeset v(xk.xpost.xrfp2.dt)=0
.nodeset v(xk.xpost.fbn)=1.629
.nodeset v(xk.xpost.xrfn1.dt)=0
.nodeset v(xk.xpost.xrfn2.dt)=0
.nodeset v(xk.xpost.xrl2p.dt)=0
.nodeset v(xk.xpost.xrl2n.dt)=0
.nodeset v(xk.xarm.xrtp.dt)=0
.nodeset v(xk.xarm.bn)=1.48973
.nodeset v(xk.xarm.xrtn.dt)=0
.nodeset v(xk.xarm.hystgatep)=1.31284
.nodeset v(xk.xarm.hystsrcp)=0.407942
.nodeset v(xk.xarm.hystgaten)=1.31284
.nodeset v(xk.xarm.hystsrcn)=0.408004
.nodeset v(xk.xarm.hyst)=0.134541
.nodeset v(xk.xarm.xchp.1)=1.44639
.nodeset v(xk.xarm.xchn.1)=1.17933
.nodeset v(xk.xarm.hystmid)=1.31284
.nodeset v(xk.xarm.xrhp.dt)=0
.nodeset v(xk.xarm.xrhn.dt)=0
.nodeset v(xk.xarm.xrmp.dt)=0
.nodeset v(xk.xarm.xrmn.dt)=0
.nodeset v(xk.xarm.a1n)=1.77337
.nodeset v(xk.xarm.em1)=0.671284
.nodeset v(xk.xarm.a1p)=1.61944
.nodeset v(xk.xarm.xrc1.dt)=0
.nodeset v(xk.xarm.xrl1p.dt)=0
.nodeset v(xk.xarm.xrl1n.dt)=0
.nodeset v(xk.xarm.a2n)=1.96762
.nodeset v(xk.xarm.em2)=0.91583
.nodeset v(xk.xarm.a2p)=1.59026
.nodeset v(xk.xarm.s2)=1.96831
.nodeset v(xk.xarm.xrc2.dt)=0
.nodeset v(xk.xarm.xrl2p.dt)=0
.nodeset v(xk.xarm.xrl2n.dt)=0
.nodeset v(xk.xarm.a3n)=2.17411
.nodeset v(xk.xarm.em3)=1.10963
.nodeset v(xk.xarm.a3p)=1.88437
.nodeset v(xk.xarm.xrl3p.dt)=0
.nodeset v(xk.xarm.xrl3n.dt)=0
.nodeset v(xk.xarm.xrsp.dt)=0
.nodeset v(xk.xarm.xrsn.dt)=0
.nodeset v(xk.xarm.xcsp.1)=1.88437
.nodeset v(xk.xarm.xcsn.1)=2.17411
.nodeset v(xk.xarm.xrsrcp.dt)=0
.nodeset v(xk.xarm.xrsrcn.dt)=0
.nodeset v(xk.xdummy.xrfeed.dt)=0
.nodeset v(gain1_step)=0
.nodeset v(gain1_drive)=1.08
.nodeset v(gain0_drive)=1.08
.nodeset v(walk2_drive)=1.08
.nodeset v(walk1_drive)=0
.nodeset v(walk0_drive)=0
