Delay spread by block
=====================

The delay_sigma row holds the channel delay at 20 uA and gain 1 over 20
fixed-seed mismatch samples. Its worst corner is ss_hot. To find where the
spread comes from, ``make delay-split`` (``kulta/split.py``, outside CI)
runs the mc bench at ss_hot with mismatch everywhere and then reruns each
sample deck, with the same seed, with mismatch left on in one block or one
class of devices only (mm_ok=0 on every other device). A device with
mm_ok=0 draws no number, so the draws in a split run are not the ones the
full run gave that block: each sigma estimates one share from the same
seeds, and the shares add in power only roughly. With 20 samples each sigma
is uncertain by about 16 % (one standard deviation).

By block
--------
Run of 2026-12-21 on the cells with the TIA's end dummies and before its
start-up devices and the arm's degeneration were added, with the mc bench's
100 ps time step (``build/split``):

=============  ===========  ===========
Mismatch in    Sigma (ps)   Spread (ps)
=============  ===========  ===========
all            5.94         21.1
bias           2.68         8.5
tia            2.28         8.1
post           2.31         9.6
disc           2.31         9.3
quad           0.34         1.2
arm            0.03         0.1
=============  ===========  ===========

The arm and the quad give almost nothing, which also shows that the time
step adds no spread of its own. Four blocks give 2.3 to 2.7 ps each, and
none dominates.

By device class
---------------
Run of 2026-12-21 on the present cells with the mc bench's 25 ps step
(``build/split2``; the full run is ``signoff sim signoff/kulta.toml mc
--samples 20`` at ss_hot, 5.66 ps):

===================================  ===========
Mismatch in                          Sigma (ps)
===================================  ===========
bias, HBTs                           2.66
bias, MOS devices and passives       1.13
tia, HBTs                            0.99
tia, MOS devices and passives        4.12
post, HBTs                           2.10
post, MOS devices and passives       0.38
disc, HBTs                           1.79
disc, MOS devices and passives       2.27
===================================  ===========

Within the TIA's MOS devices and passives (``build/split3``, same full
run): its NMOS devices give 2.06 ps, its PMOS devices 1.52 ps, its rppd
resistors 1.17 ps and its MIM capacitors 0.98 ps.

The bias block's share is its HBTs, which are the PTAT core's 16 and 64
units: their draws move the core current by about 0.8 % (sigma) and every
bias current with it. The TIA's share is in its MOS devices and passives,
not in its HBTs, and within them no class dominates either; the NMOS
share includes the stage tail mirror from IBT, to whose copies the channel
delay moves by about 1.3 ps per percent. No single change brings the total
to 3.9 ps: at least the
TIA's MOS devices and passives, the core and the post's and discriminator's
HBTs would all have to shrink.
