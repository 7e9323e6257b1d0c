* KULTA transimpedance amplifier

.subckt tia XP XN TP TN VXR IBT VDUM VDD VSS

* Bias reference
* The channel delay moves about 1.3 ps per percent of IBT's copies, so the
* reference and the tails are drawn at L = 2 um, four times the area of the
* 1 um mirror at the same W/L and VGS.
xmref IBT IBT VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u $ 20/2 um: 1.1 mV sigma of VT, about 1 % on every TIA current
xmpref pbias IBT VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmpbias pbias pbias VDD VDD sg13_hv_pmos w=80u l=1u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u

* Stage 1
* Four units per side at 62.5 uA each (gm/IC 29 /V for the side). The kit
* draws each instance's area, and with it the saturation current, the
* junction capacitances and the thermal resistance, with 10 % sigma. One
* unit per side, heated by 0.25 mW, moved the channel delay by about 4 ps
* (sigma); four separate units average the draw and dissipate a quarter
* each.
xq5p_1 coll1p XP tail1 VSS npn13G2 Nx=1
xq5p_2 coll1p XP tail1 VSS npn13G2 Nx=1
xq5p_3 coll1p XP tail1 VSS npn13G2 Nx=1
xq5p_4 coll1p XP tail1 VSS npn13G2 Nx=1
xq5n_1 coll1n XN tail1 VSS npn13G2 Nx=1
xq5n_2 coll1n XN tail1 VSS npn13G2 Nx=1
xq5n_3 coll1n XN tail1 VSS npn13G2 Nx=1
xq5n_4 coll1n XN tail1 VSS npn13G2 Nx=1
xmtail1 tail1 IBT VSS VSS sg13_hv_nmos w=100u l=2u ng=10 as=22.8p ad=19p ps=129.1u pd=107.6u
* Gate the cascodes from VDD. They sit in triode at idle and only hold the
* collector near VDD - VGS when an overload switches the pair, which keeps
* the HBT below 1.4 V VCE at ff_cold.
xmc1p load1p VDD coll1p VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmc1n load1n VDD coll1n VSS sg13_hv_nmos w=20u l=0.45u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xr1p VDD load1p VSS rppd w=1u l=12.8u
xr1n VDD load1n VSS rppd w=1u l=12.8u

* Stage 2
* Four units per side, 250 uA each (gm/IC 29 /V). The cascodes are gated
* from VDD for the same reason as in stage 1.
xq6p_1 coll2p load1p tail2 VSS npn13G2 Nx=1
xq6p_2 coll2p load1p tail2 VSS npn13G2 Nx=1
xq6p_3 coll2p load1p tail2 VSS npn13G2 Nx=1
xq6p_4 coll2p load1p tail2 VSS npn13G2 Nx=1
xq6n_1 coll2n load1n tail2 VSS npn13G2 Nx=1
xq6n_2 coll2n load1n tail2 VSS npn13G2 Nx=1
xq6n_3 coll2n load1n tail2 VSS npn13G2 Nx=1
xq6n_4 coll2n load1n tail2 VSS npn13G2 Nx=1
xmtail2 tail2 IBT VSS VSS sg13_hv_nmos w=400u l=2u ng=40 as=79.8p ad=76p ps=452u pd=430.4u
xmc2p TP VDD coll2p VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u
xmc2n TN VDD coll2n VSS sg13_hv_nmos w=80u l=0.45u ng=8 as=19p ad=15.2p ps=103.8u pd=83.04u
xr2p VDD TP VSS rppd w=4u l=12u
xr2n VDD TN VSS rppd w=4u l=12u

* Miller compensation
xccp load1p TP cap_cmim w=14u l=14u
xccn load1n TN cap_cmim w=14u l=14u

* Feedback network
xrfp TP XN VSS rppd w=2u l=95.6u
xrfn TN XP VSS rppd w=2u l=95.6u
* Each Cf is two units, so that the pair can be drawn ABBA
xcfp_1 XN TP cap_cmim w=5.37u l=5.37u
xcfp_2 XN TP cap_cmim w=5.37u l=5.37u
xcfn_1 XP TN cap_cmim w=5.37u l=5.37u
xcfn_2 XP TN cap_cmim w=5.37u l=5.37u

* X-node sources
* About 0.4 V across each degeneration resistor, the most that 2.25 V
* leaves at X = 1.45 V, because these sources set the input noise.
xrsp VDD sourcep VSS rppd w=10u l=11u
xrsn VDD sourcen VSS rppd w=10u l=11u
xmsp XP gate sourcep sourcep sg13_hv_pmos w=400u l=0.45u ng=40 as=79.8p ad=76p ps=436u pd=415.2u
xmsn XN gate sourcen sourcen sg13_hv_pmos w=400u l=0.45u ng=40 as=79.8p ad=76p ps=436u pd=415.2u

* Offset trim pair
* 560 uA steered between the X nodes covers +-150 uA per side. Each device
* has its own well on its source, because body effect would leave too
* little headroom above X at 2.25 V.
xmtrimtail trimtail pbias VDD VDD sg13_hv_pmos w=448u l=1u ng=32 as=90.44p ad=85.12p ps=488.9u pd=460.2u
xrtp trimtail trimsp VSS rppd w=2u l=2u
xrtn trimtail trimsn VSS rppd w=2u l=2u
xmtp XP trimgate trimsp trimsp sg13_hv_pmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u
xmtn XN trimfilter trimsn trimsn sg13_hv_pmos w=200u l=0.45u ng=20 as=41.8p ad=38p ps=228.4u pd=207.6u

* Trim reference
* A 1/20 replica of one trim device, 22 kOhm below VDD, holds the tail
* 0.3 to 0.4 V under VDD at balance at every corner. Filter it to 300 kHz,
* because its noise reaches X differentially.
xmtr trimref trimref replica replica sg13_hv_pmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xrtr VDD replica VSS rppd w=1u l=84u
xmtrs trimref IBT VSS VSS sg13_hv_nmos w=1.4u l=1u ng=1 as=0.532p ad=0.532p ps=3.56u pd=3.56u
xrtf trimref trimfilter VSS rppd w=0.5u l=192u
xctf trimfilter VDD cap_cmim w=58u l=58u

* Offset sense divider
* Divide each output by 0.4 and filter it at about 2 MHz with the pair's
* gate capacitance, so the integrator sees neither the pulse swing nor a
* common mode that its degenerated pair could not take at 2.25 V. Both legs
* are built of one unit resistor, because their ratio error appears at the
* TIA output. The 12 kOhm source keeps the pole well above the loop's
* crossover.
xrsense_p1 TP sensep1 VSS rppd w=6u l=231u
xrsense_p2 sensep1 sensep2 VSS rppd w=6u l=231u
xrsense_p3 sensep2 offsensep VSS rppd w=6u l=231u
xrsense_p4 offsensep sensep4 VSS rppd w=6u l=231u
xrsense_p5 sensep4 VSS VSS rppd w=6u l=231u
xrsense_n1 TN sensen1 VSS rppd w=6u l=231u
xrsense_n2 sensen1 sensen2 VSS rppd w=6u l=231u
xrsense_n3 sensen2 offsensen VSS rppd w=6u l=231u
xrsense_n4 offsensen sensen4 VSS rppd w=6u l=231u
xrsense_n5 sensen4 VSS VSS rppd w=6u l=231u
xcsense_p offsensep VSS cap_cmim w=26u l=26u
xcsense_n offsensen VSS cap_cmim w=26u l=26u

* Offset integrator input pair
* One 10 uA tail, four 40/10 um devices per side, each in its own well on
* its source. The 120 kOhm legs drop about 0.6 V, so the pair stays linear
* for +-3 V at the TIA output and never slews after a code change. The drop
* cannot be larger, because the tail needs 0.25 V and the pair 0.89 V at
* 2.25 V and -40 C.
xmotail otatail pbias VDD VDD sg13_hv_pmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xrodeg_p otatail otasourcep VSS rppd w=2u l=923u
xrodeg_n otatail otasourcen VSS rppd w=2u l=923u
xmoi_p1 otaout offsensep otasourcep otasourcep sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmoi_p2 otaout offsensep otasourcep otasourcep sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmoi_p3 otaout offsensep otasourcep otasourcep sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmoi_p4 otaout offsensep otasourcep otasourcep sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmoi_n1 otadiode offsensen otasourcen otasourcen sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmoi_n2 otadiode offsensen otasourcen otasourcen sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmoi_n3 otadiode offsensen otasourcen otasourcen sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u
xmoi_n4 otadiode offsensen otasourcen otasourcen sg13_hv_pmos w=40u l=10u ng=4 as=11.4p ad=7.6p ps=62.28u pd=41.52u

* Offset integrator load mirror
* Eight 20/20 um units per side over 60 kOhm. The mirror error is multiplied
* by the pair's degeneration, so both its area and its 0.3 V drop matter.
xmol_d1 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_d2 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_d3 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_d4 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_d5 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_d6 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_d7 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_d8 otadiode otadiode mirrord VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o1 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o2 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o3 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o4 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o5 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o6 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o7 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xmol_o8 otaout otadiode mirroro VSS sg13_hv_nmos w=20u l=20u ng=2 as=7.6p ad=3.8p ps=41.52u pd=20.76u
xrol_d mirrord VSS VSS rppd w=2u l=462u
xrol_o mirroro VSS VSS rppd w=2u l=462u

* Offset integrator output stage
* 20 uA in a plain 4/2 um device, whose gate voltage tracks the degenerated
* mirror within 70 mV at every corner. Degenerating this stage as well would
* cut its gm to 14 uS and put the Miller zero at 45 kHz, inside the loop.
xmo7 trim otaout VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmo8 trim pbias VDD VDD sg13_hv_pmos w=16u l=1u ng=2 as=6.08p ad=3.04p ps=33.52u pd=16.76u

* Miller integrating capacitor
* 98 pF in two plates, which puts the loop's crossover near 80 kHz, clear
* of the sense and trim filter poles near 1 MHz. The 20 kOhm series
* resistor, twice 1/gm of the output stage, puts the Miller zero in the left
* half-plane near 160 kHz.
* Eighteen units, because the kit allows at most 5625 um2 in one MIM
xcint_1 otaout millermid cap_cmim w=60u l=60u
xcint_2 otaout millermid cap_cmim w=60u l=60u
xcint_3 otaout millermid cap_cmim w=60u l=60u
xcint_4 otaout millermid cap_cmim w=60u l=60u
xcint_5 otaout millermid cap_cmim w=60u l=60u
xcint_6 otaout millermid cap_cmim w=60u l=60u
xcint_7 otaout millermid cap_cmim w=60u l=60u
xcint_8 otaout millermid cap_cmim w=60u l=60u
xcint_9 otaout millermid cap_cmim w=60u l=60u
xcint_10 otaout millermid cap_cmim w=60u l=60u
xcint_11 otaout millermid cap_cmim w=60u l=60u
xcint_12 otaout millermid cap_cmim w=60u l=60u
xcint_13 otaout millermid cap_cmim w=60u l=60u
xcint_14 otaout millermid cap_cmim w=60u l=60u
xcint_15 otaout millermid cap_cmim w=60u l=60u
xcint_16 otaout millermid cap_cmim w=60u l=60u
xcint_17 otaout millermid cap_cmim w=60u l=60u
xcint_18 otaout millermid cap_cmim w=60u l=60u
xrz millermid trim VSS rppd w=1u l=75u

* Trim gate filter
* Roll off the integrator's output noise above 1 MHz. The small series
* resistor leaves trimgate on exactly two terminals for loop breaking.
xrtl trim trimlow VSS rppd w=1u l=76u
xctl trimlow VDD cap_cmim w=73u l=73u
xrtg trimlow trimgate VSS rppd w=2u l=0.5u

* Common-mode sense
xrcp XP sense VSS rppd w=0.5u l=384u
xrcn XN sense VSS rppd w=0.5u l=384u
xrcg sense sensegate VSS rppd w=0.5u l=19u

* Common-mode amplifier
* The pair is degenerated by a large resistor, so any mismatch of its sinks
* or of the PMOS mirror drives a current through that resistor and appears
* as an offset of the X common mode. With 1/5 um sinks and a 0.5/1.6 um
* mirror that offset moved X by about 100 mV between mismatch samples at
* ss_hot and the channel delay with it; the sinks, mirror and pair are
* drawn four to eight times larger at the same W/L.
xmm1 cmfbdiode sensegate cms1 VSS sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xmm2 gate VXR cms2 VSS sg13_hv_nmos w=8u l=4u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u
xrdm cms1 cms2 VSS rppd w=0.5u l=1154u
xmm3 cms1 IBT VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmm4 cms2 IBT VSS VSS sg13_hv_nmos w=4u l=20u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmm5 cmfbdiode cmfbdiode VDD VDD sg13_hv_pmos w=4u l=12.8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmm6 gate cmfbdiode VDD VDD sg13_hv_pmos w=4u l=12.8u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* Four units, within the kit's largest MIM
xcg_1 gate VDD cap_cmim w=57.5u l=57.5u
xcg_2 gate VDD cap_cmim w=57.5u l=57.5u
xcg_3 gate VDD cap_cmim w=57.5u l=57.5u
xcg_4 gate VDD cap_cmim w=57.5u l=57.5u

* X clamps
* The replica sits 0.14 V below the X common mode, so the cross devices stay
* off until one X node has moved about 0.14 V. That margin is the difference
* of the sink and source currents times the two 126 kOhm legs in parallel,
* so both devices are drawn at L = 4 um: at 0.6/1 and 4.1/1 um their
* mismatch moved it by about 20 mV (sigma), and at ss_hot the samples whose
* clamps sat nearest to conduction crossed 35 ps late.
xqc1_1 XP clampbase XN VSS npn13G2 Nx=1
xqc1_2 XP clampbase XN VSS npn13G2 Nx=1
xqc2_1 XN clampbase XP VSS npn13G2 Nx=1
xqc2_2 XN clampbase XP VSS npn13G2 Nx=1
xqcr clampbase clampbase clampref VSS npn13G2 Nx=1
xmcr clampbase pbias VDD VDD sg13_hv_pmos w=16.4u l=4u ng=1 as=6.232p ad=6.232p ps=33.56u pd=33.56u
xmcs clampref IBT VSS VSS sg13_hv_nmos w=2.75u l=4u ng=1 as=1.045p ad=1.045p ps=6.26u pd=6.26u
xrdp XP clampref VSS rppd w=0.5u l=242u
xrdn XN clampref VSS rppd w=0.5u l=242u
xccl clampbase VSS cap_cmim w=25u l=25u

* X common-mode limit
* The limit devices conduct about 0.01 uA at idle and 100 uA with X 0.3 V
* above VXR. They hold X down after a code change, faster than the CMFB can
* slew its gate, and while stage 1 is still unbiased. The threshold sits
* above the 0.22 V that a 600 uA echo at gain 1 lifts one X node. Their
* replica takes 1 uA from VXR, which moves the X common mode by about 3 mV.
xmlimit_ref limitref limitref VXR VDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmlimit_sink limitref IBT VSS VSS sg13_hv_nmos w=1u l=5u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xmlimit_lift limitgate pbias VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.304p ad=0.304p ps=2.36u pd=2.36u
xrlimit limitgate limitref VSS rppd w=0.5u l=577u
xmlimp VSS limitgate XP VDD sg13_hv_pmos w=100u l=0.45u ng=10 as=22.8p ad=19p ps=124.56u pd=103.8u
xmlimn VSS limitgate XN VDD sg13_hv_pmos w=100u l=0.45u ng=10 as=22.8p ad=19p ps=124.56u pd=103.8u

* Start-up clamp on the X-source gate
* The gate capacitors return to VDD, so during the supply ramp the gate
* follows VDD and only the CMFB sinks, about 2 uA, slew it down. X then sat
* below one VBE until 13 us at tt and stage 1 turned on abruptly. This PMOS
* holds the gate within one threshold of the X common mode, so the sources
* turn on with the supply. Its well sits on its source to keep that
* threshold low while VDD is still ramping. Settled, it sits 0.5 to 0.8 V
* below threshold at every corner.
xmstart VSS sense gate gate sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* Start-up pull-down on the X-source gate
* At ss_hot the clamp alone left X rising at 0.2 V/us after the ramp, with
* stage 1 still unbiased at 11 us. While the X common mode is below one NMOS
* threshold, the 1 uA lift holds startpull high and the 2/10 um device pulls
* the gate down with about 25 uA. Settled, the sense device holds startpull
* within millivolts of VSS.
xmstart_sense startpull sense VSS VSS sg13_hv_nmos w=2u l=1u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
xmstart_lift startpull pbias VDD VDD sg13_hv_pmos w=0.8u l=1u ng=1 as=0.304p ad=0.304p ps=2.36u pd=2.36u
xmstart_pull gate startpull VSS VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* Row dummies
* One unit at each end of the stage-1 and stage-2 rows, collector and
* emitter on VSS and base on VDUM, so that none sits at zero bias.
xq5d_1 VSS VDUM VSS VSS npn13G2 Nx=1
xq5d_2 VSS VDUM VSS VSS npn13G2 Nx=1
xq6d_1 VSS VDUM VSS VSS npn13G2 Nx=1
xq6d_2 VSS VDUM VSS VSS npn13G2 Nx=1

.ends tia
