* spx_inv_2 template
.param wn01=0.74 wn02=0.74
.param wp01=1.12 wp02=1.12
.subckt spx_inv_2 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MN1 VSS A Y VSS sg13_lv_nmos w={wn02} l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
MP1 VDD A Y VDD sg13_lv_pmos w={wp02} l=0.13u
.ends
