* polar_pa output coil and match
.subckt out_match d rfout vdd vss

* coil, 6.1 nH at Q 10, tuned with the drawn drain of pa_cascode (70 fF of
* wiring, 41 fF of it to s2) so that M_O2 conducts under 180 degrees
l1 vdd coil 6.1n
r1 coil d 9.35

* series match, 0.62 pF turns 50 ohm into about 270 ohm at the drain
xcs d rfout cap_cmim w=20.3u l=20.3u
.ends out_match
