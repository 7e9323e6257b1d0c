* Nodesets at tt, written by kulta/nodeset.py (make nodesets)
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
.nodeset v(xk.ith)=1.63709
.nodeset v(xk.xbias.walk_drain0)=4.43575e-09
.nodeset v(xk.iwalk)=1.88122
.nodeset v(xk.xbias.walk0_high)=5.90257e-12
.nodeset v(xk.xbias.walk_drain1)=2.21788e-09
.nodeset v(xk.xbias.walk1_high)=5.90257e-12
.nodeset v(xk.xbias.walk_drain2)=1.4507
.nodeset v(xk.xbias.walk2_high)=2.5
.nodeset v(xk.vxr)=1.44886
.nodeset v(xk.xbias.vxr_multiplier)=1.0644
.nodeset v(xk.xbias.xrvxr_ptat.dt)=0
.nodeset v(xk.xbias.vxr_base)=0.782648
.nodeset v(xk.xbias.xrvxr_top.dt)=0
.nodeset v(xk.xbias.xrvxr_bottom.dt)=0
.nodeset v(xk.xbias.top)=1.31594
.nodeset v(xk.xbias.servo_gate)=0.547704
.nodeset v(xk.xbias.bottom)=1.059
.nodeset v(xk.xbias.tap16)=1.31271
.nodeset v(xk.xbias.xrladder_a.dt)=0
.nodeset v(xk.xbias.tap4)=1.30277
.nodeset v(xk.xbias.xrladder_b.dt)=0
.nodeset v(xk.xbias.xrladder_c.dt)=0
.nodeset v(xk.vcp)=1.31561
.nodeset v(xk.vcn)=1.059
.nodeset v(xk.xbias.slew16_n)=2.5
.nodeset v(xk.xbias.slew4_n)=2.5
.nodeset v(xk.xbias.slew1_n)=4.07536e-10
.nodeset v(xk.xbias.select16_n)=2.5
.nodeset v(xk.xbias.xrslew16.dt)=0
.nodeset v(xk.xbias.select4_n)=2.5
.nodeset v(xk.xbias.xrslew4.dt)=0
.nodeset v(xk.xbias.select1_n)=4.07536e-10
.nodeset v(xk.xbias.xrslew1.dt)=0
.nodeset v(xk.xbias.xshift_gain1.inb)=1.2
.nodeset v(gain1)=0
.nodeset v(dvdd)=1.2
.nodeset v(xk.xbias.gain1_low)=2.5
.nodeset v(xk.xbias.gain1_high)=5.90266e-12
.nodeset v(xk.xbias.xshift_gain0.inb)=1.2
.nodeset v(gain0)=0
.nodeset v(xk.xbias.gain0_low)=2.5
.nodeset v(xk.xbias.gain0_high)=5.90263e-12
.nodeset v(xk.xbias.xshift_walk2.inb)=7.0486e-10
.nodeset v(walk2)=1.2
.nodeset v(xk.xbias.walk2_low)=5.90243e-12
.nodeset v(xk.xbias.xshift_walk1.inb)=1.2
.nodeset v(walk1)=0
.nodeset v(xk.xbias.walk1_low)=2.5
.nodeset v(xk.xbias.xshift_walk0.inb)=1.2
.nodeset v(walk0)=0
.nodeset v(xk.xbias.walk0_low)=2.5
.nodeset v(xk.xbias.xdecode1.stack)=2.03768e-10
.nodeset v(xk.xbias.xdecode4.stack)=1.94612
.nodeset v(xk.xbias.replica_emitter)=0.526942
.nodeset v(xk.xbias.replica_mid)=0.263471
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
.nodeset v(xk.xbias.servo_tail)=1.35845
.nodeset v(xk.xbias.servo_mirror)=1.12398
.nodeset v(xk.xbias.servo_out)=0.547704
.nodeset v(xk.xbias.xccomp.1)=0.547704
.nodeset v(xk.xbias.xrgate.dt)=0
.nodeset v(xk.xp)=1.4494
.nodeset v(inp)=0.527091
.nodeset v(xk.xn)=1.44939
.nodeset v(inn)=0.527091
.nodeset v(xk.xquad.xre_p1.dt)=0
.nodeset v(xk.xquad.xre_n1.dt)=0
.nodeset v(xk.xquad.xre_n2.dt)=0
.nodeset v(xk.xquad.xre_p2.dt)=0
.nodeset v(xk.xquad.xre_p3.dt)=0
.nodeset v(xk.xquad.xre_n3.dt)=0
.nodeset v(xk.xquad.xre_n4.dt)=0
.nodeset v(xk.xquad.xre_p4.dt)=0
.nodeset v(xk.xquad.xcb_p.1)=1.31561
.nodeset v(xk.xquad.xcb_n.1)=1.059
.nodeset v(xk.vdum)=0.703115
.nodeset v(xk.xtia.pbias)=1.57571
.nodeset v(xk.xtia.coll1p)=1.32826
.nodeset v(xk.xtia.tail1)=0.672902
.nodeset v(xk.xtia.coll1n)=1.32835
.nodeset v(xk.xtia.load1p)=1.66402
.nodeset v(xk.xtia.load1n)=1.66437
.nodeset v(xk.xtia.xr1p.dt)=0
.nodeset v(xk.xtia.xr1n.dt)=0
.nodeset v(xk.xtia.coll2p)=1.32784
.nodeset v(xk.xtia.tail2)=0.8444
.nodeset v(xk.xtia.coll2n)=1.32653
.nodeset v(xk.tp)=1.66138
.nodeset v(xk.tn)=1.6614
.nodeset v(xk.xtia.xr2p.dt)=0
.nodeset v(xk.xtia.xr2n.dt)=0
.nodeset v(xk.xtia.xccp.1)=1.66402
.nodeset v(xk.xtia.xccn.1)=1.66437
.nodeset v(xk.xtia.xrfp.dt)=0
.nodeset v(xk.xtia.xrfn.dt)=0
.nodeset v(xk.xtia.xcfp_1.1)=1.44939
.nodeset v(xk.xtia.xcfp_2.1)=1.44939
.nodeset v(xk.xtia.xcfn_1.1)=1.4494
.nodeset v(xk.xtia.xcfn_2.1)=1.4494
.nodeset v(xk.xtia.sourcep)=2.14177
.nodeset v(xk.xtia.xrsp.dt)=0
.nodeset v(xk.xtia.sourcen)=2.14177
.nodeset v(xk.xtia.xrsn.dt)=0
.nodeset v(xk.xtia.gate)=1.24779
.nodeset v(xk.xtia.trimtail)=2.19505
.nodeset v(xk.xtia.trimsp)=2.11341
.nodeset v(xk.xtia.xrtp.dt)=0
.nodeset v(xk.xtia.trimsn)=2.11341
.nodeset v(xk.xtia.xrtn.dt)=0
.nodeset v(xk.xtia.trimgate)=1.32433
.nodeset v(xk.xtia.trimfilter)=1.32433
.nodeset v(xk.xtia.trimref)=1.32434
.nodeset v(xk.xtia.replica)=2.13494
.nodeset v(xk.xtia.xrtr.dt)=0
.nodeset v(xk.xtia.xrtf.dt)=0
.nodeset v(xk.xtia.xctf.1)=1.32433
.nodeset v(xk.xtia.sensep1)=1.32911
.nodeset v(xk.xtia.xrsense_p1.dt)=0
.nodeset v(xk.xtia.sensep2)=0.996829
.nodeset v(xk.xtia.xrsense_p2.dt)=0
.nodeset v(xk.xtia.offsensep)=0.664552
.nodeset v(xk.xtia.xrsense_p3.dt)=0
.nodeset v(xk.xtia.sensep4)=0.332276
.nodeset v(xk.xtia.xrsense_p4.dt)=0
.nodeset v(xk.xtia.xrsense_p5.dt)=0
.nodeset v(xk.xtia.sensen1)=1.32912
.nodeset v(xk.xtia.xrsense_n1.dt)=0
.nodeset v(xk.xtia.sensen2)=0.996837
.nodeset v(xk.xtia.xrsense_n2.dt)=0
.nodeset v(xk.xtia.offsensen)=0.664558
.nodeset v(xk.xtia.xrsense_n3.dt)=0
.nodeset v(xk.xtia.sensen4)=0.332279
.nodeset v(xk.xtia.xrsense_n4.dt)=0
.nodeset v(xk.xtia.xrsense_n5.dt)=0
.nodeset v(xk.xtia.xcsense_p.1)=0.664552
.nodeset v(xk.xtia.xcsense_n.1)=0.664558
.nodeset v(xk.xtia.otatail)=2.05474
.nodeset v(xk.xtia.otasourcep)=1.45172
.nodeset v(xk.xtia.xrodeg_p.dt)=0
.nodeset v(xk.xtia.otasourcen)=1.45172
.nodeset v(xk.xtia.xrodeg_n.dt)=0
.nodeset v(xk.xtia.otaout)=1.05703
.nodeset v(xk.xtia.otadiode)=1.05404
.nodeset v(xk.xtia.mirrord)=0.301922
.nodeset v(xk.xtia.mirroro)=0.301923
.nodeset v(xk.xtia.xrol_d.dt)=0
.nodeset v(xk.xtia.xrol_o.dt)=0
.nodeset v(xk.xtia.trim)=1.32433
.nodeset v(xk.xtia.xcint_1.1)=1.05703
.nodeset v(xk.xtia.millermid)=1.32433
.nodeset v(xk.xtia.xcint_2.1)=1.05703
.nodeset v(xk.xtia.xcint_3.1)=1.05703
.nodeset v(xk.xtia.xcint_4.1)=1.05703
.nodeset v(xk.xtia.xcint_5.1)=1.05703
.nodeset v(xk.xtia.xcint_6.1)=1.05703
.nodeset v(xk.xtia.xcint_7.1)=1.05703
.nodeset v(xk.xtia.xcint_8.1)=1.05703
.nodeset v(xk.xtia.xcint_9.1)=1.05703
.nodeset v(xk.xtia.xcint_10.1)=1.05703
.nodeset v(xk.xtia.xcint_11.1)=1.05703
.nodeset v(xk.xtia.xcint_12.1)=1.05703
.nodeset v(xk.xtia.xcint_13.1)=1.05703
.nodeset v(xk.xtia.xcint_14.1)=1.05703
.nodeset v(xk.xtia.xcint_15.1)=1.05703
.nodeset v(xk.xtia.xcint_16.1)=1.05703
.nodeset v(xk.xtia.xcint_17.1)=1.05703
.nodeset v(xk.xtia.xcint_18.1)=1.05703
.nodeset v(xk.xtia.xrz.dt)=0
.nodeset v(xk.xtia.trimlow)=1.32433
.nodeset v(xk.xtia.xrtl.dt)=0
.nodeset v(xk.xtia.xctl.1)=1.32433
.nodeset v(xk.xtia.xrtg.dt)=0
.nodeset v(xk.xtia.sense)=1.44939
.nodeset v(xk.xtia.xrcp.dt)=0
.nodeset v(xk.xtia.xrcn.dt)=0
.nodeset v(xk.xtia.sensegate)=1.44939
.nodeset v(xk.xtia.xrcg.dt)=0
.nodeset v(xk.xtia.cmfbdiode)=1.14806
.nodeset v(xk.xtia.cms1)=0.575316
.nodeset v(xk.xtia.cms2)=0.575204
.nodeset v(xk.xtia.xrdm.dt)=0
.nodeset v(xk.xtia.xcg_1.1)=1.24779
.nodeset v(xk.xtia.xcg_2.1)=1.24779
.nodeset v(xk.xtia.xcg_3.1)=1.24779
.nodeset v(xk.xtia.xcg_4.1)=1.24779
.nodeset v(xk.xtia.clampbase)=1.99899
.nodeset v(xk.xtia.clampref)=1.29487
.nodeset v(xk.xtia.xrdp.dt)=0
.nodeset v(xk.xtia.xrdn.dt)=0
.nodeset v(xk.xtia.xccl.1)=1.99899
.nodeset v(xk.xtia.limitref)=0.353211
.nodeset v(xk.xtia.limitgate)=0.692203
.nodeset v(xk.xtia.xrlimit.dt)=0
.nodeset v(xk.xtia.startpull)=0.00461431
.nodeset v(xk.xdisc.xccp.1)=1.66138
.nodeset v(xk.pip)=1.61031
.nodeset v(xk.xdisc.xccn.1)=1.6614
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
.nodeset v(xk.xarm.bn)=1.65727
.nodeset v(xk.xarm.xrtn.dt)=0
.nodeset v(xk.xarm.hystgatep)=1.4722
.nodeset v(xk.xarm.hystsrcp)=0.601262
.nodeset v(xk.xarm.hystgaten)=1.4722
.nodeset v(xk.xarm.hystsrcn)=0.601324
.nodeset v(xk.xarm.hyst)=0.398612
.nodeset v(xk.xarm.xchp.1)=1.62069
.nodeset v(xk.xarm.xchn.1)=1.32376
.nodeset v(xk.xarm.hystmid)=1.4722
.nodeset v(xk.xarm.xrhp.dt)=0
.nodeset v(xk.xarm.xrhn.dt)=0
.nodeset v(xk.xarm.xrmp.dt)=0
.nodeset v(xk.xarm.xrmn.dt)=0
.nodeset v(xk.xarm.a1n)=1.95529
.nodeset v(xk.xarm.em1)=0.916017
.nodeset v(xk.xarm.a1p)=1.80864
.nodeset v(xk.xarm.xrc1.dt)=0
.nodeset v(xk.xarm.xrl1p.dt)=0
.nodeset v(xk.xarm.xrl1n.dt)=0
.nodeset v(xk.xarm.a2n)=2.18512
.nodeset v(xk.xarm.em2)=1.16335
.nodeset v(xk.xarm.a2p)=1.76979
.nodeset v(xk.xarm.s2)=2.18755
.nodeset v(xk.xarm.xrc2.dt)=0
.nodeset v(xk.xarm.xrl2p.dt)=0
.nodeset v(xk.xarm.xrl2n.dt)=0
.nodeset v(xk.xarm.a3n)=2.41689
.nodeset v(xk.xarm.em3)=1.39255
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
.nodeset v(gain1_drive)=0
.nodeset v(gain0_drive)=0
.nodeset v(walk2_drive)=1.2
.nodeset v(walk1_drive)=0
.nodeset v(walk0_drive)=0
