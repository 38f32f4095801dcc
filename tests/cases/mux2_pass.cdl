.SUBCKT obc_mux2_pass A B S Y VDD VSS
*.PININFO A:I B:I S:I Y:O VDD:B VSS:B
MN0 SB S VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 SB S VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN1 Y SB A VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 Y S A VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN2 Y S B VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 Y SB B VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
.ENDS
