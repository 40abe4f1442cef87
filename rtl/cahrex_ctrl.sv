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

  // hold gate
  // Only the ring, the firing level, the hold gate and the strobe take every clock edge. The hold gate
  // opens until the ring is armed, while the strobe's enable is low and for a code step.
  logic hold_clk;
  logic hold_enable;

  cahrex_clock_gate hold_gate (.clk, .enable(hold_enable), .gated_clk(hold_clk));

  // register clock
  // The seven registers that take every clock edge share one kit buffer, kept by the flow, and the flow
  // builds no tree on clk, because its tree put three buffers in front of these few sinks.
  logic register_clk;

`ifdef SYNTHESIS
  sg13g2_buf_1 clock_buffer (.A(clk), .X(register_clk));
`else
  assign register_clk = clk;
`endif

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
  // glitches. The first strobe pulse therefore comes one slot after release. The flop takes the hold
  // gate's clock, which runs until the ring is armed and again whenever run_q is low, so an upset of
  // run_q is set again at the next falling edge.
  logic run_q;

  always_ff @(negedge hold_clk or negedge run_n) begin
    if (!run_n) run_q <= 1'b0;
    else        run_q <= 1'b1;
  end

  assign strobe = clk & run_q;

  // ring
  // The armed cell index is Gray coded so that only one bit changes per step and the decoded arm and shr
  // lines do not glitch at the slot edge. The fired flag and the index share the register clock.
  logic       armed_q;
  logic [1:0] gray_q;
  logic       fired_q;
  logic       fire;

  assign fire = armed_q & ~dec;

  // Once set, armed_q holds until reset, so an upset of run_q costs one strobe and no unarmed slot.
  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n) armed_q <= 1'b0;
    else        armed_q <= armed_q | run_q;
  end

  always_ff @(posedge register_clk or negedge run_n) begin
    if (!run_n) fired_q <= 1'b0;
    else        fired_q <= fire;
  end

  always_ff @(posedge register_clk or negedge run_n) begin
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
  // The level is 8 times top_q plus its low three bits. A fire adds 3 and a skip takes 5, so the level
  // rises while more than five slots in eight fire, and it saturates at 0 and 15. Either way the low
  // bits gain 3 modulo 8, so they are held as a Gray-coded count of updates, which changes one flop a slot.
  logic [2:0] phase_q;
  logic       top_q;
  logic [2:0] phase_next;
  logic       top_next;
  logic [2:0] step_count;
  logic       carry;
  logic       level_high;
  logic       level_low;

  // the low bits, 3 times the count modulo 8, are 5 or more
  assign step_count = count_of(phase_q);
  assign carry = (step_count == 3'd2) || (step_count == 3'd5) || (step_count == 3'd7);

  function automatic logic [2:0] gray(input logic [2:0] count);
    return count ^ (count >> 1);
  endfunction

  function automatic logic [2:0] count_of(input logic [2:0] code_gray);
    return {code_gray[2], code_gray[2] ^ code_gray[1], code_gray[2] ^ code_gray[1] ^ code_gray[0]};
  endfunction

  always_comb begin
    if (fire && top_q && carry) begin
      // at 13 or above a fire saturates at 15
      phase_next = gray(3'd5);
      top_next   = 1'b1;
    end else if (!fire && !top_q && !carry) begin
      // at 4 or below a skip saturates at 0
      phase_next = 3'd0;
      top_next   = 1'b0;
    end else begin
      phase_next = gray(step_count + 3'd1);
      top_next   = fire ? (top_q | carry) : (top_q & carry);
    end
  end

  // next level at 14 or above, or at 1 or below
  logic [2:0] next_count;

  assign next_count = count_of(phase_next);
  assign level_high = top_next & ((next_count == 3'd2) || (next_count == 3'd5));
  assign level_low  = !top_next & ((next_count == 3'd0) || (next_count == 3'd3));

  // code search
  // A step down (more gain) restarts the level at 11, from which one fire reaches the upper bound, so
  // the code steps toward more gain in every slot while every slot fires, as after a fall of VBAT. One
  // skip takes the level to 6, which needs three fires to step again. A step up keeps the level, so the
  // code climbs in every slot while the level stays at its floor, as after a rise of VBAT. No step is
  // asked toward an end that the code has reached.
  logic step_up;
  logic step_down;

  assign step_up   = armed_q & level_low & (code != 5'd31);
  assign step_down = armed_q & level_high & (code != 5'd0);

  // the middle, 8, is a count of 0 with the top bit set, and 11 a count of 1
  always_ff @(posedge register_clk or negedge run_n) begin
    if (!run_n) begin
      phase_q <= 3'd0;
      top_q   <= 1'b1;
    end else if (step_down) begin
      phase_q <= gray(3'd1);
      top_q   <= 1'b1;
    end else if (armed_q) begin
      phase_q <= phase_next;
      top_q   <= top_next;
    end
  end

  always_ff @(posedge hold_clk or negedge run_n) begin
    if (!run_n)         code <= 5'd31;
    else if (step_up)   code <= code + 5'd1;
    else if (step_down) code <= code - 5'd1;
  end

  // gate enables
  // A runt on rst_n can clear the synchroniser's first stage alone, and an upset can clear run_q alone.
  // The gate also opens while either is low, or at an end of the code, where no step is asked, the
  // reset or the strobe would never come back.
  assign hold_enable = !armed_q || !sync_q[0] || !run_q || step_up || step_down;

endmodule
