.SUBCKT obc_buf_x2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1 N1 A VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 N1 A VDD VDD sg13_lv_pmos w=0.64u l=0.13u ng=1
MN2_0 X N1 VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MN2_1 X N1 VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP2_0 X N1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP2_1 X N1 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
