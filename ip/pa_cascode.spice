* polar_pa cascode class-C stage
.subckt pa_cascode drv vb vg d vss

* gate coupling, 1.73 pF passes 89% of the drive onto g1
xcc drv g1 cap_cmim w=34u l=34u

* gate bias, 10 kohm, high-pass corner near 8 MHz with Cc
xrb vb g1 vss rppd w=0.5u l=19u b=0
* The bias diode rectifies any carrier that reaches it, and vb then sags by
* 0.2 V within 100 ns, so vb is decoupled at the resistor's far end.
xcvb vb vss cap_cmim w=26u l=26u

* switch M_O1, 150 um holds s2 near 50 mV at the pulse peak
xmo1 s2 g1 vss vss sg13_lv_nmos w=150u l=0.13u ng=75

* cascode M_O2, 237 fingers of 0.5 um (26.3 per M1 finger), 8.7 mA pulse at tt
xmo2 d vg s2 vss sg13_lv_nmos w=118.5u l=0.13u ng=237

* Neutralization, 300 fF from the drain to s2. When M_O1 turns off, the drain's
* rise lifts s2 and cuts M_O2 off, instead of M_O1's falling gate holding s2
* down through its overlap. Without it M_O2 conducted for 214 degrees even with
* vb 0.2 V under threshold.
xcn d s2 cap_cmim w=14.1u l=14.1u

* cascode gate decoupling, 3.04 pF
xcdec vg vss cap_cmim w=45u l=45u
.ends pa_cascode
