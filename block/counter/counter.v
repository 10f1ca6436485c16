// 16-bit synchronous counter with enable and synchronous reset.
//
// Its registers are the kit's flip-flops, mapped by synthesis. Its clock
// reaches them through clock_chain, one instance of every spx cell of the
// tier in series, which build/block/TIER/src/clock_chain.v holds: make block
// writes that file from the tier's list (python -m span.clock_chain), so
// that a cell added to the library joins the clock net. Where the tier's
// cells invert an odd number of times, the file holds a second instance of
// the first inverter, so the chain inverts an even number of times and the
// registers take the rising edge of clk.
`include "clock_chain.v"

module counter (
    input  wire        clk,
    input  wire        rst,
    input  wire        en,
    output reg  [15:0] count
);
  wire clk_tree;

  clock_chain chain (
      .clk_in (clk),
      .clk_out(clk_tree)
  );

  always @(posedge clk_tree)
    if (rst) count <= 16'd0;
    else if (en) count <= count + 16'd1;
endmodule
