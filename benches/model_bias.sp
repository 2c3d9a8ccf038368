* model_bias: the whole stage with the carrier off, code to vg, the envelope pole and a full-scale code step
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/polar_pa.spice"
.include "@ROOT@/ip/env_bias.spice"
.include "@ROOT@/ip/coil.spice"
.include "@ROOT@/benches/pad.spice"
.param ib=17u code=0 code_to=0 t_up=@UP_NS@n t_down=@DOWN_NS@n t_edge=0.2n
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'
.param to0='code_to - 2*floor(code_to/2)'
.param to1='floor(code_to/2) - 2*floor(code_to/4)'
.param to2='floor(code_to/4) - 2*floor(code_to/8)'
.param to3='floor(code_to/8)'

vdd vdd 0 {vdd}
vrf src 0 dc 0
rsrc src rfin 50
iib 0 ibs dc {ib}
rib ibs ibias 50

* each bit steps from code to code_to at t_up and back at t_down
vd0 c0 0 pwl(0 {vdd*bit0} {t_up} {vdd*bit0} {t_up+t_edge} {vdd*to0} {t_down} {vdd*to0} {t_down+t_edge} {vdd*bit0})
rd0 c0 d0 50
vd1 c1 0 pwl(0 {vdd*bit1} {t_up} {vdd*bit1} {t_up+t_edge} {vdd*to1} {t_down} {vdd*to1} {t_down+t_edge} {vdd*bit1})
rd1 c1 d1 50
vd2 c2 0 pwl(0 {vdd*bit2} {t_up} {vdd*bit2} {t_up+t_edge} {vdd*to2} {t_down} {vdd*to2} {t_down+t_edge} {vdd*bit2})
rd2 c2 d2 50
vd3 c3 0 pwl(0 {vdd*bit3} {t_up} {vdd*bit3} {t_up+t_edge} {vdd*to3} {t_down} {vdd*to3} {t_down+t_edge} {vdd*bit3})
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
save v(xdut.vg) v(xdut.vb)

* Code to vg, each code its own operating point. The carrier moves the mean vg at code 15 by
* well under an LSB (vg_shift_mv of the model_codes bench), so it is left off here.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  alterparam code_to = $code
  reset
  op
  let vg_op = v(xdut.vg)
  let vb_op = v(xdut.vb)
  echo "vg_op_$code = $&vg_op"
  echo "vb_op_$code = $&vb_op"
  destroy all
end

* envelope pole
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  alterparam code_to = $code
  reset
  ac dec 20 10k 1g
  let gain = mag(v(xdut.vg))
  wrdata pole_{$code}.txt gain
  destroy all
end

* slew, carrier off
alterparam code = 0
alterparam code_to = 15
reset
tran 0.25n @END_NS@n
wrdata step.txt v(xdut.vg)
destroy all
.endc
.end
