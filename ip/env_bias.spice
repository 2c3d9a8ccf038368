* Envelope bias
.subckt env_bias vdd vss ibias d0 d1 d2 d3 vg_force vg_sense vb
xdac vdd vss ibias d0 d1 d2 d3 x ret vb vbp4 env_dac
xfb x vg_sense ret vdd vss fb_pair
xshift x vg_force vbp4 vdd vss lvl_shift

* wire load between the three leaves
xcwx x vss cparasitic c=30f
.ends env_bias
