// ngspice vlnggen reorders separate ports, so the controller is seen through one vector each way
module cahrex_ctrl_cosim (
  input  [2:0]  in,
  output [18:0] out
);

  wire [3:0] arm;
  wire [3:0] shr;
  wire [3:0] rst;
  wire [4:0] code;
  wire       strobe;
  wire       pre_n;

  cahrex_ctrl ctrl (
    .clk    (in[2]),
    .rst_n  (in[1]),
    .dec    (in[0]),
    .arm    (arm),
    .shr    (shr),
    .rst    (rst),
    .code   (code),
    .strobe (strobe),
    .pre_n  (pre_n)
  );

  assign out = {pre_n, strobe, code, rst, shr, arm};

endmodule
