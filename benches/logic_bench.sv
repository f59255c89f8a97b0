// logic_bench: self-checking bench of the search logic and its test mode
`timescale 1ns / 1ps

module logic_bench;
  localparam integer HALF = 10;            // 50 MHz clock
  localparam integer LIMIT = 100;          // clocks a search may take before it counts as hung
  localparam integer TM_CLOCKS = 3;        // test mode: reset release to CAL_DONE
  // outputs are read this long after a clock or reset edge: 1 ns for the RTL, more for a gate-level
  // netlist with unit cell delays (the routed netlist, flow/tacryn_cal/run.sh)
  parameter integer SAMPLE_NS = 1;

  logic clk = 1'b0, rst_n = 1'b0, tm = 1'b0;
  logic [2:0] tc = 3'd0;
  logic en, wr0, trial, strobe, cal_done, cal_ok;
  logic [2:0] code;
  logic [8:0] cmps;                        // CMP of the monitor with FLIP_T = index
  integer t = 0;                           // the case under test
  wire cmp = cmps[t];

  tacryn_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .tm(tm), .tc(tc), .en(en), .wr0(wr0),
                  .trial(trial), .strobe(strobe), .code(code), .cal_done(cal_done), .cal_ok(cal_ok));

  logic_monitors mons (.en(en), .wr0(wr0), .trial(trial), .strobe(strobe), .code(code), .cmp(cmps));

  always #HALF clk = ~clk;

  integer failures = 0, cases = 0;

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL t=%0d: %s", t, what);
  endtask

  // reference SAR: the trial codes for threshold tt and how many there are
  integer ref_codes [0:3];
  integer ref_trials;
  task automatic reference(input integer tt);
    integer a, b, c;
    a = 0;
    for (b = 2; b >= 0; b = b - 1) begin
      c = a | ((1 << b) - 1);
      ref_codes[2 - b] = c;
      if (c < tt) a = a | (1 << b);
    end
    ref_trials = 3;
    if (a == 7) begin
      ref_codes[3] = 7;
      ref_trials = 4;
    end
  endtask

  // every output at its reset value
  task automatic check_reset_values(input string when);
    if ({en, wr0, trial, strobe, code, cal_done, cal_ok} !== 9'b0)
      fail($sformatf("outputs %b in reset (%s), expected all 0",
                     {en, wr0, trial, strobe, code, cal_done, cal_ok}, when));
  endtask

  // one search for threshold tt; reset_at > 0 pulls reset after that clock of the first attempt;
  // late_tm: TM raised (TC at the complement of the answer) after the first clock, which must
  // change nothing
  integer clocks, trials, wr0_at, trial_at, strobe_at, rest_at, codes [0:7];
  logic [2:0] wr0_code;
  logic in_trial;           // a WR0 seen whose trial has not yet been strobed
  task automatic search(input integer tt, input integer reset_at, input logic late_tm);
    integer expect_clocks, n;
    logic [2:0] final_code;
    t = tt;
    reference(tt);
    expect_clocks = (ref_trials == 4) ? 29 : 23;
    // reset, the clock running, TM low
    @(negedge clk) begin rst_n = 1'b0; tm = 1'b0; tc = 3'd0; end
    #(SAMPLE_NS) check_reset_values("asserted");
    repeat (2) @(posedge clk);
    #(SAMPLE_NS) check_reset_values("held with the clock running");
    @(negedge clk) rst_n = 1'b1;
    clocks = 0; trials = 0; wr0_at = -100; trial_at = -100; strobe_at = -100; rest_at = -100;
    in_trial = 1'b0;
    while (!cal_done && clocks < LIMIT) begin
      @(posedge clk);
      #(SAMPLE_NS) clocks = clocks + 1;
      if (late_tm && clocks == 1) begin
        tm = 1'b1;
        tc = ~((tt > 7) ? 3'd7 : tt[2:0]);
      end
      if ((^{en, wr0, trial, strobe, code, cal_done, cal_ok}) === 1'bx)
        fail($sformatf("unknown output at clock %0d", clocks));
      if ((wr0 + trial + strobe) > 1) fail($sformatf("two of WR0, TRIAL, STROBE at clock %0d", clocks));
      if ((wr0 || trial || strobe) && !en) fail($sformatf("a monitor pulse with EN low at clock %0d", clocks));
      if (wr0) begin
        if (wr0_at == clocks - 1) fail("WR0 longer than one clock");
        if (in_trial) fail("WR0 inside a trial");
        if (trials < ref_trials) begin
          in_trial = 1'b1;
          wr0_code = code;
        end else begin
          // the WR0 after the last trial: the replica rests in the tested state, at the final code
          rest_at = clocks;
          if (code !== ((tt > 7) ? 3'd7 : tt[2:0])) fail($sformatf("the last WR0 at code %0d", code));
        end
        wr0_at = clocks;
      end
      if (trial) begin
        if (!in_trial || clocks != wr0_at + 2) fail($sformatf("TRIAL at clock %0d not two clocks after a WR0", clocks));
        if (code !== wr0_code) fail("CODE moved between WR0 and TRIAL");
        trial_at = clocks;
      end
      if (strobe) begin
        if (!in_trial || clocks != trial_at + 2) fail($sformatf("STROBE at clock %0d not after SETTLE", clocks));
        if (code !== wr0_code) fail("CODE moved between WR0 and STROBE");
        if (trials < 4) codes[trials] = code;
        trials = trials + 1;
        strobe_at = clocks;
        in_trial = 1'b0;
      end
      if (in_trial && code !== wr0_code) fail($sformatf("CODE moved inside a trial at clock %0d", clocks));
      if (strobe_at == clocks - 1) begin
        // DECIDE: the monitor's answer that the search sampled at the end of STROBE
        if (cmp !== (codes[trials - 1] < tt))
          fail($sformatf("monitor answered %b to code %0d", cmp, codes[trials - 1]));
      end
      if (cal_done && (clocks != expect_clocks))
        fail($sformatf("CAL_DONE after %0d clocks, expected %0d", clocks, expect_clocks));
      if (clocks == expect_clocks - 1) begin
        if (en !== 1'b0) fail("EN still high one clock before CAL_DONE");
        final_code = code;
      end
      // a reset in mid-search: pulled half a clock after this edge, held two clocks
      if (reset_at > 0 && clocks == reset_at) begin
        @(negedge clk) rst_n = 1'b0;
        #(SAMPLE_NS) check_reset_values($sformatf("pulled after clock %0d", reset_at));
        repeat (2) @(posedge clk);
        #(SAMPLE_NS) check_reset_values($sformatf("held after clock %0d", reset_at));
        @(negedge clk) rst_n = 1'b1;
        reset_at = 0;
        clocks = 0; trials = 0; wr0_at = -100; trial_at = -100; strobe_at = -100; rest_at = -100;
        in_trial = 1'b0;
      end
    end
    cases = cases + 1;
    // the answer and the trials
    if (!cal_done) fail($sformatf("no CAL_DONE within %0d clocks", LIMIT));
    if (code !== ((tt > 7) ? 3'd7 : tt[2:0])) fail($sformatf("CODE %0d, expected %0d", code, (tt > 7) ? 7 : tt));
    if (cal_ok !== (tt <= 7)) fail($sformatf("CAL_OK %b at t = %0d", cal_ok, tt));
    if (trials != ref_trials) fail($sformatf("%0d trials, expected %0d", trials, ref_trials));
    else
      for (n = 0; n < trials; n = n + 1)
        if (codes[n] != ref_codes[n]) fail($sformatf("trial %0d at code %0d, expected %0d", n + 1, codes[n], ref_codes[n]));
    // the end of the search
    if (rest_at != clocks - 2) fail($sformatf("the last WR0 at clock %0d, expected %0d", rest_at, clocks - 2));
    if (final_code !== code) fail("CODE not final one clock before CAL_DONE");
    // outputs stay after CAL_DONE, the monitor off
    repeat (4) begin
      @(posedge clk);
      #(SAMPLE_NS);
      if (!cal_done || code !== final_code || cal_ok !== (tt <= 7)) fail("CODE, CAL_OK or CAL_DONE moved after CAL_DONE");
      if (en || wr0 || trial || strobe) fail("EN or a monitor pulse after CAL_DONE");
    end
    tm = 1'b0;
    tc = 3'd0;
  endtask

  // test mode at code k: TM high and TC = k from before reset release. Every clock: no output
  // unknown, EN, WR0, TRIAL and STROBE low; CODE = k and CAL_OK = 1 from one clock before
  // CAL_DONE on, CAL_DONE TM_CLOCKS clocks after release (within the search's 23), steady after.
  // late_change: after the first clock TM falls and TC turns to ~k, which must change nothing.
  // reset_at > 0: reset after that clock, then the test mode again from the start.
  integer tm_clocks;
  task automatic test_mode(input logic [2:0] k, input integer reset_at, input logic late_change);
    logic [2:0] before_code;
    logic before_ok;
    t = 0;
    @(negedge clk) begin rst_n = 1'b0; tm = 1'b1; tc = k; end
    #(SAMPLE_NS) check_reset_values("asserted, TM high");
    repeat (2) @(posedge clk);
    #(SAMPLE_NS) check_reset_values("held, TM high");
    @(negedge clk) rst_n = 1'b1;
    clocks = 0; before_code = 3'bx; before_ok = 1'bx;
    while (!cal_done && clocks < LIMIT) begin
      before_code = code;
      before_ok = cal_ok;
      @(posedge clk);
      #(SAMPLE_NS) clocks = clocks + 1;
      if (late_change && clocks == 1) begin
        tm = 1'b0;
        tc = ~k;
      end
      if ((^{en, wr0, trial, strobe, code, cal_done, cal_ok}) === 1'bx)
        fail($sformatf("test mode %0d: unknown output at clock %0d", k, clocks));
      if (en || wr0 || trial || strobe)
        fail($sformatf("test mode %0d: EN or a monitor pulse at clock %0d", k, clocks));
      if (reset_at > 0 && clocks == reset_at) begin
        @(negedge clk) begin rst_n = 1'b0; tm = 1'b1; tc = k; end
        #(SAMPLE_NS) check_reset_values($sformatf("test mode %0d, pulled after clock %0d", k, reset_at));
        repeat (2) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        reset_at = 0;
        clocks = 0; before_code = 3'bx; before_ok = 1'bx;
      end
    end
    cases = cases + 1;
    tm_clocks = clocks;
    if (!cal_done) fail($sformatf("test mode %0d: no CAL_DONE within %0d clocks", k, LIMIT));
    if (clocks != TM_CLOCKS) fail($sformatf("test mode %0d: CAL_DONE after %0d clocks, expected %0d", k, clocks, TM_CLOCKS));
    if (code !== k) fail($sformatf("test mode %0d: CODE %0d", k, code));
    if (cal_ok !== 1'b1) fail($sformatf("test mode %0d: CAL_OK %b", k, cal_ok));
    if (before_code !== k || before_ok !== 1'b1)
      fail($sformatf("test mode %0d: CODE or CAL_OK not final one clock before CAL_DONE", k));
    repeat (4) begin
      @(posedge clk);
      #(SAMPLE_NS);
      if (!cal_done || code !== k || cal_ok !== 1'b1) fail($sformatf("test mode %0d: outputs moved after CAL_DONE", k));
      if (en || wr0 || trial || strobe) fail($sformatf("test mode %0d: EN or a monitor pulse after CAL_DONE", k));
    end
    tm = 1'b0;
    tc = 3'd0;
  endtask

  integer tt, k, length, c;
  initial begin
    for (tt = 0; tt <= 8; tt = tt + 1) begin
      search(tt, 0, 1'b0);
      if (trials == 4)
        $display("t=%0d code=%0d cal_ok=%0d clocks=%0d trials=4 order=%0d,%0d,%0d,%0d", tt, code, cal_ok,
                 clocks, codes[0], codes[1], codes[2], codes[3]);
      else
        $display("t=%0d code=%0d cal_ok=%0d clocks=%0d trials=%0d order=%0d,%0d,%0d", tt, code, cal_ok,
                 clocks, trials, codes[0], codes[1], codes[2]);
      // the same search reset after each of its clocks (the last: a search again after CAL_DONE),
      // then finished from the start
      length = clocks;
      for (k = 1; k <= length; k = k + 1) search(tt, k, 1'b0);
      // TM raised after release: the same search
      search(tt, 0, 1'b1);
    end
    // test mode at every code: clean, TM and TC changed after release, reset after each clock
    for (c = 0; c <= 7; c = c + 1) begin
      test_mode(c[2:0], 0, 1'b0);
      $display("tm tc=%0d code=%0d cal_ok=%0d clocks=%0d", c, code, cal_ok, tm_clocks);
      test_mode(c[2:0], 0, 1'b1);
      for (k = 1; k <= TM_CLOCKS; k = k + 1) test_mode(c[2:0], k, 1'b0);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
