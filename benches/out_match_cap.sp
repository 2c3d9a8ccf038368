* out_match_cap: series and shunt capacitance of the output match at 2.44 GHz

vd d 0 dc 0 ac 1
vout rfout 0 0
xdut d rfout 0 out_match

.control
ac lin 1 2.44g 2.44g

* the drive's current is the series and the drain-side shunt capacitance together
let omega = 2*pi*frequency
let series_ff = imag(i(vout))/omega*1e15
let shunt_ff = -imag(i(vd))/omega*1e15 - series_ff
echo "series_ff = $&series_ff"
echo "shunt_ff = $&shunt_ff"
.endc
.end
