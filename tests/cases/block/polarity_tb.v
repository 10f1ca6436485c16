`timescale 1ns/1ps

// every change of count must come while clk is high, after a rising edge
module polarity_tb;
  reg clk = 1'b0;
  reg rst = 1'b1;
  reg en = 1'b1;
  wire [15:0] count;
  integer changes = 0;

  counter dut (
      .clk  (clk),
      .rst  (rst),
      .en   (en),
      .count(count)
  );

  always #5 clk = !clk;

  always @(count)
    if ($time > 0) begin
      changes = changes + 1;
      if (clk !== 1'b1) begin
        $display("FAIL count changed to %0d at %0t ps with clk low", count, $time);
        $finish;
      end
    end

  initial begin
    #22 rst = 1'b0;
    #200;
    if (changes < 15) $display("FAIL %0d changes of count", changes);
    else $display("PASS %0d changes", changes);
    $finish;
  end
endmodule
