* KULTA Gilbert quad

.subckt quad INP INN VCP VCN XP XN VDUM VSS

* Q1 to Q4 as 16 Nx=1 units each, 94 uA per unit at gain 1/16, gm/IC 34 /V.
* Rows follow the cross-quad layout. Q1 and Q4, and Q2 and Q3, swap columns
* from row to row, so every device has its centroid at the array centre and
* each straight unit has a crossed twin with the same route to its X node.
* row 1
xq1_01 XP VCP INP VSS npn13G2 Nx=1
xq2_01 XN VCN INP VSS npn13G2 Nx=1
xq3_01 XN VCP INN VSS npn13G2 Nx=1
xq4_01 XP VCN INN VSS npn13G2 Nx=1
xq4_02 XP VCN INN VSS npn13G2 Nx=1
xq3_02 XN VCP INN VSS npn13G2 Nx=1
xq2_02 XN VCN INP VSS npn13G2 Nx=1
xq1_02 XP VCP INP VSS npn13G2 Nx=1

* row 2
xq4_03 XP VCN INN VSS npn13G2 Nx=1
xq3_03 XN VCP INN VSS npn13G2 Nx=1
xq2_03 XN VCN INP VSS npn13G2 Nx=1
xq1_03 XP VCP INP VSS npn13G2 Nx=1
xq1_04 XP VCP INP VSS npn13G2 Nx=1
xq2_04 XN VCN INP VSS npn13G2 Nx=1
xq3_04 XN VCP INN VSS npn13G2 Nx=1
xq4_04 XP VCN INN VSS npn13G2 Nx=1

* row 3
xq1_05 XP VCP INP VSS npn13G2 Nx=1
xq2_05 XN VCN INP VSS npn13G2 Nx=1
xq3_05 XN VCP INN VSS npn13G2 Nx=1
xq4_05 XP VCN INN VSS npn13G2 Nx=1
xq4_06 XP VCN INN VSS npn13G2 Nx=1
xq3_06 XN VCP INN VSS npn13G2 Nx=1
xq2_06 XN VCN INP VSS npn13G2 Nx=1
xq1_06 XP VCP INP VSS npn13G2 Nx=1

* row 4
xq4_07 XP VCN INN VSS npn13G2 Nx=1
xq3_07 XN VCP INN VSS npn13G2 Nx=1
xq2_07 XN VCN INP VSS npn13G2 Nx=1
xq1_07 XP VCP INP VSS npn13G2 Nx=1
xq1_08 XP VCP INP VSS npn13G2 Nx=1
xq2_08 XN VCN INP VSS npn13G2 Nx=1
xq3_08 XN VCP INN VSS npn13G2 Nx=1
xq4_08 XP VCN INN VSS npn13G2 Nx=1

* row 5
xq1_09 XP VCP INP VSS npn13G2 Nx=1
xq2_09 XN VCN INP VSS npn13G2 Nx=1
xq3_09 XN VCP INN VSS npn13G2 Nx=1
xq4_09 XP VCN INN VSS npn13G2 Nx=1
xq4_10 XP VCN INN VSS npn13G2 Nx=1
xq3_10 XN VCP INN VSS npn13G2 Nx=1
xq2_10 XN VCN INP VSS npn13G2 Nx=1
xq1_10 XP VCP INP VSS npn13G2 Nx=1

* row 6
xq4_11 XP VCN INN VSS npn13G2 Nx=1
xq3_11 XN VCP INN VSS npn13G2 Nx=1
xq2_11 XN VCN INP VSS npn13G2 Nx=1
xq1_11 XP VCP INP VSS npn13G2 Nx=1
xq1_12 XP VCP INP VSS npn13G2 Nx=1
xq2_12 XN VCN INP VSS npn13G2 Nx=1
xq3_12 XN VCP INN VSS npn13G2 Nx=1
xq4_12 XP VCN INN VSS npn13G2 Nx=1

* row 7
xq1_13 XP VCP INP VSS npn13G2 Nx=1
xq2_13 XN VCN INP VSS npn13G2 Nx=1
xq3_13 XN VCP INN VSS npn13G2 Nx=1
xq4_13 XP VCN INN VSS npn13G2 Nx=1
xq4_14 XP VCN INN VSS npn13G2 Nx=1
xq3_14 XN VCP INN VSS npn13G2 Nx=1
xq2_14 XN VCN INP VSS npn13G2 Nx=1
xq1_14 XP VCP INP VSS npn13G2 Nx=1

* row 8
xq4_15 XP VCN INN VSS npn13G2 Nx=1
xq3_15 XN VCP INN VSS npn13G2 Nx=1
xq2_15 XN VCN INP VSS npn13G2 Nx=1
xq1_15 XP VCP INP VSS npn13G2 Nx=1
xq1_16 XP VCP INP VSS npn13G2 Nx=1
xq2_16 XN VCN INP VSS npn13G2 Nx=1
xq3_16 XN VCP INN VSS npn13G2 Nx=1
xq4_16 XP VCN INN VSS npn13G2 Nx=1

* Emitter bias
* Four rsil units per side, about 343 Ohm at tt, placed ABBA so that both
* sides share the gradient.
xre_p1 INP VSS VSS rsil w=2u l=98u b=3
xre_n1 INN VSS VSS rsil w=2u l=98u b=3
xre_n2 INN VSS VSS rsil w=2u l=98u b=3
xre_p2 INP VSS VSS rsil w=2u l=98u b=3
xre_p3 INP VSS VSS rsil w=2u l=98u b=3
xre_n3 INN VSS VSS rsil w=2u l=98u b=3
xre_n4 INN VSS VSS rsil w=2u l=98u b=3
xre_p4 INP VSS VSS rsil w=2u l=98u b=3

* Base bypass
* About 3 pF each, so the base resistance of the bias taps does not add a
* pole to the common-base input. The VCN capacitor returns to VCP, the
* ladder top at every code, so a code change shares no charge between the
* two base nodes.
xcb_p VCP VSS cap_cmim w=45u l=45u
xcb_n VCN VCP cap_cmim w=45u l=45u

* Dummy ring
* 36 units around the array, collector and emitter on VSS and base on VDUM,
* so that each conducts a few tens of nA. Units at zero bias never converge
* by Newton in the kit's model.
xqd_01 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_02 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_03 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_04 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_05 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_06 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_07 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_08 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_09 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_10 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_11 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_12 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_13 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_14 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_15 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_16 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_17 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_18 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_19 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_20 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_21 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_22 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_23 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_24 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_25 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_26 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_27 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_28 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_29 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_30 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_31 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_32 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_33 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_34 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_35 VSS VDUM VSS VSS npn13G2 Nx=1
xqd_36 VSS VDUM VSS VSS npn13G2 Nx=1

.ends quad
