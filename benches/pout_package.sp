* pout_package: code 15, carrier on, the die fed through 1 nH and 0.1 ohm in vdd and in vss
.include ip/polar_pa.spice
.include ip/env_bias.spice
.include ip/coil.spice
.include benches/pad.spice

vdd vdd 0 {vdd}
lvdd vdd vdd_pin 1n
rvdd vdd_pin vdd_die 0.1
lvss vss_die vss_pin 1n
rvss vss_pin 0 0.1

.include benches/pout_stage.inc
.end
