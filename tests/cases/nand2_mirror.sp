* nand2_mirror template
.param wn01=0.74 wn02=0.74 wp01=1.12 wp02=1.12
.subckt nand2_mirror A B YB VDD VSS
MN0 YB A n1 VSS sg13_lv_nmos w={wn02} l=0.13u
MN1 n1 B VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MP0 YB A VDD VDD sg13_lv_pmos w={wp02} l=0.13u
MP1 YB B VDD VDD sg13_lv_pmos w={wp01} l=0.13u
.ends
