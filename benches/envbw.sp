* envbw: envelope path, AC current at x to the cascode gate at each code
.include ip/polar_pa.spice
.include ip/env_bias.spice
.include ip/coil.spice
.include benches/pad.spice
.param ib=17u code=15
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'

vdd vdd 0 {vdd}
vrf src 0 dc 0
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

* A code's current enters at x, so the test current does too; I_B stays at DC
iinject 0 xdut.xbias.x dc 0 ac 1


.control
set wr_singlescale
set wr_vecnames
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 20 10k 1g
  let gain = mag(v(xdut.vg))
  wrdata envbw_{$code}.txt gain
  destroy all
end
rusage time
.endc
.end
