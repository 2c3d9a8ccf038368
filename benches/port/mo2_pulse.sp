* mo2_pulse: M_O2 pulse height against its gate and drain supply, for the fit of eq. 3
* The kit's corner models come from kit.spice, which make port writes.
.include kit.spice
.include ../../ip/preamp.spice
.include ../../ip/pa_cascode.spice
.include ../../ip/out_match.spice
.include ../../ip/coil.spice
.include ../pad.spice
.param vrf=0.4 fc=2.44g vgate=0.8 vpa=1.2
.option reltol=1e-4 method=gear
.temp 27

* vg is forced because it is the variable of the fit, and vb sits at its class-C level at tt
vdd vdd 0 1.2
vpa pa 0 {vpa}
vg vg 0 {vgate}
vb vb 0 0.40
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50
rload rfout 0 50

xpre rfin in in drv vdd 0 preamp
xpa drv vb vg lx 0 pa_cascode
xout lx rfout 0 out_match
xcoil pa lx coil
xpad rfout 0 pad

.control
foreach vpa 1.1 1.2 1.3
  foreach vgate 0.65 0.7 0.75 0.8 0.85 0.9 0.95
    alterparam vpa = $vpa
    alterparam vgate = $vgate
    reset
    save @n.xpa.xmo2.nsg13_lv_nmos[ids]
    tran 5p 12n
    let idrain = @n.xpa.xmo2.nsg13_lv_nmos[ids]
    meas tran ipeak max idrain from=8n to=12n
    echo "pulse $vpa $vgate $&ipeak"
    destroy all
  end
end
.endc
.end
