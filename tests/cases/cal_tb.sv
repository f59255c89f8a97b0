// cal_tb: Icarus test of the search logic and its test mode
`timescale 1ns / 1ps

module cal_tb;
  logic clk = 1'b0, rst_n = 1'b0, cmp = 1'b0, tm = 1'b0;
  logic [2:0] tc = 3'd0;
  logic en, wr0, trial, strobe, cal_done, cal_ok;
  logic [2:0] code;

  tacryn_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .tm(tm), .tc(tc), .en(en), .wr0(wr0),
                  .trial(trial), .strobe(strobe), .code(code), .cal_done(cal_done), .cal_ok(cal_ok));

  always #10 clk = ~clk;  // 50 MHz

  integer failures = 0, unknown = 0;
  integer t, n, clocks, k, late;
  logic monitor_seen;
  integer trials;                 // trials seen in this run
  integer codes [0:7];            // their codes
  integer wr0_at, trial_at;       // clock of the last WR0 and TRIAL rise
  integer strobe_at;              // clock of the last STROBE
  logic [2:0] held_code;          // CODE at WR0
  logic seen_wr0, seen_trial;
  logic [2:0] expect_code;
  logic [2:0] code_before;
  logic en_before;

  // the monitor model: CMP latched at the strobe's rising edge, from the code of the trial
  always @(posedge strobe) cmp <= (held_code < t);

  task automatic fail(input string what);
    failures = failures + 1;
    $display("FAIL t=%0d: %s", t, what);
  endtask

  initial begin
    for (t = 0; t <= 8; t = t + 1) begin
      // reset, with the clock running, and a check for unknown outputs while it is held
      rst_n = 1'b0;
      cmp = 1'b0;
      repeat (3) @(posedge clk);
      #1;
      if ((^{en, wr0, trial, strobe, code, cal_done, cal_ok}) === 1'bx) begin
        unknown = unknown + 1;
        $display("FAIL t=%0d: unknown output in reset", t);
      end
      @(negedge clk) rst_n = 1'b1;
      #1;
      if ((^{en, wr0, trial, strobe, code, cal_done, cal_ok}) === 1'bx) begin
        unknown = unknown + 1;
        $display("FAIL t=%0d: unknown output after reset", t);
      end
      trials = 0; clocks = 0; seen_wr0 = 0; seen_trial = 0; wr0_at = -100; trial_at = -100;
      strobe_at = -100;
      code_before = 3'bx; en_before = 1'bx;
      // run clock by clock until CAL_DONE (bounded)
      for (n = 0; n < 100 && !cal_done; n = n + 1) begin
        code_before = code;
        en_before = en;
        @(posedge clk);
        #1;
        clocks = clocks + 1;
        if ((^{en, wr0, trial, strobe, code, cal_done, cal_ok}) === 1'bx) begin
          unknown = unknown + 1;
          $display("FAIL t=%0d: unknown output at clock %0d", t, clocks);
        end
        if (wr0) begin
          if (!en) fail("WR0 with EN low");
          seen_wr0 = 1; seen_trial = 0; wr0_at = clocks; held_code = code;
        end
        if (trial) begin
          if (!seen_wr0) fail("TRIAL without WR0 before it");
          if (code !== held_code) fail("CODE moved between WR0 and TRIAL");
          if (wr0) fail("TRIAL with WR0");
          seen_trial = 1; trial_at = clocks;
        end
        if (strobe) begin
          if (!seen_trial) fail("STROBE without TRIAL before it");
          if (trial || wr0) fail("STROBE with the wordline on");
          if (code !== held_code) fail("CODE moved before the strobe");
          if (clocks - wr0_at + 2 > 10) fail("trial longer than 10 clocks");
          if (trials < 8) codes[trials] = held_code;
          trials = trials + 1;
          strobe_at = clocks;
          seen_wr0 = 0; seen_trial = 0;
        end
      end
      // answer
      expect_code = (t > 7) ? 3'd7 : t[2:0];
      if (!cal_done) fail("no CAL_DONE within 100 clocks");
      if (code !== expect_code) fail($sformatf("code %0d, expected %0d", code, expect_code));
      if (cal_ok !== (t <= 7)) fail($sformatf("cal_ok %0d", cal_ok));
      if (clocks > 48) fail($sformatf("%0d clocks to CAL_DONE", clocks));
      if (code_before !== code) fail("CODE not final one clock before CAL_DONE");
      if (en_before !== 1'b0) fail("EN still high one clock before CAL_DONE");
      // R-13: the replica rewritten to 0 after the last trial, before the monitor goes off
      if (wr0_at < strobe_at) fail("no WR0 after the last trial");
      else if (held_code !== code) fail("the last WR0 not at the final code");
      else if (clocks - wr0_at != 2) fail($sformatf("last WR0 %0d clocks before CAL_DONE", clocks - wr0_at));
      // SAR order: 3; then 1 or 5; then even; 7 only after three flips
      if (trials < 3 || trials > 4) fail($sformatf("%0d trials", trials));
      else begin
        if (codes[0] != 3) fail("first trial not code 3");
        if (codes[1] != ((3 < t) ? 5 : 1)) fail("second trial code");
        // third trial: answer bits 2 and 1 so far, bit 0 = 0
        if (codes[2] != (((3 < t) ? 4 : 0) | ((codes[1] < t) ? 2 : 0))) fail("third trial code");
        if ((trials == 4) != (t >= 7)) fail("check of code 7 taken wrongly");
        if (trials == 4 && codes[3] != 7) fail("fourth trial not code 7");
      end
      // a few clocks more: CAL_DONE, CODE and EN stay
      code_before = code;
      repeat (3) @(posedge clk);
      #1;
      if (!cal_done || code !== code_before || en) fail("outputs moved after CAL_DONE");
      $display("t=%0d code=%0d cal_ok=%0d clocks=%0d trials=%0d order=%0d,%0d,%0d%s", t, code, cal_ok,
               clocks, trials, codes[0], codes[1], codes[2], (trials == 4) ? ",7" : "");
    end
    // test mode: TM high at reset release, TC = k; then the same with TM and TC changed after
    // the first clock (late = 1), which must change nothing. CODE = k, CAL_OK = 1, the monitor
    // never enabled, CAL_DONE within the search's 23 clocks, CODE final one clock before it.
    t = 0;
    for (late = 0; late <= 1; late = late + 1)
      for (k = 0; k <= 7; k = k + 1) begin
        rst_n = 1'b0; tm = 1'b1; tc = k;
        repeat (3) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        clocks = 0; monitor_seen = 1'b0; code_before = 3'bx;
        for (n = 0; n < 100 && !cal_done; n = n + 1) begin
          code_before = code;
          @(posedge clk);
          #1;
          clocks = clocks + 1;
          if (late && clocks == 1) begin tm = 1'b0; tc = ~k; end
          if ((^{en, wr0, trial, strobe, code, cal_done, cal_ok}) === 1'bx) begin
            unknown = unknown + 1;
            $display("FAIL tm k=%0d: unknown output at clock %0d", k, clocks);
          end
          if (en || wr0 || trial || strobe) monitor_seen = 1'b1;
        end
        repeat (3) @(posedge clk);
        #1;
        if (en || wr0 || trial || strobe) monitor_seen = 1'b1;
        if (code !== k || cal_ok !== 1'b1 || !cal_done || monitor_seen || clocks > 23 || code_before !== k) begin
          failures = failures + 1;
          $display("FAIL tm k=%0d late=%0d: code %0d cal_ok %b clocks %0d monitor %b", k, late, code, cal_ok,
                   clocks, monitor_seen);
        end
        $display("tm=1 tc=%0d late=%0d code=%0d cal_ok=%0d clocks=%0d monitor=%0d", k, late, code, cal_ok,
                 clocks, monitor_seen);
        tm = 1'b0; tc = 3'd0;
      end
    // TM raised after release: the search as usual (threshold 5: code 5 in 23 clocks)
    t = 5;
    rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    clocks = 0;
    for (n = 0; n < 100 && !cal_done; n = n + 1) begin
      @(posedge clk);
      #1;
      clocks = clocks + 1;
      if (clocks == 1) begin tm = 1'b1; tc = 3'd1; end
      if (wr0) held_code = code;      // the monitor model's trial code
    end
    if (code !== 3'd5 || cal_ok !== 1'b1 || clocks != 23) fail("TM raised after release changed the search");
    $display("tm late t=5 code=%0d cal_ok=%0d clocks=%0d", code, cal_ok, clocks);
    tm = 1'b0; tc = 3'd0;
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
