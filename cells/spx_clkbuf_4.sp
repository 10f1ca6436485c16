* spx_clkbuf_4 template
* the output fingers (0.68/1.19 um, p/n 1.75) pull up and down alike, so
* their edge mismatch hardly moves from half to twice the standard load. the
* first stage (0.64/1.14 um, p/n 1.78, stage ratio 4.20 in gate width) sets
* the offset that is left, so the boundary shift only trims the cell. the
* output stage keeps the gate width of the kit's buffer of drive 4, and its
* widest fingers keep the footprint down to a shift of -0.05 um
.param wn01=0.64 wp01=1.14
.param wn02=0.68 wn03=0.68 wn04=0.68 wn05=0.68
.param wp02=1.19 wp03=1.19 wp04=1.19 wp05=1.19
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
