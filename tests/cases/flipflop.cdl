* Master-slave flip-flop of the lecture notes with tristate feedback, Q takes D at the rising CLK edge
.SUBCKT obc_dff_x1 D CLK Q VDD VSS
MN1 DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP1 DB D VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN2 CLK_B CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP2 CLK_B CLK VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN3 CLK_BB CLK_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 CLK_BB CLK_B VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN4 X1 CLK_B DB VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
MP4 X1 CLK_BB DB VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
MN5 X1 CLK_BB N5 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN6 N5 XF1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP5 X1 CLK_B P5 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP6 P5 XF1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN7 XF1 X1 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP7 XF1 X1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN8 X2 CLK_BB XF1 VSS sg13_lv_nmos w=0.56u l=0.13u ng=1
MP8 X2 CLK_B XF1 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
MN9 X2 CLK_B N9 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN10 N9 XF2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP9 X2 CLK_BB P9 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP10 P9 XF2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN11 XF2 X2 VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP11 XF2 X2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN12 Q XF2 VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP12 Q XF2 VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
