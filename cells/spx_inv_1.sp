* spx_inv_1 template
.param wn01=0.74 wp01=1.12
.subckt spx_inv_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
.ends
