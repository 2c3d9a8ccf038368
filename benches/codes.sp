* codes: each envelope code its own transient from its operating point
.include ip/coil.spice
.include benches/pad.spice
.include benches/phase_words.inc
.param vrf=0.4 fc=2.44g ib=17u code=15
.param bit0='code - 2*floor(code/2)'
.param bit1='floor(code/2) - 2*floor(code/4)'
.param bit2='floor(code/4) - 2*floor(code/8)'
.param bit3='floor(code/8)'

* The carrier leads by the code's default phase word, as the modulator applies it
.param pd_deg='pd_lsb_deg*(code==0 ? pd_word_0 : code==1 ? pd_word_1 : code==2 ? pd_word_2 :
+ code==3 ? pd_word_3 : code==4 ? pd_word_4 : code==5 ? pd_word_5 : code==6 ? pd_word_6 :
+ code==7 ? pd_word_7 : code==8 ? pd_word_8 : code==9 ? pd_word_9 : code==10 ? pd_word_10 :
+ code==11 ? pd_word_11 : code==12 ? pd_word_12 : code==13 ? pd_word_13 : code==14 ? pd_word_14 :
+ pd_word_15)'

* The carrier starts at a rising zero crossing and is delayed so that it leads by pd_deg. Started
* mid-swing, it kicked the preamplifier's self-bias, and code 0 read 5.5 deg off after 16 ns.
.param pd_delay='(pd_deg > 0 ? 360 - pd_deg : 0 - pd_deg)/(360*fc)'

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc} {pd_delay} 0 0)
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

* applied carrier phase, one volt a degree, kept beside each record
vpd pd 0 {pd_deg}
rpd pd 0 1meg

* The stage as polar_pa and env_bias wire it, with 0 V probes at the sense
* pair's x and ret pins, because extraction renames the devices inside
xpre rfin in in drv vdd 0 preamp
xpa drv vb vg lx 0 pa_cascode
xout lx rfout 0 out_match
xdecap vdd 0 decap
xcwg vg 0 cparasitic c=20f
xcwd lx 0 cparasitic c=20f
xcoil vdd lx coil
xpad rfout 0 pad
xdac vdd 0 ibias d0 d1 d2 d3 x ret vb vbp4 env_dac
vprobex x xsense 0
vprober ret rsense 0
xfb xsense vg rsense vdd 0 fb_pair
xshift x vg vbp4 vdd 0 lvl_shift
xcwx x 0 cparasitic c=30f

.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(pd) i(vdd)
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  tran 10p 16n
  wrdata code_{$code}.txt v(rfout) v(pd)
  wrdata supply_{$code}.txt i(vdd)
  destroy all
end
rusage time

* M N at code 15 from the operating point: each unit carries 4/5 I_B plus M I_1,
* where M I_1 is M2's current after the k = 4 return mirror. The keep-alive unit
* carries it too, so 16 units close the loop at code 15.
alterparam code = 15
reset
op
let i1 = i(vprobex)
let i2 = i(vprober)
let mn = 16*i2/(4*i1)
let i1_ua = i1*1e6
echo "mn_15 = $&mn"
echo "i1_15_ua = $&i1_ua"
.endc
.end
