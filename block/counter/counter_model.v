// Behavioural reference of the counter block for the gate-level testbench.
// It is kept apart from counter.v, so that a fault in the source of the
// routed netlist is not repeated here.
module counter_model (
    input  wire        clk,
    input  wire        rst,
    input  wire        en,
    output reg  [15:0] count
);
  always @(posedge clk)
    count <= rst ? 16'h0000 : count + {15'd0, en};
endmodule
