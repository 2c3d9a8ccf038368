* Lumped output coil, outside the drawn core
* It is no listed cell, so every stage bench includes it and hangs it from vdd to lx.
.subckt coil vdd lx

* 6.1 nH at Q 10 and 2.44 GHz, tuned with the drawn drain of pa_cascode (70 fF of wiring, 41 fF of it
* to s2) so that M_O2 conducts under 180 degrees
l1 vdd mid 6.1n
r1 mid lx 9.35
.ends coil
