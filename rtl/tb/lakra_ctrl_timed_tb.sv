// Timed test of lakra_ctrl's enable path in Icarus: enable low pulses shorter than a clock
// period, of several widths and at several phases from the rising edge, while the channel is
// ready and idle and while it converts. Icarus has no metastability: a flop takes enable's
// value at the edge, so a pulse is caught exactly when it spans a rising edge; the test holds
// the logic to that, it cannot show how a real flop resolves a pulse edge close to the clock
// edge (the second synchroniser flop is there for that).
//
// Invariants, checked in time on every output change:
//   en changes only at a rising clock edge (the RTL has no delays: the same instant);
//   every en low lasts at least one whole clock period;
//   ready is low from every fall of en and rises only WAKE_CYCLES periods after en's last
//   rise, with en high;
//   valid never comes after en has fallen since the last start (an aborted conversion gives
//   no valid), and only with en and ready high.
// Each case also checks its outcome against the pulse's timing: a pulse that spans a rising
// edge turns en off for exactly one period (then the wake) and aborts a conversion whose
// valid has not risen before en falls; one that spans none changes nothing (en and ready stay
// high, the conversion gives its code at its edge).
// Prints "cases = N" and "failures = N", N the cases with any broken check.
`timescale 1ns/1ps
module lakra_ctrl_timed_tb #(
  parameter int WAKE_CYCLES = 0                   // 0: the controller's default
);
  localparam real T = 20.0;                       // 50 MHz
  localparam real TRIP = 100.5;                   // cycles after the release: code 100
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b1, start = 1'b0, cmp = 1'b0;
  logic en, ready, ramp_rst, valid;
  logic [7:0] code;
  int wake, rcyc, lat;
  int failures = 0, cases = 0, errs = 0;
  string case_name = "start-up";

  if (WAKE_CYCLES > 0) begin : g_dut
    lakra_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (.*);
    initial begin wake = dut.WAKE_CYCLES; rcyc = dut.RESET_CYCLES; lat = dut.LATENCY; end
  end else begin : g_dut
    lakra_ctrl dut (.*);
    initial begin wake = dut.WAKE_CYCLES; rcyc = dut.RESET_CYCLES; lat = dut.LATENCY; end
  end

  always #(T / 2) clk = ~clk;

  function automatic void flag(string msg);
    errs++;
    if (errs <= 40) $display("FAIL %s, t = %0.3f ns: %s", case_name, $realtime, msg);
  endfunction

  // ---- monitor ----------------------------------------------------------------------------
  realtime t_pos = -1.0, t_en_fall = -1.0e9, t_en_rise = -1.0e9, t_valid = -1.0;
  int en_falls = 0, ready_falls = 0, valids = 0;
  logic [7:0] valid_code;
  bit aborted = 1'b0;                             // en fell since the last start

  always @(posedge clk) t_pos = $realtime;

  always @(en) begin
    if (rst_n === 1'b1) begin
      if ($realtime - t_pos > 0.001 || $realtime < t_pos)
        flag($sformatf("en changed %0.3f ns after the rising edge", $realtime - t_pos));
      if (en === 1'b0) begin
        en_falls++;
        t_en_fall = $realtime;
        aborted = 1'b1;
        #0.1 if (ready !== 1'b0) flag("ready still high after en fell");
      end else if (en === 1'b1) begin
        if ($realtime - t_en_fall < T - 0.001)
          flag($sformatf("en low for %0.3f ns", $realtime - t_en_fall));
        t_en_rise = $realtime;
      end else begin
        flag("en unknown");
      end
    end
  end

  always @(ready) begin
    if (rst_n === 1'b1) begin
      if (ready === 1'b1) begin
        if (en !== 1'b1) flag("ready rose with en low");
        if ($realtime - t_en_rise < wake * T - 0.001 || $realtime - t_en_rise > wake * T + 0.001)
          flag($sformatf("ready rose %0.3f ns after en, not %0.1f", $realtime - t_en_rise,
                         wake * T));
      end else if (ready === 1'b0) begin
        ready_falls++;
      end else begin
        flag("ready unknown");
      end
    end
  end

  always @(posedge valid) begin
    valids++;
    t_valid = $realtime;
    valid_code = code;
    if (aborted) flag("valid after en fell in the conversion");
    if (en !== 1'b1 || ready !== 1'b1) flag("valid without en and ready");
  end

  always @(negedge en) #0.1 if (rst_n === 1'b1 && (ramp_rst !== 1'b1 || valid !== 1'b0))
    flag("en low with ramp_rst low or valid high");

  // ---- cases ------------------------------------------------------------------------------
  task automatic wait_ready();
    int n = 0;
    while (!(ready === 1'b1 && ramp_rst === 1'b1) && n < wake + 20) begin
      @(posedge clk);
      n++;
    end
    if (ready !== 1'b1) flag("not ready");
    repeat (2) @(posedge clk);
  endtask

  // An enable low pulse `w` ns wide starting `a` ns after rising edge `k` edges from now (the
  // call returns at the rising edge; k >= 1). Returns whether it spans a rising edge.
  task automatic pulse_after(int k, real a, real w, output bit caught);
    repeat (k - 1) @(posedge clk);
    @(posedge clk);
    #(a) enable = 1'b0;
    #(w) enable = 1'b1;
    caught = (a + w > T);                         // a, w < T: the next edge
  endtask

  task automatic end_case(int errs0);
    cases++;
    if (errs != errs0) begin
      failures++;
      $display("FAIL case %s", case_name);
    end
  endtask

  // Pulse while ready and idle.
  task automatic idle_case(real a, real w);
    int errs0, f0, r0;
    bit caught;
    realtime t0;
    case_name = $sformatf("ready, pulse %0.1f ns at %0.1f ns", w, a);
    errs0 = errs;
    wait_ready();
    f0 = en_falls;
    r0 = ready_falls;
    pulse_after(3, a, w, caught);
    t0 = $realtime;
    repeat (wake + 8) @(posedge clk);
    if (caught) begin
      if (en_falls - f0 != 1) flag($sformatf("en fell %0d times, expected once", en_falls - f0));
      else if (t_en_rise - t_en_fall < T - 0.001 || t_en_rise - t_en_fall > T + 0.001)
        flag($sformatf("en low %0.3f ns, expected one period", t_en_rise - t_en_fall));
      if (ready_falls - r0 != 1) flag("ready did not fall");
      if (ready !== 1'b1 || en !== 1'b1) flag("not ready again after the wake");
    end else begin
      if (en_falls != f0 || ready_falls != r0) flag("a pulse between edges changed en or ready");
    end
    end_case(errs0);
  endtask

  // Pulse while counting, `at` cycles after the release (the trip comes at TRIP).
  task automatic conv_case(int at, real a, real w);
    int errs0, f0, r0, v0;
    bit caught, abort_x;
    realtime t_s, t_rel, t_v;
    case_name = $sformatf("converting, pulse %0.1f ns at %0.1f ns, cycle %0d", w, a, at);
    errs0 = errs;
    wait_ready();
    f0 = en_falls;
    r0 = ready_falls;
    v0 = valids;
    @(negedge clk) start = 1'b1;
    aborted = 1'b0;
    t_s = $realtime + T / 2;                      // the start edge
    t_rel = t_s + rcyc * T;                       // ramp_rst falls
    t_v = t_rel + ($floor(TRIP) + lat + 2) * T;   // valid rises
    fork
      begin
        #(t_rel + TRIP * T - $realtime) cmp = 1'b1;
      end
    join_none
    @(negedge clk) start = 1'b0;
    // from here the start edge has passed; edge k after it is at t_s + k T
    pulse_after(rcyc + at - 1, a, w, caught);
    #(t_v - $realtime + 10 * T);
    cmp = 1'b0;
    // a caught pulse is sampled at edge `at` after the release and en falls two edges later:
    // the conversion is aborted unless valid rose before that
    abort_x = caught && (at <= int'($floor(TRIP)) + lat);
    if (caught) begin
      if (en_falls - f0 != 1) flag($sformatf("en fell %0d times, expected once", en_falls - f0));
      if (ready_falls - r0 != 1) flag("ready did not fall");
    end else begin
      if (en_falls != f0 || ready_falls != r0) flag("a pulse between edges changed en or ready");
    end
    if (abort_x) begin
      if (valids != v0) flag("valid from an aborted conversion");
    end else if (valids - v0 != 1) begin
      flag($sformatf("%0d valid pulses, expected 1", valids - v0));
    end else begin
      if (t_valid < t_v - 0.001 || t_valid > t_v + 0.001)
        flag($sformatf("valid at %0.3f ns, expected %0.3f", t_valid, t_v));
      if (valid_code != 8'(int'($floor(TRIP))))
        flag($sformatf("code %0d, expected %0d", valid_code, int'($floor(TRIP))));
    end
    if (caught) begin
      repeat (wake + 5) @(posedge clk);
      if (ready !== 1'b1 || en !== 1'b1) flag("not ready again after the wake");
    end
    end_case(errs0);
  endtask

  // pulse widths (ns) and start phases after a rising edge (ns); no pulse ends on an edge
  real widths[7] = '{1.0, 3.0, 5.0, 9.9, 10.0, 15.0, 19.0};
  real phases[8] = '{0.3, 2.0, 5.5, 9.7, 10.2, 14.0, 18.5, 19.6};

  initial begin
    int errs0, caught_n;
    #1;
    if (wake < 1) begin
      $display("WAKE_CYCLES %0d not read from the controller", wake);
      $fatal(1);
    end
    $display("WAKE_CYCLES = %0d", wake);
    errs0 = errs;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wait_ready();
    end_case(errs0);
    caught_n = 0;
    foreach (widths[i])
      foreach (phases[j]) begin
        if (phases[j] + widths[i] > T) caught_n++;
        idle_case(phases[j], widths[i]);
        conv_case(50, phases[j], widths[i]);
      end
    // near the end of the conversion: en falls on the edge that would raise valid (aborted),
    // and one edge later (valid, then off)
    conv_case(int'($floor(TRIP)) + lat, 10.2, 15.0);
    conv_case(int'($floor(TRIP)) + lat + 1, 10.2, 15.0);
    $display("pulses spanning an edge = %0d of %0d", caught_n, 56);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
