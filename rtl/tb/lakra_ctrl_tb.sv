// Self-checking bench of lakra_ctrl against its reference model (Verilator --binary --timing).
// Reads the comparator trip times from the file given by +cases=PATH, converts each once,
// and compares the code with ref_code(). Prints "failures = N" and "cases = N".
`timescale 1ns/1ps
module lakra_ctrl_tb;
  localparam real T = 20.0;          // 50 MHz
  logic clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp = 1'b0;
  logic ramp_rst, valid;
  logic [7:0] code;
  int failures = 0, cases = 0;

  lakra_ctrl dut (.clk, .rst_n, .start, .cmp, .ramp_rst, .code, .valid);

  always #(T / 2) clk = ~clk;

  // Reference model: a trip at `trip` cycles after the ramp starts gives floor(trip), floored
  // at 0 and at most 255 (over-range).
  function automatic int ref_code(real trip);
    if (trip < 0.0) return 0;
    if (trip >= 256.0) return 255;
    return int'($floor(trip));
  endfunction

  task automatic convert(real trip);
    int expected, waited;
    realtime t_rel;
    expected = ref_code(trip);
    cmp = (trip < 0.0);
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    @(negedge ramp_rst);
    t_rel = $realtime;
    fork
      begin
        if (trip >= 0.0 && trip < 900.0) begin
          #(trip * T);
          cmp = 1'b1;
        end
      end
    join_none
    waited = 0;
    while (!valid && waited < 400) begin
      @(posedge clk);
      #1;
      waited++;
    end
    cases++;
    if (!valid) begin
      failures++;
      $display("FAIL trip=%0.2f: no valid pulse", trip);
    end else if (code !== 8'(expected)) begin
      failures++;
      $display("FAIL trip=%0.2f: code %0d, expected %0d", trip, code, expected);
    end
    if (ramp_rst !== 1'b1) begin
      failures++;
      $display("FAIL trip=%0.2f: ramp_rst low after the conversion", trip);
    end
    disable fork;
    cmp = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  initial begin
    string path, line;
    int fd, n;
    real trip;
    if (!$value$plusargs("cases=%s", path)) begin
      $display("no +cases=PATH");
      $fatal(1);
    end
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("cannot open %s", path);
      $fatal(1);
    end
    repeat (3) @(posedge clk);
    rst_n = 1'b1;
    // idle: the ramp stays in reset
    repeat (5) @(posedge clk);
    if (ramp_rst !== 1'b1) begin
      failures++;
      $display("FAIL: ramp_rst not high while idle");
    end
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n <= 0) break;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if ($sscanf(line, "%f", trip) != 1) begin
        $display("unparsed case line: %s", line);
        $fatal(1);
      end
      convert(trip);
    end
    $fclose(fd);
    if (cases == 0) begin
      $display("no cases read");
      $fatal(1);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
