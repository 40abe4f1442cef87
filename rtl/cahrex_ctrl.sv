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
  // Only the firing level, the strobe flag and the gates take every clock edge. The hold gate opens until
  // the ring is armed, for a code step and through its hold-off. The fire gate opens on a fire and in the
  // slot after one.
  logic hold_clk;
  logic fire_clk;
  logic hold_enable;
  logic fire_enable;

  cahrex_clock_gate hold_gate (.clk, .enable(hold_enable), .gated_clk(hold_clk));
  cahrex_clock_gate fire_gate (.clk, .enable(fire_enable), .gated_clk(fire_clk));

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
  // lines do not glitch at the slot edge. The fired flag shares the ring's gated clock, so that rst
  // never decodes a new flag against an old index.
  logic       armed_q;
  logic [1:0] gray_q;
  logic       fired_q;
  logic       fire;

  assign fire = armed_q & ~dec;

  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n) armed_q <= 1'b0;
    else        armed_q <= run_q;
  end

  always_ff @(posedge fire_clk or negedge run_n) begin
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

  // firing level
  // A fire adds 3 and a skip takes 5, so the level rises while more than five slots in eight fire and
  // falls while fewer do. It saturates at 0 and 31.
  localparam logic [4:0] LEVEL_MIDDLE = 5'd16;
  localparam logic [4:0] LEVEL_HIGH   = 5'd25;
  localparam logic [4:0] LEVEL_LOW    = 5'd6;

  logic [4:0] level_q;
  logic [4:0] level_next;

  always_comb begin
    if (fire) level_next = (level_q > 5'd28) ? 5'd31 : level_q + 5'd3;
    else      level_next = (level_q < 5'd5)  ? 5'd0  : level_q - 5'd5;
  end

  // code search
  // A new code reaches VO four to five slots later, so a step is followed by a hold-off of two slots.
  // A step down (more gain) restarts the level from the middle, which keeps the start-up from diving.
  // A step up keeps the level, so the code climbs at the hold-off's pace for as long as too few slots
  // fire, as after a rise of VBAT. No step is asked toward an end that the code has reached.
  logic       step_up;
  logic       step_down;
  logic       ready;
  logic [1:0] holdoff_q;

  assign ready     = holdoff_q == 2'd0;
  assign step_up   = armed_q & ready & (level_next <= LEVEL_LOW) & (code != 5'd31);
  assign step_down = armed_q & ready & (level_next >= LEVEL_HIGH) & (code != 5'd0);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)         level_q <= LEVEL_MIDDLE;
    else if (step_down) level_q <= LEVEL_MIDDLE;
    else if (armed_q)   level_q <= level_next;
  end

  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n)         code <= 5'd31;
    else if (step_up)   code <= code + 5'd1;
    else if (step_down) code <= code - 5'd1;
  end

  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n)                    holdoff_q <= 2'd0;
    else if (step_up || step_down) holdoff_q <= 2'd2;
    else if (!ready)               holdoff_q <= holdoff_q - 2'd1;
  end

  // gate enables
  assign hold_enable = !armed_q || step_up || step_down || !ready;
  assign fire_enable = fire || fired_q;

endmodule
