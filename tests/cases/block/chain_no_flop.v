// the spx chain ends on a kit buffer, which clocks the flip-flop
module counter (clk,
    en,
    rst,
    count);
 input clk;
 input en;
 input rst;
 output [0:0] count;

 wire \chain.clk_1 ;
 wire \chain.clk_2 ;
 wire \chain.clk_3 ;
 wire \chain.clk_out ;
 wire clknet;
 wire net1;
 wire _0_;

 spx_inv_1 \chain.chain_0  (.A(clk),
    .Y(\chain.clk_1 ));
 spx_buf_2 \chain.chain_1  (.A(\chain.clk_1 ),
    .X(\chain.clk_2 ));
 spx_clkbuf_4 \chain.chain_2  (.A(\chain.clk_2 ),
    .X(\chain.clk_3 ));
 spx_inv_4 \chain.chain_3  (.A(\chain.clk_3 ),
    .Y(\chain.clk_out ));
 sg13g2_buf_1 clkload (.A(\chain.clk_out ),
    .X(clknet));
 sg13g2_dfrbpq_1 \count[0]$_SDFFE_PP0P_  (.RESET_B(net1),
    .D(_0_),
    .Q(count[0]),
    .CLK(clknet));
 sg13g2_tiehi \count[0]$_SDFFE_PP0P__1  (.L_HI(net1));
 sg13g2_nor2_1 _1_ (.A(rst),
    .B(en),
    .Y(_0_));
endmodule
