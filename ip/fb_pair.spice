* Sense replica and feedback device
.subckt fb_pair x vg_sense ret vdd vss

* M1, 9 fingers of the M_O2 cell, so vg at code 15 stays more than 0.15 V under vdd at ss_cold
xm1_1 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_2 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_3 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_4 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_5 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_6 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_7 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_8 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u
xm1_9 x vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u

* M2, one finger of the same cell
xm2 r2 vg_sense s1 vss sg13_lv_nmos w=0.5u l=0.13u

* Tied-off gates of the shared row, gate on s1. LVS keeps the ones whose two
* strips differ: the one between M2's drain and M1's, and the inner end dummy
* at each end, which meets an M1 drain. They carry only leakage.
xmt r2 s1 x vss sg13_lv_nmos w=0.5u l=0.13u
xmd1 x s1 s1 vss sg13_lv_nmos w=0.5u l=0.13u
xmd2 x s1 s1 vss sg13_lv_nmos w=0.5u l=0.13u

* M2's cascode holds r2 one V_GS under vg, near x, because at 0.13 um DIBL
* sets M2's current more than its width does.
xmc2 ret vg_sense r2 vss sg13_lv_nmos w=20u l=0.5u

* Replica of M_O1's drop, fully on from vdd. It lifts s1 by about half of
* what M_O1 lifts s2 at the pulse peak, so M_O2's pulse follows M1 when M_O1
* is weak (hot, low supply).
xrep s1 vdd vss vss sg13_lv_nmos w=12u l=0.13u
.ends fb_pair
