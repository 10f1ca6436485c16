// small structural counter of kit cells, clocked through two spx cells
module counter (clk,
    en,
    rst,
    count);
 input clk;
 input en;
 input rst;
 output [15:0] count;

 wire clk_1;
 wire clk_2;
 wire high;
 wire [16:0] carry;
 wire [15:0] sum;
 wire [15:0] next;

 spx_inv_1 chain_0 (.A(clk), .Y(clk_1));
 spx_inv_4 chain_1 (.A(clk_1), .Y(clk_2));
 sg13g2_tiehi tie (.L_HI(high));
 assign carry[0] = en;

 genvar bit_index;
 generate
   for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : stage
     sg13g2_xor2_1 add (.A(count[bit_index]), .B(carry[bit_index]), .X(sum[bit_index]));
     sg13g2_and2_1 propagate (.A(count[bit_index]), .B(carry[bit_index]), .X(carry[bit_index + 1]));
     sg13g2_nor2b_1 clear (.A(rst), .B_N(sum[bit_index]), .Y(next[bit_index]));
     sg13g2_dfrbpq_1 flop (.CLK(clk_2), .D(next[bit_index]), .RESET_B(high), .Q(count[bit_index]));
   end
 endgenerate
endmodule
