* model_step: the whole stage with the carrier on from code 0's operating point, stepped to code 15
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/polar_pa.spice"
.include "@ROOT@/ip/env_bias.spice"
.include "@ROOT@/ip/coil.spice"
.include "@ROOT@/benches/pad.spice"
.param vrf=0.4 fc=2.44g ib=17u t_step=@STEP_NS@n t_edge=0.2n

* The walk's reltol halves this long record's CPU time. Against 1e-4 at tt the settling time did
* not move and vg and vb moved by under 0.1 mV, while the amplitude read 1.7 mV (0.5%) low.
.option reltol=5e-4

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
iib 0 ibs dc {ib}
rib ibs ibias 50

* every bit rises together at t_step
vd0 c0 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vdd})
rd0 c0 d0 50
vd1 c1 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vdd})
rd1 c1 d1 50
vd2 c2 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vdd})
rd2 c2 d2 50
vd3 c3 0 pwl(0 0 {t_step} 0 {t_step+t_edge} {vdd})
rd3 c3 d3 50
rload rfout 0 50

xdut vdd 0 rfin rfout lx ibias d0 d1 d2 d3 polar_pa
xcoil vdd lx coil
xpad rfout 0 pad

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.vg) v(xdut.vb)
tran 10p @END_NS@n
wrdata step.txt v(rfout) v(xdut.vg) v(xdut.vb)
.endc
.end
