// spx_inv_16: Y = !A
// written by span.verilog (make views) from the typical Liberty; edit the generator, not this file
// specify delays: cell_rise and cell_fall of spx_inv_16 in lib/spx_typ_1p20V_25C.lib
// at input slew index 4 (0.08 ns) and load index 4 (0.1742 pF, the standard load)
`timescale 1ns/1ps
`celldefine
module spx_inv_16 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.0780625, 0.0709915);
  endspecify
endmodule
`endcelldefine
