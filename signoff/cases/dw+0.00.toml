[[cell]]
name = "nand2_1x"
ports = "A B YB VDD VSS"

[[cell]]
name = "nand2_mirror"
ports = "A B YB VDD VSS"

[[cell]]
name = "inv4_wide_pmos"
ports = "A Y VDD VSS"

[[cell]]
name = "inv4_wide_nmos"
ports = "A Y VDD VSS"
