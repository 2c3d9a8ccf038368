* env_dac_steps: current into x at every code, from the operating point
.param ib=17u code=0
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'

vdd vdd 0 {vdd}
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

* x held near the sense device's drain level at full scale, return mirror idle
vx x 0 0.5
iret ret 0 0
cvb vb 0 50f
cvbp4 vbp4 0 50f

xdut vdd 0 ibias d0 d1 d2 d3 x ret vb vbp4 env_dac

.control
let ix = vector(16)
let ibias_v = vector(16)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let const.ix[$code] = i(vx)
  let const.ibias_v[$code] = v(ibias)
  let ix_ua = i(vx)*1e6
  echo "i_x_ua_$code = $&ix_ua"
  destroy all
end
setplot const

let fs_ua = ix[15]*1e6
echo "fs_ua = $&fs_ua"
let ibias_min_v = vecmin(ibias_v)
let ibias_max_v = vecmax(ibias_v)
echo "ibias_min_v = $&ibias_min_v"
echo "ibias_max_v = $&ibias_max_v"

* steps between adjacent codes against their mean
let step = ix[1,15] - ix[0,14]
let mean_step = (ix[15] - ix[0])/15
let dac_step_min_lsb = vecmin(step)/mean_step

* A dead bias gives even steps of almost nothing, so no figure below half the ideal step.
let ideal_step = 0.8*@iib[dc]
if mean_step > 0.5*ideal_step
  echo "dac_step_min_lsb = $&dac_step_min_lsb"
else
  echo "mean step $&mean_step A is under half the ideal $&ideal_step A"
end
.endc
.end
