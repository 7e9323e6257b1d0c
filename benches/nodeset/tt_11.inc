* Nodesets at tt, code 11, written by kulta/nodeset.py (make nodesets)
.nodeset v(xk.xbias.core_gate)=1.42859
.nodeset v(xk.xbias.core_left_gate)=1.42859
.nodeset v(xk.xbias.xrcore_gate.dt)=0
.nodeset v(xk.xbias.core_cascode)=1.62772
.nodeset v(vdd)=2.5
.nodeset v(xk.xbias.core_base)=0.731689
.nodeset v(xk.xbias.core_collector)=0.729958
.nodeset v(xk.xbias.core_emitter)=0.0924279
.nodeset v(xk.xbias.core_mid)=0.046214
.nodeset v(xk.xbias.xrcore_a.dt)=0
.nodeset v(xk.xbias.xrcore_b.dt)=0
.nodeset v(xk.xbias.startup)=0.00595229
.nodeset v(xk.xbias.sink_gate)=0.920655
.nodeset v(xk.xbias.unit_gate)=1.01453
.nodeset v(xk.ibt)=1.05289
.nodeset v(xk.ibp)=0.835927
.nodeset v(xk.ibd)=0.835927
.nodeset v(xk.iba)=0.835927
.nodeset v(xk.ith)=1.63652
.nodeset v(xk.xbias.walk_drain0)=4.43575e-09
.nodeset v(xk.iwalk)=1.88122
.nodeset v(xk.xbias.walk0_high)=5.90251e-12
.nodeset v(xk.xbias.walk_drain1)=2.21788e-09
.nodeset v(xk.xbias.walk1_high)=5.90251e-12
.nodeset v(xk.xbias.walk_drain2)=1.4507
.nodeset v(xk.xbias.walk2_high)=2.5
.nodeset v(xk.vxr)=1.44886
.nodeset v(xk.xbias.vxr_multiplier)=1.0644
.nodeset v(xk.xbias.xrvxr_ptat.dt)=0
.nodeset v(xk.xbias.vxr_base)=0.782648
.nodeset v(xk.xbias.xrvxr_top.dt)=0
.nodeset v(xk.xbias.xrvxr_bottom.dt)=0
.nodeset v(xk.xbias.top)=1.29768
.nodeset v(xk.xbias.servo_gate)=0.529143
.nodeset v(xk.xbias.bottom)=1.04086
.nodeset v(xk.xbias.tap16)=1.29442
.nodeset v(xk.xbias.xrladder_a.dt)=0
.nodeset v(xk.xbias.tap4)=1.28448
.nodeset v(xk.xbias.xrladder_b.dt)=0
.nodeset v(xk.xbias.xrladder_c.dt)=0
.nodeset v(xk.vcp)=1.2975
.nodeset v(xk.vcn)=1.29426
.nodeset v(xk.xbias.slew16_n)=2.07855e-10
.nodeset v(xk.xbias.slew4_n)=2.5
.nodeset v(xk.xbias.slew1_n)=2.5
.nodeset v(xk.xbias.select16_n)=2.07855e-10
.nodeset v(xk.xbias.xrslew16.dt)=0
.nodeset v(xk.xbias.select4_n)=2.5
.nodeset v(xk.xbias.xrslew4.dt)=0
.nodeset v(xk.xbias.select1_n)=2.5
.nodeset v(xk.xbias.xrslew1.dt)=0
.nodeset v(xk.xbias.xshift_gain1.inb)=7.0486e-10
.nodeset v(gain1)=1.2
.nodeset v(dvdd)=1.2
.nodeset v(xk.xbias.gain1_low)=5.90261e-12
.nodeset v(xk.xbias.gain1_high)=2.5
.nodeset v(xk.xbias.xshift_gain0.inb)=7.0486e-10
.nodeset v(gain0)=1.2
.nodeset v(xk.xbias.gain0_low)=5.90251e-12
.nodeset v(xk.xbias.gain0_high)=2.5
.nodeset v(xk.xbias.xshift_walk2.inb)=7.0486e-10
.nodeset v(walk2)=1.2
.nodeset v(xk.xbias.walk2_low)=5.90242e-12
.nodeset v(xk.xbias.xshift_walk1.inb)=1.2
.nodeset v(walk1)=0
.nodeset v(xk.xbias.walk1_low)=2.5
.nodeset v(xk.xbias.xshift_walk0.inb)=1.2
.nodeset v(walk0)=0
.nodeset v(xk.xbias.walk0_low)=2.5
.nodeset v(xk.xbias.xdecode1.stack)=0.024157
.nodeset v(xk.xbias.xdecode4.stack)=5.29922e-11
.nodeset v(xk.xbias.replica_emitter)=0.527021
.nodeset v(xk.xbias.replica_mid)=0.26351
.nodeset v(xk.xbias.xrreplica_a.dt)=0
.nodeset v(xk.xbias.xrreplica_b.dt)=0
.nodeset v(xk.xbias.reference)=0.525563
.nodeset v(xk.xbias.reference1)=0.490525
.nodeset v(xk.xbias.xrreference1.dt)=0
.nodeset v(xk.xbias.reference2)=0.455488
.nodeset v(xk.xbias.xrreference2.dt)=0
.nodeset v(xk.xbias.reference3)=0.42045
.nodeset v(xk.xbias.xrreference3.dt)=0
.nodeset v(xk.xbias.reference4)=0.385413
.nodeset v(xk.xbias.xrreference4.dt)=0
.nodeset v(xk.xbias.reference5)=0.350375
.nodeset v(xk.xbias.xrreference5.dt)=0
.nodeset v(xk.xbias.reference6)=0.315338
.nodeset v(xk.xbias.xrreference6.dt)=0
.nodeset v(xk.xbias.reference7)=0.2803
.nodeset v(xk.xbias.xrreference7.dt)=0
.nodeset v(xk.xbias.reference8)=0.245263
.nodeset v(xk.xbias.xrreference8.dt)=0
.nodeset v(xk.xbias.reference9)=0.210225
.nodeset v(xk.xbias.xrreference9.dt)=0
.nodeset v(xk.xbias.reference10)=0.175188
.nodeset v(xk.xbias.xrreference10.dt)=0
.nodeset v(xk.xbias.reference11)=0.14015
.nodeset v(xk.xbias.xrreference11.dt)=0
.nodeset v(xk.xbias.reference12)=0.105113
.nodeset v(xk.xbias.xrreference12.dt)=0
.nodeset v(xk.xbias.reference13)=0.070075
.nodeset v(xk.xbias.xrreference13.dt)=0
.nodeset v(xk.xbias.reference14)=0.0350375
.nodeset v(xk.xbias.xrreference14.dt)=0
.nodeset v(xk.xbias.xrreference15.dt)=0
.nodeset v(xk.xbias.servo_tail)=1.35849
.nodeset v(xk.xbias.servo_mirror)=1.12406
.nodeset v(xk.xbias.servo_out)=0.529143
.nodeset v(xk.xbias.xccomp.1)=0.529143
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
.nodeset v(xk.xquad.x30.1)=1.29426
.nodeset v(xk.xquad.x31.1)=1.2975
.nodeset v(xk.xquad.x32.dt)=0
.nodeset v(xk.xquad.x33.dt)=0
.nodeset v(xk.xn)=1.44941
.nodeset v(inp)=0.527309
.nodeset v(xk.xp)=1.44942
.nodeset v(xk.vdum)=0.703115
.nodeset v(inn)=0.527335
.nodeset v(xk.xtia.otaout)=1.057
.nodeset v(xk.xtia.x0.1)=1.057
.nodeset v(xk.xtia.millermid)=1.32813
.nodeset v(xk.xtia.pbias)=1.57571
.nodeset v(xk.xtia.trimtail)=2.19874
.nodeset v(xk.xtia.tail1)=0.672925
.nodeset v(xk.xtia.trim)=1.32813
.nodeset v(xk.tn)=1.66085
.nodeset v(xk.xtia.x4.dt)=0
.nodeset v(xk.xtia.tail2)=0.844399
.nodeset v(xk.xtia.load1n)=1.66437
.nodeset v(xk.xtia.coll1n)=1.32835
.nodeset v(xk.xtia.sourcep)=2.14491
.nodeset v(xk.xtia.gate)=1.25233
.nodeset v(xk.xtia.trimsn)=2.11715
.nodeset v(xk.xtia.trimfilter)=1.32819
.nodeset v(xk.xtia.cms2)=0.575217
.nodeset v(xk.xtia.limitgate)=0.690868
.nodeset v(xk.xtia.x12.1)=1.44941
.nodeset v(xk.tp)=1.66081
.nodeset v(xk.xtia.x13.1)=1.057
.nodeset v(xk.xtia.x14.1)=1.057
.nodeset v(xk.xtia.otadiode)=1.04835
.nodeset v(xk.xtia.mirrord)=0.298417
.nodeset v(xk.xtia.coll2n)=1.32648
.nodeset v(xk.xtia.offsensep)=0.664323
.nodeset v(xk.xtia.otasourcep)=1.45168
.nodeset v(xk.xtia.x24.dt)=0
.nodeset v(xk.xtia.limitref)=0.353212
.nodeset v(xk.xtia.x25.dt)=0
.nodeset v(xk.xtia.x26.1)=1.32819
.nodeset v(xk.xtia.x29.1)=1.057
.nodeset v(xk.xtia.x32.dt)=0
.nodeset v(xk.xtia.trimsp)=2.11713
.nodeset v(xk.xtia.trimgate)=1.32813
.nodeset v(xk.xtia.sourcen)=2.14491
.nodeset v(xk.xtia.coll2p)=1.32779
.nodeset v(xk.xtia.mirroro)=0.298421
.nodeset v(xk.xtia.startpull)=0.00461418
.nodeset v(xk.xtia.sense)=1.44941
.nodeset v(xk.xtia.otatail)=2.04654
.nodeset v(xk.xtia.otasourcen)=1.45169
.nodeset v(xk.xtia.x66.dt)=0
.nodeset v(xk.xtia.x67.dt)=0
.nodeset v(xk.xtia.cmfbdiode)=1.14806
.nodeset v(xk.xtia.sensegate)=1.44941
.nodeset v(xk.xtia.cms1)=0.575334
.nodeset v(xk.xtia.x80.1)=1.44942
.nodeset v(xk.xtia.x84.1)=1.057
.nodeset v(xk.xtia.x85.1)=1.057
.nodeset v(xk.xtia.trimlow)=1.32813
.nodeset v(xk.xtia.x88.dt)=0
.nodeset v(xk.xtia.load1p)=1.66402
.nodeset v(xk.xtia.x90.dt)=0
.nodeset v(xk.xtia.x97.1)=1.057
.nodeset v(xk.xtia.x98.1)=1.66402
.nodeset v(xk.xtia.x104.dt)=0
.nodeset v(xk.xtia.offsensen)=0.664339
.nodeset v(xk.xtia.x114.dt)=0
.nodeset v(xk.xtia.x125.dt)=0
.nodeset v(xk.xtia.x129.dt)=0
.nodeset v(xk.xtia.x137.dt)=0
.nodeset v(xk.xtia.x141.dt)=0
.nodeset v(xk.xtia.clampbase)=1.99988
.nodeset v(xk.xtia.x143.1)=1.99988
.nodeset v(xk.xtia.x161.dt)=0
.nodeset v(xk.xtia.x163.1)=1.057
.nodeset v(xk.xtia.x164.1)=1.057
.nodeset v(xk.xtia.clampref)=1.29577
.nodeset v(xk.xtia.x173.dt)=0
.nodeset v(xk.xtia.coll1p)=1.32826
.nodeset v(xk.xtia.x177.1)=1.32813
.nodeset v(xk.xtia.x178.dt)=0
.nodeset v(xk.xtia.x179.dt)=0
.nodeset v(xk.xtia.x180.1)=1.057
.nodeset v(xk.xtia.x186.1)=1.057
.nodeset v(xk.xtia.x195.1)=1.057
.nodeset v(xk.xtia.x198.1)=1.25233
.nodeset v(xk.xtia.x207.dt)=0
.nodeset v(xk.xtia.x218.1)=1.057
.nodeset v(xk.xtia.x220.dt)=0
.nodeset v(xk.xtia.x236.dt)=0
.nodeset v(xk.xtia.x238.dt)=0
.nodeset v(xk.xtia.replica)=2.13882
.nodeset v(xk.xtia.x244.dt)=0
.nodeset v(xk.xtia.x247.1)=1.25233
.nodeset v(xk.xtia.x249.1)=1.057
.nodeset v(xk.xtia.x253.1)=1.44941
.nodeset v(xk.xtia.x254.dt)=0
.nodeset v(xk.xtia.x264.1)=1.057
.nodeset v(xk.xtia.x265.dt)=0
.nodeset v(xk.xtia.x272.1)=1.66437
.nodeset v(xk.xtia.x278.1)=1.25233
.nodeset v(xk.xtia.x279.dt)=0
.nodeset v(xk.xtia.x281.dt)=0
.nodeset v(xk.xtia.x282.dt)=0
.nodeset v(xk.xtia.x284.dt)=0
.nodeset v(xk.xtia.x292.1)=1.057
.nodeset v(xk.xtia.x298.dt)=0
.nodeset v(xk.xtia.x306.1)=0.664323
.nodeset v(xk.xtia.x310.dt)=0
.nodeset v(xk.xtia.x317.dt)=0
.nodeset v(xk.xtia.x318.1)=1.44942
.nodeset v(xk.xtia.trimref)=1.32819
.nodeset v(xk.xtia.x325.dt)=0
.nodeset v(xk.xtia.x328.1)=1.25233
.nodeset v(xk.xtia.x332.dt)=0
.nodeset v(xk.xtia.x333.dt)=0
.nodeset v(xk.xtia.x336.1)=1.057
.nodeset v(xk.xtia.x340.dt)=0
.nodeset v(xk.xtia.x343.dt)=0
.nodeset v(xk.xtia.x349.1)=1.057
.nodeset v(xk.xtia.x351.1)=0.664339
.nodeset v(xk.xtia.x363.dt)=0
.nodeset v(xk.xdisc.xccp.1)=1.66081
.nodeset v(xk.pip)=1.61031
.nodeset v(xk.xdisc.xccn.1)=1.66085
.nodeset v(xk.pin)=1.61082
.nodeset v(xk.xdisc.vbp)=1.61131
.nodeset v(xk.xdisc.xrshp.dt)=0
.nodeset v(xk.xdisc.vbn)=1.61184
.nodeset v(xk.xdisc.xrshn.dt)=0
.nodeset v(xk.xdisc.vbc)=1.63164
.nodeset v(xk.xdisc.xrbias.dt)=0
.nodeset v(xk.xdisc.xrmp.dt)=0
.nodeset v(xk.xdisc.xrmn.dt)=0
.nodeset v(xk.xdisc.xcbd.1)=1.61131
.nodeset v(xk.pop)=1.88151
.nodeset v(xk.xdisc.swp)=1.88151
.nodeset v(xk.xdisc.xrwp.dt)=0
.nodeset v(xk.pon)=1.88617
.nodeset v(xk.xdisc.xrwn.dt)=0
.nodeset v(xk.xdisc.gp)=1.88151
.nodeset v(xk.xdisc.xrsp.dt)=0
.nodeset v(xk.xdisc.gn)=1.88122
.nodeset v(xk.xdisc.xrsn.dt)=0
.nodeset v(xk.xdisc.xcgp.1)=1.88151
.nodeset v(xk.xdisc.xcgn.1)=1.88122
.nodeset v(xk.xdisc.di)=1.38618
.nodeset v(xk.xdisc.sop)=0.90063
.nodeset v(xk.xdisc.vi)=1.3907
.nodeset v(xk.xdisc.son)=0.900446
.nodeset v(xk.xdisc.otat)=0.568653
.nodeset v(xk.xdisc.xrsop.dt)=0
.nodeset v(xk.xdisc.xrson.dt)=0
.nodeset v(xk.xdisc.xcint.1)=2.5
.nodeset v(xk.xdisc.xrleak.dt)=0
.nodeset v(xk.xdisc.vig)=1.3907
.nodeset v(xk.xdisc.xrvi.dt)=0
.nodeset v(xk.xdisc.actp)=0.47076
.nodeset v(xk.xdisc.actn)=0.469684
.nodeset v(xk.xdisc.actt)=0.431674
.nodeset v(xk.xdisc.xrap.dt)=0
.nodeset v(xk.xdisc.xran.dt)=0
.nodeset v(xk.xdisc.d1p)=2.14501
.nodeset v(xk.xdisc.em3)=1.15832
.nodeset v(xk.xdisc.d1n)=2.11778
.nodeset v(xk.xdisc.xrc1.dt)=0
.nodeset v(xk.xdisc.xrl1p.dt)=0
.nodeset v(xk.xdisc.xrl1n.dt)=0
.nodeset v(xk.xdisc.d2n)=2.32911
.nodeset v(xk.xdisc.em4)=1.44355
.nodeset v(xk.xdisc.d2p)=2.07629
.nodeset v(xk.xdisc.emd)=1.47583
.nodeset v(xk.armp)=1.32376
.nodeset v(xk.xdisc.em5)=0.808712
.nodeset v(xk.armn)=1.62069
.nodeset v(xk.xdisc.s2)=2.33829
.nodeset v(xk.xdisc.xrc2.dt)=0
.nodeset v(xk.xdisc.xrl2p.dt)=0
.nodeset v(xk.xdisc.xrl2n.dt)=0
.nodeset v(outn)=2.49997
.nodeset v(xk.xdisc.em6)=1.50772
.nodeset v(outp)=2.14888
.nodeset v(xk.xdisc.xrop.dt)=0
.nodeset v(xk.xdisc.xron.dt)=0
.nodeset v(xk.xpost.tail1)=0.887834
.nodeset v(xk.xpost.tail2)=0.916999
.nodeset v(xk.xpost.an)=1.72892
.nodeset v(xk.xpost.emp)=0.890337
.nodeset v(xk.xpost.ap)=1.72831
.nodeset v(xk.xpost.emn)=0.890381
.nodeset v(xk.xpost.xrep.dt)=0
.nodeset v(xk.xpost.xren.dt)=0
.nodeset v(xk.xpost.xrl1p.dt)=0
.nodeset v(xk.xpost.xrl1n.dt)=0
.nodeset v(xk.xpost.fbp)=1.80522
.nodeset v(xk.xpost.xrfp1.dt)=0
.nodeset v(xk.xpost.xrfp2.dt)=0
.nodeset v(xk.xpost.fbn)=1.80724
.nodeset v(xk.xpost.xrfn1.dt)=0
.nodeset v(xk.xpost.xrfn2.dt)=0
.nodeset v(xk.xpost.xrl2p.dt)=0
.nodeset v(xk.xpost.xrl2n.dt)=0
.nodeset v(xk.xarm.xrtp.dt)=0
.nodeset v(xk.xarm.bn)=1.65672
.nodeset v(xk.xarm.xrtn.dt)=0
.nodeset v(xk.xarm.hystgatep)=1.4722
.nodeset v(xk.xarm.hystsrcp)=0.60126
.nodeset v(xk.xarm.hystgaten)=1.4722
.nodeset v(xk.xarm.hystsrcn)=0.601322
.nodeset v(xk.xarm.hyst)=0.39861
.nodeset v(xk.xarm.xchp.1)=1.62069
.nodeset v(xk.xarm.xchn.1)=1.32376
.nodeset v(xk.xarm.hystmid)=1.4722
.nodeset v(xk.xarm.xrhp.dt)=0
.nodeset v(xk.xarm.xrhn.dt)=0
.nodeset v(xk.xarm.xrmp.dt)=0
.nodeset v(xk.xarm.xrmn.dt)=0
.nodeset v(xk.xarm.a1n)=1.9554
.nodeset v(xk.xarm.em1)=0.915463
.nodeset v(xk.xarm.a1p)=1.80858
.nodeset v(xk.xarm.xrc1.dt)=0
.nodeset v(xk.xarm.xrl1p.dt)=0
.nodeset v(xk.xarm.xrl1n.dt)=0
.nodeset v(xk.xarm.a2n)=2.18513
.nodeset v(xk.xarm.em2)=1.16346
.nodeset v(xk.xarm.a2p)=1.76977
.nodeset v(xk.xarm.s2)=2.18755
.nodeset v(xk.xarm.xrc2.dt)=0
.nodeset v(xk.xarm.xrl2p.dt)=0
.nodeset v(xk.xarm.xrl2n.dt)=0
.nodeset v(xk.xarm.a3n)=2.41689
.nodeset v(xk.xarm.em3)=1.39256
.nodeset v(xk.xarm.a3p)=2.09575
.nodeset v(xk.xarm.xrl3p.dt)=0
.nodeset v(xk.xarm.xrl3n.dt)=0
.nodeset v(xk.xarm.xrsp.dt)=0
.nodeset v(xk.xarm.xrsn.dt)=0
.nodeset v(xk.xarm.xcsp.1)=2.09575
.nodeset v(xk.xarm.xcsn.1)=2.41689
.nodeset v(xk.xarm.xrsrcp.dt)=0
.nodeset v(xk.xarm.xrsrcn.dt)=0
.nodeset v(xk.xdummy.xrfeed.dt)=0
.nodeset v(gain1_step)=0
.nodeset v(gain1_drive)=1.2
.nodeset v(gain0_drive)=1.2
.nodeset v(walk2_drive)=1.2
.nodeset v(walk1_drive)=0
.nodeset v(walk0_drive)=0
