* spx_clkbuf_4 template
.param wn01=0.74 wp01=1.12
.param wn02=0.74 wn03=0.74 wn04=0.74 wn05=0.74
.param wp02=1.12 wp03=1.12 wp04=1.12 wp05=1.12
.subckt spx_clkbuf_4 A X VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
MN1 VSS net1 X VSS sg13_lv_nmos w={wn02} l=0.13u
MN2 X net1 VSS VSS sg13_lv_nmos w={wn03} l=0.13u
MN3 VSS net1 X VSS sg13_lv_nmos w={wn04} l=0.13u
MN4 X net1 VSS VSS sg13_lv_nmos w={wn05} l=0.13u
MP1 VDD net1 X VDD sg13_lv_pmos w={wp02} l=0.13u
MP2 X net1 VDD VDD sg13_lv_pmos w={wp03} l=0.13u
MP3 VDD net1 X VDD sg13_lv_pmos w={wp04} l=0.13u
MP4 X net1 VDD VDD sg13_lv_pmos w={wp05} l=0.13u
.ends
