.SUBCKT obc_tie HI LO VDD VSS
*.PININFO HI:O LO:O VDD:B VSS:B
MN0 LO HI VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP0 HI LO VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
.ENDS
