* lvl_shift: M4's current into vg with 0.15 V of headroom
vdd vdd 0 {vdd}

* M4's reference diode at 17 uA
xref vbp4 vbp4 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6
iref vbp4 0 17u

* M3 held off, vg_force held 0.15 V under the supply
vxh xh 0 {vdd}
rxh xh x 50
vgf gf 0 {vdd-0.15}
rgf gf vg_force 1

xdut x vg_force vbp4 vdd 0 lvl_shift

.control
op
let i4 = i(vgf)*1e6
echo "i4_ua = $&i4"
.endc
.end
