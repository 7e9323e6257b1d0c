* Written for the stability tests: three fingers of the TIA's devices as an
* extraction names them, drain and source either way round.
.subckt tia XP XN TP TN VXR IBT VDD VSS
X52 coll1p VDD load1p VSS sg13_hv_nmos w=10u l=0.45u
X305 load1p VDD coll1p VSS sg13_hv_nmos w=10u l=0.45u
X27 coll1n VDD load1n VSS sg13_hv_nmos w=10u l=0.45u
X112 load1n VDD coll1n VSS sg13_hv_nmos w=10u l=0.45u
X9 XP trimgate trimsp trimsp sg13_hv_pmos w=10u l=0.45u
X7 trimsp trimgate XP trimsp sg13_hv_pmos w=10u l=0.45u
X11 trimsn trimfilter XN trimsn sg13_hv_pmos w=10u l=0.45u
X252 cmfbdiode sensegate cms1 VSS sg13_hv_nmos w=2u l=1u
C1 coll1p VSS 1f
.ends tia
