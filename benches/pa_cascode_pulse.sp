* pa_cascode_pulse: drain pulse of the cascode pair at code 15's gate voltage
.param fc=2.44g

vdd vdd 0 {vdd}

* preamplifier drive
* The edge is centred on t = 0, so the operating point finds drv at mid-supply and the coupling
* capacitor already holds its average charge instead of settling through the 10 kohm bias resistor.
vdrv src 0 pulse(0 {vdd} -20p 40p 40p {0.5/fc-40p} {1/fc})
rdrv src drv 30

* bias loop levels at tt
vvb vbs 0 0.40
rvb vbs vb 1k
vvg vgs 0 0.84
rvg vgs vg 10

xdut drv vb vg d 0 pa_cascode

* out_match as the load, behind the drain current probe
vprobe d dl 0
l1 vdd coil 6.4n
r1 coil dl 9.81
xcs dl rfout cap_cmim w=20.3u l=20.3u
rload rfout 0 50

.control
save v(d) i(vprobe)
let period = 1/2.44e9
let tstart = 6e-9
let tstop = tstart + 10*period
tran 5p $&tstop

* last 10 carrier cycles
let idrain = -i(vprobe)
meas tran ipeak max idrain from=$&tstart to=$&tstop
meas tran vd_max_v max v(d) from=$&tstart to=$&tstop
let pulse_ma = ipeak*1e3
echo "pulse_ma = $&pulse_ma"
.endc
.end
