* Weak-inversion level shifter
.subckt lvl_shift x vg_force vbp4 vdd vss

* M3 follower, weak inversion at I_4
* Wide and at 0.2 um, where the PMOS threshold is lowest, so x stays high
* enough for M1's saturation at code 0 (ff_hot is the worst).
xm3 vss x vg_force vg_force sg13_lv_pmos w=1200u l=0.2u ng=240

* M4, about 80 uA, wide so that it stays saturated with vg(15) near vdd - 0.15 V
xm4 vg_force vbp4 vdd vdd sg13_lv_pmos w=224u l=0.5u ng=28

* loop compensation, 3 pF
xcc x vss cap_cmim w=45u l=45u
.ends lvl_shift
