`timescale 1ns/1ps

module activity;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec = 1'b1;
  logic [3:0] arm;
  logic [3:0] shr;
  logic [3:0] rst;
  logic [4:0] code;
  logic       strobe;
  logic       pre_n;

  cahrex_ctrl dut (.*);

  always #25 clk = ~clk;

  // decisions at the search's set point
  // Five of every eight slots fire, so every window holds 10 fires inside the hold band and the code
  // stays put, as in steady regulation.
  logic [7:0] pattern = 8'b1011_0110;

  always @(posedge clk) begin
    #5;
    dec     = pattern[0];
    pattern = {pattern[0], pattern[7:1]};
  end

  initial begin
    #112 rst_n = 1'b1;
    #1000;
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    #100000;
    $finish;
  end

endmodule
