* pout: code 15, carrier on, from the operating point
.include ip/polar_pa.spice
.include ip/env_bias.spice
.param vrf=0.4 fc=2.44g ib=17u

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
iib 0 ibs {ib}
rib ibs ibias 50
vd0 c0 0 {vdd}
rd0 c0 d0 50
vd1 c1 0 {vdd}
rd1 c1 d1 50
vd2 c2 0 {vdd}
rd2 c2 d2 50
vd3 c3 0 {vdd}
rd3 c3 d3 50
rload rfout 0 50

xdut vdd 0 rfin rfout ibias d0 d1 d2 d3 polar_pa

* M_O2's channel current, from a kit device of its size whose terminals copy
* M_O2's voltages. Extraction renames the devices, and a port current would
* carry the neutralization and junction capacitance too.
eprobed probed 0 xdut.d 0 1
eprobeg probeg 0 xdut.vg 0 1
eprobes probes 0 xdut.xpa.s2 0 1
xprobe probed probeg probes 0 sg13_lv_nmos w=118.5u l=0.13u ng=237

.control
set wr_singlescale
set wr_vecnames
save v(rfout) i(vdd) v(xdut.d) v(xdut.vg) v(xdut.xpa.g1) v(xdut.xpa.s2) l.xdut.xout.l1#branch @n.xprobe.nsg13_lv_nmos[ids]
tran 10p 20n
rusage time
wrdata pout.txt v(rfout) i(vdd)
let id_mo2 = @n.xprobe.nsg13_lv_nmos[ids]
wrdata drain.txt v(xdut.d) id_mo2

* coil loss
let coil_power = l.xdut.xout.l1#branch^2 * @r.xdut.xout.r1[resistance]
meas tran coil_loss avg coil_power from=10n to=20n
let coil_loss_mw = coil_loss*1e3
echo "coil_loss_mw = $&coil_loss_mw"

* stress of the cascode pair, magnitudes
meas tran vd_max max v(xdut.d) from=10n to=20n
meas tran vg_avg avg v(xdut.vg) from=10n to=20n
let vgs1 = abs(v(xdut.xpa.g1))
let vgd1 = abs(v(xdut.xpa.g1) - v(xdut.xpa.s2))
let vds1 = abs(v(xdut.xpa.s2))
let vgs2 = abs(v(xdut.vg) - v(xdut.xpa.s2))
let vgd2 = abs(v(xdut.d) - v(xdut.vg))
let vds2 = abs(v(xdut.d) - v(xdut.xpa.s2))
meas tran vgs1_max max vgs1 from=10n to=20n
meas tran vgd1_max max vgd1 from=10n to=20n
meas tran vds1_max max vds1 from=10n to=20n
meas tran vgs2_max max vgs2 from=10n to=20n
meas tran vgd2_max max vgd2 from=10n to=20n
meas tran vds2_max max vds2 from=10n to=20n
let stress = max(vgs1_max, vgd1_max)
let stress = max(stress, vds1_max)
let stress = max(stress, vgs2_max)
let stress = max(stress, vgd2_max)
let stress = max(stress, vds2_max)
echo "stress_max_v = $&stress"
.endc
.end
