// the design of tests/cases/spef/tree.spef: one clock-tree buffer after clk
// and three flip-flops, with a data net beside the clock net
module ticker (clk,
    done);
 input clk;
 output done;

 wire \core.clk_root ;
 wire \core/next[0] ;
 wire n1;
 wire n2;
 wire n3;

 spx_clkbuf_4 \clkbuf_0_core.clk  (.A(clk),
    .X(\core.clk_root ));
 sg13g2_dfrbpq_1 \core.count[0]$_DFF_P_  (.RESET_B(n3),
    .D(\core/next[0] ),
    .Q(n1),
    .CLK(\core.clk_root ));
 sg13g2_dfrbpq_1 \core.count[1]$_DFF_P_  (.RESET_B(n3),
    .D(n1),
    .Q(n2),
    .CLK(\core.clk_root ));
 sg13g2_dfrbpq_1 \core.done_reg  (.RESET_B(n3),
    .D(n2),
    .Q(done),
    .CLK(\core.clk_root ));
 sg13g2_inv_1 \core.flag_reg  (.A(n2),
    .Y(\core/next[0] ));
 sg13g2_tiehi tie (.L_HI(n3));
endmodule
