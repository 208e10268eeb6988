* ------------------------------------------------------------------------------
* MULLERC2_X1.spice : static two-input Muller C-element
* ------------------------------------------------------------------------------
* X = !(A&B | Y&(A|B)), Y = !X
.subckt MULLERC2_X1 A B Y VDD VSS
XN1 X A N1 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN2 N1 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN3 X Y N2 VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN4 N2 A VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XN5 N2 B VSS VSS sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XP1 X A P1 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP2 P1 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP3 X Y P2 VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP4 P2 A VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XP5 P2 B VDD VDD sg13_lv_pmos w=0.96u l=0.13u ng=1 m=1
XN6 Y X VSS VSS sg13_lv_nmos w=1.32u l=0.13u ng=1 m=1
XP6 Y X VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=1 m=1
.ends MULLERC2_X1
