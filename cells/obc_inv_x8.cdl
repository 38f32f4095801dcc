.SUBCKT obc_inv_x8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=4.96u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=8.00u l=0.13u ng=1
.ENDS
