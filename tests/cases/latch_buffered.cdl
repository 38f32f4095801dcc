* Buffered static latch of the lecture notes, transparent while CLK is high
.SUBCKT obc_dlat_x1 D CLK Q VDD VSS
MN1 DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 DB D VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN2 CLKB CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 CLKB CLK VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN3 X CLK DB VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
MP3 X CLKB DB VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
MN4 X CLKB N4 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN5 N4 XF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP4 X CLK P4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP5 P4 XF VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN6 XF X VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP6 XF X VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN7 Q X VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP7 Q X VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
