.SUBCKT obc_nand2_x1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A N0 VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MN1 N0 B VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
