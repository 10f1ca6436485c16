* spx_clkbuf_4: written by span.cdl from its template netlist at deltaW +0.000 um
.SUBCKT spx_clkbuf_4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 net1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN5 net1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w=0.86u l=0.13u
MP5 net1 A VDD VDD sg13_lv_pmos w=0.86u l=0.13u
MN1 VSS net1 X VSS sg13_lv_nmos w=0.68u l=0.13u
MN2 X net1 VSS VSS sg13_lv_nmos w=0.68u l=0.13u
MN3 VSS net1 X VSS sg13_lv_nmos w=0.68u l=0.13u
MN4 X net1 VSS VSS sg13_lv_nmos w=0.68u l=0.13u
MP1 VDD net1 X VDD sg13_lv_pmos w=1.18u l=0.13u
MP2 X net1 VDD VDD sg13_lv_pmos w=1.18u l=0.13u
MP3 VDD net1 X VDD sg13_lv_pmos w=1.18u l=0.13u
MP4 X net1 VDD VDD sg13_lv_pmos w=1.18u l=0.13u
.ENDS
