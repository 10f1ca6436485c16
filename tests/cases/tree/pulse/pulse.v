// a pulse stretcher whose core is kept as a module of its own, with a kit
// buffer of its own on the clock ahead of the flow's clock tree
module pulse_top (clk, rst_n, trigger, pulse);
  input clk;
  input rst_n;
  input trigger;
  output pulse;

  pulse_core core (.clk(clk), .rst_n(rst_n), .trigger(trigger), .pulse(pulse));
endmodule

module pulse_core (clk, rst_n, trigger, pulse);
  input clk;
  input rst_n;
  input trigger;
  output pulse;

  wire clk_local;
  reg [1:0] sync;
  reg [3:0] count;

  sg13g2_buf_4 clock_buffer (.A(clk), .X(clk_local));

  always @(posedge clk_local or negedge rst_n)
    if (!rst_n) begin
      sync <= 2'b00;
      count <= 4'd0;
    end else begin
      sync <= {sync[0], trigger};
      if (sync[1])
        count <= 4'd15;
      else if (count != 4'd0)
        count <= count - 4'd1;
    end

  assign pulse = count != 4'd0;
endmodule
