// the comma between two connections of one instance is missing
module counter (clk,
    en,
    rst,
    count);
 input clk;
 input en;
 input rst;
 output [0:0] count;

 wire \chain.clk_1 ;
 wire net1;

 spx_inv_1 \chain.chain_0  (.A(clk),
    .Y(\chain.clk_1 ));
 sg13g2_dfrbpq_1 \count[0]$_SDFFE_PP0P_  (.RESET_B(net1),
    .D(en)
    .Q(count[0]),
    .CLK(\chain.clk_1 ));
 sg13g2_tiehi \count[0]$_SDFFE_PP0P__1  (.L_HI(net1));
endmodule
