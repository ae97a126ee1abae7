// lakra_cosim: lakra_ctrl with one input and one output vector, for ngspice's d_cosim
// (vlnggen reorders separate ports; vectors keep the bit order).
//   in[4] clk   in[3] rst_n   in[2] enable   in[1] start   in[0] cmp
//   out[11] en   out[10] ready   out[9] ramp_rst   out[8] valid   out[7:0] code
// WAKE_CYCLES: 0 (default) keeps the controller's own default, the product's value, so that
// value is written in one place; any other value is passed on. The whole-channel conversion
// benches build with 1 (a channel already settled on, enable high from reset).
`timescale 1ns/1ps
module lakra_cosim #(
  parameter int WAKE_CYCLES = 0
) (
  input  logic [4:0]  in,
  output logic [11:0] out
);
  logic       en, ready, ramp_rst, valid;
  logic [7:0] code;

  if (WAKE_CYCLES > 0) begin : g_wake
    lakra_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) u_ctrl (
      .clk(in[4]), .rst_n(in[3]), .enable(in[2]), .start(in[1]), .cmp(in[0]),
      .en(en), .ready(ready), .ramp_rst(ramp_rst), .code(code), .valid(valid)
    );
  end else begin : g_default
    lakra_ctrl u_ctrl (
      .clk(in[4]), .rst_n(in[3]), .enable(in[2]), .start(in[1]), .cmp(in[0]),
      .en(en), .ready(ready), .ramp_rst(ramp_rst), .code(code), .valid(valid)
    );
  end

  assign out = {en, ready, ramp_rst, valid, code};
endmodule
