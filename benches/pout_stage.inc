* The stage at code 15 with the carrier on, between the die rails vdd_die and vss_die that the
* including deck feeds; its measurements at the end of a 20 ns transient
.param vrf=0.4 fc=2.44g ib=17u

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

xdut vdd_die vss_die rfin rfout lx ibias d0 d1 d2 d3 polar_pa
xcoil vdd_die lx coil
xpad rfout vss_die pad

* M_O2's channel current, from a kit device of its size whose terminals copy
* M_O2's voltages. Extraction renames the devices, and a port current would
* carry the neutralization and junction capacitance too.
eprobed probed 0 lx vss_die 1
eprobeg probeg 0 xdut.vg vss_die 1
eprobes probes 0 xdut.xpa.s2 vss_die 1
xprobe probed probeg probes 0 sg13_lv_nmos w=118.5u l=0.13u ng=237

.control
set wr_singlescale
set wr_vecnames
save v(rfout) i(vdd) v(lx) v(vdd_die) v(vss_die) v(xdut.vg) v(xdut.xpa.g1) v(xdut.xpa.s2)
+ v(xdut.in) v(xdut.drv) v(xdut.xpre.gp) l.xcoil.l1#branch @n.xprobe.nsg13_lv_nmos[ids]
tran 10p 20n
rusage time
wrdata pout.txt v(rfout) i(vdd)
let id_mo2 = @n.xprobe.nsg13_lv_nmos[ids]
let drain = v(lx) - v(vss_die)
wrdata drain.txt drain id_mo2

* coil loss
let coil_power = l.xcoil.l1#branch^2 * @r.xcoil.r1[resistance]
meas tran coil_loss avg coil_power from=10n to=20n
let coil_loss_mw = coil_loss*1e3
echo "coil_loss_mw = $&coil_loss_mw"

* die rail, peak to peak
let rail = v(vdd_die) - v(vss_die)
meas tran rail_max max rail from=10n to=20n
meas tran rail_min min rail from=10n to=20n
let ripple_mv = (rail_max - rail_min)*1e3
echo "rail_ripple_mv = $&ripple_mv"

* cascode gate against the die's vss, peak to peak
let vg_die = v(xdut.vg) - v(vss_die)
meas tran vg_max max vg_die from=10n to=20n
meas tran vg_min min vg_die from=10n to=20n
let vg_ripple_mv = (vg_max - vg_min)*1e3
echo "vg_ripple_mv = $&vg_ripple_mv"

* Stress of every carrier-path device, magnitudes against the die rails: the
* preamplifier's NMOS and PMOS, M_O1 and M_O2. The bulks sit on the rails.
let vdie = v(vdd_die)
let gnd = v(vss_die)
let vgs_pn = abs(v(xdut.in) - gnd)
let vgd_pn = abs(v(xdut.in) - v(xdut.drv))
let vds_pn = abs(v(xdut.drv) - gnd)
let vgs_pp = abs(vdie - v(xdut.xpre.gp))
let vgd_pp = abs(v(xdut.xpre.gp) - v(xdut.drv))
let vds_pp = abs(vdie - v(xdut.drv))
let vgs1 = abs(v(xdut.xpa.g1) - gnd)
let vgd1 = abs(v(xdut.xpa.g1) - v(xdut.xpa.s2))
let vds1 = abs(v(xdut.xpa.s2) - gnd)
let vgs2 = abs(v(xdut.vg) - v(xdut.xpa.s2))
let vgd2 = abs(v(lx) - v(xdut.vg))
let vds2 = abs(v(lx) - v(xdut.xpa.s2))
let vdb2 = abs(v(lx) - gnd)
set pairs = ( vgs_pn vgd_pn vds_pn vgs_pp vgd_pp vds_pp vgs1 vgd1 vds1 vgs2 vgd2 vds2 )
let stress = 0
foreach pair $pairs
  meas tran peak max $pair from=10n to=20n
  echo "{$pair}_max_v = $&peak"
  let stress = max(stress, peak)
end
echo "stress_max_v = $&stress"
meas tran vdb_max max vdb2 from=10n to=20n
echo "vdb_max_v = $&vdb_max"
meas tran vg_avg avg v(xdut.vg) from=10n to=20n
.endc
