* polar_pa output coil and match
.subckt out_match d rfout vdd vss

* coil, 6.4 nH at Q 10, tunes the drain about 14 degrees capacitive at tt
l1 vdd coil 6.4n
r1 coil d 9.81

* series match, 0.62 pF turns 50 ohm into about 270 ohm at the drain
xcs d rfout cap_cmim w=20.3u l=20.3u
.ends out_match
