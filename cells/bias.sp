* KULTA bias generator

.subckt bias_level_shift IN OUT OUTB VDD DVDD VSS
* Invert at DVDD
xmlow_n inb IN VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmlow_p inb IN DVDD DVDD sg13_hv_pmos w=8u l=0.5u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u $ wide because VSG is barely above threshold at DVDD 1.08 V and -40 C

* Latch at VDD
xmpull_a OUTB IN VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmpull_b OUT inb VSS VSS sg13_hv_nmos w=10u l=0.5u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmhold_a OUTB OUT VDD VDD sg13_hv_pmos w=0.5u l=3u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ weak so that 1.08 V on the NMOS wins against 2.75 V
xmhold_b OUT OUTB VDD VDD sg13_hv_pmos w=0.5u l=3u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
.ends bias_level_shift

.subckt bias_inverter A Y VDD VSS
xmn Y A VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmp Y A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
.ends bias_inverter

.subckt bias_nand A B Y VDD VSS
xmna Y A stack VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmnb stack B VSS VSS sg13_hv_nmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmpa Y A VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmpb Y B VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
.ends bias_nand

.subckt bias GAIN1 GAIN0 WALK2 WALK1 WALK0 VCP VCN VXR IBT IBP IBD IBA ITH IWALK VDD DVDD VSS

* Generate PTAT core current
* The gate resistor gives the core loop a net with exactly two terminals, where it can be broken for a loop-gain run.
xrcore_gate core_gate core_left_gate VSS rppd w=1u l=2u
xmcore_left core_cascode core_left_gate VDD VDD sg13_hv_pmos w=160u l=2u ng=8 as=60.8p ad=60.8p ps=321.6u pd=321.6u $ eight 25 uA units, so Q1 runs at 8 times Q2's current
xmcore_right core_gate core_gate VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u $ 25 uA unit, gm/ID 4.6 /V
xmcascode_left core_cascode core_cascode core_base VSS sg13_hv_nmos w=320u l=1u ng=8 as=121.6p ad=121.6p ps=641.6u pd=641.6u $ eight units at gm/ID 14 /V, low VGS leaves the left PMOS 0.4 V at 2.25 V, -40 C
xmcascode_right core_gate core_cascode core_collector VSS sg13_hv_nmos w=40u l=1u ng=1 as=15.2p ad=15.2p ps=80.76u pd=80.76u $ holds Q2 VCE near 0.7 V
* Q1 is 16 units and Q2 is 64, each a separate instance, because the kit
* draws each instance's saturation current with 10 % sigma whatever its
* size. With the 8:1 current ratio, VT ln 32 = 90 mV sits across the
* resistor and the core current varies by about 0.8 % (sigma) between
* chips, against 5 % for a single-unit Q1 over an 8-unit Q2. Every bias
* current follows it, and the channel delay moves about 2 ps per percent.
* Self-heating is off in the core units. The card's rth for Nx=1 is
* 11.4 kK/W, and rth times power at the operating point is 0.10, 0.085,
* 0.098 and 0.13 K per Q1 unit (9.2, 7.5, 8.6 and 11.4 uW) and 0.003 K per
* Q2 unit (0.19 to 0.33 uW) at tt, ss_hot, ss_cold and ff_cold. The
* stalls it was once blamed for were Newton divergences elsewhere. Turned
* back on with the arm's, it changed the trajectory enough that settle at
* ss_cold stopped on a discriminator HBT in CI (failure log), so it stays
* off while the rise is this small.
xq1_01 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_02 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_03 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_04 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_05 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_06 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_07 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_08 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_09 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_10 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_11 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_12 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_13 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_14 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_15 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq1_16 core_base core_base VSS VSS npn13G2 Nx=1 selft=0
xq2_01 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_02 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_03 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_04 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_05 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_06 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_07 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_08 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_09 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_10 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_11 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_12 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_13 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_14 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_15 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_16 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_17 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_18 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_19 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_20 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_21 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_22 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_23 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_24 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_25 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_26 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_27 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_28 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_29 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_30 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_31 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_32 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_33 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_34 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_35 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_36 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_37 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_38 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_39 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_40 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_41 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_42 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_43 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_44 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_45 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_46 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_47 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_48 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_49 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_50 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_51 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_52 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_53 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_54 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_55 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_56 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_57 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_58 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_59 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_60 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_61 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_62 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_63 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xq2_64 core_collector core_base core_emitter VSS npn13G2 Nx=1 selft=0
xrcore_a core_emitter core_mid VSS rsil w=2u l=130.2u b=3 $ two halves of 3.58 kOhm, VT ln 32 over 25 uA
xrcore_b core_mid VSS VSS rsil w=2u l=130.2u b=3

* Start the core
xmstart_pullup startup VSS VDD VDD sg13_hv_pmos w=0.5u l=20u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u $ about 1 uA
xmstart_sense startup sink_gate VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmstart_inject core_gate startup VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* Set NMOS mirror references
xmsink_feed sink_gate core_gate VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xmsink_diode sink_gate sink_gate VSS VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmunit_feed unit_gate core_gate VDD VDD sg13_hv_pmos w=8u l=2u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xmunit_diode1 unit_gate unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u $ 2 uA unit, gm/ID 4.7 /V
xmunit_diode2 unit_gate unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmunit_diode3 unit_gate unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmunit_diode4 unit_gate unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmunit_diode5 unit_gate unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* Source reference currents
xmout_ibt IBT core_gate VDD VDD sg13_hv_pmos w=80u l=2u ng=1 as=30.4p ad=30.4p ps=160.8u pd=160.8u $ 100 uA, 1.4 MOhm out
xmout_ibp IBP core_gate VDD VDD sg13_hv_pmos w=80u l=2u ng=1 as=30.4p ad=30.4p ps=160.8u pd=160.8u
xmout_ibd IBD core_gate VDD VDD sg13_hv_pmos w=80u l=2u ng=1 as=30.4p ad=30.4p ps=160.8u pd=160.8u
xmout_iba IBA core_gate VDD VDD sg13_hv_pmos w=80u l=2u ng=1 as=30.4p ad=30.4p ps=160.8u pd=160.8u

* Sink arm threshold
xmth1 ITH unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmth2 ITH unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmth3 ITH unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmth4 ITH unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmth5 ITH unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* Switch walk current units
xmwalk0_1 walk_drain0 unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk0_switch IWALK walk0_high walk_drain0 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk1_1 walk_drain1 unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk1_2 walk_drain1 unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk1_switch IWALK walk1_high walk_drain1 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk2_1 walk_drain2 unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk2_2 walk_drain2 unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk2_3 walk_drain2 unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk2_4 walk_drain2 unit_gate VSS VSS sg13_hv_nmos w=2u l=8u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmwalk2_switch IWALK walk2_high walk_drain2 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* Set X-node target
* VXR stacks a PTAT drop over rsil on a VBE multiplier. The sum is a scaled band gap that holds 1.45 V over process and temperature.
xmvxr VXR core_gate VDD VDD sg13_hv_pmos w=80u l=2u ng=1 as=30.4p ad=30.4p ps=160.8u pd=160.8u
xrvxr_ptat VXR vxr_multiplier VSS rsil w=1u l=69u b=7 $ 0.39 V PTAT at 100 uA
xqvxr vxr_multiplier vxr_base VSS VSS npn13G2 Nx=1
xrvxr_top vxr_multiplier vxr_base VSS rppd w=1u l=50u $ multiplier ratio 1.36
xrvxr_bottom vxr_base VSS VSS rppd w=1u l=140u

* Feed ladder top
xmtop top core_gate VDD VDD sg13_hv_pmos w=360u l=2u ng=1 as=136.8p ad=136.8p ps=720.8u pd=720.8u $ 450 uA for ladder, replica and follower
xmfollow VSS servo_gate top top sg13_hv_pmos w=60u l=0.5u ng=1 as=22.8p ad=22.8p ps=120.8u pd=120.8u $ 56 uA, gm/ID 9.9 /V
xmladder_sink bottom sink_gate VSS VSS sg13_hv_nmos w=80u l=2u ng=1 as=30.4p ad=30.4p ps=160.8u pd=160.8u $ 200 uA

* Divide Vc ladder
* The taps count down from the top, because VCP stays on the top at every code.
xrladder_a top tap16 VSS rsil w=10u l=21.85u $ 16 Ohm, VT ln(17/15) at 200 uA
xrladder_b tap16 tap4 VSS rsil w=10u l=70u
xrladder_c tap4 bottom VSS rsil w=2u l=86u b=3

* Select VCN tap
* Only VCN steps, so the conducting base and the quad's emitters move by at
* most VT ln 2 on a code change. The VCP switch is always on and copies the
* VCN switches, so that equal base currents at gain 1/16 drop equal voltages.
xmswitch_vcp VCP VSS top top sg13_hv_pmos w=200u l=0.5u ng=1 as=76p ad=76p ps=400.8u pd=400.8u $ about 100 Ohm on
xmswitch16 VCN slew16_n tap16 top sg13_hv_pmos w=200u l=0.5u ng=1 as=76p ad=76p ps=400.8u pd=400.8u
xmswitch4 VCN slew4_n tap4 top sg13_hv_pmos w=200u l=0.5u ng=1 as=76p ad=76p ps=400.8u pd=400.8u
xmswitch1 VCN slew1_n bottom top sg13_hv_pmos w=200u l=0.5u ng=1 as=76p ad=76p ps=400.8u pd=400.8u

* Slow the switch gates
* 200 kOhm into each switch gate spreads its edge over about 100 ns. A
* 100 ps edge injects enough gate charge to lift the ladder top and the
* quad's emitters by 70 mV, which empties X within 2 ns.
xrslew16 select16_n slew16_n VSS rppd w=0.5u l=385u
xrslew4 select4_n slew4_n VSS rppd w=0.5u l=385u
xrslew1 select1_n slew1_n VSS rppd w=0.5u l=385u

* Shift code levels
xshift_gain1 GAIN1 gain1_high gain1_low VDD DVDD VSS bias_level_shift
xshift_gain0 GAIN0 gain0_high gain0_low VDD DVDD VSS bias_level_shift
xshift_walk2 WALK2 walk2_high walk2_low VDD DVDD VSS bias_level_shift
xshift_walk1 WALK1 walk1_high walk1_low VDD DVDD VSS bias_level_shift
xshift_walk0 WALK0 walk0_high walk0_low VDD DVDD VSS bias_level_shift

* Decode gain code
xdecode1 gain1_low gain0_low select1_n VDD VSS bias_nand
xdecode4 gain1_low gain0_high select4_n VDD VSS bias_nand
xdecode16 gain1_high select16_n VDD VSS bias_inverter

* Replicate half quad
* The collectors sit on the ladder top, which keeps VCE between 0.7 and 1.05 V at every code.
xqreplica_p1 top VCP replica_emitter VSS npn13G2 Nx=1
xqreplica_p2 top VCP replica_emitter VSS npn13G2 Nx=1
xqreplica_n1 top VCN replica_emitter VSS npn13G2 Nx=1
xqreplica_n2 top VCN replica_emitter VSS npn13G2 Nx=1
xrreplica_a replica_emitter replica_mid VSS rsil w=2u l=98u b=3
xrreplica_b replica_mid VSS VSS rsil w=2u l=98u b=3

* Set servo reference
xmreference reference core_gate VDD VDD sg13_hv_pmos w=20u l=2u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u $ 25 uA into 15 units, 7.5 times the replica resistor
xrreference1 reference reference1 VSS rsil w=2u l=98u b=3
xrreference2 reference1 reference2 VSS rsil w=2u l=98u b=3
xrreference3 reference2 reference3 VSS rsil w=2u l=98u b=3
xrreference4 reference3 reference4 VSS rsil w=2u l=98u b=3
xrreference5 reference4 reference5 VSS rsil w=2u l=98u b=3
xrreference6 reference5 reference6 VSS rsil w=2u l=98u b=3
xrreference7 reference6 reference7 VSS rsil w=2u l=98u b=3
xrreference8 reference7 reference8 VSS rsil w=2u l=98u b=3
xrreference9 reference8 reference9 VSS rsil w=2u l=98u b=3
xrreference10 reference9 reference10 VSS rsil w=2u l=98u b=3
xrreference11 reference10 reference11 VSS rsil w=2u l=98u b=3
xrreference12 reference11 reference12 VSS rsil w=2u l=98u b=3
xrreference13 reference12 reference13 VSS rsil w=2u l=98u b=3
xrreference14 reference13 reference14 VSS rsil w=2u l=98u b=3
xrreference15 reference14 VSS VSS rsil w=2u l=98u b=3

* Amplify servo error
xmtail servo_tail core_gate VDD VDD sg13_hv_pmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u $ 5 uA keeps the crossover near 1 MHz
xminput_reference servo_mirror reference servo_tail servo_tail sg13_hv_pmos w=20u l=4u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xminput_replica servo_out replica_emitter servo_tail servo_tail sg13_hv_pmos w=20u l=4u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xmload_diode servo_mirror servo_mirror VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmload servo_out servo_mirror VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xccomp servo_out VSS cap_cmim w=40u l=40u
* The series resistor gives the servo loop a two-terminal net at the follower gate for loop-gain runs.
xrgate servo_out servo_gate VSS rppd w=1u l=10u

.ends bias
