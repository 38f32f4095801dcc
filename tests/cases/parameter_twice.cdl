.SUBCKT obc_inv_x1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w=0.62u l=0.13u w=0.30u ng=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
