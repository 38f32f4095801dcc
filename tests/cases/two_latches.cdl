* Two copies of cells/obc_dlat_x1.cdl in one cell, the second with its nets and devices renamed
.SUBCKT obc_two_latches D CLK Q D2 CLK2 Q2 VDD VSS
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
MN0B DB2 D2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0B DB2 D2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN1B CLKB2 CLK2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1B CLKB2 CLK2 VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN2B X2 CLK2 DB2 VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2B X2 CLKB2 DB2 VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MN3B X2 CLKB2 N32 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN4B N32 XF2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP3B X2 CLK2 P32 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP4B P32 XF2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN5B XF2 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP5B XF2 X2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN6B Q2 X2 VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP6B Q2 X2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
