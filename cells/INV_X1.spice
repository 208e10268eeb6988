* ------------------------------------------------------------------------------
* INV_X1.spice : inverter, single drive
* ------------------------------------------------------------------------------
.subckt INV_X1 A Y VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=1.32u l=0.13u ng=1 m=1
XP1 Y A VDD VDD sg13_lv_pmos w=1.32u l=0.13u ng=1 m=1
.ends INV_X1
