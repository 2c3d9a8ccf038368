* startup: supply ramp 0 to vdd in 1 us, codes 0 and 15, carrier off, against each code's operating point
.include ip/polar_pa.spice
.include ip/env_bias.spice
.include ip/coil.spice
.include benches/pad.spice
.param ib=17u code=15 ramp=1
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'

* ramp = 0 holds the supply at vdd for the operating point
vdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
vrf src 0 dc 0
rsrc src rfin 50
iib 0 ibs {ib}
rib ibs ibias 50

* the code pins follow the supply through 50 ohm, as CMOS levels from the same rail would
ed0 c0 0 vdd 0 {bit0}
rd0 c0 d0 50
ed1 c1 0 vdd 0 {bit1}
rd1 c1 d1 50
ed2 c2 0 vdd 0 {bit2}
rd2 c2 d2 50
ed3 c3 0 vdd 0 {bit3}
rd3 c3 d3 50
rload rfout 0 50

xdut vdd 0 rfin rfout lx ibias d0 d1 d2 d3 polar_pa
xcoil vdd lx coil
xpad rfout 0 pad

.control
set wr_singlescale
set wr_vecnames
foreach code 0 15
  alterparam code = $code
  alterparam ramp = 0
  reset
  op
  let vg_at = v(xdut.vg)
  let in_at = v(xdut.in)
  set vg_op = "$&vg_at"
  set in_op = "$&in_at"
  echo "vg_op_$code = $vg_op"
  destroy all

  alterparam ramp = 1
  reset
  save v(xdut.vg) v(xdut.in)
  tran 5n 8u uic
  let vg_op = 0*v(xdut.vg) + $vg_op
  let in_op = 0*v(xdut.in) + $in_op
  wrdata startup_{$code}.txt v(xdut.vg) vg_op v(xdut.in) in_op
  destroy all
end
rusage time
.endc
.end
