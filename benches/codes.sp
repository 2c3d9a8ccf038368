* codes: each envelope code its own transient from its operating point
.include ip/polar_pa.spice
.include ip/env_bias.spice
.param vrf=0.4 fc=2.44g ib=17u code=15
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
iib 0 ibs {ib}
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

xdut vdd 0 rfin rfout ibias d0 d1 d2 d3 polar_pa

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  tran 10p 12n
  wrdata code_{$code}.txt v(rfout)
  destroy all
end
rusage time

* M N at code 15 from the operating point: the feedback share of the DAC reference,
* scaled by the share of I_1 that the switched units carry
alterparam code = 15
reset
op
let ifb = @n.xdut.xbias.xdac.xnretout.nsg13_lv_nmos[ids]
let iref = @n.xdut.xbias.xdac.xpref.nsg13_lv_pmos[ids]
let ika = @n.xdut.xbias.xdac.xka.nsg13_lv_pmos[ids]
let i1 = 9*@n.xdut.xbias.xfb.xm1_1.nsg13_lv_nmos[ids]
let mn = ifb/iref*(1 - ika/i1)
let i1_ua = i1*1e6
echo "mn_15 = $&mn"
echo "i1_15_ua = $&i1_ua"
.endc
.end
