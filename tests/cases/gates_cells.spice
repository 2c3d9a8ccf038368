* Hand-written cell library for the tests of tools/gates_spice.py, in the kit's layout
.subckt sg13g2_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
* End of subcircuit definition.

.subckt sg13g2_and2_1 X A B VDD VSS
XN0 net4 A net2 VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XN2 X net4 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net2 B VSS VSS sg13_lv_nmos w=640.00n l=130.00n ng=1 m=1
XP0 net4 B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP2 X net4 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 net4 A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
.ends

.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP1 Q_N Q VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN1 Q_N Q RESET_B VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 RESET_B CLK VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

.subckt sg13g2_tielo L_LO VDD VSS
XN1 L_LO VDD VSS VSS sg13_lv_nmos w=880.0n l=130.00n ng=1 m=1
.ends

.subckt sg13g2_fill_1 VDD VSS
.ends
