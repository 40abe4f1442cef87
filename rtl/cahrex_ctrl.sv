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

  // reset synchroniser
  logic [1:0] sync_q;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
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

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      armed_q <= 1'b0;
      gray_q  <= 2'b00;
      fired_q <= 1'b0;
    end else begin
      armed_q <= run_q;
      fired_q <= fire;
      if (fire) gray_q <= {gray_q[0], ~gray_q[1]};
    end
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
    if (!run_n) begin
      history_q <= 8'd0;
      slot_q    <= 4'd0;
      count_q   <= 4'd0;
    end else if (armed_q) begin
      history_q <= {history_q[6:0], fire};
      slot_q    <= slot_q + 4'd1;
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

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)                         code <= 5'd31;
    else if (step_up && code != 5'd31)  code <= code + 5'd1;
    else if (!step_up && step_down && code != 5'd0) code <= code - 5'd1;
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)                      holdoff_q <= 2'd0;
    else if (step_up || step_down)   holdoff_q <= 2'd2;
    else if (armed_q && !fast_ready) holdoff_q <= holdoff_q - 2'd1;
  end

endmodule
