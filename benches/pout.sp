* pout: code 15, carrier on, from the operating point, on ideal rails
.include ip/polar_pa.spice
.include ip/env_bias.spice
.include ip/coil.spice
.include benches/pad.spice

vdd vdd_die 0 {vdd}
vss vss_die 0 0

.include benches/pout_stage.inc
.end
