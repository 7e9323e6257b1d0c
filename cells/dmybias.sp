* KULTA dummy bias

.subckt dmybias VDD VDUM VSS

* feed
* About 1 uA into the bases of the 40 dummy HBTs of the quad and the TIA,
* whose collectors and emitters sit on VSS, holds each near 0.7 V (0.5 V at
* ss_hot, 0.8 V at ff_cold). The kit's HBT never converges by Newton at
* zero bias, so dummies with every terminal on VSS forced gmin stepping in
* every operating point of the channel.
xrfeed VDD VDUM VSS rhigh w=0.5u l=740u b=0

.ends dmybias
