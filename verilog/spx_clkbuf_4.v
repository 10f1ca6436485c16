// spx_clkbuf_4: X = A
// written by span.verilog (make views) from the typical Liberty; edit the generator, not this file
// specify delays: cell_rise and cell_fall of spx_clkbuf_4 in lib/spx_typ_1p20V_25C.lib
// at input slew index 4 (0.08 ns) and load index 4 (0.0449 pF, the standard load)
`timescale 1ns/1ps
`celldefine
module spx_clkbuf_4 (X, A);
  output X;
  input A;

  buf (X, A);

  specify
    (A => X) = (0.117071, 0.11666);
  endspecify
endmodule
`endcelldefine
