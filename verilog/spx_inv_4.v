// spx_inv_4: Y = !A
// written by span.verilog (make views) from the typical Liberty; edit the generator, not this file
// specify delays: cell_rise and cell_fall of spx_inv_4 in lib/spx_typ_1p20V_25C.lib
// at input slew index 4 (0.08 ns) and load index 4 (0.0449 pF, the standard load)
`timescale 1ns/1ps
`celldefine
module spx_inv_4 (Y, A);
  output Y;
  input A;

  not (Y, A);

  specify
    (A => Y) = (0.0792526, 0.072001);
  endspecify
endmodule
`endcelldefine
