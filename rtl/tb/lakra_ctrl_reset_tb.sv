// Reset test of lakra_ctrl in Icarus: with rst_n low, every output bit (en, ready, ramp_rst,
// valid, code: 12) must be a known 0 or 1 (the reset is asynchronous; the check is taken after
// the reset edge and after two clock edges), and stay known after the release. Two instances
// from the same unknown power-up state: one with enable low through the reset, one with it
// high (asynchronous, so it reaches the synchroniser during the reset); start and cmp low.
// The product's WAKE_CYCLES; the last check comes after the wake. Prints "reset_unknowns = N"
// (unknown output bits summed over the checks and both instances).
`timescale 1ns/1ps
module lakra_ctrl_reset_tb;
  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cmp = 1'b0;
  logic [1:0]  en, ready, ramp_rst, valid;
  logic [7:0]  code [2];
  int unknowns = 0;

  // instance i has enable = i
  for (genvar i = 0; i < 2; i++) begin : g_dut
    lakra_ctrl dut (.clk, .rst_n, .enable(1'(i)), .start, .cmp, .en(en[i]), .ready(ready[i]),
                    .ramp_rst(ramp_rst[i]), .code(code[i]), .valid(valid[i]));
  end

  always #10 clk = ~clk;

  function automatic int count_x();
    logic [11:0] v;
    int n = 0;
    for (int k = 0; k < 2; k++) begin
      v = {en[k], ready[k], ramp_rst[k], valid[k], code[k]};
      for (int i = 0; i < 12; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    end
    return n;
  endfunction

  initial begin
    #3 rst_n = 1'b0;           // power-up state is unknown until here
    #2 unknowns += count_x();
    @(posedge clk); #1 unknowns += count_x();
    @(posedge clk); #1 unknowns += count_x();
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 unknowns += count_x();
    repeat (g_dut[1].dut.WAKE_CYCLES + 2) @(posedge clk);
    #1 unknowns += count_x();
    if (ready[1] !== 1'b1 || en[0] !== 1'b0) begin
      // not an unknown, but the test did not reach the state it checks
      $display("wake after reset not as expected: en %b, ready %b", en, ready);
      $fatal(1);
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
