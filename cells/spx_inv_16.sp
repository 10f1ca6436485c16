* spx_inv_16 template
.param wn01=0.74 wn02=0.74 wn03=0.74 wn04=0.74 wn05=0.74 wn06=0.74 wn07=0.74 wn08=0.74 wn09=0.74 wn10=0.74 wn11=0.74 wn12=0.74 wn13=0.74 wn14=0.74 wn15=0.74 wn16=0.74
.param wp01=1.12 wp02=1.12 wp03=1.12 wp04=1.12 wp05=1.12 wp06=1.12 wp07=1.12 wp08=1.12 wp09=1.12 wp10=1.12 wp11=1.12 wp12=1.12 wp13=1.12 wp14=1.12 wp15=1.12 wp16=1.12
.subckt spx_inv_16 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos w={wn01} l=0.13u
MN1 VSS A Y VSS sg13_lv_nmos w={wn02} l=0.13u
MN2 Y A VSS VSS sg13_lv_nmos w={wn03} l=0.13u
MN3 VSS A Y VSS sg13_lv_nmos w={wn04} l=0.13u
MN4 Y A VSS VSS sg13_lv_nmos w={wn05} l=0.13u
MN5 VSS A Y VSS sg13_lv_nmos w={wn06} l=0.13u
MN6 Y A VSS VSS sg13_lv_nmos w={wn07} l=0.13u
MN7 VSS A Y VSS sg13_lv_nmos w={wn08} l=0.13u
MN8 Y A VSS VSS sg13_lv_nmos w={wn09} l=0.13u
MN9 VSS A Y VSS sg13_lv_nmos w={wn10} l=0.13u
MN10 Y A VSS VSS sg13_lv_nmos w={wn11} l=0.13u
MN11 VSS A Y VSS sg13_lv_nmos w={wn12} l=0.13u
MN12 Y A VSS VSS sg13_lv_nmos w={wn13} l=0.13u
MN13 VSS A Y VSS sg13_lv_nmos w={wn14} l=0.13u
MN14 Y A VSS VSS sg13_lv_nmos w={wn15} l=0.13u
MN15 VSS A Y VSS sg13_lv_nmos w={wn16} l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w={wp01} l=0.13u
MP1 VDD A Y VDD sg13_lv_pmos w={wp02} l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w={wp03} l=0.13u
MP3 VDD A Y VDD sg13_lv_pmos w={wp04} l=0.13u
MP4 Y A VDD VDD sg13_lv_pmos w={wp05} l=0.13u
MP5 VDD A Y VDD sg13_lv_pmos w={wp06} l=0.13u
MP6 Y A VDD VDD sg13_lv_pmos w={wp07} l=0.13u
MP7 VDD A Y VDD sg13_lv_pmos w={wp08} l=0.13u
MP8 Y A VDD VDD sg13_lv_pmos w={wp09} l=0.13u
MP9 VDD A Y VDD sg13_lv_pmos w={wp10} l=0.13u
MP10 Y A VDD VDD sg13_lv_pmos w={wp11} l=0.13u
MP11 VDD A Y VDD sg13_lv_pmos w={wp12} l=0.13u
MP12 Y A VDD VDD sg13_lv_pmos w={wp13} l=0.13u
MP13 VDD A Y VDD sg13_lv_pmos w={wp14} l=0.13u
MP14 Y A VDD VDD sg13_lv_pmos w={wp15} l=0.13u
MP15 VDD A Y VDD sg13_lv_pmos w={wp16} l=0.13u
.ends
