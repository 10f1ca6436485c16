[[cell]]
name = "nand2_1x"
ports = "A B YB VDD VSS"
