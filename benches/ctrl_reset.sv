`timescale 1ns/1ps

module ctrl_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       dec = 1'bx;
  logic [3:0] arm;
  logic [3:0] shr;
  logic [3:0] rst;
  logic [4:0] code;
  logic       strobe;
  logic       pre_n;

  cahrex_ctrl dut (.*);

  always #25 clk = ~clk;

  // comparator decisions
  // The comparator's latch holds no known level until its first strobe, so dec stays unknown until then.
  logic [7:0] lfsr = 8'hb5;

  always @(posedge strobe) begin
    #3;
    dec  = lfsr[0];
    lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
  end

  // unknown output bits, counted every nanosecond while checking
  logic checking = 1'b0;
  int   unknowns = 0;

  always #1 begin
    if (checking) begin
      foreach (arm[i])  unknowns += $isunknown(arm[i]);
      foreach (shr[i])  unknowns += $isunknown(shr[i]);
      foreach (rst[i])  unknowns += $isunknown(rst[i]);
      foreach (code[i]) unknowns += $isunknown(code[i]);
      unknowns += $isunknown(strobe) + $isunknown(pre_n);
    end
  end

  // strobes after a runt on run_q
  int strobes = 0;

  always @(posedge strobe) strobes++;

  task strobe_runt(logic decision, logic [4:0] end_code, string where);
    force dec = decision;
    #(200 * 50);
    if (code !== end_code) begin
      $display("miss: code %0d before the strobe runt at %s", code, where);
      $fatal(1);
    end

    // The forced value stays in the flip-flop after the release, as after an upset.
    @(negedge clk);
    #10 force dut.run_q = 1'b0;
    #0.3 release dut.run_q;
    fork
      begin : strobe_watch
        #(3 * 50);
        $display("miss: no strobe within three slots of a runt on run_q at %s", where);
        $fatal(1);
      end
      begin
        @(posedge strobe);
        disable strobe_watch;
      end
    join_any

    #25 strobes = 0;
    #(20 * 50);
    if (strobes != 20) begin
      $display("miss: %0d strobes in the 20 slots after a runt on run_q at %s", strobes, where);
      $fatal(1);
    end
    release dec;
  endtask

  initial begin
    // power-up with every flip-flop unknown
    #1;
    if (!$isunknown(code) || !$isunknown(pre_n) || !$isunknown(arm)) begin
      $display("miss: outputs known at power-up (code %b pre_n %b arm %b), so the flip-flops did not start unknown", code, pre_n, arm);
      $fatal(1);
    end
    #136;

    // first reset, asserted and released while clk is high
    rst_n = 1'b0;
    #0.5 checking = 1'b1;
    #(3 * 50 + 4.5);
    rst_n = 1'b1;

    // run, then reset again while clk is low
    #(200 * 50 + 28);
    rst_n = 1'b0;
    #(2 * 50 + 12);
    rst_n = 1'b1;
    #(200 * 50);

    // runt on rst_n that clears the synchroniser's first stage alone, at code 31 with every decision a
    // skip, so that no code step opens the hold gate
    force dec = 1'b1;
    #(100 * 50);
    @(negedge clk);
    force dut.sync_q[0] = 1'b0;
    #1 release dut.sync_q[0];
    fork
      begin : runt_watch
        #(3 * 50);
        $display("miss: no reset within three slots of a runt that cleared the synchroniser's first stage");
        $fatal(1);
      end
      begin
        @(negedge pre_n);
        disable runt_watch;
      end
    join_any
    release dec;
    #(20 * 50);

    // upset of the strobe enable alone, at both ends of the code, where no code step opens the hold gate
    strobe_runt(1'b1, 5'd31, "code 31 with every decision a skip");
    strobe_runt(1'b0, 5'd0, "code 0 with every decision a fire");

    checking = 1'b0;
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
