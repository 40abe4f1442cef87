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

  // decisions, one bit a slot, low bit first, and a high dec skips
  // At the set point five of every eight slots fire, so the firing level returns to the same value every
  // eight slots and the code holds, as in steady regulation. With no load one slot in eight fires, a
  // little more than the model leaves at tt and 0.78 V, so the level rests at its floor and the code
  // stays at 31. The set-point pattern's phase keeps the level, 8 at release, inside its bounds. With
  // the phase of 0100_1001 the level reaches its upper bound once after release, which steps the code
  // to 30, where it then holds.
  logic       noload;
  logic [7:0] pattern;
  int         expected_steps;
  string      dump;

  initial begin
    noload = $test$plusargs("noload");
    pattern = noload ? 8'b1111_1110 : 8'b1001_0010;
    expected_steps = noload ? 250 : 1250;
    dump = noload ? "activity_noload.vcd" : "activity.vcd";
  end

  always @(posedge clk) begin
    #5;
    dec     = pattern[0];
    pattern = {pattern[0], pattern[7:1]};
  end

  // ring steps and code, sampled mid-slot
  // The ring steps once for each fire, so the 2000 slots of the dump must hold one step per fire.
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
    $dumpfile(dump);
    $dumpvars(0, dut);
    dumping = 1'b1;
    #100000;
    if (steps < expected_steps - 1 || steps > expected_steps + 1 || code_moves != 0 || code != 5'd31)
      $fatal(1, "activity: %0d ring steps, %0d code moves and code %0d in 2000 slots, %0d, 0 and 31 expected",
             steps, code_moves, code, expected_steps);
    $display("activity: %0d ring steps, code held at %0d", steps, code);
    $finish;
  end

endmodule
