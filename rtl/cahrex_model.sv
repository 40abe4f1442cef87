`timescale 1ns/1ps

module cahrex_model #(
  parameter real c_fly                = 100.3e-12,
  parameter real c_unit               = 1.355e-12,
  parameter real c_out                = 1.2e-9,
  parameter real r_source             = 10.0,
  parameter real r_charge             = 250.0,
  parameter real r_stack              = 140.0,
  parameter real r_precharge          = 12.0,
  parameter real bottom_ratio         = 0.01,
  parameter real driver_charge_code0  = 1.5e-12,
  parameter real driver_charge_code31 = 1.5e-12,
  parameter real offset               = 0.0,
  parameter real reference            = 0.6,
  parameter real comparator_current   = 3.15e-6,
  parameter real fire_charge          = 0.2e-12,
  parameter real r_divider            = 2.6e6,
  parameter real r_controller         = 72.0e3,
  parameter real decision_delay       = 3.0e-9,
  parameter real stack_delay          = 10.0e-9,
  parameter real stack_time           = 22.0e-9
) (
  input  logic       clk,
  input  logic       pre_n,
  input  logic       strobe,
  input  logic [3:0] arm,
  input  logic [3:0] shr,
  input  logic [3:0] rst,
  input  logic [4:0] code,
  input  real        vcell,
  input  real        rload,
  output logic       dec,
  output real        vo,
  output real        e_cell,
  output real        e_load
);

  localparam int  CELLS = 4;
  localparam int  BITS  = 5;
  localparam real NOMINAL_SLOT = 50.0e-9;

  real v_fly [CELLS];
  real v_bit [CELLS][BITS];

  real vo_state;
  real vo_edge;
  real t_output;
  real t_edge;
  real slot;
  real transfer;

  logic precharging;
  logic strobed;
  logic comparator_running;

  initial begin
    if (decision_delay <= 0.0 || decision_delay >= stack_delay || stack_delay + stack_time >= NOMINAL_SLOT - 1.0e-9)
      $fatal(1, "cahrex_model: decision_delay %g s, stack_delay %g s and stack_time %g s do not fit a slot",
             decision_delay, stack_delay, stack_time);

    for (int i = 0; i < CELLS; i++) begin
      v_fly[i] = 0.0;
      for (int b = 0; b < BITS; b++) v_bit[i][b] = 0.0;
    end

    vo_state = 0.0;
    vo_edge = 0.0;
    vo = 0.0;
    e_cell = 0.0;
    e_load = 0.0;
    t_output = 0.0;
    t_edge = -1.0;
    slot = NOMINAL_SLOT;
    precharging = 1'b1;
    strobed = 1'b0;
    comparator_running = 1'b0;
    dec = 1'b1;
  end

  // loads on VO
  function automatic real load_conductance();
    real g;
    g = 1.0 / r_controller + 1.0 / r_divider;
    if (rload > 0.0) g += 1.0 / rload;
    return g;
  endfunction

  function automatic real supply_current();
    return comparator_running ? comparator_current : 0.0;
  endfunction

  // VO after a time dt with no transfer, held towards VBAT while the precharge switch is on
  function automatic real output_after(real v, real dt);
    real g;
    real g_precharge;
    real target;

    g = load_conductance();
    g_precharge = precharging ? 1.0 / (r_precharge + r_source) : 0.0;
    target = (g_precharge * vcell - supply_current()) / (g + g_precharge);
    return target + (v - target) * $exp(-dt * (g + g_precharge) / c_out);
  endfunction

  // energy of one VO segment, trapezoidal in VO
  task automatic account(real v_start, real v_end, real dt);
    if (rload > 0.0) e_load += 0.5 * (v_start * v_start + v_end * v_end) * dt / rload;
    if (precharging) e_cell += vcell * 0.5 * ((vcell - v_start) + (vcell - v_end)) * dt / (r_precharge + r_source);
  endtask

  task automatic advance_output(real t);
    real v_end;

    v_end = output_after(vo_state, t - t_output);
    account(vo_state, v_end, t - t_output);
    vo_state = v_end;
    t_output = t;
  endtask

  function automatic real bit_capacitance(int b);
    return c_unit * real'(1 << b);
  endfunction

  function automatic real driver_charge(logic [4:0] c);
    return driver_charge_code0 + (driver_charge_code31 - driver_charge_code0) * real'(c) / 31.0;
  endfunction

  // one slot of the four cells
  // The stack lasts as long as FIRE, which falls with the strobe, and not to the end of the slot.
  // Every loop that draws from VBAT in the slot sees the source resistor times the number of such
  // loops, as if their currents were equal, because the cells share the 10 ohm source.
  task automatic run_cells(logic [3:0] armed, logic [3:0] sharing, logic [3:0] resetting,
                           logic [4:0] selected, logic fire);
    int  loops;
    real tau;
    real q;
    real c_series;
    real c_shared;
    real v_shared;

    loops = fire ? 1 : 0;
    for (int i = 0; i < CELLS; i++)
      if (!armed[i] && !sharing[i]) loops++;

    for (int i = 0; i < CELLS; i++) begin
      if (armed[i] && fire) begin
        // stack
        c_series = c_fly * c_out / (c_fly + c_out);
        tau = (r_stack + loops * r_source) * c_series;
        q = c_series * (vcell + v_fly[i] - vo_state) * (1.0 - $exp(-stack_time / tau));
        v_fly[i] -= q / c_fly;
        vo_state += q / c_out;
        e_cell += vcell * (q + bottom_ratio * c_fly * vcell);

        // drivers from VO
        vo_state -= driver_charge(selected) / c_out;
        transfer = (2.0 * tau < stack_time) ? 2.0 * tau : stack_time;
      end else if (sharing[i]) begin
        // share with the selected bits
        c_shared = c_fly;
        q = c_fly * v_fly[i];
        for (int b = 0; b < BITS; b++)
          if (selected[b]) begin
            c_shared += bit_capacitance(b);
            q += bit_capacitance(b) * v_bit[i][b];
          end
        v_shared = q / c_shared;
        v_fly[i] = v_shared;
        for (int b = 0; b < BITS; b++)
          if (selected[b]) v_bit[i][b] = v_shared;
      end else if (!armed[i]) begin
        // reset empties the array to ground
        if (resetting[i])
          for (int b = 0; b < BITS; b++) v_bit[i][b] = 0.0;

        // charge
        tau = (r_charge + loops * r_source) * c_fly;
        q = c_fly * (vcell - v_fly[i]) * (1.0 - $exp(-slot / tau));
        v_fly[i] += q / c_fly;
        e_cell += vcell * q;
      end
    end
  endtask

  // comparator
  // The decision is taken from VO at the clock edge and appears one decision time later, so the
  // controller samples the previous decision at that same edge.
  always @(posedge strobe) begin
    #(decision_delay * 1.0e9);
    dec <= !(vo_edge / 2.0 < reference + offset);
    strobed <= 1'b1;
  end

  // slot
  always @(posedge clk) begin : slot_step
    real now;
    logic fire;

    now = $realtime * 1.0e-9;
    if (t_edge >= 0.0) slot = now - t_edge;
    t_edge = now;

    advance_output(now);
    vo = vo_state;
    vo_edge = vo_state;

    #(stack_delay * 1.0e9);
    now = $realtime * 1.0e-9;
    advance_output(now);
    vo = vo_state;

    comparator_running = strobed;
    if (strobed && !dec) vo_state -= fire_charge / c_out;

    // FIRE only follows a strobe, while dec itself holds its last decision
    fire = strobed && |arm && !dec;
    strobed <= 1'b0;
    transfer = 0.0;
    run_cells(arm, shr, rst, code, fire);
    precharging = !pre_n;

    if (transfer > 0.0) begin
      #(transfer * 1.0e9);
      now = $realtime * 1.0e-9;
      vo_state = output_after(vo_state, now - t_output);
      account(vo, vo_state, now - t_output);
      t_output = now;
      vo = vo_state;
    end
  end

endmodule
