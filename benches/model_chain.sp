* model_chain: preamplifier, cascode pair and match, with the cascode gate and vb driven by the bench
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/ip/coil.spice"
.include "@ROOT@/benches/pad.spice"
.param vrf=0.4 fc=2.44g vgate=@VG_FIRST@ vbias=@VB@

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
vgate gate 0 {vgate}
rgate gate vg 50
vbias bias 0 {vbias}
rbias bias vb 50
rload rfout 0 50

* The stage as polar_pa wires it, without env_bias. vb is env_bias's operating point at code 15,
* from the bench. Settled under the carrier it stays within a fraction of a millivolt of that
* (vb_shift_mv of the model_codes bench).
xpre rfin in in drv vdd 0 preamp
xpa drv vb vg lx 0 pa_cascode
xout lx rfout 0 out_match
xdecap vdd 0 decap
xcwg vg 0 cparasitic c=20f
xcwd lx 0 cparasitic c=20f
xcoil vdd lx coil
xpad rfout 0 pad

.control
set wr_singlescale
set wr_vecnames
save v(rfout)
foreach vgate @VG_LIST@
  alterparam vgate = $vgate
  reset
  tran 10p 20n
  wrdata chain_{$vgate}.txt v(rfout)
  destroy all
end
.endc
.end
