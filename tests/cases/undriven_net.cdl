.SUBCKT obc_buf_x2 A X VDD VSS
MN0 N1 A VSS VSS sg13_lv_nmos w=0.40u l=0.13u ng=1
MP0 N1 A VDD VDD sg13_lv_pmos w=0.60u l=0.13u ng=1
MN1 X N2 VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP1 X N2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
