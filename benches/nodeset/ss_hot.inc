* Nodesets at ss_hot, written by kulta/nodeset.py (make nodesets)
.nodeset v(xk.xbias.core_gate)=1.1702
.nodeset v(xk.xbias.core_left_gate)=1.1702
.nodeset v(xk.xbias.xrcore_gate.dt)=0
.nodeset v(xk.xbias.core_cascode)=1.55828
.nodeset v(vdd)=2.25
.nodeset v(xk.xbias.core_base)=0.667892
.nodeset v(xk.xbias.core_collector)=0.664433
.nodeset v(xk.xbias.core_emitter)=0.111066
.nodeset v(xk.xbias.core_mid)=0.0555328
.nodeset v(xk.xbias.xrcore_a.dt)=0
.nodeset v(xk.xbias.xrcore_b.dt)=0
.nodeset v(xk.xbias.startup)=0.00427605
.nodeset v(xk.xbias.sink_gate)=0.931399
.nodeset v(xk.xbias.unit_gate)=1.03072
.nodeset v(xk.ibt)=1.07669
.nodeset v(xk.ibp)=0.843639
.nodeset v(xk.ibd)=0.843639
.nodeset v(xk.iba)=0.843639
.nodeset v(xk.ith)=1.42344
.nodeset v(xk.xbias.walk_drain0)=6.31632e-08
.nodeset v(xk.iwalk)=1.64972
.nodeset v(xk.xbias.walk0_high)=1.71095e-10
.nodeset v(xk.xbias.walk_drain1)=3.15816e-08
.nodeset v(xk.xbias.walk1_high)=1.71095e-10
.nodeset v(xk.xbias.walk_drain2)=1.18647
.nodeset v(xk.xbias.walk2_high)=2.25
.nodeset v(xk.vxr)=1.45401
.nodeset v(xk.xbias.vxr_multiplier)=0.993888
.nodeset v(xk.xbias.xrvxr_ptat.dt)=0
.nodeset v(xk.xbias.vxr_base)=0.729441
.nodeset v(xk.xbias.xqvxr.t)=0.793773
.nodeset v(xk.xbias.xrvxr_top.dt)=0
.nodeset v(xk.xbias.xrvxr_bottom.dt)=0
.nodeset v(xk.xbias.top)=1.36744
.nodeset v(xk.xbias.servo_gate)=0.616056
.nodeset v(xk.xbias.bottom)=1.05878
.nodeset v(xk.xbias.tap16)=1.36359
.nodeset v(xk.xbias.xrladder_a.dt)=0
.nodeset v(xk.xbias.tap4)=1.35167
.nodeset v(xk.xbias.xrladder_b.dt)=0
.nodeset v(xk.xbias.xrladder_c.dt)=0
.nodeset v(xk.vcp)=1.3666
.nodeset v(xk.vcn)=1.05878
.nodeset v(xk.xbias.slew16_n)=2.25
.nodeset v(xk.xbias.slew4_n)=2.25
.nodeset v(xk.xbias.slew1_n)=1.16419e-08
.nodeset v(xk.xbias.select16_n)=2.25
.nodeset v(xk.xbias.xrslew16.dt)=0
.nodeset v(xk.xbias.select4_n)=2.25
.nodeset v(xk.xbias.xrslew4.dt)=0
.nodeset v(xk.xbias.select1_n)=1.16419e-08
.nodeset v(xk.xbias.xrslew1.dt)=0
.nodeset v(xk.xbias.xshift_gain1.inb)=1.08
.nodeset v(gain1)=0
.nodeset v(dvdd)=1.08
.nodeset v(xk.xbias.gain1_low)=2.25
.nodeset v(xk.xbias.gain1_high)=1.71096e-10
.nodeset v(xk.xbias.xshift_gain0.inb)=1.08
.nodeset v(gain0)=0
.nodeset v(xk.xbias.gain0_low)=2.25
.nodeset v(xk.xbias.gain0_high)=1.71096e-10
.nodeset v(xk.xbias.xshift_walk2.inb)=3.26281e-08
.nodeset v(walk2)=1.08
.nodeset v(xk.xbias.walk2_low)=1.71095e-10
.nodeset v(xk.xbias.xshift_walk1.inb)=1.08
.nodeset v(walk1)=0
.nodeset v(xk.xbias.walk1_low)=2.25
.nodeset v(xk.xbias.xshift_walk0.inb)=1.08
.nodeset v(walk0)=0
.nodeset v(xk.xbias.walk0_low)=2.25
.nodeset v(xk.xbias.xdecode1.stack)=5.82095e-09
.nodeset v(xk.xbias.xdecode4.stack)=1.75199
.nodeset v(xk.xbias.replica_emitter)=0.630585
.nodeset v(xk.xbias.xqreplica_p1.t)=0.70631
.nodeset v(xk.xbias.xqreplica_p2.t)=0.70631
.nodeset v(xk.xbias.xqreplica_n1.t)=5.02014e-05
.nodeset v(xk.xbias.xqreplica_n2.t)=5.02014e-05
.nodeset v(xk.xbias.replica_mid)=0.315292
.nodeset v(xk.xbias.xrreplica_a.dt)=0
.nodeset v(xk.xbias.xrreplica_b.dt)=0
.nodeset v(xk.xbias.reference)=0.62937
.nodeset v(xk.xbias.reference1)=0.587412
.nodeset v(xk.xbias.xrreference1.dt)=0
.nodeset v(xk.xbias.reference2)=0.545454
.nodeset v(xk.xbias.xrreference2.dt)=0
.nodeset v(xk.xbias.reference3)=0.503496
.nodeset v(xk.xbias.xrreference3.dt)=0
.nodeset v(xk.xbias.reference4)=0.461538
.nodeset v(xk.xbias.xrreference4.dt)=0
.nodeset v(xk.xbias.reference5)=0.41958
.nodeset v(xk.xbias.xrreference5.dt)=0
.nodeset v(xk.xbias.reference6)=0.377622
.nodeset v(xk.xbias.xrreference6.dt)=0
.nodeset v(xk.xbias.reference7)=0.335664
.nodeset v(xk.xbias.xrreference7.dt)=0
.nodeset v(xk.xbias.reference8)=0.293706
.nodeset v(xk.xbias.xrreference8.dt)=0
.nodeset v(xk.xbias.reference9)=0.251748
.nodeset v(xk.xbias.xrreference9.dt)=0
.nodeset v(xk.xbias.reference10)=0.20979
.nodeset v(xk.xbias.xrreference10.dt)=0
.nodeset v(xk.xbias.reference11)=0.167832
.nodeset v(xk.xbias.xrreference11.dt)=0
.nodeset v(xk.xbias.reference12)=0.125874
.nodeset v(xk.xbias.xrreference12.dt)=0
.nodeset v(xk.xbias.reference13)=0.0839159
.nodeset v(xk.xbias.xrreference13.dt)=0
.nodeset v(xk.xbias.reference14)=0.041958
.nodeset v(xk.xbias.xrreference14.dt)=0
.nodeset v(xk.xbias.xrreference15.dt)=0
.nodeset v(xk.xbias.servo_tail)=1.44522
.nodeset v(xk.xbias.servo_mirror)=1.14946
.nodeset v(xk.xbias.servo_out)=0.616056
.nodeset v(xk.xbias.xccomp.1)=0.616056
.nodeset v(xk.xbias.xrgate.dt)=0
.nodeset v(xk.xp)=1.45502
.nodeset v(inp)=0.630675
.nodeset v(xk.xquad.xq1_01.t)=0.79002
.nodeset v(xk.xn)=1.455
.nodeset v(xk.xquad.xq2_01.t)=5.60057e-05
.nodeset v(inn)=0.630675
.nodeset v(xk.xquad.xq3_01.t)=0.79
.nodeset v(xk.xquad.xq4_01.t)=5.60072e-05
.nodeset v(xk.xquad.xq4_02.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_02.t)=0.79
.nodeset v(xk.xquad.xq2_02.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_02.t)=0.79002
.nodeset v(xk.xquad.xq4_03.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_03.t)=0.79
.nodeset v(xk.xquad.xq2_03.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_03.t)=0.79002
.nodeset v(xk.xquad.xq1_04.t)=0.79002
.nodeset v(xk.xquad.xq2_04.t)=5.60057e-05
.nodeset v(xk.xquad.xq3_04.t)=0.79
.nodeset v(xk.xquad.xq4_04.t)=5.60072e-05
.nodeset v(xk.xquad.xq1_05.t)=0.79002
.nodeset v(xk.xquad.xq2_05.t)=5.60057e-05
.nodeset v(xk.xquad.xq3_05.t)=0.79
.nodeset v(xk.xquad.xq4_05.t)=5.60072e-05
.nodeset v(xk.xquad.xq4_06.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_06.t)=0.79
.nodeset v(xk.xquad.xq2_06.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_06.t)=0.79002
.nodeset v(xk.xquad.xq4_07.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_07.t)=0.79
.nodeset v(xk.xquad.xq2_07.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_07.t)=0.79002
.nodeset v(xk.xquad.xq1_08.t)=0.79002
.nodeset v(xk.xquad.xq2_08.t)=5.60057e-05
.nodeset v(xk.xquad.xq3_08.t)=0.79
.nodeset v(xk.xquad.xq4_08.t)=5.60072e-05
.nodeset v(xk.xquad.xq1_09.t)=0.79002
.nodeset v(xk.xquad.xq2_09.t)=5.60057e-05
.nodeset v(xk.xquad.xq3_09.t)=0.79
.nodeset v(xk.xquad.xq4_09.t)=5.60072e-05
.nodeset v(xk.xquad.xq4_10.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_10.t)=0.79
.nodeset v(xk.xquad.xq2_10.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_10.t)=0.79002
.nodeset v(xk.xquad.xq4_11.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_11.t)=0.79
.nodeset v(xk.xquad.xq2_11.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_11.t)=0.79002
.nodeset v(xk.xquad.xq1_12.t)=0.79002
.nodeset v(xk.xquad.xq2_12.t)=5.60057e-05
.nodeset v(xk.xquad.xq3_12.t)=0.79
.nodeset v(xk.xquad.xq4_12.t)=5.60072e-05
.nodeset v(xk.xquad.xq1_13.t)=0.79002
.nodeset v(xk.xquad.xq2_13.t)=5.60057e-05
.nodeset v(xk.xquad.xq3_13.t)=0.79
.nodeset v(xk.xquad.xq4_13.t)=5.60072e-05
.nodeset v(xk.xquad.xq4_14.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_14.t)=0.79
.nodeset v(xk.xquad.xq2_14.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_14.t)=0.79002
.nodeset v(xk.xquad.xq4_15.t)=5.60072e-05
.nodeset v(xk.xquad.xq3_15.t)=0.79
.nodeset v(xk.xquad.xq2_15.t)=5.60057e-05
.nodeset v(xk.xquad.xq1_15.t)=0.79002
.nodeset v(xk.xquad.xq1_16.t)=0.79002
.nodeset v(xk.xquad.xq2_16.t)=5.60057e-05
.nodeset v(xk.xquad.xq3_16.t)=0.79
.nodeset v(xk.xquad.xq4_16.t)=5.60072e-05
.nodeset v(xk.xquad.xre_p1.dt)=0
.nodeset v(xk.xquad.xre_n1.dt)=0
.nodeset v(xk.xquad.xre_n2.dt)=0
.nodeset v(xk.xquad.xre_p2.dt)=0
.nodeset v(xk.xquad.xre_p3.dt)=0
.nodeset v(xk.xquad.xre_n3.dt)=0
.nodeset v(xk.xquad.xre_n4.dt)=0
.nodeset v(xk.xquad.xre_p4.dt)=0
.nodeset v(xk.xquad.xcb_p.1)=1.3666
.nodeset v(xk.xquad.xcb_n.1)=1.05878
.nodeset v(xk.vdum)=0.599598
.nodeset v(xk.xquad.xqd_01.t)=0.000107283
.nodeset v(xk.xquad.xqd_02.t)=0.000107283
.nodeset v(xk.xquad.xqd_03.t)=0.000107283
.nodeset v(xk.xquad.xqd_04.t)=0.000107283
.nodeset v(xk.xquad.xqd_05.t)=0.000107283
.nodeset v(xk.xquad.xqd_06.t)=0.000107283
.nodeset v(xk.xquad.xqd_07.t)=0.000107283
.nodeset v(xk.xquad.xqd_08.t)=0.000107283
.nodeset v(xk.xquad.xqd_09.t)=0.000107283
.nodeset v(xk.xquad.xqd_10.t)=0.000107283
.nodeset v(xk.xquad.xqd_11.t)=0.000107283
.nodeset v(xk.xquad.xqd_12.t)=0.000107283
.nodeset v(xk.xquad.xqd_13.t)=0.000107283
.nodeset v(xk.xquad.xqd_14.t)=0.000107283
.nodeset v(xk.xquad.xqd_15.t)=0.000107283
.nodeset v(xk.xquad.xqd_16.t)=0.000107283
.nodeset v(xk.xquad.xqd_17.t)=0.000107283
.nodeset v(xk.xquad.xqd_18.t)=0.000107283
.nodeset v(xk.xquad.xqd_19.t)=0.000107283
.nodeset v(xk.xquad.xqd_20.t)=0.000107283
.nodeset v(xk.xquad.xqd_21.t)=0.000107283
.nodeset v(xk.xquad.xqd_22.t)=0.000107283
.nodeset v(xk.xquad.xqd_23.t)=0.000107283
.nodeset v(xk.xquad.xqd_24.t)=0.000107283
.nodeset v(xk.xquad.xqd_25.t)=0.000107283
.nodeset v(xk.xquad.xqd_26.t)=0.000107283
.nodeset v(xk.xquad.xqd_27.t)=0.000107283
.nodeset v(xk.xquad.xqd_28.t)=0.000107283
.nodeset v(xk.xquad.xqd_29.t)=0.000107283
.nodeset v(xk.xquad.xqd_30.t)=0.000107283
.nodeset v(xk.xquad.xqd_31.t)=0.000107283
.nodeset v(xk.xquad.xqd_32.t)=0.000107283
.nodeset v(xk.xquad.xqd_33.t)=0.000107283
.nodeset v(xk.xquad.xqd_34.t)=0.000107283
.nodeset v(xk.xquad.xqd_35.t)=0.000107283
.nodeset v(xk.xquad.xqd_36.t)=0.000107283
.nodeset v(xk.xtia.pbias)=1.32835
.nodeset v(xk.xtia.coll1p)=1.05654
.nodeset v(xk.xtia.tail1)=0.733263
.nodeset v(xk.xtia.xq5p_1.t)=0.203856
.nodeset v(xk.xtia.xq5p_2.t)=0.203856
.nodeset v(xk.xtia.xq5p_3.t)=0.203856
.nodeset v(xk.xtia.xq5p_4.t)=0.203856
.nodeset v(xk.xtia.coll1n)=1.05666
.nodeset v(xk.xtia.xq5n_1.t)=0.203804
.nodeset v(xk.xtia.xq5n_2.t)=0.203804
.nodeset v(xk.xtia.xq5n_3.t)=0.203804
.nodeset v(xk.xtia.xq5n_4.t)=0.203804
.nodeset v(xk.xtia.load1p)=1.41785
.nodeset v(xk.xtia.load1n)=1.41825
.nodeset v(xk.xtia.xr1p.dt)=0
.nodeset v(xk.xtia.xr1n.dt)=0
.nodeset v(xk.xtia.coll2p)=1.05997
.nodeset v(xk.xtia.tail2)=0.645446
.nodeset v(xk.xtia.xq6p_1.t)=1.03462
.nodeset v(xk.xtia.xq6p_2.t)=1.03462
.nodeset v(xk.xtia.xq6p_3.t)=1.03462
.nodeset v(xk.xtia.xq6p_4.t)=1.03462
.nodeset v(xk.xtia.coll2n)=1.05864
.nodeset v(xk.xtia.xq6n_1.t)=1.04129
.nodeset v(xk.xtia.xq6n_2.t)=1.04129
.nodeset v(xk.xtia.xq6n_3.t)=1.04129
.nodeset v(xk.xtia.xq6n_4.t)=1.04129
.nodeset v(xk.tp)=1.44738
.nodeset v(xk.tn)=1.4476
.nodeset v(xk.xtia.xr2p.dt)=0
.nodeset v(xk.xtia.xr2n.dt)=0
.nodeset v(xk.xtia.xccp.1)=1.41785
.nodeset v(xk.xtia.xccn.1)=1.41825
.nodeset v(xk.xtia.xrfp.dt)=0
.nodeset v(xk.xtia.xrfn.dt)=0
.nodeset v(xk.xtia.xcfp_1.1)=1.455
.nodeset v(xk.xtia.xcfp_2.1)=1.455
.nodeset v(xk.xtia.xcfn_1.1)=1.45502
.nodeset v(xk.xtia.xcfn_2.1)=1.45502
.nodeset v(xk.xtia.sourcep)=1.89072
.nodeset v(xk.xtia.xrsp.dt)=0
.nodeset v(xk.xtia.sourcen)=1.89072
.nodeset v(xk.xtia.xrsn.dt)=0
.nodeset v(xk.xtia.gate)=0.980937
.nodeset v(xk.xtia.trimtail)=1.99706
.nodeset v(xk.xtia.trimsp)=1.9195
.nodeset v(xk.xtia.xrtp.dt)=0
.nodeset v(xk.xtia.trimsn)=1.9195
.nodeset v(xk.xtia.xrtn.dt)=0
.nodeset v(xk.xtia.trimgate)=1.12986
.nodeset v(xk.xtia.trimfilter)=1.12985
.nodeset v(xk.xtia.trimref)=1.12985
.nodeset v(xk.xtia.replica)=1.92866
.nodeset v(xk.xtia.xrtr.dt)=0
.nodeset v(xk.xtia.xrtf.dt)=0
.nodeset v(xk.xtia.xctf.1)=1.12985
.nodeset v(xk.xtia.sensep1)=1.1579
.nodeset v(xk.xtia.xrsense_p1.dt)=0
.nodeset v(xk.xtia.sensep2)=0.868426
.nodeset v(xk.xtia.xrsense_p2.dt)=0
.nodeset v(xk.xtia.offsensep)=0.57895
.nodeset v(xk.xtia.xrsense_p3.dt)=0
.nodeset v(xk.xtia.sensep4)=0.289475
.nodeset v(xk.xtia.xrsense_p4.dt)=0
.nodeset v(xk.xtia.xrsense_p5.dt)=0
.nodeset v(xk.xtia.sensen1)=1.15808
.nodeset v(xk.xtia.xrsense_n1.dt)=0
.nodeset v(xk.xtia.sensen2)=0.868561
.nodeset v(xk.xtia.xrsense_n2.dt)=0
.nodeset v(xk.xtia.offsensen)=0.579041
.nodeset v(xk.xtia.xrsense_n3.dt)=0
.nodeset v(xk.xtia.sensen4)=0.28952
.nodeset v(xk.xtia.xrsense_n4.dt)=0
.nodeset v(xk.xtia.xrsense_n5.dt)=0
.nodeset v(xk.xtia.xcsense_p.1)=0.57895
.nodeset v(xk.xtia.xcsense_n.1)=0.579041
.nodeset v(xk.xtia.otatail)=1.92899
.nodeset v(xk.xtia.otasourcep)=1.34234
.nodeset v(xk.xtia.xrodeg_p.dt)=0
.nodeset v(xk.xtia.otasourcen)=1.34238
.nodeset v(xk.xtia.xrodeg_n.dt)=0
.nodeset v(xk.xtia.otaout)=1.08197
.nodeset v(xk.xtia.otadiode)=1.03461
.nodeset v(xk.xtia.mirrord)=0.293692
.nodeset v(xk.xtia.mirroro)=0.29371
.nodeset v(xk.xtia.xrol_d.dt)=0
.nodeset v(xk.xtia.xrol_o.dt)=0
.nodeset v(xk.xtia.trim)=1.12986
.nodeset v(xk.xtia.xcint_1.1)=1.08197
.nodeset v(xk.xtia.millermid)=1.12986
.nodeset v(xk.xtia.xcint_2.1)=1.08197
.nodeset v(xk.xtia.xcint_3.1)=1.08197
.nodeset v(xk.xtia.xcint_4.1)=1.08197
.nodeset v(xk.xtia.xcint_5.1)=1.08197
.nodeset v(xk.xtia.xcint_6.1)=1.08197
.nodeset v(xk.xtia.xcint_7.1)=1.08197
.nodeset v(xk.xtia.xcint_8.1)=1.08197
.nodeset v(xk.xtia.xcint_9.1)=1.08197
.nodeset v(xk.xtia.xcint_10.1)=1.08197
.nodeset v(xk.xtia.xcint_11.1)=1.08197
.nodeset v(xk.xtia.xcint_12.1)=1.08197
.nodeset v(xk.xtia.xcint_13.1)=1.08197
.nodeset v(xk.xtia.xcint_14.1)=1.08197
.nodeset v(xk.xtia.xcint_15.1)=1.08197
.nodeset v(xk.xtia.xcint_16.1)=1.08197
.nodeset v(xk.xtia.xcint_17.1)=1.08197
.nodeset v(xk.xtia.xcint_18.1)=1.08197
.nodeset v(xk.xtia.xrz.dt)=0
.nodeset v(xk.xtia.trimlow)=1.12986
.nodeset v(xk.xtia.xrtl.dt)=0
.nodeset v(xk.xtia.xctl.1)=1.12986
.nodeset v(xk.xtia.xrtg.dt)=0
.nodeset v(xk.xtia.sense)=1.45501
.nodeset v(xk.xtia.xrcp.dt)=0
.nodeset v(xk.xtia.xrcn.dt)=0
.nodeset v(xk.xtia.sensegate)=1.45501
.nodeset v(xk.xtia.xrcg.dt)=0
.nodeset v(xk.xtia.cmfbdiode)=0.86377
.nodeset v(xk.xtia.cms1)=0.575063
.nodeset v(xk.xtia.cms2)=0.574932
.nodeset v(xk.xtia.xrdm.dt)=0
.nodeset v(xk.xtia.xcg_1.1)=0.980937
.nodeset v(xk.xtia.xcg_2.1)=0.980937
.nodeset v(xk.xtia.xcg_3.1)=0.980937
.nodeset v(xk.xtia.xcg_4.1)=0.980937
.nodeset v(xk.xtia.clampbase)=1.94057
.nodeset v(xk.xtia.xqc1_1.t)=7.0239e-06
.nodeset v(xk.xtia.xqc1_2.t)=7.0239e-06
.nodeset v(xk.xtia.xqc2_1.t)=7.02851e-06
.nodeset v(xk.xtia.xqc2_2.t)=7.02851e-06
.nodeset v(xk.xtia.clampref)=1.30553
.nodeset v(xk.xtia.xqcr.t)=0.0282483
.nodeset v(xk.xtia.xrdp.dt)=0
.nodeset v(xk.xtia.xrdn.dt)=0
.nodeset v(xk.xtia.xccl.1)=1.94057
.nodeset v(xk.xtia.limitref)=0.411437
.nodeset v(xk.xtia.limitgate)=0.73108
.nodeset v(xk.xtia.xrlimit.dt)=0
.nodeset v(xk.xtia.startpull)=0.00537036
.nodeset v(xk.xtia.xq5d_1.t)=0.000107283
.nodeset v(xk.xtia.xq5d_2.t)=0.000107283
.nodeset v(xk.xtia.xq6d_1.t)=0.000107283
.nodeset v(xk.xtia.xq6d_2.t)=0.000107283
.nodeset v(xk.xdisc.xccp.1)=1.44738
.nodeset v(xk.pip)=1.38436
.nodeset v(xk.xdisc.xccn.1)=1.4476
.nodeset v(xk.pin)=1.38498
.nodeset v(xk.xdisc.vbp)=1.38676
.nodeset v(xk.xdisc.xrshp.dt)=0
.nodeset v(xk.xdisc.vbn)=1.38742
.nodeset v(xk.xdisc.xrshn.dt)=0
.nodeset v(xk.xdisc.vbc)=1.40666
.nodeset v(xk.xdisc.xrbias.dt)=0
.nodeset v(xk.xdisc.xrmp.dt)=0
.nodeset v(xk.xdisc.xrmn.dt)=0
.nodeset v(xk.xdisc.xcbd.1)=1.38676
.nodeset v(xk.pop)=1.65016
.nodeset v(xk.xdisc.swp)=1.65016
.nodeset v(xk.xdisc.xrwp.dt)=0
.nodeset v(xk.pon)=1.65458
.nodeset v(xk.xdisc.xrwn.dt)=0
.nodeset v(xk.xdisc.gp)=1.65016
.nodeset v(xk.xdisc.xrsp.dt)=0
.nodeset v(xk.xdisc.gn)=1.64972
.nodeset v(xk.xdisc.xrsn.dt)=0
.nodeset v(xk.xdisc.xcgp.1)=1.65016
.nodeset v(xk.xdisc.xcgn.1)=1.64972
.nodeset v(xk.xdisc.di)=1.12341
.nodeset v(xk.xdisc.sop)=0.70715
.nodeset v(xk.xdisc.vi)=1.12983
.nodeset v(xk.xdisc.son)=0.706884
.nodeset v(xk.xdisc.otat)=0.374359
.nodeset v(xk.xdisc.xrsop.dt)=0
.nodeset v(xk.xdisc.xrson.dt)=0
.nodeset v(xk.xdisc.xcint.1)=2.25
.nodeset v(xk.xdisc.xrleak.dt)=0
.nodeset v(xk.xdisc.vig)=1.12983
.nodeset v(xk.xdisc.xrvi.dt)=0
.nodeset v(xk.xdisc.actp)=0.266156
.nodeset v(xk.xdisc.actn)=0.264783
.nodeset v(xk.xdisc.actt)=0.229786
.nodeset v(xk.xdisc.xrap.dt)=0
.nodeset v(xk.xdisc.xran.dt)=0
.nodeset v(xk.xdisc.d1p)=1.90301
.nodeset v(xk.xdisc.em3)=0.992608
.nodeset v(xk.xdisc.xq3p01.t)=0.0817329
.nodeset v(xk.xdisc.xq3p02.t)=0.0817329
.nodeset v(xk.xdisc.xq3p03.t)=0.0817329
.nodeset v(xk.xdisc.xq3p04.t)=0.0817329
.nodeset v(xk.xdisc.xq3p05.t)=0.0817329
.nodeset v(xk.xdisc.xq3p06.t)=0.0817329
.nodeset v(xk.xdisc.xq3p07.t)=0.0817329
.nodeset v(xk.xdisc.xq3p08.t)=0.0817329
.nodeset v(xk.xdisc.xq3p09.t)=0.0817329
.nodeset v(xk.xdisc.xq3p10.t)=0.0817329
.nodeset v(xk.xdisc.xq3p11.t)=0.0817329
.nodeset v(xk.xdisc.xq3p12.t)=0.0817329
.nodeset v(xk.xdisc.xq3p13.t)=0.0817329
.nodeset v(xk.xdisc.xq3p14.t)=0.0817329
.nodeset v(xk.xdisc.xq3p15.t)=0.0817329
.nodeset v(xk.xdisc.xq3p16.t)=0.0817329
.nodeset v(xk.xdisc.xq3p17.t)=0.0817329
.nodeset v(xk.xdisc.xq3p18.t)=0.0817329
.nodeset v(xk.xdisc.xq3p19.t)=0.0817329
.nodeset v(xk.xdisc.xq3p20.t)=0.0817329
.nodeset v(xk.xdisc.xq3p21.t)=0.0817329
.nodeset v(xk.xdisc.xq3p22.t)=0.0817329
.nodeset v(xk.xdisc.xq3p23.t)=0.0817329
.nodeset v(xk.xdisc.xq3p24.t)=0.0817329
.nodeset v(xk.xdisc.xq3p25.t)=0.0817329
.nodeset v(xk.xdisc.xq3p26.t)=0.0817329
.nodeset v(xk.xdisc.xq3p27.t)=0.0817329
.nodeset v(xk.xdisc.xq3p28.t)=0.0817329
.nodeset v(xk.xdisc.xq3p29.t)=0.0817329
.nodeset v(xk.xdisc.xq3p30.t)=0.0817329
.nodeset v(xk.xdisc.xq3p31.t)=0.0817329
.nodeset v(xk.xdisc.xq3p32.t)=0.0817329
.nodeset v(xk.xdisc.d1n)=1.8822
.nodeset v(xk.xdisc.xq3n01.t)=0.0916012
.nodeset v(xk.xdisc.xq3n02.t)=0.0916012
.nodeset v(xk.xdisc.xq3n03.t)=0.0916012
.nodeset v(xk.xdisc.xq3n04.t)=0.0916012
.nodeset v(xk.xdisc.xq3n05.t)=0.0916012
.nodeset v(xk.xdisc.xq3n06.t)=0.0916012
.nodeset v(xk.xdisc.xq3n07.t)=0.0916012
.nodeset v(xk.xdisc.xq3n08.t)=0.0916012
.nodeset v(xk.xdisc.xq3n09.t)=0.0916012
.nodeset v(xk.xdisc.xq3n10.t)=0.0916012
.nodeset v(xk.xdisc.xq3n11.t)=0.0916012
.nodeset v(xk.xdisc.xq3n12.t)=0.0916012
.nodeset v(xk.xdisc.xq3n13.t)=0.0916012
.nodeset v(xk.xdisc.xq3n14.t)=0.0916012
.nodeset v(xk.xdisc.xq3n15.t)=0.0916012
.nodeset v(xk.xdisc.xq3n16.t)=0.0916012
.nodeset v(xk.xdisc.xq3n17.t)=0.0916012
.nodeset v(xk.xdisc.xq3n18.t)=0.0916012
.nodeset v(xk.xdisc.xq3n19.t)=0.0916012
.nodeset v(xk.xdisc.xq3n20.t)=0.0916012
.nodeset v(xk.xdisc.xq3n21.t)=0.0916012
.nodeset v(xk.xdisc.xq3n22.t)=0.0916012
.nodeset v(xk.xdisc.xq3n23.t)=0.0916012
.nodeset v(xk.xdisc.xq3n24.t)=0.0916012
.nodeset v(xk.xdisc.xq3n25.t)=0.0916012
.nodeset v(xk.xdisc.xq3n26.t)=0.0916012
.nodeset v(xk.xdisc.xq3n27.t)=0.0916012
.nodeset v(xk.xdisc.xq3n28.t)=0.0916012
.nodeset v(xk.xdisc.xq3n29.t)=0.0916012
.nodeset v(xk.xdisc.xq3n30.t)=0.0916012
.nodeset v(xk.xdisc.xq3n31.t)=0.0916012
.nodeset v(xk.xdisc.xq3n32.t)=0.0916012
.nodeset v(xk.xdisc.xrc1.dt)=0
.nodeset v(xk.xdisc.xrl1p.dt)=0
.nodeset v(xk.xdisc.xrl1n.dt)=0
.nodeset v(xk.xdisc.d2n)=2.08615
.nodeset v(xk.xdisc.em4)=1.27577
.nodeset v(xk.xdisc.xq4p01.t)=0.0282602
.nodeset v(xk.xdisc.xq4p02.t)=0.0282602
.nodeset v(xk.xdisc.xq4p03.t)=0.0282602
.nodeset v(xk.xdisc.xq4p04.t)=0.0282602
.nodeset v(xk.xdisc.d2p)=1.84461
.nodeset v(xk.xdisc.xq4n01.t)=0.0103434
.nodeset v(xk.xdisc.xq4n02.t)=0.0103434
.nodeset v(xk.xdisc.xq4n03.t)=0.0103434
.nodeset v(xk.xdisc.xq4n04.t)=0.0103434
.nodeset v(xk.xdisc.emd)=1.28118
.nodeset v(xk.xdisc.xq4d01.t)=1.13614
.nodeset v(xk.xdisc.xq4d02.t)=1.13614
.nodeset v(xk.xdisc.xq4d03.t)=1.13614
.nodeset v(xk.xdisc.xq4d04.t)=1.13614
.nodeset v(xk.armp)=1.1096
.nodeset v(xk.xdisc.em5)=0.622555
.nodeset v(xk.xdisc.xq5p01.t)=0.000281655
.nodeset v(xk.xdisc.xq5p02.t)=0.000281655
.nodeset v(xk.xdisc.xq5p03.t)=0.000281655
.nodeset v(xk.xdisc.xq5p04.t)=0.000281655
.nodeset v(xk.armn)=1.38558
.nodeset v(xk.xdisc.xq5n01.t)=1.31368
.nodeset v(xk.xdisc.xq5n02.t)=1.31368
.nodeset v(xk.xdisc.xq5n03.t)=1.31368
.nodeset v(xk.xdisc.xq5n04.t)=1.31368
.nodeset v(xk.xdisc.s2)=2.09499
.nodeset v(xk.xdisc.xrc2.dt)=0
.nodeset v(xk.xdisc.xrl2p.dt)=0
.nodeset v(xk.xdisc.xrl2n.dt)=0
.nodeset v(outn)=2.24977
.nodeset v(xk.xdisc.em6)=1.31199
.nodeset v(xk.xdisc.xq6p01.t)=0.00168833
.nodeset v(xk.xdisc.xq6p02.t)=0.00168833
.nodeset v(xk.xdisc.xq6p03.t)=0.00168833
.nodeset v(xk.xdisc.xq6p04.t)=0.00168833
.nodeset v(outp)=1.91433
.nodeset v(xk.xdisc.xq6n01.t)=1.58427
.nodeset v(xk.xdisc.xq6n02.t)=1.58427
.nodeset v(xk.xdisc.xq6n03.t)=1.58427
.nodeset v(xk.xdisc.xq6n04.t)=1.58427
.nodeset v(xk.xdisc.xrop.dt)=0
.nodeset v(xk.xdisc.xron.dt)=0
.nodeset v(xk.xpost.tail1)=0.729009
.nodeset v(xk.xpost.tail2)=0.736599
.nodeset v(xk.xpost.an)=1.4999
.nodeset v(xk.xpost.emp)=0.731325
.nodeset v(xk.xpost.xq1p01.t)=0.0599036
.nodeset v(xk.xpost.xq1p02.t)=0.0599036
.nodeset v(xk.xpost.xq1p03.t)=0.0599036
.nodeset v(xk.xpost.xq1p04.t)=0.0599036
.nodeset v(xk.xpost.xq1p05.t)=0.0599036
.nodeset v(xk.xpost.xq1p06.t)=0.0599036
.nodeset v(xk.xpost.xq1p07.t)=0.0599036
.nodeset v(xk.xpost.xq1p08.t)=0.0599036
.nodeset v(xk.xpost.xq1p09.t)=0.0599036
.nodeset v(xk.xpost.xq1p10.t)=0.0599036
.nodeset v(xk.xpost.xq1p11.t)=0.0599036
.nodeset v(xk.xpost.xq1p12.t)=0.0599036
.nodeset v(xk.xpost.xq1p13.t)=0.0599036
.nodeset v(xk.xpost.xq1p14.t)=0.0599036
.nodeset v(xk.xpost.xq1p15.t)=0.0599036
.nodeset v(xk.xpost.xq1p16.t)=0.0599036
.nodeset v(xk.xpost.xq1p17.t)=0.0599036
.nodeset v(xk.xpost.xq1p18.t)=0.0599036
.nodeset v(xk.xpost.xq1p19.t)=0.0599036
.nodeset v(xk.xpost.xq1p20.t)=0.0599036
.nodeset v(xk.xpost.xq1p21.t)=0.0599036
.nodeset v(xk.xpost.xq1p22.t)=0.0599036
.nodeset v(xk.xpost.xq1p23.t)=0.0599036
.nodeset v(xk.xpost.xq1p24.t)=0.0599036
.nodeset v(xk.xpost.xq1p25.t)=0.0599036
.nodeset v(xk.xpost.xq1p26.t)=0.0599036
.nodeset v(xk.xpost.xq1p27.t)=0.0599036
.nodeset v(xk.xpost.xq1p28.t)=0.0599036
.nodeset v(xk.xpost.xq1p29.t)=0.0599036
.nodeset v(xk.xpost.xq1p30.t)=0.0599036
.nodeset v(xk.xpost.xq1p31.t)=0.0599036
.nodeset v(xk.xpost.xq1p32.t)=0.0599036
.nodeset v(xk.xpost.ap)=1.49918
.nodeset v(xk.xpost.emn)=0.731367
.nodeset v(xk.xpost.xq1n01.t)=0.0609292
.nodeset v(xk.xpost.xq1n02.t)=0.0609292
.nodeset v(xk.xpost.xq1n03.t)=0.0609292
.nodeset v(xk.xpost.xq1n04.t)=0.0609292
.nodeset v(xk.xpost.xq1n05.t)=0.0609292
.nodeset v(xk.xpost.xq1n06.t)=0.0609292
.nodeset v(xk.xpost.xq1n07.t)=0.0609292
.nodeset v(xk.xpost.xq1n08.t)=0.0609292
.nodeset v(xk.xpost.xq1n09.t)=0.0609292
.nodeset v(xk.xpost.xq1n10.t)=0.0609292
.nodeset v(xk.xpost.xq1n11.t)=0.0609292
.nodeset v(xk.xpost.xq1n12.t)=0.0609292
.nodeset v(xk.xpost.xq1n13.t)=0.0609292
.nodeset v(xk.xpost.xq1n14.t)=0.0609292
.nodeset v(xk.xpost.xq1n15.t)=0.0609292
.nodeset v(xk.xpost.xq1n16.t)=0.0609292
.nodeset v(xk.xpost.xq1n17.t)=0.0609292
.nodeset v(xk.xpost.xq1n18.t)=0.0609292
.nodeset v(xk.xpost.xq1n19.t)=0.0609292
.nodeset v(xk.xpost.xq1n20.t)=0.0609292
.nodeset v(xk.xpost.xq1n21.t)=0.0609292
.nodeset v(xk.xpost.xq1n22.t)=0.0609292
.nodeset v(xk.xpost.xq1n23.t)=0.0609292
.nodeset v(xk.xpost.xq1n24.t)=0.0609292
.nodeset v(xk.xpost.xq1n25.t)=0.0609292
.nodeset v(xk.xpost.xq1n26.t)=0.0609292
.nodeset v(xk.xpost.xq1n27.t)=0.0609292
.nodeset v(xk.xpost.xq1n28.t)=0.0609292
.nodeset v(xk.xpost.xq1n29.t)=0.0609292
.nodeset v(xk.xpost.xq1n30.t)=0.0609292
.nodeset v(xk.xpost.xq1n31.t)=0.0609292
.nodeset v(xk.xpost.xq1n32.t)=0.0609292
.nodeset v(xk.xpost.xrep.dt)=0
.nodeset v(xk.xpost.xren.dt)=0
.nodeset v(xk.xpost.xrl1p.dt)=0
.nodeset v(xk.xpost.xrl1n.dt)=0
.nodeset v(xk.xpost.xq2p01.t)=1.83212
.nodeset v(xk.xpost.xq2p02.t)=1.83212
.nodeset v(xk.xpost.xq2p03.t)=1.83212
.nodeset v(xk.xpost.xq2p04.t)=1.83212
.nodeset v(xk.xpost.xq2p05.t)=1.83212
.nodeset v(xk.xpost.xq2p06.t)=1.83212
.nodeset v(xk.xpost.xq2n01.t)=1.85776
.nodeset v(xk.xpost.xq2n02.t)=1.85776
.nodeset v(xk.xpost.xq2n03.t)=1.85776
.nodeset v(xk.xpost.xq2n04.t)=1.85776
.nodeset v(xk.xpost.xq2n05.t)=1.85776
.nodeset v(xk.xpost.xq2n06.t)=1.85776
.nodeset v(xk.xpost.fbp)=1.57503
.nodeset v(xk.xpost.xrfp1.dt)=0
.nodeset v(xk.xpost.xrfp2.dt)=0
.nodeset v(xk.xpost.fbn)=1.57688
.nodeset v(xk.xpost.xrfn1.dt)=0
.nodeset v(xk.xpost.xrfn2.dt)=0
.nodeset v(xk.xpost.xrl2p.dt)=0
.nodeset v(xk.xpost.xrl2n.dt)=0
.nodeset v(xk.xarm.xrtp.dt)=0
.nodeset v(xk.xarm.bn)=1.44313
.nodeset v(xk.xarm.xrtn.dt)=0
.nodeset v(xk.xarm.hystgatep)=1.24757
.nodeset v(xk.xarm.hystsrcp)=0.432917
.nodeset v(xk.xarm.hystgaten)=1.24757
.nodeset v(xk.xarm.hystsrcn)=0.432969
.nodeset v(xk.xarm.hyst)=0.268143
.nodeset v(xk.xarm.xchp.1)=1.38558
.nodeset v(xk.xarm.xchn.1)=1.1096
.nodeset v(xk.xarm.hystmid)=1.24758
.nodeset v(xk.xarm.xrhp.dt)=0
.nodeset v(xk.xarm.xrhn.dt)=0
.nodeset v(xk.xarm.xrmp.dt)=0
.nodeset v(xk.xarm.xrmn.dt)=0
.nodeset v(xk.xarm.a1n)=1.70717
.nodeset v(xk.xarm.em1)=0.766061
.nodeset v(xk.xarm.a1p)=1.59066
.nodeset v(xk.xarm.xrc1.dt)=0
.nodeset v(xk.xarm.xrl1p.dt)=0
.nodeset v(xk.xarm.xrl1n.dt)=0
.nodeset v(xk.xarm.a2n)=1.93373
.nodeset v(xk.xarm.em2)=0.968995
.nodeset v(xk.xarm.a2p)=1.55213
.nodeset v(xk.xarm.s2)=1.9466
.nodeset v(xk.xarm.xrc2.dt)=0
.nodeset v(xk.xarm.xrl2p.dt)=0
.nodeset v(xk.xarm.xrl2n.dt)=0
.nodeset v(xk.xarm.a3n)=2.1687
.nodeset v(xk.xarm.em3)=1.19394
.nodeset v(xk.xarm.a3p)=1.85965
.nodeset v(xk.xarm.xrl3p.dt)=0
.nodeset v(xk.xarm.xrl3n.dt)=0
.nodeset v(xk.xarm.xrsp.dt)=0
.nodeset v(xk.xarm.xrsn.dt)=0
.nodeset v(xk.xarm.xcsp.1)=1.85965
.nodeset v(xk.xarm.xcsn.1)=2.1687
.nodeset v(xk.xarm.xrsrcp.dt)=0
.nodeset v(xk.xarm.xrsrcn.dt)=0
.nodeset v(xk.xdummy.xrfeed.dt)=0
.nodeset v(gain1_step)=0
.nodeset v(gain1_drive)=0
.nodeset v(gain0_drive)=0
.nodeset v(walk2_drive)=1.08
.nodeset v(walk1_drive)=0
.nodeset v(walk0_drive)=0
