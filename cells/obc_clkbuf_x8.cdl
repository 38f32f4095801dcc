.SUBCKT obc_clkbuf_x8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN1_0 N1 A VSS VSS sg13_lv_nmos w=0.355u l=0.13u ng=1
MN1_1 N1 A VSS VSS sg13_lv_nmos w=0.355u l=0.13u ng=1
MN1_2 N1 A VSS VSS sg13_lv_nmos w=0.355u l=0.13u ng=1
MN1_3 N1 A VSS VSS sg13_lv_nmos w=0.355u l=0.13u ng=1
MP1_0 N1 A VDD VDD sg13_lv_pmos w=0.690u l=0.13u ng=1
MP1_1 N1 A VDD VDD sg13_lv_pmos w=0.690u l=0.13u ng=1
MP1_2 N1 A VDD VDD sg13_lv_pmos w=0.690u l=0.13u ng=1
MP1_3 N1 A VDD VDD sg13_lv_pmos w=0.690u l=0.13u ng=1
MN2_0 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MN2_1 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MN2_2 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MN2_3 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MN2_4 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MN2_5 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MN2_6 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MN2_7 X N1 VSS VSS sg13_lv_nmos w=0.570u l=0.13u ng=1
MP2_0 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
MP2_1 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
MP2_2 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
MP2_3 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
MP2_4 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
MP2_5 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
MP2_6 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
MP2_7 X N1 VDD VDD sg13_lv_pmos w=1.000u l=0.13u ng=1
.ENDS
