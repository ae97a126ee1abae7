// lakra_cosim: lakra_ctrl with one input and one output vector, for ngspice's d_cosim
// (vlnggen reorders separate ports; vectors keep the bit order).
//   in[3] clk   in[2] rst_n   in[1] start   in[0] cmp
//   out[9] ramp_rst   out[8] valid   out[7:0] code
`timescale 1ns/1ps
module lakra_cosim (
  input  logic [3:0] in,
  output logic [9:0] out
);
  logic       ramp_rst, valid;
  logic [7:0] code;

  lakra_ctrl u_ctrl (
    .clk(in[3]), .rst_n(in[2]), .start(in[1]), .cmp(in[0]),
    .ramp_rst(ramp_rst), .code(code), .valid(valid)
  );

  assign out = {ramp_rst, valid, code};
endmodule
