// the chain instance of spx_clkbuf_4 is renamed as a clock-tree buffer, so no chain instance of that cell is left
// flat netlist as the flow writes it: a chain of every spx cell, a two-leaf
// clock tree, fill cells without ports and one output through an assign
module counter (clk,
    en,
    rst,
    count);
 input clk;
 input en;
 input rst;
 output [1:0] count;

 wire _0_;
 wire _1_;
 wire _2_;
 wire net1;
 wire \chain.clk_1 ;
 wire \chain.clk_2 ;
 wire \chain.clk_3 ;
 wire \chain.clk_out ;
 wire \clknet_leaf_0 ;
 wire \clknet_leaf_1 ;

 sg13g2_fill_2 FILLER_0_0 ();
 spx_inv_1 \chain.chain_0  (.A(clk),
    .Y(\chain.clk_1 ));
 spx_buf_2 \chain.chain_1  (.A(\chain.clk_1 ),
    .X(\chain.clk_2 ));
 spx_clkbuf_4 \cts_buffer_2  (.A(\chain.clk_2 ),
    .X(\chain.clk_3 ));
 spx_inv_4 \chain.chain_3  (.A(\chain.clk_3 ),
    .Y(\chain.clk_out ));
 spx_clkbuf_4 \clkbuf_1_0__f_chain.clk_out  (.A(\chain.clk_out ),
    .X(\clknet_leaf_0 ));
 spx_clkbuf_4 \clkbuf_1_1__f_chain.clk_out  (.A(\chain.clk_out ),
    .X(\clknet_leaf_1 ));
 sg13g2_dfrbpq_1 \count[0]$_SDFFE_PP0P_  (.RESET_B(net1),
    .D(_0_),
    .Q(count[0]),
    .CLK(\clknet_leaf_0 ));
 sg13g2_dfrbpq_1 \count[1]$_SDFFE_PP0P_  (.RESET_B(net1),
    .D(_1_),
    .Q(_2_),
    .CLK(\clknet_leaf_1 ));
 sg13g2_tiehi \count[0]$_SDFFE_PP0P__1  (.L_HI(net1));
 sg13g2_nor2_1 _3_ (.A(rst),
    .B(en),
    .Y(_0_));
 sg13g2_nor2_1 _4_ (.A(rst),
    .B(count[0]),
    .Y(_1_));
 sg13g2_fill_1 FILLER_0_2 ();
 assign count[1] = _2_;
endmodule
