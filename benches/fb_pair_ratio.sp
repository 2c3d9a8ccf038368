* fb_pair: M2 against one finger of M1 at the code-15 operating point
vdd vdd 0 {vdd}
vgs gs 0 0.84
rgs gs vg_sense 50
vx xs 0 0.53
rx xs x 1
vret rs 0 0.68
rret rs ret 1

xdut x vg_sense ret vdd 0 fb_pair

.control
op
let i1 = -i(vx)*1e6
let i2 = -i(vret)*1e6
let ratio = 9*i2/i1
echo "i1_ua = $&i1"
echo "i2_ua = $&i2"
echo "m2_ratio = $&ratio"
.endc
.end
