[[cell]]
name = "nand2_1x"
ports = "A B YB VDD VSS"

[[cell]]
name = "nand2_mirror"
ports = "A B YB VDD VSS"
