* Envelope DAC and bias generators
.subckt env_dac vdd vss ibias d0 d1 d2 d3 x ret vb vbp4

* Input mirror, 1u/2u units. Every NMOS mirror has a low-voltage cascode whose
* gate is the ibias pin, so its units sit at the same V_DS whatever the PMOS
* diode above does with supply and corner. Without it the reference moved 12%
* over corners. The 12 kohm rppd puts the units' drains about 0.25 V up and
* makes the cascode bias from I_B itself, so there is no zero-current state.
xrcn ibias ibn vss rppd w=0.5u l=23.1u b=0
xncin ibn ibias ain vss sg13_lv_nmos w=5u l=0.5u
xnin1 ain ibn vss vss sg13_lv_nmos w=1u l=2u
xnin2 ain ibn vss vss sg13_lv_nmos w=1u l=2u
xnin3 ain ibn vss vss sg13_lv_nmos w=1u l=2u
xnin4 ain ibn vss vss sg13_lv_nmos w=1u l=2u
xnin5 ain ibn vss vss sg13_lv_nmos w=1u l=2u

* DAC reference sink, 4/5 of I_B
xnref1 aref ibn vss vss sg13_lv_nmos w=1u l=2u
xnref2 aref ibn vss vss sg13_lv_nmos w=1u l=2u
xnref3 aref ibn vss vss sg13_lv_nmos w=1u l=2u
xnref4 aref ibn vss vss sg13_lv_nmos w=1u l=2u
xncref pref ibias aref vss sg13_lv_nmos w=4u l=0.5u

* M4 reference sink, I_B
xnbias1 abias ibn vss vss sg13_lv_nmos w=1u l=2u
xnbias2 abias ibn vss vss sg13_lv_nmos w=1u l=2u
xnbias3 abias ibn vss vss sg13_lv_nmos w=1u l=2u
xnbias4 abias ibn vss vss sg13_lv_nmos w=1u l=2u
xnbias5 abias ibn vss vss sg13_lv_nmos w=1u l=2u
xncbias vbp4 ibias abias vss sg13_lv_nmos w=5u l=0.5u

* M4 reference, 6 of M4's 28 fingers
xpbias vbp4 vbp4 vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6

* vb source, I_B/6
xpbvb vb vbp4 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
* The vb diode runs in weak inversion, so vb sits about 0.1 V under M_O1's
* threshold at every corner and M_O2 conducts for less than half the period.
xnvb vb vb vss vss sg13_lv_nmos w=5u l=0.13u ng=5

* return mirror, k = 4, so M = (1/9)/4 = 1/36
* Wide units keep ret high enough for M2's cascode at most corners.
xret1 ret ret vdd vdd sg13_lv_pmos w=16u l=2u
xret2 ret ret vdd vdd sg13_lv_pmos w=16u l=2u
xret3 ret ret vdd vdd sg13_lv_pmos w=16u l=2u
xret4 ret ret vdd vdd sg13_lv_pmos w=16u l=2u
xretout nret ret vdd vdd sg13_lv_pmos w=16u l=2u
xnret aret nret vss vss sg13_lv_nmos w=1u l=2u
xncret nret ibias aret vss sg13_lv_nmos w=1u l=0.5u
xnretout aretout nret vss vss sg13_lv_nmos w=1u l=2u
xncretout pref ibias aretout vss sg13_lv_nmos w=1u l=0.5u

* DAC reference, carries 4/5 I_B + I_2/k
xpref pref pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* code inverters
xinvp0a d0n d0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn0a d0n d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp0b d0p d0n vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn0b d0p d0n vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp1a d1n d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn1a d1n d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp1b d1p d1n vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn1b d1p d1n vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp2a d2n d2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn2a d2n d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp2b d2p d2n vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn2b d2p d2n vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp3a d3n d3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn3a d3n d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xinvp3b d3p d3n vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn3b d3p d3n vss vss sg13_lv_nmos w=0.5u l=0.13u

* Units are 8u x 1u at 0.24 V overdrive for matching and output resistance.
* Steering pairs are 2u x 0.13u, so about 0.17 V drop at code 15.
* d0 units
xu1 s1 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx1 x d0n s1 vdd sg13_lv_pmos w=2u l=0.13u
xsd1 vss d0p s1 vdd sg13_lv_pmos w=2u l=0.13u

* d1 units
xu2 s2 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx2 x d1n s2 vdd sg13_lv_pmos w=2u l=0.13u
xsd2 vss d1p s2 vdd sg13_lv_pmos w=2u l=0.13u
xu3 s3 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx3 x d1n s3 vdd sg13_lv_pmos w=2u l=0.13u
xsd3 vss d1p s3 vdd sg13_lv_pmos w=2u l=0.13u

* d2 units
xu4 s4 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx4 x d2n s4 vdd sg13_lv_pmos w=2u l=0.13u
xsd4 vss d2p s4 vdd sg13_lv_pmos w=2u l=0.13u
xu5 s5 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx5 x d2n s5 vdd sg13_lv_pmos w=2u l=0.13u
xsd5 vss d2p s5 vdd sg13_lv_pmos w=2u l=0.13u
xu6 s6 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx6 x d2n s6 vdd sg13_lv_pmos w=2u l=0.13u
xsd6 vss d2p s6 vdd sg13_lv_pmos w=2u l=0.13u
xu7 s7 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx7 x d2n s7 vdd sg13_lv_pmos w=2u l=0.13u
xsd7 vss d2p s7 vdd sg13_lv_pmos w=2u l=0.13u

* d3 units
xu8 s8 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx8 x d3n s8 vdd sg13_lv_pmos w=2u l=0.13u
xsd8 vss d3p s8 vdd sg13_lv_pmos w=2u l=0.13u
xu9 s9 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx9 x d3n s9 vdd sg13_lv_pmos w=2u l=0.13u
xsd9 vss d3p s9 vdd sg13_lv_pmos w=2u l=0.13u
xu10 s10 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx10 x d3n s10 vdd sg13_lv_pmos w=2u l=0.13u
xsd10 vss d3p s10 vdd sg13_lv_pmos w=2u l=0.13u
xu11 s11 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx11 x d3n s11 vdd sg13_lv_pmos w=2u l=0.13u
xsd11 vss d3p s11 vdd sg13_lv_pmos w=2u l=0.13u
xu12 s12 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx12 x d3n s12 vdd sg13_lv_pmos w=2u l=0.13u
xsd12 vss d3p s12 vdd sg13_lv_pmos w=2u l=0.13u
xu13 s13 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx13 x d3n s13 vdd sg13_lv_pmos w=2u l=0.13u
xsd13 vss d3p s13 vdd sg13_lv_pmos w=2u l=0.13u
xu14 s14 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx14 x d3n s14 vdd sg13_lv_pmos w=2u l=0.13u
xsd14 vss d3p s14 vdd sg13_lv_pmos w=2u l=0.13u
xu15 s15 pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xsx15 x d3n s15 vdd sg13_lv_pmos w=2u l=0.13u
xsd15 vss d3p s15 vdd sg13_lv_pmos w=2u l=0.13u

* keep-alive, one unit, so the loop stays closed and M1 saturated at code 0
xka x pref vdd vdd sg13_lv_pmos w=8u l=1u ng=2

* dummies
xdum1 vdd vdd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xdum2 vdd vdd vdd vdd sg13_lv_pmos w=8u l=1u ng=2
.ends env_dac
