* KULTA receiver channel
.subckt kulta INP INN OUTP OUTN GAIN1 GAIN0 WALK2 WALK1 WALK0 VDD DVDD VSS

* blocks
xbias GAIN1 GAIN0 WALK2 WALK1 WALK0 VCP VCN VXR IBT IBP IBD IBA ITH IWALK VDD DVDD VSS bias
xquad INP INN VCP VCN XP XN VDUM VSS quad
xtia XP XN TP TN VXR IBT VDUM VDD VSS tia
xdisc TP TN PIP PIN POP PON ARMP ARMN IWALK IBD OUTP OUTN VDD VSS disc
xpost PIP PIN POP PON IBP VDD VSS post
xarm TP TN ITH ARMP ARMN IBA VDD VSS arm

* wire loads, estimated from the floorplan
* Plain capacitors stand for routing outside the drawn quad, whose extraction
* carries the wiring of XP, XN, VCP and VCN.
cw_tp TP VSS 60f
cw_tn TN VSS 60f
cw_pip PIP VSS 20f
cw_pin PIN VSS 20f
cw_pop POP VSS 20f
cw_pon PON VSS 20f
cw_armp ARMP VSS 30f
cw_armn ARMN VSS 30f
cw_vxr VXR VSS 50f
cw_ibt IBT VSS 50f
cw_ibp IBP VSS 50f
cw_ibd IBD VSS 50f
cw_iba IBA VSS 50f
cw_ith ITH VSS 50f
cw_iwalk IWALK VSS 50f

* dummy bias
* Instanced last, because the kit draws mismatch in netlist order and a
* device added ahead would re-draw every instance after it.
xdummy VDD VDUM VSS dmybias
.ends kulta
