* startup: supply ramp 0 to vdd in 1 us, code 15, carrier off
.include ip/polar_pa.spice
.include ip/env_bias.spice
.include ip/coil.spice
.include benches/pad.spice
.param ib=17u

vdd vdd 0 pwl(0 0 1u {vdd})
vrf src 0 dc 0
rsrc src rfin 50
iib 0 ibs {ib}
rib ibs ibias 50
rd0 vdd d0 50
rd1 vdd d1 50
rd2 vdd d2 50
rd3 vdd d3 50
rload rfout 0 50

xdut vdd 0 rfin rfout lx ibias d0 d1 d2 d3 polar_pa
xcoil vdd lx coil
xpad rfout 0 pad

.control
set wr_singlescale
set wr_vecnames
save v(xdut.vg) v(xdut.in)
tran 5n 8u uic
wrdata startup.txt v(xdut.vg) v(xdut.in)
rusage time
.endc
.end
