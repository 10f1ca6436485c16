// 16-bit synchronous counter with enable and synchronous reset.
//
// Its registers are the kit's flip-flops, mapped by synthesis. Its clock
// reaches them through clock_chain, one instance of every spx cell of the
// library in series, which build/block/src/clock_chain.v holds: make block
// writes that file from cells/*.sym (python -m span.clock_chain), so that a
// cell added to the library joins the clock net. The file defines
// SPX_CLOCK_INVERTED when the chain has an odd number of inverting cells;
// the registers then take the falling edge of the chain's output, which is
// the rising edge of clk, so the counter counts on the rising edge of clk
// either way.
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

`ifdef SPX_CLOCK_INVERTED
  always @(negedge clk_tree)
`else
  always @(posedge clk_tree)
`endif
    if (rst) count <= 16'd0;
    else if (en) count <= count + 16'd1;
endmodule
