* inv4_wide_nmos template
.param wn01=0.74 wn02=0.84 wn03=0.74 wn04=0.74
.param wp01=1.12 wp02=1.12 wp03=1.12 wp04=1.12
.subckt inv4_wide_nmos A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MN1 VSS A Y VSS sg13_lv_nmos w={wn02} l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w={wn03} l=0.13u
MN3 VSS A Y VSS sg13_lv_nmos w={wn04} l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
MP1 VDD A Y VDD sg13_lv_pmos w={wp02} l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w={wp03} l=0.13u
MP3 VDD A Y VDD sg13_lv_pmos w={wp04} l=0.13u
.ends
