* loop: Tian probes in the level-shifter loop and the preamplifier's self-bias loop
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

* The stage as polar_pa wires it, with each loop opened by a probe
xpre rfin in fb drv vdd 0 preamp
xpa drv vb vgf lx 0 pa_cascode
xout lx rfout 0 out_match
xdecap vdd 0 decap
xcoil vdd lx coil
xpad rfout 0 pad
xbias vdd 0 ibias d0 d1 d2 d3 vgf vgs vb env_bias
xcwg vgf 0 cparasitic c=20f
xcwd lx 0 cparasitic c=20f

* Probe: the voltage source's plus node is the injection node
vls vgf vgs dc 0 ac 0
ils 0 vgf dc 0 ac 0
vpre fb in dc 0 ac 0
ipre 0 fb dc 0 ac 0

* Replicas for the saturation margins: kit devices whose terminals copy the
* voltages of M1, M2, M3, M4 and the d0 unit. Extraction renames the devices
* inside the leaves, so their own operating points cannot be read. Every
* switched unit carries one unit current through the same switch, so the d0
* unit stands for all of them (the other units' drains have no unique names).
ecx cx 0 xbias.x 0 1
ecg cg 0 vgs 0 1
ecs1 cs1 0 xbias.xfb.s1 0 1
ecr2 cr2 0 xbias.xfb.r2 0 1
ecf cf 0 vgf 0 1
ecb cb 0 xbias.vbp4 0 1
ecp cp 0 xbias.xdac.pref 0 1
ecu1 cu1 0 xbias.xdac.s1 0 1
xrm1 cx cg cs1 0 sg13_lv_nmos w=0.5u l=0.13u
xrm2 cr2 cg cs1 0 sg13_lv_nmos w=0.5u l=0.13u
xrm3 0 cx cf cf sg13_lv_pmos w=1200u l=0.2u ng=240
xrm4 cf cb vdd vdd sg13_lv_pmos w=224u l=0.5u ng=28
xru1 cu1 cp vdd vdd sg13_lv_pmos w=8u l=1u ng=2

.control
set wr_singlescale
set wr_vecnames
* lowest margins over the codes, kept as variables because destroy clears vectors
set m1min = 1e6
set m2min = 1e6
set m4min = 1e6
set mirrormin = 1e6
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset

  * saturation margins and the follower's overdrive at this code
  op
  let m1 = (@n.xrm1.nsg13_lv_nmos[vds] - @n.xrm1.nsg13_lv_nmos[vdss])*1e3
  let m2 = (@n.xrm2.nsg13_lv_nmos[vds] - @n.xrm2.nsg13_lv_nmos[vdss])*1e3
  let m2offset = (v(xbias.xfb.r2) - v(xbias.x))*1e3
  let m4 = (@n.xrm4.nsg13_lv_pmos[vds] - @n.xrm4.nsg13_lv_pmos[vdss])*1e3
  let m3 = (@n.xrm3.nsg13_lv_pmos[vgs] - @n.xrm3.nsg13_lv_pmos[vth])*1e3
  let mirror = (@n.xru1.nsg13_lv_pmos[vds] - @n.xru1.nsg13_lv_pmos[vdss])*1e3
  echo "m1_margin_mv_$code = $&m1"
  echo "m2_margin_mv_$code = $&m2"
  echo "m2_offset_mv_$code = $&m2offset"
  echo "m4_margin_mv_$code = $&m4"
  echo "m3_overdrive_mv_$code = $&m3"
  echo "mirror_margin_mv_$code = $&mirror"
  if m1 < $m1min
    set m1min = "$&m1"
  end
  if m2 < $m2min
    set m2min = "$&m2"
  end
  if m4 < $m4min
    set m4min = "$&m4"
  end
  if mirror < $mirrormin
    set mirrormin = "$&mirror"
  end
  destroy all

  alter @vls[acmag] = 1
  alter @ils[acmag] = 0
  ac dec 20 100 10g
  set voltage = $curplot
  alter @vls[acmag] = 0
  alter @ils[acmag] = 1
  ac dec 20 100 10g
  set current = $curplot
  let tian = 2*({$voltage}.i(vls)*{$current}.v(vgf) - {$voltage}.v(vgf)*{$current}.i(vls)) + {$voltage}.v(vgf) + {$current}.i(vls)
  let loopgain = -1/(1 - 1/tian)
  wrdata ls_{$code}.txt loopgain
  destroy all
end

alter @vls[acmag] = 0
alter @ils[acmag] = 0
alter @vpre[acmag] = 1
alter @ipre[acmag] = 0
ac dec 20 1k 100g
set voltage = $curplot
alter @vpre[acmag] = 0
alter @ipre[acmag] = 1
ac dec 20 1k 100g
set current = $curplot
let tian = 2*({$voltage}.i(vpre)*{$current}.v(fb) - {$voltage}.v(fb)*{$current}.i(vpre)) + {$voltage}.v(fb) + {$current}.i(vpre)
let loopgain = -1/(1 - 1/tian)
wrdata pre.txt loopgain
echo "m1_margin_min_mv = $m1min"
echo "m2_margin_min_mv = $m2min"
echo "m4_margin_min_mv = $m4min"
echo "mirror_margin_min_mv = $mirrormin"
rusage time
.endc
.end
