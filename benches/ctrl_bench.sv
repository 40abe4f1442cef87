`timescale 1ns/1ps

package ctrl_bench_kinds;

  // search steps that the runs must show
  localparam int STEP_UP = 0;
  localparam int STEP_DOWN = 1;
  localparam int HOLD = 2;
  localparam int CLIMB = 3;
  localparam int DESCENT = 4;
  localparam int HELD_AT_31 = 5;
  localparam int HELD_AT_0 = 6;
  localparam int KINDS = 7;

  function automatic string kind_name(int kind);
    case (kind)
      STEP_UP:    return "step up";
      STEP_DOWN:  return "step down";
      HOLD:       return "level inside its bounds";
      CLIMB:      return "steps up in consecutive slots";
      DESCENT:    return "steps down in consecutive slots";
      HELD_AT_31: return "step up held at code 31";
      HELD_AT_0:  return "step down held at code 0";
      default:    return "unknown step";
    endcase
  endfunction

  // the search's rules
  localparam int LEVEL_MIDDLE = 8;
  localparam int LEVEL_RESTART = 11;
  localparam int LEVEL_TOP = 15;
  localparam int LEVEL_HIGH = 14;
  localparam int LEVEL_LOW = 1;
  localparam int UP_AFTER_DOWN_SLOTS = 2;

endpackage


module ctrl_bench;

  import ctrl_bench_kinds::*;

  localparam real RELEASE_NS = 1012.0;
  localparam real RESET_AGAIN_NS = 112012.0;
  localparam real RELEASE_AGAIN_NS = 113012.0;
  localparam real STOP_NS = 130000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #25 clk = ~clk;

  initial begin
    #(RELEASE_NS) rst_n = 1'b1;
    #(RESET_AGAIN_NS - RELEASE_NS) rst_n = 1'b0;
    #(RELEASE_AGAIN_NS - RESET_AGAIN_NS) rst_n = 1'b1;
  end

  // four operating points around the model
  ctrl_point #(.NAME("0.72 V, 50 uA"),  .VCELL(0.72), .ILOAD(50.0e-6))  low_light  (.clk, .rst_n);
  ctrl_point #(.NAME("0.72 V, 200 uA"), .VCELL(0.72), .ILOAD(200.0e-6)) low_heavy  (.clk, .rst_n);
  ctrl_point #(.NAME("0.86 V, 50 uA"),  .VCELL(0.86), .ILOAD(50.0e-6))  high_light (.clk, .rst_n);
  ctrl_point #(.NAME("0.86 V, 200 uA"), .VCELL(0.86), .ILOAD(200.0e-6)) high_heavy (.clk, .rst_n);

  // directed decisions that reach both code bounds, both step directions and both paces
  ctrl_directed directed (.clk, .rst_n);

  int failures;
  int searched;

  initial begin
    #(STOP_NS);
    low_light.check.summary();
    low_heavy.check.summary();
    high_light.check.summary();
    high_heavy.check.summary();
    directed.check.summary();

    failures = low_light.check.total() + low_heavy.check.total() + high_light.check.total()
             + high_heavy.check.total() + directed.check.total();
    failures += low_light.settle.failures + low_heavy.settle.failures + high_light.settle.failures
              + high_heavy.settle.failures;
    if (!(low_light.settle.reported && low_heavy.settle.reported && high_light.settle.reported
          && high_heavy.settle.reported)) begin
      $display("miss: a settled window was never measured");
      failures++;
    end

    // every kind of search step must have been seen somewhere, or the bench proved nothing about it
    for (int kind = 0; kind < KINDS; kind++) begin
      searched = low_light.check.seen[kind] + low_heavy.check.seen[kind] + high_light.check.seen[kind]
               + high_heavy.check.seen[kind] + directed.check.seen[kind];
      if (searched == 0) begin
        $display("miss: no %s in any run", kind_name(kind));
        failures++;
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule


module ctrl_point #(
  parameter NAME = "",
  parameter real   VCELL = 0.78,
  parameter real   ILOAD = 200.0e-6
) (
  input logic clk,
  input logic rst_n
);

  logic       dec;
  logic       strobe;
  logic       pre_n;
  logic [3:0] arm;
  logic [3:0] shr;
  logic [3:0] rst;
  logic [4:0] code;
  real        vcell = VCELL;
  real        rload = 1.2 / ILOAD;
  real        vo;
  real        e_cell;
  real        e_load;

  cahrex_ctrl ctrl (.*);

  // nominal pump, a stimulus only: no corner bears on the controller
  cahrex_model #(
    .c_fly                (100.3e-12),
    .c_unit               (1.355e-12),
    .c_out                (1.2e-9),
    .r_source             (10.0),
    .r_charge             (250.0),
    .r_stack              (140.0),
    .r_precharge          (12.0),
    .bottom_ratio         (0.01),
    .driver_charge_code0  (1.5e-12),
    .driver_charge_code31 (1.5e-12),
    .offset               (0.0),
    .reference            (0.6),
    .comparator_current   (3.15e-6),
    .fire_charge          (0.2e-12),
    .r_divider            (2.6e6),
    .r_controller         (74.4e3),
    .decision_delay       (3.0e-9),
    .stack_delay          (10.0e-9),
    .stack_time           (22.0e-9)
  ) model (.*);

  ctrl_checker #(.NAME(NAME)) check (.*, .hold_enable(ctrl.hold_enable), .step_up(ctrl.step_up),
                                     .step_down(ctrl.step_down));

  ctrl_settle #(.NAME(NAME)) settle (.clk, .rst_n, .code, .vo);

endmodule


module ctrl_directed (
  input logic clk,
  input logic rst_n
);

  logic       dec = 1'b1;
  logic       strobe;
  logic       pre_n;
  logic [3:0] arm;
  logic [3:0] shr;
  logic [3:0] rst;
  logic [4:0] code;

  cahrex_ctrl ctrl (.*);

  ctrl_checker #(.NAME("directed")) check (.*, .hold_enable(ctrl.hold_enable), .step_up(ctrl.step_up),
                                          .step_down(ctrl.step_down));

  // decision patterns, one bit a slot, low bit first, 1 for a fire
  // Each runs long enough for the code to rail or to take several steps.
  int          lengths [8] = '{208, 96, 200, 160, 160, 160, 200, 160};
  logic [15:0] patterns [8] = '{
    16'hffff,   // every slot fires: down to code 0 in every slot, then held
    16'h1111,   // 4 of 16: up in every slot that the level stays at its floor
    16'h0000,   // none: up to code 31, then held with the hold gate shut
    16'h5b5b,   // 10 of 16, the set fraction: the level returns every eight slots
    16'h7777,   // 12 of 16: a step down whenever the level reaches its upper bound
    16'h5555,   // 8 of 16: a step up whenever the level falls to its lower bound
    16'hb6db,   // 11 of 16: slow steps down
    16'h2525    // 6 of 16: slow steps up
  };

  int phase = 0;
  int slot = 0;

  always @(posedge strobe) begin
    #3;
    dec = !patterns[phase][slot % 16];
    slot++;
    if (slot == lengths[phase]) begin
      slot = 0;
      phase = (phase + 1) % 8;
    end
  end

endmodule


module ctrl_settle #(
  parameter NAME = ""
) (
  input logic       clk,
  input logic       rst_n,
  input logic [4:0] code,
  input real        vo
);

  // the settled window, from 10 us after the first release up to the second reset
  localparam real FROM_NS = 11012.0;
  localparam real TO_NS = 111012.0;

  int  failures = 0;
  logic reported = 1'b0;
  int  least = 31;
  int  most = 0;
  real vo_sum = 0.0;
  int  samples = 0;
  real vo_mean;

  always @(negedge clk) begin
    if ($realtime > FROM_NS && $realtime < TO_NS) begin
      if (code < least) least = code;
      if (code > most) most = code;
      vo_sum += vo;
      samples++;
    end
    if ($realtime >= TO_NS && samples > 0) begin
      vo_mean = vo_sum / samples;
      $display("%s: code %0d to %0d, mean VO %.4f V, from 10 to 110 us", NAME, least, most, vo_mean);
      if (most - least > 4) begin
        $display("miss: %s: the code spans %0d codes once settled, 4 at most", NAME, most - least);
        failures++;
      end
      if (vo_mean < 1.15 || vo_mean > 1.25) begin
        $display("miss: %s: mean VO %.4f V once settled, outside 1.15 to 1.25 V", NAME, vo_mean);
        failures++;
      end
      samples = 0;
      reported = 1'b1;
    end
  end

endmodule


module ctrl_checker #(
  parameter NAME = ""
) (
  input logic       clk,
  input logic       rst_n,
  input logic       dec,
  input logic       strobe,
  input logic       pre_n,
  input logic [3:0] arm,
  input logic [3:0] shr,
  input logic [3:0] rst,
  input logic [4:0] code,
  input logic       hold_enable,
  input logic       step_up,
  input logic       step_down
);

  import ctrl_bench_kinds::*;

  // failure kinds
  localparam int RESET = 0;
  localparam int PHASE = 1;
  localparam int ORDER = 2;
  localparam int RING = 3;
  localparam int STROBE = 4;
  localparam int BOUNDS = 5;
  localparam int PACE = 6;
  localparam int STEP = 7;
  localparam int END = 8;
  localparam int GATE = 9;
  localparam int FAILURE_KINDS = 10;

  function string failure_name(int kind);
    case (kind)
      RESET:  return "reset";
      PHASE:  return "phase";
      ORDER:  return "phase order";
      RING:   return "ring";
      STROBE: return "strobe";
      BOUNDS: return "code bounds";
      PACE:   return "step pace";
      STEP:   return "search step";
      END:    return "request at an end";
      GATE:   return "hold gate";
      default: return "unknown";
    endcase
  endfunction

  int failed [FAILURE_KINDS];
  int seen [KINDS];

  initial begin
    foreach (failed[k]) failed[k] = 0;
    foreach (seen[k]) seen[k] = 0;
  end

  task automatic fail(int kind, string what);
    failed[kind]++;
    if (failed[kind] <= 3) $display("miss: %s at %0.1f ns: %s", NAME, $realtime, what);
  endtask

  function automatic int total();
    int sum = 0;
    foreach (failed[k]) sum += failed[k];
    return sum;
  endfunction

  task summary();
    foreach (failed[k])
      if (failed[k] > 0) $display("%s: %0d %s failures", NAME, failed[k], failure_name(k));
  endtask

  // reset, checked mid-slot from the release on through the synchroniser's two edges
  int edges_since_release;
  logic running;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) edges_since_release <= 0;
    else if (edges_since_release < 3) edges_since_release <= edges_since_release + 1;
  end

  assign running = rst_n && edges_since_release >= 2;

  always @(negedge clk) begin
    if (!running) begin
      if (code !== 5'd31) fail(RESET, $sformatf("code %b in reset", code));
      if (pre_n !== 1'b0) fail(RESET, "precharge off in reset");
      if (rst !== 4'b1111 || arm !== 4'b0000 || shr !== 4'b0000)
        fail(RESET, $sformatf("arm %b shr %b rst %b in reset", arm, shr, rst));
      if (strobe !== 1'b0) fail(RESET, "strobe in reset");
    end else if (pre_n !== 1'b1) begin
      fail(RESET, "precharge on while running");
    end
  end

  // strobe follows the clock from the second slot after the synchroniser lets go
  int running_slots;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) running_slots <= 0;
    else if (running) running_slots <= running_slots + 1;
  end

  always @(posedge clk) begin
    #12.5;
    if (running && running_slots >= 1 && strobe !== 1'b1) fail(STROBE, "no strobe while clk is high");
    #25;
    if (strobe !== 1'b0) fail(STROBE, "strobe while clk is low");
  end

  // phases of each cell, read mid-slot
  typedef enum int {CHARGE, SHARE, ARMED, EMPTY} phase_t;

  function automatic string phase_name(phase_t p);
    case (p)
      CHARGE:  return "charge";
      SHARE:   return "share";
      ARMED:   return "armed";
      default: return "reset";
    endcase
  endfunction

  phase_t phase [4];
  phase_t last_phase [4];
  logic   last_fire;
  int     last_armed;
  logic   have_last = 1'b0;
  logic   fire;
  int     armed;

  function automatic int armed_index(logic [3:0] lines);
    case (lines)
      4'b0001: return 0;
      4'b0010: return 1;
      4'b0100: return 2;
      4'b1000: return 3;
      default: return -1;
    endcase
  endfunction

  always @(negedge clk) begin
    if (!running) begin
      have_last = 1'b0;
    end else begin
      for (int i = 0; i < 4; i++) begin
        if (int'(arm[i]) + int'(shr[i]) + int'(rst[i]) > 1)
          fail(PHASE, $sformatf("cell %0d in two phases (arm %b shr %b rst %b)", i, arm, shr, rst));
        if (arm[i]) phase[i] = ARMED;
        else if (shr[i]) phase[i] = SHARE;
        else if (rst[i]) phase[i] = EMPTY;
        else phase[i] = CHARGE;
      end

      armed = armed_index(arm);
      fire = armed >= 0 && dec === 1'b0;
      if ((^{arm, shr, rst, dec}) === 1'bx) fail(PHASE, $sformatf("unknown line: arm %b shr %b rst %b dec %b", arm, shr, rst, dec));

      if (!have_last) begin
        // first slot: cell 0 shares and none is armed
        if (arm !== 4'b0000 || shr !== 4'b0001 || rst !== 4'b0000)
          fail(ORDER, $sformatf("first slot arm %b shr %b rst %b", arm, shr, rst));
      end else begin
        if (armed < 0) fail(PHASE, $sformatf("arm %b, not one cell", arm));
        if (shr !== {arm[2:0], arm[3]}) fail(PHASE, $sformatf("shr %b does not follow arm %b", shr, arm));

        // charge, share, armed, then emptied for one slot, and only after a stack
        for (int i = 0; i < 4; i++) begin
          case (last_phase[i])
            CHARGE: if (phase[i] != CHARGE && phase[i] != SHARE)
                      fail(ORDER, $sformatf("cell %0d from charge to %s", i, phase_name(phase[i])));
            SHARE:  if (phase[i] != SHARE && phase[i] != ARMED)
                      fail(ORDER, $sformatf("cell %0d from share to %s", i, phase_name(phase[i])));
            ARMED:  if (!(phase[i] == ARMED && !(last_fire && last_armed == i))
                          && !(phase[i] == EMPTY && last_fire && last_armed == i))
                      fail(ORDER, $sformatf("cell %0d from armed to %s", i, phase_name(phase[i])));
            EMPTY:  if (phase[i] != CHARGE)
                      fail(ORDER, $sformatf("cell %0d from reset to %s", i, phase_name(phase[i])));
          endcase
        end

        // the ring moves on exactly after a fire
        if (last_armed >= 0 && armed != (last_fire ? (last_armed + 1) % 4 : last_armed))
          fail(RING, $sformatf("armed cell %0d after cell %0d %s", armed, last_armed,
                               last_fire ? "fired" : "skipped"));
      end

      for (int i = 0; i < 4; i++) last_phase[i] = phase[i];
      last_fire = fire;
      last_armed = armed;
      have_last = 1'b1;
    end
  end

  // code search against its rules
  // A reference of the firing level runs mid-slot on the slot's own decision, predicts the hold gate's
  // enable and the code after the next edge, and is compared with both.
  int   level;
  int   expected;
  int   since_change;
  int   since_down;
  int   previous;
  logic checking = 1'b0;
  logic last_down = 1'b0;
  logic must_descend = 1'b0;

  always @(negedge clk) begin : reference
    int   next;
    logic want_up;
    logic want_down;
    logic up;
    logic down;
    logic gate;

    if (!running) begin
      level = LEVEL_MIDDLE;
      last_down = 1'b0;
      must_descend = 1'b0;
      checking = 1'b0;
    end else if (armed_index(arm) < 0) begin
      // until the ring is armed the hold gate stays open and nothing steps
      if (hold_enable !== 1'b1) fail(GATE, "hold gate shut before the ring is armed");
      expected = code;
      checking = 1'b1;
    end else begin
      next = (dec === 1'b0) ? level + 3 : level - 5;
      if (next > LEVEL_TOP) next = LEVEL_TOP;
      if (next < 0) next = 0;
      want_up = next <= LEVEL_LOW;
      want_down = next >= LEVEL_HIGH;
      up = want_up && code != 5'd31;
      down = want_down && code != 5'd0;
      gate = up || down;

      if (code == 5'd31 && step_up !== 1'b0) fail(END, "step up asked at code 31");
      if (code == 5'd0 && step_down !== 1'b0) fail(END, "step down asked at code 0");
      if (hold_enable !== gate)
        fail(GATE, $sformatf("hold gate enable %b at code %0d, level %0d to %0d", hold_enable, code, level, next));

      // what the runs have shown
      if (up) seen[STEP_UP]++;
      if (down) seen[STEP_DOWN]++;
      if (!want_up && !want_down) seen[HOLD]++;
      if (up && since_change == 1 && code != previous && !last_down) seen[CLIMB]++;
      if (last_down && since_change == 1 && down) seen[DESCENT]++;
      must_descend = last_down && since_change == 1 && dec === 1'b0 && code != 5'd0;
      if (want_up && code == 5'd31 && !hold_enable) seen[HELD_AT_31]++;
      if (want_down && code == 5'd0 && !hold_enable) seen[HELD_AT_0]++;

      expected = int'(code) + (up ? 1 : 0) - (down ? 1 : 0);
      level = down ? LEVEL_RESTART : next;
      if (up || down) last_down = down;
      checking = 1'b1;
    end
  end

  // the code after the edge, its bounds and its pace

  always @(posedge clk) begin : step_check
    previous = code;
    #1;
    if (!running || !checking) begin
      since_change = UP_AFTER_DOWN_SLOTS;
      since_down = UP_AFTER_DOWN_SLOTS;
    end else begin
      if (int'(code) - previous > 1 || previous - int'(code) > 1)
        fail(BOUNDS, $sformatf("code from %0d to %0d in one slot", previous, code));
      else if (code != expected)
        fail(STEP, $sformatf("code from %0d to %0d, %0d expected", previous, code, expected));
      // steps down may follow each other, a step up waits two slots after a step down, and steps up may
      // follow each other
      if (code != previous) begin
        if (code > previous && since_down < UP_AFTER_DOWN_SLOTS)
          fail(PACE, $sformatf("code from %0d to %0d %0d slot after a step down", previous, code, since_down));
        if (must_descend && code > previous)
          fail(PACE, $sformatf("code from %0d to %0d on a fire that follows a step down", previous, code));
        since_change = 1;
        since_down = (code < previous) ? 1 : since_down + 1;
      end else begin
        if (must_descend) fail(PACE, $sformatf("code held at %0d on a fire that follows a step down", code));
        since_change++;
        since_down++;
      end
    end
  end

endmodule
