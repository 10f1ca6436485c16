// hand-written in the form of OpenROAD's hierarchical 6_final.v: the clock-tree
// buffer that the flow inserts into core keeps its whole name there
// (clkbuf_0_core/clk_local), while its SPEF, pulse_top.spef, names it without core/
module pulse_top (clk,
    pulse,
    rst_n,
    trigger);
 input clk;
 output pulse;
 input rst_n;
 input trigger;

 wire net1;

 pulse_core core (.clk(clk),
    .rst_n(rst_n),
    .trigger(net1),
    .pulse(pulse));
 sg13g2_buf_1 input1 (.A(trigger),
    .X(net1));
endmodule
module pulse_core (clk,
    rst_n,
    trigger,
    pulse);
 input clk;
 input rst_n;
 input trigger;
 output pulse;

 wire clk_local;
 wire \state[0] ;
 wire \clknet_0_core/clk_local ;

 sg13g2_buf_4 clock_buffer (.X(clk_local),
    .A(clk));
 sg13g2_buf_4 \clkbuf_0_core/clk_local  (.X(\clknet_0_core/clk_local ),
    .A(clk_local));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(trigger),
    .Q(\state[0] ),
    .CLK(\clknet_0_core/clk_local ));
 sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(\state[0] ),
    .Q(pulse),
    .CLK(\clknet_0_core/clk_local ));
endmodule
