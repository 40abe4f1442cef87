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
  // Five of every eight slots fire (dec low), so every window holds 10 fires inside the hold band and the
  // code stays put, as in steady regulation.
  logic [7:0] pattern = 8'b0100_1001;

  always @(posedge clk) begin
    #5;
    dec     = pattern[0];
    pattern = {pattern[0], pattern[7:1]};
  end

  // ring steps and code, sampled mid-slot
  // The ring steps once for each fire, so the 2000 slots of the dump must hold 1250 steps.
  logic       dumping = 1'b0;
  logic [3:0] last_arm;
  logic [4:0] last_code;
  int         steps = 0;
  int         code_moves = 0;

  always @(negedge clk) begin
    if (dumping) begin
      steps      += (arm != last_arm);
      code_moves += (code != last_code);
    end
    last_arm  = arm;
    last_code = code;
  end

  initial begin
    #112 rst_n = 1'b1;
    #1000;
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
    dumping = 1'b1;
    #100000;
    if (steps < 1249 || steps > 1251 || code_moves != 0)
      $fatal(1, "activity: %0d ring steps and %0d code moves in 2000 slots, 1250 and 0 expected", steps, code_moves);
    $display("activity: %0d ring steps, code held at %0d", steps, code);
    $finish;
  end

endmodule
