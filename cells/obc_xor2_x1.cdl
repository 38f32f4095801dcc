.SUBCKT obc_xor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 N A VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
MN1 N B VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1
MP0 P0 A VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MP1 N B P0 VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN2 Y A N2 VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MN3 N2 B VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MN4 Y N VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP2 P2 A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP3 P2 B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP4 Y N P2 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
