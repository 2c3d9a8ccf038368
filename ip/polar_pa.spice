* polar_pa top level
.subckt polar_pa vdd vss rfin rfout lx ibias d0 d1 d2 d3
xpre rfin in in drv vdd vss preamp
xpa drv vb vg lx vss pa_cascode
xout lx rfout vss out_match
xbias vdd vss ibias d0 d1 d2 d3 vg vg vb env_bias
xdecap vdd vss decap

* wire loads between the leaves
xcwg vg vss cparasitic c=20f
xcwd lx vss cparasitic c=20f
.ends polar_pa
