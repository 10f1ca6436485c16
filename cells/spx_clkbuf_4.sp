* spx_clkbuf_4 template
* the output fingers (0.645/1.125 um, p/n 1.74) pull up and down alike, so
* their edge mismatch hardly moves from half to twice the standard load. the
* first stage (0.635/1.205 um, stage ratio 3.85 in gate width) leans to its
* pmos to cancel what the output stage leaves at both corners, so the
* boundary shift only trims the cell
.param wn01=0.635 wp01=1.205
.param wn02=0.645 wn03=0.645 wn04=0.645 wn05=0.645
.param wp02=1.125 wp03=1.125 wp04=1.125 wp05=1.125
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
