* Written for tests/test_merge.py: three fingers of one PMOS device (drain
* and source alternating as Magic writes them), two of an NMOS device, a
* shorted dummy finger, a resistor and two capacitors
.subckt cell A B G VDD VSS
X0 A G VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0
X1 VDD G A VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X2 A G VDD VDD sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 B G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X4 B G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X5 B G VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X6 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=1u pre_layout=0
X7 A B VSS rppd l=10u w=2u
C0 A VSS 1.5e-15
C1 A B 2e-16
.ends cell
