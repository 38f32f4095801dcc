.SUBCKT obc_dlat_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN0 DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 DB D VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN1 CLKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 CLKB CLK VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN2 X CLK DB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 X CLKB DB VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MN3 X CLKB N3 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN4 N3 XF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP3 X CLK P3 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP4 P3 XF VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN5 XF X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP5 XF X VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN6 Q X VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP6 Q X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
