* polar_pa preamplifier
.subckt preamp rfin in fb out vdd vss

* input coupling, 1.02 pF split 2:5 like the two gates
xcinn rfin in cap_cmim w=14u l=14u
xcinp rfin gp cap_cmim w=22u l=22u

* inverter, 32/80 um for sharp edges on the M_O1 gate at ss_hot
xmn out in vss vss sg13_lv_nmos w=32u l=0.13u ng=16
xmp out gp vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40

* NMOS self-bias, 20 kohm, sets the output level
xrfb out fb vss rppd w=0.5u l=38u b=0

* PMOS bias, a 1:20 mirror of a reference diode fed through 31 kohm
* The idle current then follows the resistor, not the trip point of a
* self-biased inverter (0.07 to 2.79 mA over the corners). 31 kohm puts the
* idle output on the mean of the driven output at ss_hot, because a step in
* that mean reaches g1 through Cc and takes 17 ns to settle.
xmpr pb pb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrref pb vss vss rppd w=0.5u l=60u b=0

* keeps the carrier leaking through the gate bias off the reference
xcpb pb vdd cap_cmim w=14u l=14u

* PMOS gate bias, 20 kohm, corner near 11 MHz with 0.73 pF
xrb pb gp vss rppd w=0.5u l=38u b=0
.ends preamp
