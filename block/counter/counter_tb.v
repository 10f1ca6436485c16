`timescale 1ns/1ps

module counter_tb;
  parameter CYCLES = 300;
  parameter PERIOD = 10.0;
  parameter SEED = 1;

  reg clk = 1'b0;
  reg rst = 1'b1;
  reg en = 1'b0;
  wire [15:0] count;
  wire [15:0] expected;
  integer seed = SEED;
  integer cycle;

  counter dut (
      .clk  (clk),
      .rst  (rst),
      .en   (en),
      .count(count)
  );

  counter_model model (
      .clk  (clk),
      .rst  (rst),
      .en   (en),
      .count(expected)
  );

  always #(PERIOD / 2) clk = !clk;

  // The flip-flops of the netlist see clk late by the delay of the spx chain
  // and clock tree, so the inputs are changed and count is compared at the
  // falling edge of clk, half a period away from the rising edge.
  initial begin
    @(negedge clk);
    for (cycle = 0; cycle < CYCLES; cycle = cycle + 1) begin
      rst = cycle < 4 || cycle == CYCLES / 2 || cycle == CYCLES / 2 + 1;
      en = ($random(seed) & 3) != 0;
      @(negedge clk);
      if (count !== expected) begin
        $display("FAIL cycle %0d: count %h, model %h (rst %b, en %b)", cycle, count, expected, rst, en);
        $finish;
      end
    end
    $display("PASS %0d cycles", CYCLES);
    $finish;
  end

  // limit in clock cycles
  initial begin
    #(PERIOD * (CYCLES + 4));
    $display("FAIL time-out after %0d cycles", CYCLES + 4);
    $finish;
  end
endmodule
