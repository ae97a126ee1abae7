// Reset test of lakra_ctrl in Icarus: with rst_n low and the inputs at 0, every output bit must
// be a known 0 or 1 after one clock edge (the reset is asynchronous; the check is taken after
// the reset edge and after two clock edges). Prints "reset_unknowns = N" (unknown output bits
// summed over the checks).
`timescale 1ns/1ps
module lakra_ctrl_reset_tb;
  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0, cmp = 1'b0;
  logic ramp_rst, valid;
  logic [7:0] code;
  int unknowns = 0;

  lakra_ctrl dut (.clk, .rst_n, .start, .cmp, .ramp_rst, .code, .valid);

  always #10 clk = ~clk;

  function automatic int count_x(logic [9:0] v);
    int n = 0;
    for (int i = 0; i < 10; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  initial begin
    #3 rst_n = 1'b0;           // power-up state is unknown until here
    #2 unknowns += count_x({ramp_rst, valid, code});
    @(posedge clk); #1 unknowns += count_x({ramp_rst, valid, code});
    @(posedge clk); #1 unknowns += count_x({ramp_rst, valid, code});
    rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #1 unknowns += count_x({ramp_rst, valid, code});
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
