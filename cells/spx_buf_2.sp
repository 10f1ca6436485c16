* spx_buf_2 template
* widths as in the kit's sg13g2_buf_2 (stage ratio 2.27 in gate width), chosen
* for delay and input capacitance rather than balance. the output stage keeps
* the kit's p/n ratio of 1.51, so its mismatch moves with the load and the
* boundary shift can null it at one load only
.param wn01=0.64 wp01=1.00
.param wn02=0.74 wn03=0.74 wp02=1.12 wp03=1.12
.subckt spx_buf_2 A X VDD VSS
MN0 net1 A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MP0 net1 A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
MN1 VSS net1 X VSS sg13_lv_nmos w={wn02} l=0.13u
MN2 X net1 VSS VSS sg13_lv_nmos w={wn03} l=0.13u
MP1 VDD net1 X VDD sg13_lv_pmos w={wp02} l=0.13u
MP2 X net1 VDD VDD sg13_lv_pmos w={wp03} l=0.13u
.ends
