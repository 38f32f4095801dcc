.SUBCKT obc_nor2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP0 Y A P0 VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP1 P0 B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
