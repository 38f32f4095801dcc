.SUBCKT obc_dff_x1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN0 DB D VSS VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP0 DB D VDD VDD sg13_lv_pmos w=0.62u l=0.13u ng=1
MN1 CB CLK VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP1 CB CLK VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MN2 CI CB VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP2 CI CB VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MN3 M CB DB VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP3 M CI DB VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MN4 M CI N4 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN5 N4 MF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP4 M CB P4 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP5 P4 MF VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN6 MF M VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP6 MF M VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MN7 S CI MF VSS sg13_lv_nmos w=0.42u l=0.13u ng=1
MP7 S CB MF VDD sg13_lv_pmos w=0.74u l=0.13u ng=1
MN8 S CB N8 VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MN9 N8 SF VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
MP8 S CI P8 VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MP9 P8 SF VDD VDD sg13_lv_pmos w=0.42u l=0.13u ng=1
MN10 SF S VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP10 SF S VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
MN11 Q SF VSS VSS sg13_lv_nmos w=0.62u l=0.13u ng=1
MP11 Q SF VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ENDS
