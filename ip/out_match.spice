* polar_pa output match
.subckt out_match d rfout vss

* series match, 0.62 pF turns 50 ohm into about 270 ohm at the drain with the coil
xcs d rfout cap_cmim w=20.3u l=20.3u
.ends out_match
