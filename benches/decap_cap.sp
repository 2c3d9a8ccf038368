* decap_cap: capacitance and series resistance of the supply decoupling at 2.44 GHz

vsupply vdd 0 dc {vdd} ac 1
xdut vdd 0 decap

.control
ac lin 1 2.44g 2.44g
let current = -i(vsupply)
let omega = 2*pi*frequency
let decap_pf = imag(current)/omega*1e12
let impedance = 1/current
let esr_mohm = real(impedance)*1e3
echo "decap_pf = $&decap_pf"
echo "esr_mohm = $&esr_mohm"
.endc
.end
