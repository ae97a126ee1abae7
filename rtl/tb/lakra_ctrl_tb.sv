// Self-checking bench of lakra_ctrl against its reference model (Verilator --binary --timing).
// +cases=PATH: comparator trip times, one conversion each; +power=PATH: power-down cases
// (enable, en, ready; format in that file). Prints "cases = N" and "failures = N", N the
// cases with any wrong output (the start-up, from reset to ready and idle, counts as one).
//
// The reference model, clocked with the controller (inputs change on the falling edge):
//   en after edge n    = enable sampled at edge n - 2 (two synchroniser flops, then en)
//   ready after edge n = en high after each of edges n - WAKE_CYCLES .. n
//   a start at edge s, taken only if ready was high before s: ramp_rst falls at s +
//   RESET_CYCLES; valid rises 2 edges after that with CMP high before, else floor(trip) +
//   LATENCY + 2 edges after, at most 258 + LATENCY (over-range); code = floor(trip), floored
//   at 0, at most 255. If en falls at or before valid's edge, no valid. en low: ramp_rst high,
//   valid low. Every edge compares en and ready with the model and checks the off state;
//   each conversion checks its release edge, its valid edge and its code.
// WAKE_CYCLES: 0 (default) keeps the controller's own default; the bench reads the value in
// use, with RESET_CYCLES and LATENCY, from the instance.
`timescale 1ns/1ps
module lakra_ctrl_tb #(
  parameter int WAKE_CYCLES = 0
);
  localparam real T = 20.0;                       // 50 MHz
  localparam real FOLLOW_TRIP = 127.5;            // the conversion that ends a wake case
  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b1, start = 1'b0, cmp = 1'b0;
  logic en, ready, ramp_rst, valid;
  logic [7:0] code;
  int wake, rcyc, lat;                            // the instance's parameters
  int failures = 0, cases = 0;

  if (WAKE_CYCLES > 0) begin : g_dut
    lakra_ctrl #(.WAKE_CYCLES(WAKE_CYCLES)) dut (.*);
    initial begin wake = dut.WAKE_CYCLES; rcyc = dut.RESET_CYCLES; lat = dut.LATENCY; end
  end else begin : g_dut
    lakra_ctrl dut (.*);
    initial begin wake = dut.WAKE_CYCLES; rcyc = dut.RESET_CYCLES; lat = dut.LATENCY; end
  end

  always #(T / 2) clk = ~clk;

  // ---- reference model and monitor --------------------------------------------------------
  int   edge_n = 0;                               // rising edges so far
  logic [1:0] epipe = '0;
  logic en_m = 1'b0, ready_m = 1'b0;
  int   en_run = 0;                               // consecutive edges with en high
  int   errs = 0;                                 // wrong outputs, all cases
  int   valids = 0, releases = 0, en_rises = 0, ready_rises = 0;
  int   valid_edge = -1, release_edge = -1, en_rise_edge = -1, ready_rise_edge = -1;
  logic [7:0] valid_code;
  logic prev_rr = 1'b1, prev_en = 1'b0, prev_ready = 1'b0;
  string case_name = "start-up";

  function automatic void flag(string msg);
    errs++;
    if (errs <= 40) $display("FAIL %s, edge %0d: %s", case_name, edge_n, msg);
  endfunction

  always @(posedge clk) begin
    edge_n++;
    if (!rst_n) begin
      epipe  = '0;
      en_m   = 1'b0;
      en_run = 0;
    end else begin
      en_m   = epipe[1];
      epipe  = {epipe[0], enable};
      en_run = en_m ? en_run + 1 : 0;
    end
    ready_m = (en_run > wake);
    #1;
    if ($isunknown({en, ready, ramp_rst, valid, code})) flag("unknown output");
    if (en !== en_m) flag($sformatf("en %b, model %b", en, en_m));
    if (ready !== ready_m) flag($sformatf("ready %b, model %b", ready, ready_m));
    if (en !== 1'b1 && (ramp_rst !== 1'b1 || valid !== 1'b0))
      flag($sformatf("en low with ramp_rst %b, valid %b", ramp_rst, valid));
    if (valid === 1'b1 && ready !== 1'b1) flag("valid without ready");
    if (!rst_n && code !== 8'd0) flag("code not 0 in reset");
    if (valid === 1'b1) begin valids++; valid_edge = edge_n; valid_code = code; end
    if (prev_rr === 1'b1 && ramp_rst === 1'b0) begin releases++; release_edge = edge_n; end
    if (prev_en !== 1'b1 && en === 1'b1) begin en_rises++; en_rise_edge = edge_n; end
    if (prev_ready !== 1'b1 && ready === 1'b1) begin ready_rises++; ready_rise_edge = edge_n; end
    prev_rr = ramp_rst; prev_en = en; prev_ready = ready;
  end

  function automatic void check(bit ok, string msg);
    if (!ok) flag(msg);
  endfunction

  // ---- helpers; every task starts and ends just after a falling edge ----------------------
  // Returns at the falling edge before rising edge n (inputs set now are sampled at n).
  task automatic to_edge(int n);
    while (edge_n + 1 < n) @(negedge clk);
  endtask

  function automatic int ref_code(real trip);
    if (trip < 0.0) return 0;
    if (trip >= 256.0) return 255;
    return int'($floor(trip));
  endfunction

  // edges from ramp_rst's fall to valid's rise
  function automatic int valid_after(real trip);
    if (trip < 0.0) return 2;
    if (trip >= 256.0) return 256 + lat + 2;
    return int'($floor(trip)) + lat + 2;
  endfunction

  function automatic real edge_time(int n);
    return T / 2 + real'(n - 1) * T;
  endfunction

  // One start at the next edge s, the comparator tripping `trip` cycles after ramp_rst falls
  // (below 0: high before; 900 or more: never), and if drop >= 0 enable sampled low at edge
  // s + drop (it stays low). Checks the release and the valid pulse against the model.
  task automatic conversion(real trip, int drop);
    int s, rel_e, v_e, off_e, r0, v0;
    bit rel_x, val_x;
    s = edge_n + 1;
    rel_e = s + rcyc;
    v_e = rel_e + valid_after(trip);
    off_e = s + drop + 2;                         // en falls at this edge
    rel_x = (drop < 0) || (rel_e < off_e);
    val_x = (drop < 0) || (v_e < off_e);
    r0 = releases;
    v0 = valids;
    cmp = (trip < 0.0);
    start = 1'b1;
    if (drop == 0) enable = 1'b0;
    fork
      begin
        if (drop > 0) begin
          to_edge(s + drop);
          enable = 1'b0;
        end
      end
      begin
        if (rel_x && trip >= 0.0 && trip < 900.0) begin
          #(edge_time(rel_e) + trip * T - $realtime);
          cmp = 1'b1;
        end
      end
    join_none
    @(negedge clk) start = 1'b0;
    to_edge(rel_e + valid_after(999.0) + 3);
    disable fork;
    cmp = 1'b0;
    check(releases - r0 == int'(rel_x),
          $sformatf("trip %0.2f drop %0d: %0d releases, model %0d", trip, drop,
                    releases - r0, rel_x));
    if (rel_x && releases - r0 == 1)
      check(release_edge == rel_e, $sformatf("trip %0.2f: ramp_rst fell at edge %0d, model %0d",
                                             trip, release_edge, rel_e));
    check(valids - v0 == int'(val_x),
          $sformatf("trip %0.2f drop %0d: %0d valid pulses, model %0d", trip, drop,
                    valids - v0, val_x));
    if (val_x && valids - v0 == 1) begin
      check(valid_edge == v_e, $sformatf("trip %0.2f: valid at edge %0d, model %0d", trip,
                                         valid_edge, v_e));
      check(valid_code == 8'(ref_code(trip)),
            $sformatf("trip %0.2f: code %0d, model %0d", trip, valid_code, ref_code(trip)));
    end
    check(ramp_rst === 1'b1, "ramp_rst low after the conversion");
  endtask

  // A one-cycle start now (sampled at the next edge) that the model says is ignored: no
  // release and no valid through the next `span` edges.
  task automatic start_ignored(int span);
    int r0, v0, s;
    r0 = releases;
    v0 = valids;
    s = edge_n + 1;
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    to_edge(s + span + 1);
    check(releases == r0 && valids == v0, $sformatf("start at edge %0d was taken", s));
  endtask

  // enable low until the channel is off (en falls at the third edge)
  task automatic power_off();
    enable = 1'b0;
    repeat (4) @(negedge clk);
    check(en === 1'b0 && ready === 1'b0, "not off");
  endtask

  // From off: enable rises now; en must rise at the third edge and ready wake edges later.
  // A start sampled `start_at` edges after en's rise (start_at < 0: none; must be ignored).
  task automatic wake_up(int start_at);
    int e, k, r0;
    e = edge_n + 1;
    k = e + 2;
    r0 = ready_rises;
    enable = 1'b1;
    if (start_at >= 0) begin
      to_edge(k + start_at);
      start_ignored(wake - start_at + rcyc + 5);  // not queued past ready's rise either
    end
    to_edge(k + wake + 1);
    check(en_rise_edge == k, $sformatf("en rose at edge %0d, model %0d", en_rise_edge, k));
    check(ready_rises - r0 == 1 && ready_rise_edge == k + wake,
          $sformatf("ready rose %0d times, last at edge %0d; model once at %0d",
                    ready_rises - r0, ready_rise_edge, k + wake));
  endtask

  // ---- case file parsing ------------------------------------------------------------------
  string path_c, path_p;

  function automatic bit all_digits(string s);
    if (s.len() == 0) return 0;
    for (int i = 0; i < s.len(); i++) if (s[i] < "0" || s[i] > "9") return 0;
    return 1;
  endfunction

  // a cycle count: N, W, W-k or W+k
  function automatic int cycles_of(string tok, output bit ok);
    ok = 1;
    if (all_digits(tok)) return tok.atoi();
    if (tok == "W") return wake;
    if (tok.len() > 2 && tok[0] == "W" && all_digits(tok.substr(2, tok.len() - 1))) begin
      if (tok[1] == "-") return wake - tok.substr(2, tok.len() - 1).atoi();
      if (tok[1] == "+") return wake + tok.substr(2, tok.len() - 1).atoi();
    end
    ok = 0;
    return 0;
  endfunction

  // whitespace-separated words of a line ($sscanf's count at the line's end differs between
  // simulators, so the words are split here)
  typedef string words_t[$];
  function automatic words_t words(string line);
    words_t w;
    string cur = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (cur.len() > 0) w.push_back(cur);
        cur = "";
      end else begin
        cur = {cur, string'(line[i])};
      end
    end
    if (cur.len() > 0) w.push_back(cur);
    return w;
  endfunction

  // a trip: a decimal number, nothing else
  function automatic bit real_of(string tok, output real x);
    if (tok.len() == 0) return 0;
    for (int i = 0; i < tok.len(); i++)
      if (!((tok[i] >= "0" && tok[i] <= "9") || tok[i] == "." || tok[i] == "-" || tok[i] == "+"))
        return 0;
    return $sscanf(tok, "%f", x) == 1;
  endfunction

  function automatic bit is_blank(string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") return 0;
    return 1;
  endfunction

  task automatic bad_line(string path, string line);
    $display("unparsed case line in %s: %s", path, line);
    $fatal(1);
  endtask

  // runs one case, counting it as a failure on any wrong output while it ran
  task automatic run_power(string line);
    words_t w;
    string kind, a1, a2;
    int n, x1, x2, k, r0, v0, e;
    bit ok1, ok2;
    real trip;
    w = words(line);
    n = w.size();
    kind = w[0];
    a1 = (n > 1) ? w[1] : "";
    a2 = (n > 2) ? w[2] : "";
    ok1 = 1;
    ok2 = 1;
    case (kind)
      "abort": begin
        if (n != 3 || !real_of(a1, trip)) bad_line(path_p, line);
        x2 = cycles_of(a2, ok2);
        if (!ok2 || x2 < 0) bad_line(path_p, line);
        conversion(trip, x2);
        if (en === 1'b1) power_off();             // a drop past the conversion's window
        repeat (3) @(negedge clk);
        start_ignored(rcyc + 5);                  // off: start ignored
        wake_up((wake + 1) / 2);                  // a start in the wake is ignored too
        conversion(trip, -1);
      end
      "wake_drop": begin
        if (n != 3) bad_line(path_p, line);
        x1 = cycles_of(a1, ok1);
        x2 = cycles_of(a2, ok2);
        if (!ok1 || !ok2 || x1 < 0 || x2 < 1) bad_line(path_p, line);
        power_off();
        r0 = ready_rises;
        enable = 1'b1;
        repeat (x1) @(negedge clk);
        enable = 1'b0;
        repeat (x2) @(negedge clk);
        k = edge_n + 3;                           // en's last rise
        enable = 1'b1;
        to_edge(k + wake + 1);
        check(en_rise_edge == k, $sformatf("en rose at edge %0d, model %0d", en_rise_edge, k));
        check(ready_rises - r0 == 1 + int'(x1 > wake) && ready_rise_edge == k + wake,
              $sformatf("ready rose %0d times, last at edge %0d; model %0d, last at %0d",
                        ready_rises - r0, ready_rise_edge, 1 + int'(x1 > wake), k + wake));
        conversion(FOLLOW_TRIP, -1);
      end
      "wake_start": begin
        if (n != 2) bad_line(path_p, line);
        x1 = cycles_of(a1, ok1);
        if (!ok1 || x1 < 0) bad_line(path_p, line);
        power_off();
        e = edge_n + 1;
        k = e + 2;                                // en rises here
        enable = 1'b1;
        to_edge(k + x1);
        if (x1 > wake) begin
          conversion(FOLLOW_TRIP, -1);            // ready was high before: taken
        end else begin
          // ignored, and not queued: nothing through ready's rise and a conversion's reset
          r0 = releases;
          v0 = valids;
          start = 1'b1;
          @(negedge clk) start = 1'b0;
          to_edge(k + wake + rcyc + 20);
          check(releases == r0 && valids == v0,
                $sformatf("start %0d edges after en rose was taken", x1));
          check(ready_rise_edge == k + wake,
                $sformatf("ready rose at edge %0d, model %0d", ready_rise_edge, k + wake));
          conversion(FOLLOW_TRIP, -1);
        end
      end
      "reset_off": begin
        if (n != 2) bad_line(path_p, line);
        x1 = cycles_of(a1, ok1);
        if (!ok1 || x1 < 1) bad_line(path_p, line);
        r0 = releases;
        v0 = valids;
        e = en_rises;
        enable = 1'b0;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int i = 0; i < x1; i++) begin
          start = (i % 7 == 3);
          @(negedge clk);
        end
        start = 1'b0;
        repeat (rcyc + 5) @(negedge clk);
        check(en_rises == e && releases == r0 && valids == v0,
              "enable low at reset: the channel did not stay off");
        wake_up(-1);
        conversion(FOLLOW_TRIP, -1);
      end
      "reset_on": begin
        if (n != 1) bad_line(path_p, line);
        enable = 1'b1;
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        r0 = ready_rises;
        rst_n = 1'b1;
        k = edge_n + 3;                           // the third edge after the release
        to_edge(k + wake + 1);
        check(en_rise_edge == k, $sformatf("en rose at edge %0d, model %0d", en_rise_edge, k));
        check(ready_rises - r0 == 1 && ready_rise_edge == k + wake,
              $sformatf("ready rose at edge %0d, model %0d", ready_rise_edge, k + wake));
        conversion(FOLLOW_TRIP, -1);
      end
      default: bad_line(path_p, line);
    endcase
  endtask

  task automatic end_case(int errs0);
    cases++;
    if (errs != errs0) begin
      failures++;
      $display("FAIL case %s", case_name);
    end
  endtask

  initial begin
    string line;
    words_t w;
    int fd, n, errs0;
    real trip;
    if (!$value$plusargs("cases=%s", path_c) || !$value$plusargs("power=%s", path_p)) begin
      $display("need +cases=PATH and +power=PATH");
      $fatal(1);
    end
    @(negedge clk);
    if (wake < 1) begin
      $display("WAKE_CYCLES %0d not read from the controller", wake);
      $fatal(1);
    end
    $display("WAKE_CYCLES = %0d", wake);
    // start-up: reset with enable high, then the wake, then idle
    errs0 = errs;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    to_edge(edge_n + 3 + wake + 5);
    check(ready === 1'b1 && ramp_rst === 1'b1, "not ready and idle after the wake");
    end_case(errs0);

    fd = $fopen(path_c, "r");
    if (fd == 0) begin
      $display("cannot open %s", path_c);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n <= 0) break;
      if (is_blank(line) || line[0] == "#") continue;
      w = words(line);
      if (w.size() != 1 || !real_of(w[0], trip)) bad_line(path_c, line);
      case_name = $sformatf("trip %0.2f", trip);
      errs0 = errs;
      conversion(trip, -1);
      repeat (3) @(negedge clk);
      end_case(errs0);
    end
    $fclose(fd);

    fd = $fopen(path_p, "r");
    if (fd == 0) begin
      $display("cannot open %s", path_p);
      $fatal(1);
    end
    while (!$feof(fd)) begin
      n = $fgets(line, fd);
      if (n <= 0) break;
      if (is_blank(line) || line[0] == "#") continue;
      case_name = line.substr(0, line.len() - (line[line.len() - 1] == "\n" ? 2 : 1));
      errs0 = errs;
      run_power(line);
      repeat (3) @(negedge clk);
      end_case(errs0);
    end
    $fclose(fd);

    if (cases < 2) begin
      $display("no cases read");
      $fatal(1);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
