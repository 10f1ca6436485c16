* spx_inv_8 template
.param wn01=0.74 wn02=0.74 wn03=0.74 wn04=0.74 wn05=0.74 wn06=0.74 wn07=0.74 wn08=0.74
.param wp01=1.12 wp02=1.12 wp03=1.12 wp04=1.12 wp05=1.12 wp06=1.12 wp07=1.12 wp08=1.12
.subckt spx_inv_8 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MN1 VSS A Y VSS sg13_lv_nmos w={wn02} l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w={wn03} l=0.13u
MN3 VSS A Y VSS sg13_lv_nmos w={wn04} l=0.13u
MN4 Y A VSS VSS sg13_lv_nmos w={wn05} l=0.13u
MN5 VSS A Y VSS sg13_lv_nmos w={wn06} l=0.13u
MN6 Y A VSS VSS sg13_lv_nmos w={wn07} l=0.13u
MN7 VSS A Y VSS sg13_lv_nmos w={wn08} l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
MP1 VDD A Y VDD sg13_lv_pmos w={wp02} l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w={wp03} l=0.13u
MP3 VDD A Y VDD sg13_lv_pmos w={wp04} l=0.13u
MP4 Y A VDD VDD sg13_lv_pmos w={wp05} l=0.13u
MP5 VDD A Y VDD sg13_lv_pmos w={wp06} l=0.13u
MP6 Y A VDD VDD sg13_lv_pmos w={wp07} l=0.13u
MP7 VDD A Y VDD sg13_lv_pmos w={wp08} l=0.13u
.ends
