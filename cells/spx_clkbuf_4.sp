* spx_clkbuf_4 template
* the widths are written by span.sizing (make size, doc/sizing.rst), which
* scores each candidate over two corners, four input edges and three loads.
* the first stage has two fingers, so that its pmos can be wide enough for
* the cell to stay within 5% of the kit buffer's delay; a single finger is
* held to 1.24 um by the inner well edge. the output stage keeps the gate
* width of the kit's buffer of drive 4, split evenly over four finger pairs
.param wn01=0.50 wn06=0.50 wp01=0.86 wp06=0.86
.param wn02=0.68 wn03=0.68 wn04=0.68 wn05=0.68
.param wp02=1.18 wp03=1.18 wp04=1.18 wp05=1.18
.subckt spx_clkbuf_4 A X VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MN5 net1 A VSS VSS sg13_lv_nmos w={wn06} l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
MP5 net1 A VDD VDD sg13_lv_pmos w={wp06} l=0.13u
MN1 VSS net1 X VSS sg13_lv_nmos w={wn02} l=0.13u
MN2 X net1 VSS VSS sg13_lv_nmos w={wn03} l=0.13u
MN3 VSS net1 X VSS sg13_lv_nmos w={wn04} l=0.13u
MN4 X net1 VSS VSS sg13_lv_nmos w={wn05} l=0.13u
MP1 VDD net1 X VDD sg13_lv_pmos w={wp02} l=0.13u
MP2 X net1 VDD VDD sg13_lv_pmos w={wp03} l=0.13u
MP3 VDD net1 X VDD sg13_lv_pmos w={wp04} l=0.13u
MP4 X net1 VDD VDD sg13_lv_pmos w={wp05} l=0.13u
.ends
