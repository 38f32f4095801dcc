.SUBCKT obc_crossing A B C CB Y VDD VSS
*.PININFO A:I B:I C:I CB:I Y:O VDD:B VSS:B
MN0 Y C A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 Y CB A VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MN1 Y CB N1 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN2 N1 B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP1 Y C P1 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP2 P1 B VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
.ENDS
