module cahrex_clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

  // The kit's latch-based gate is kept in synthesis, so the flow times its enable with the Liberty's
  // clock-gating checks. Simulators run the same latch and AND.
`ifdef SYNTHESIS
  sg13g2_lgcp_1 latch_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));
`else
  logic enable_latched;

  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule

module cahrex_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic [3:0] arm,
  output logic [3:0] shr,
  output logic [3:0] rst,
  output logic [4:0] code,
  output logic       strobe,
  output logic       pre_n
);

  // clock gates
  // Registers that hold in most slots take a gated clock. The hold gate opens until the ring is armed and
  // while the search steps or waits out its hold-off. The fire gate opens on a fire and at a window end.
  // Each half of the history is clocked only in the four slots of each eight that write it.
  logic hold_clk;
  logic fire_clk;
  logic early_clk;
  logic late_clk;
  logic hold_enable;
  logic fire_enable;
  logic early_enable;
  logic late_enable;

  cahrex_clock_gate hold_gate  (.clk, .enable(hold_enable),  .gated_clk(hold_clk));
  cahrex_clock_gate fire_gate  (.clk, .enable(fire_enable),  .gated_clk(fire_clk));
  cahrex_clock_gate early_gate (.clk, .enable(early_enable), .gated_clk(early_clk));
  cahrex_clock_gate late_gate  (.clk, .enable(late_enable),  .gated_clk(late_clk));

  // reset synchroniser
  logic [1:0] sync_q;
  logic       run_n;

  always_ff @(posedge hold_clk or negedge rst_n) begin
    if (!rst_n) sync_q <= 2'b00;
    else        sync_q <= {sync_q[0], 1'b1};
  end

  assign run_n = sync_q[1];
  assign pre_n = run_n;

  // strobe gate
  // The enable flop works on the falling edge, so it only changes while clk is low and the AND never
  // glitches. The first strobe pulse therefore comes one slot after release.
  logic run_q;

  always_ff @(negedge clk or negedge run_n) begin
    if (!run_n) run_q <= 1'b0;
    else        run_q <= 1'b1;
  end

  assign strobe = clk & run_q;

  // ring
  // The armed cell index is Gray coded so that only one bit changes per step and the decoded arm and shr
  // lines do not glitch at the slot edge.
  logic       armed_q;
  logic [1:0] gray_q;
  logic       fired_q;
  logic       fire;

  assign fire = armed_q & ~dec;

  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n) armed_q <= 1'b0;
    else        armed_q <= run_q;
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) fired_q <= 1'b0;
    else        fired_q <= fire;
  end

  always_ff @(posedge fire_clk or negedge run_n) begin
    if (!run_n)    gray_q <= 2'b00;
    else if (fire) gray_q <= {gray_q[0], ~gray_q[1]};
  end

  logic [1:0] index;
  logic [3:0] armed_cell;
  logic [3:0] sharing_cell;
  logic [3:0] fired_cell;

  assign index        = {gray_q[1], gray_q[1] ^ gray_q[0]};
  assign armed_cell   = 4'b0001 << index;
  assign sharing_cell = {armed_cell[2:0], armed_cell[3]};
  assign fired_cell   = {armed_cell[0], armed_cell[3:1]};

  always_comb begin
    if (!run_n) begin
      arm = 4'b0000;
      shr = 4'b0000;
      rst = 4'b1111;
    end else if (!armed_q) begin
      arm = 4'b0000;
      shr = 4'b0001;
      rst = 4'b0000;
    end else begin
      arm = armed_cell;
      shr = sharing_cell;
      rst = fired_q ? fired_cell : 4'b0000;
    end
  end

  // decision history and window
  logic [3:0] early_history_q;
  logic [3:0] late_history_q;
  logic [7:0] history_q;
  logic [3:0] slot_q;
  logic [3:0] count_q;
  logic [4:0] total;
  logic [3:0] history_fires;

  assign total = count_q + fire;

  always_comb begin
    history_fires = 4'd0;
    for (int i = 0; i < 8; i++) history_fires += {3'd0, history_q[i]};
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)       slot_q <= 4'd0;
    else if (armed_q) slot_q <= slot_q + 4'd1;
  end

  // The history is written in place at the slot's own position, so only one of its bits can change in a
  // slot. Only the count of its fires is used, which does not depend on the order.
  always_ff @(posedge early_clk or negedge run_n) begin
    if (!run_n) early_history_q <= 4'd0;
    else        early_history_q[slot_q[1:0]] <= fire;
  end

  always_ff @(posedge late_clk or negedge run_n) begin
    if (!run_n) late_history_q <= 4'd0;
    else        late_history_q[slot_q[1:0]] <= fire;
  end

  assign history_q = {late_history_q, early_history_q};

  always_ff @(posedge fire_clk or negedge run_n) begin
    if (!run_n) count_q <= 4'd0;
    else if (armed_q) begin
      if (slot_q == 4'd15) count_q <= 4'd0;
      // the count saturates at 15, which is above the band in any case
      else                 count_q <= (total > 5'd15) ? 4'd15 : total[3:0];
    end
  end

  // code search
  // A new code reaches VO four to five slots later, so fast steps come at most once every three slots.
  // Four slots settle without overshoot but take 6 us to bring the code from 31 to 0 at ss, 0.72 V, 200 uA.
  // Only one step is taken per slot. When the window and the history disagree, less gain (code up) wins.
  logic       window_end;
  logic       fast_ready;
  logic       step_up;
  logic       step_down;
  logic [1:0] holdoff_q;

  assign window_end = armed_q & (slot_q == 4'd15);
  assign fast_ready = holdoff_q == 2'd0;
  assign step_up    = armed_q & ((window_end & (total < 5'd9)) | (fast_ready & (history_fires <= 4'd2)));
  assign step_down  = armed_q & ((window_end & (total > 5'd11)) | (fast_ready & (history_fires == 4'd8)));

  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n)                         code <= 5'd31;
    else if (step_up && code != 5'd31)  code <= code + 5'd1;
    else if (!step_up && step_down && code != 5'd0) code <= code - 5'd1;
  end

  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n)                      holdoff_q <= 2'd0;
    else if (step_up || step_down)   holdoff_q <= 2'd2;
    else if (armed_q && !fast_ready) holdoff_q <= holdoff_q - 2'd1;
  end

  // gate enables
  assign hold_enable  = !armed_q || step_up || step_down || !fast_ready;
  assign fire_enable  = fire || window_end;
  assign early_enable = armed_q && !slot_q[2];
  assign late_enable  = armed_q && slot_q[2];

endmodule
