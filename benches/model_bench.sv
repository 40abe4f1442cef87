`timescale 1ns/1ps

module cahrex_model_bench;

  real vcell_start = 0.78;
  real vcell_end;
  real ramp_start_us = 0.0;
  real ramp_end_us = 0.0;
  real iload = 200.0e-6;
  real stop_us = 10.0;
  real release_ns = 100.0;
  string csv_path = "slots.csv";

  logic       clk;
  logic       rst_n;
  logic       dec;
  logic       strobe;
  logic       pre_n;
  logic [3:0] arm;
  logic [3:0] shr;
  logic [3:0] rst;
  logic [4:0] code;
  real        vcell;
  real        rload;
  real        vo;
  real        e_cell;
  real        e_load;

  cahrex_ctrl ctrl (
    .clk    (clk),
    .rst_n  (rst_n),
    .dec    (dec),
    .arm    (arm),
    .shr    (shr),
    .rst    (rst),
    .code   (code),
    .strobe (strobe),
    .pre_n  (pre_n)
  );

  cahrex_model #(
`include "model_parameters.svh"
  ) model (
    .clk    (clk),
    .pre_n  (pre_n),
    .strobe (strobe),
    .arm    (arm),
    .shr    (shr),
    .rst    (rst),
    .code   (code),
    .vcell  (vcell),
    .rload  (rload),
    .dec    (dec),
    .vo     (vo),
    .e_cell (e_cell),
    .e_load (e_load)
  );

  // run settings
  initial begin
    if (!$value$plusargs("vcell=%f", vcell_start)) $fatal(1, "no +vcell");
    if (!$value$plusargs("iload=%f", iload)) $fatal(1, "no +iload");
    if (!$value$plusargs("stop_us=%f", stop_us)) $fatal(1, "no +stop_us");
    if (!$value$plusargs("csv=%s", csv_path)) $fatal(1, "no +csv");
    vcell_end = vcell_start;
    void'($value$plusargs("vcell_end=%f", vcell_end));
    void'($value$plusargs("ramp_start_us=%f", ramp_start_us));
    void'($value$plusargs("ramp_end_us=%f", ramp_end_us));
    void'($value$plusargs("release_ns=%f", release_ns));
    vcell = vcell_start;
    rload = 1.2 / iload;
  end

  // clock and reset as in the transistor benches
  initial begin
    clk = 1'b0;
    #5;
    forever begin
      clk = 1'b1;
      #25;
      clk = 1'b0;
      #25;
    end
  end

  initial begin
    rst_n = 1'b0;
    #(release_ns);
    rst_n = 1'b1;
  end

  // cell voltage, held and then ramped
  always @(posedge clk) begin
    real t_us;
    t_us = $realtime * 1.0e-3;
    if (ramp_end_us <= ramp_start_us || t_us <= ramp_start_us) vcell = vcell_start;
    else if (t_us >= ramp_end_us) vcell = vcell_end;
    else vcell = vcell_start + (vcell_end - vcell_start) * (t_us - ramp_start_us) / (ramp_end_us - ramp_start_us);
  end

  // VO between its updates, taken as straight lines
  real t_last;
  real vo_last;
  real vo_min;
  real vo_max;
  real vo_integral;

  initial begin
    t_last = 0.0;
    vo_last = 0.0;
    vo_min = 0.0;
    vo_max = 0.0;
    vo_integral = 0.0;
  end

  always @(vo) begin
    vo_integral += 0.5 * (vo + vo_last) * ($realtime - t_last) * 1.0e-9;
    t_last = $realtime;
    vo_last = vo;
    if (vo < vo_min) vo_min = vo;
    if (vo > vo_max) vo_max = vo;
  end

  // one line per slot, written just after the edge that ends it
  logic       fired;
  logic [4:0] slot_code;
  integer     csv;

  always @(posedge clk) begin
    fired <= (arm != 4'b0000) && !dec;
    slot_code <= code;
  end

  initial begin
    csv = $fopen(csv_path, "w");
    if (csv == 0) $fatal(1, "cannot write %s", csv_path);
    $fwrite(csv, "time_ns,vcell,code,fired,vo,vo_min,vo_max,vo_integral,e_cell,e_load\n");
    @(posedge clk);
    #0.5;
    vo_integral = 0.0;
    vo_min = vo;
    vo_max = vo;
    forever begin
      @(posedge clk);
      #0.5;
      $fwrite(csv, "%.3f,%.6f,%0d,%0d,%.7f,%.7f,%.7f,%.9e,%.9e,%.9e\n", $realtime - 0.5, vcell, slot_code, fired,
              vo, vo_min, vo_max, vo_integral, e_cell, e_load);
      vo_integral = 0.0;
      vo_min = vo;
      vo_max = vo;
    end
  end

  initial begin
    #(stop_us * 1000.0);
    $fclose(csv);
    $finish;
  end

endmodule
