* KULTA timing discriminator

.subckt disc TP TN PIP PIN POP PON ARMP ARMN IWALK IBD OUTP OUTN VDD VSS

* bias mirror, 2.5 uA/um at L 1u
xmref IBD IBD VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=9.5p ad=9.5p ps=51.9u pd=51.9u

* CR high-pass
* 1 pF into 3 kOhm with the post input capacitance puts the corner near 40 MHz
* The shunt resistors are wide because 1 % of mismatch between the sides moves the crossing by about 5 ps.
xccp TP PIP cap_cmim w=25.8u l=25.8u
xccn TN PIN cap_cmim w=25.8u l=25.8u
xrshp PIP VBP VSS rppd w=4u l=46u b=0
xrshn PIN VBN VSS rppd w=4u l=46u b=0

* shunt bias
* One sink and one resistor set the common node VBC for both sides, so no bias current flows through a resistor of one side only.
* 120 uA through 6.9 kOhm puts the post input near VDD - 0.85 V, low enough that its pair stays out of saturation on a full echo.
xrbias VDD VBC VSS rppd w=1u l=26.4u b=0
xmbias VBC IBD VSS VSS sg13_hv_nmos w=40u l=1u ng=4 as=9.5p ad=9.5p ps=51.9u pd=51.9u
xrmp VBC VBP VSS rppd w=2u l=15.25u b=0
xrmn VBC VBN VSS rppd w=2u l=15.25u b=0
* Bypass the bias nodes differentially, so the signal current of one side returns through the other.
xcbd VBP VBN cap_cmim w=81u l=81u

* offset sense with walk reference
* IWALK through 600 Ohm lowers POP - PON by 1.2 mV per unit, about 0.12 mV at the post input, which puts the least walk near code 4.
xrwp POP SWP VSS rppd w=4u l=9.1u b=0
xrwn PON IWALK VSS rppd w=4u l=9.1u b=0
xrsp SWP GP VSS rppd w=0.5u l=95u b=0
xrsn IWALK GN VSS rppd w=0.5u l=95u b=0
xcgp GP VSS cap_cmim w=36u l=36u
xcgn GN VSS cap_cmim w=36u l=36u

* offset integrator
* large area for low offset
* 2.5 uA a side rather than a fraction of a microampere, because gmin stepping could not settle the channel with the pair
* starved. 120 kOhm of degeneration then brings gm back to about 7 uS, which keeps the loop slow.
xmop DI GP SOP VSS sg13_hv_nmos w=20u l=10u ng=2 as=5.7p ad=5.7p ps=31.14u pd=31.14u
xmon VI GN SON VSS sg13_hv_nmos w=20u l=10u ng=2 as=5.7p ad=5.7p ps=31.14u pd=31.14u
xrsop SOP OTAT VSS rppd w=0.5u l=233.4u b=0
xrson SON OTAT VSS rppd w=0.5u l=233.4u b=0
xmot OTAT IBD VSS VSS sg13_hv_nmos w=4u l=2u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmlp DI DI VDD VDD sg13_hv_pmos w=10u l=10u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xmln VI DI VDD VDD sg13_hv_pmos w=10u l=10u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xcint VDD VI cap_cmim w=65u l=65u
* 5 MOhm across the output bounds the integrator's DC gain, so the null loop's gain at DC is about 17. That leaves
* about 6 % of the post offset and helps Newton and gmin stepping find the channel's operating point.
xrleak VI DI VSS rhigh w=0.5u l=1838u b=0

* offset actuator
* Feed the actuator gate through its own resistor, so the whole loop crosses net VIG (two terminals) for loop breaking.
xrvi VI VIG VSS rppd w=1u l=38u b=0
* 20 uA steered through the 2 kOhm branch resistors moves the post input by +-31 mV at +-0.3 V of VI - DI and +-37 mV at +-0.4 V,
* well inside the integrator's swing.
xmap VBP VIG ACTP VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xman VBN DI ACTN VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
xrap ACTP ACTT VSS rppd w=1u l=15.25u b=0
xran ACTN ACTT VSS rppd w=1u l=15.25u b=0
xmat ACTT IBD VSS VSS sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

* first stage
* 9.4 uA per unit, 32 units a side, because this stage sits outside the null
xq3p01 D1P POP EM3 VSS npn13G2 Nx=1
xq3p02 D1P POP EM3 VSS npn13G2 Nx=1
xq3p03 D1P POP EM3 VSS npn13G2 Nx=1
xq3p04 D1P POP EM3 VSS npn13G2 Nx=1
xq3p05 D1P POP EM3 VSS npn13G2 Nx=1
xq3p06 D1P POP EM3 VSS npn13G2 Nx=1
xq3p07 D1P POP EM3 VSS npn13G2 Nx=1
xq3p08 D1P POP EM3 VSS npn13G2 Nx=1
xq3p09 D1P POP EM3 VSS npn13G2 Nx=1
xq3p10 D1P POP EM3 VSS npn13G2 Nx=1
xq3p11 D1P POP EM3 VSS npn13G2 Nx=1
xq3p12 D1P POP EM3 VSS npn13G2 Nx=1
xq3p13 D1P POP EM3 VSS npn13G2 Nx=1
xq3p14 D1P POP EM3 VSS npn13G2 Nx=1
xq3p15 D1P POP EM3 VSS npn13G2 Nx=1
xq3p16 D1P POP EM3 VSS npn13G2 Nx=1
xq3p17 D1P POP EM3 VSS npn13G2 Nx=1
xq3p18 D1P POP EM3 VSS npn13G2 Nx=1
xq3p19 D1P POP EM3 VSS npn13G2 Nx=1
xq3p20 D1P POP EM3 VSS npn13G2 Nx=1
xq3p21 D1P POP EM3 VSS npn13G2 Nx=1
xq3p22 D1P POP EM3 VSS npn13G2 Nx=1
xq3p23 D1P POP EM3 VSS npn13G2 Nx=1
xq3p24 D1P POP EM3 VSS npn13G2 Nx=1
xq3p25 D1P POP EM3 VSS npn13G2 Nx=1
xq3p26 D1P POP EM3 VSS npn13G2 Nx=1
xq3p27 D1P POP EM3 VSS npn13G2 Nx=1
xq3p28 D1P POP EM3 VSS npn13G2 Nx=1
xq3p29 D1P POP EM3 VSS npn13G2 Nx=1
xq3p30 D1P POP EM3 VSS npn13G2 Nx=1
xq3p31 D1P POP EM3 VSS npn13G2 Nx=1
xq3p32 D1P POP EM3 VSS npn13G2 Nx=1
xq3n01 D1N PON EM3 VSS npn13G2 Nx=1
xq3n02 D1N PON EM3 VSS npn13G2 Nx=1
xq3n03 D1N PON EM3 VSS npn13G2 Nx=1
xq3n04 D1N PON EM3 VSS npn13G2 Nx=1
xq3n05 D1N PON EM3 VSS npn13G2 Nx=1
xq3n06 D1N PON EM3 VSS npn13G2 Nx=1
xq3n07 D1N PON EM3 VSS npn13G2 Nx=1
xq3n08 D1N PON EM3 VSS npn13G2 Nx=1
xq3n09 D1N PON EM3 VSS npn13G2 Nx=1
xq3n10 D1N PON EM3 VSS npn13G2 Nx=1
xq3n11 D1N PON EM3 VSS npn13G2 Nx=1
xq3n12 D1N PON EM3 VSS npn13G2 Nx=1
xq3n13 D1N PON EM3 VSS npn13G2 Nx=1
xq3n14 D1N PON EM3 VSS npn13G2 Nx=1
xq3n15 D1N PON EM3 VSS npn13G2 Nx=1
xq3n16 D1N PON EM3 VSS npn13G2 Nx=1
xq3n17 D1N PON EM3 VSS npn13G2 Nx=1
xq3n18 D1N PON EM3 VSS npn13G2 Nx=1
xq3n19 D1N PON EM3 VSS npn13G2 Nx=1
xq3n20 D1N PON EM3 VSS npn13G2 Nx=1
xq3n21 D1N PON EM3 VSS npn13G2 Nx=1
xq3n22 D1N PON EM3 VSS npn13G2 Nx=1
xq3n23 D1N PON EM3 VSS npn13G2 Nx=1
xq3n24 D1N PON EM3 VSS npn13G2 Nx=1
xq3n25 D1N PON EM3 VSS npn13G2 Nx=1
xq3n26 D1N PON EM3 VSS npn13G2 Nx=1
xq3n27 D1N PON EM3 VSS npn13G2 Nx=1
xq3n28 D1N PON EM3 VSS npn13G2 Nx=1
xq3n29 D1N PON EM3 VSS npn13G2 Nx=1
xq3n30 D1N PON EM3 VSS npn13G2 Nx=1
xq3n31 D1N PON EM3 VSS npn13G2 Nx=1
xq3n32 D1N PON EM3 VSS npn13G2 Nx=1
xmt3 EM3 IBD VSS VSS sg13_hv_nmos w=240u l=1u ng=24 as=47.5p ad=47.5p ps=259.5u pd=259.5u
* The high level sits 0.2 V below VDD, also the dump cascode bias, and the swing is 0.3 V.
* The low level then stays within 0.3 V of the highest post output, so the pair does not saturate.
xrc1 VDD S1 VSS rppd w=4u l=5u b=0
xrl1p S1 D1P VSS rppd w=4u l=7.56u b=0
xrl1n S1 D1N VSS rppd w=4u l=7.56u b=0

* second stage data pair
xq4p01 D2N D1P EM4 VSS npn13G2 Nx=1
xq4p02 D2N D1P EM4 VSS npn13G2 Nx=1
xq4p03 D2N D1P EM4 VSS npn13G2 Nx=1
xq4p04 D2N D1P EM4 VSS npn13G2 Nx=1
xq4n01 D2P D1N EM4 VSS npn13G2 Nx=1
xq4n02 D2P D1N EM4 VSS npn13G2 Nx=1
xq4n03 D2P D1N EM4 VSS npn13G2 Nx=1
xq4n04 D2P D1N EM4 VSS npn13G2 Nx=1
* Keep 20 uA in the data pair while disarmed to hold its VCE below 1.4 V.
xmk4 EM4 IBD VSS VSS sg13_hv_nmos w=8u l=1u ng=1 as=3.04p ad=3.04p ps=16.76u pd=16.76u

* dump cascode
xq4d01 D2P S1 EMD VSS npn13G2 Nx=1
xq4d02 D2P S1 EMD VSS npn13G2 Nx=1
xq4d03 D2P S1 EMD VSS npn13G2 Nx=1
xq4d04 D2P S1 EMD VSS npn13G2 Nx=1
* Keep 10 uA in the dump cascode while armed. With the steering device off, EMD
* otherwise sat between two junctions at nanoamperes and Newton diverged there
* during a large echo (headroom at ss_cold). The same 10 uA is drawn from D2N,
* so the second stage stays balanced.
xmkd EMD IBD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xmkb D2N IBD VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u

* arm steering
xq5p01 EM4 ARMP EM5 VSS npn13G2 Nx=1
xq5p02 EM4 ARMP EM5 VSS npn13G2 Nx=1
xq5p03 EM4 ARMP EM5 VSS npn13G2 Nx=1
xq5p04 EM4 ARMP EM5 VSS npn13G2 Nx=1
xq5n01 EMD ARMN EM5 VSS npn13G2 Nx=1
xq5n02 EMD ARMN EM5 VSS npn13G2 Nx=1
xq5n03 EMD ARMN EM5 VSS npn13G2 Nx=1
xq5n04 EMD ARMN EM5 VSS npn13G2 Nx=1
* 0.8 mA with only about 0.45 V of drain headroom at 2.25 V and -40 C
xmt5 EM5 IBD VSS VSS sg13_hv_nmos w=320u l=1u ng=32 as=62.7p ad=62.7p ps=342.5u pd=342.5u

* second stage loads
* 0.15 V common drop and 0.25 V swing, so the data pair and the dump cascode stay out of saturation
xrc2 VDD S2 VSS rppd w=4u l=2.68u b=0
xrl2p S2 D2P VSS rppd w=2u l=2.21u b=0
xrl2n S2 D2N VSS rppd w=2u l=2.21u b=0

* output stage
xq6p01 OUTN D2P EM6 VSS npn13G2 Nx=1
xq6p02 OUTN D2P EM6 VSS npn13G2 Nx=1
xq6p03 OUTN D2P EM6 VSS npn13G2 Nx=1
xq6p04 OUTN D2P EM6 VSS npn13G2 Nx=1
xq6n01 OUTP D2N EM6 VSS npn13G2 Nx=1
xq6n02 OUTP D2N EM6 VSS npn13G2 Nx=1
xq6n03 OUTP D2N EM6 VSS npn13G2 Nx=1
xq6n04 OUTP D2N EM6 VSS npn13G2 Nx=1
xmt6 EM6 IBD VSS VSS sg13_hv_nmos w=400u l=1u ng=40 as=77.9p ad=77.9p ps=425.6u pd=425.6u
* 0.35 V swing a side holds the output pair's base-collector forward bias under 0.3 V
xrop VDD OUTP VSS rppd w=2u l=2.3u b=0
xron VDD OUTN VSS rppd w=2u l=2.3u b=0

.ends disc
