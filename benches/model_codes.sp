* model_codes: the whole stage at each listed code with the carrier on, each its own transient from its operating point
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/polar_pa.spice"
.include "@ROOT@/ip/env_bias.spice"
.include "@ROOT@/ip/coil.spice"
.include "@ROOT@/benches/pad.spice"
.param vrf=0.4 fc=2.44g ib=17u code=15
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
iib 0 ibs dc {ib}
rib ibs ibias 50
vd0 c0 0 {vdd*bit0}
rd0 c0 d0 50
vd1 c1 0 {vdd*bit1}
rd1 c1 d1 50
vd2 c2 0 {vdd*bit2}
rd2 c2 d2 50
vd3 c3 0 {vdd*bit3}
rd3 c3 d3 50
rload rfout 0 50

xdut vdd 0 rfin rfout lx ibias d0 d1 d2 d3 polar_pa
xcoil vdd lx coil
xpad rfout 0 pad

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(xdut.vg) v(xdut.vb)
foreach code @CODES@
  alterparam code = $code
  reset
  tran 10p @END_NS@n
  wrdata stage_{$code}.txt v(rfout) v(xdut.vg) v(xdut.vb)
  destroy all
end
.endc
.end
