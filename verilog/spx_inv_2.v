// spx_inv_2: Y = !A
// written by span.verilog (make views) from the typical Liberty; edit the generator, not this file
// specify delays: cell_rise and cell_fall of spx_inv_2 in lib/spx_typ_1p20V_25C.lib
// at input slew index 4 (0.08 ns) and load index 4 (0.0227 pF, the standard load)
`timescale 1ns/1ps
`celldefine
module spx_inv_2 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.0797349, 0.0724113);
  endspecify
endmodule
`endcelldefine
