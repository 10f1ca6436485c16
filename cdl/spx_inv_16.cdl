* spx_inv_16: written by span.cdl from its template netlist at deltaW +0.030 um
.SUBCKT spx_inv_16 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN1 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN3 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MN4 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN5 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MN6 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN7 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MN8 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN9 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MN10 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN11 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MN12 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN13 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MN14 Y A VSS VSS sg13_lv_nmos w=0.77u l=0.13u
MN15 VSS A Y VSS sg13_lv_nmos w=0.77u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP1 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP3 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
MP4 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP5 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
MP6 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP7 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
MP8 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP9 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
MP10 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP11 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
MP12 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP13 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
MP14 Y A VDD VDD sg13_lv_pmos w=1.09u l=0.13u
MP15 VDD A Y VDD sg13_lv_pmos w=1.09u l=0.13u
.ENDS
