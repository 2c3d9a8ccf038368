* preamp_swing: output swing and edges of the preamplifier into M_O1's gate at 2.44 GHz
.param vrf=0.4 fc=2.44g

vdd vdd 0 {vdd}
vrf src 0 dc 0 sin(0 {vrf} {fc})
rsrc src rfin 50

* fb joined to in, as in polar_pa
xdut rfin in in out vdd 0 preamp

* M_O1-like load: Cc, the bias resistor and a kit device of M_O1's size, its drain held low like s2
xcc out g1 cap_cmim w=34u l=34u
xrb vb g1 0 rppd w=0.5u l=19u b=0
vvb vb 0 0.40
vs2 s2 0 0.05
xmo1 s2 g1 0 0 sg13_lv_nmos w=150u l=0.13u ng=75

.control
save v(out) v(g1)
let period = 1/2.44e9
let tstart = 6e-9
let tstop = tstart + 10*period
tran 5p $&tstop

* last 10 carrier cycles
meas tran out_max max v(out) from=$&tstart to=$&tstop
meas tran out_min min v(out) from=$&tstart to=$&tstop
let swing_v = out_max - out_min
echo "swing_v = $&swing_v"

* 20 to 80% edges, the first rise and fall after tstart
let low = out_min + 0.2*swing_v
let high = out_min + 0.8*swing_v
meas tran rise_start when v(out)=$&low rise=1 td=$&tstart
meas tran rise_end when v(out)=$&high rise=1 td=$&rise_start
meas tran fall_start when v(out)=$&high fall=1 td=$&tstart
meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start
let rise_ps = (rise_end - rise_start)*1e12
let fall_ps = (fall_end - fall_start)*1e12
let edge_ps = max(rise_ps, fall_ps)
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_ps = $&edge_ps"
.endc
.end
