// logic_reset: reset test of the search logic, no output unknown after reset
`timescale 1ns / 1ps

module logic_reset;
  localparam integer HALF = 10;       // 50 MHz clock
  localparam integer ROUNDS = 16;
  // outputs are read this long after a clock or reset edge: 1 ns for the RTL, more for a gate-level
  // netlist with unit cell delays (the routed netlist, flow/tacryn_cal/run.sh)
  parameter integer SAMPLE_NS = 1;

  logic clk, rst_n, cmp_drive, use_model, tm;
  logic [2:0] tc;
  logic en, wr0, trial, strobe, cal_done, cal_ok;
  logic [2:0] code;
  logic [8:0] cmps;                   // CMP of the monitor with FLIP_T = index
  integer t = 4;
  wire cmp = use_model ? cmps[t] : cmp_drive;

  tacryn_cal dut (.clk(clk), .rst_n(rst_n), .cmp(cmp), .tm(tm), .tc(tc), .en(en), .wr0(wr0),
                  .trial(trial), .strobe(strobe), .code(code), .cal_done(cal_done), .cal_ok(cal_ok));

  logic_monitors mons (.en(en), .wr0(wr0), .trial(trial), .strobe(strobe), .code(code), .cmp(cmps));

  integer unknown = 0, checks = 0, round, tm_rounds = 0;
  integer seed = 20261225;

  // every output bit, one at a time (a bit that is neither 0 nor 1 is X or Z)
  task automatic check_outputs(input string when);
    logic [8:0] bits;
    integer i, bad;
    bits = {en, wr0, trial, strobe, code, cal_done, cal_ok};
    bad = 0;
    for (i = 0; i < 9; i = i + 1) begin
      checks = checks + 1;
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) bad = bad + 1;
    end
    if (bad > 0) $display("UNKNOWN round %0d, %s: en wr0 trial strobe code cal_done cal_ok = %b %b %b %b %b %b %b",
                          round, when, en, wr0, trial, strobe, code, cal_done, cal_ok);
    unknown = unknown + bad;
  endtask

  // one input value: 0, 1, X or Z
  function automatic logic junk(input integer r);
    case (r & 3)
      0: junk = 1'b0;
      1: junk = 1'b1;
      2: junk = 1'bx;
      default: junk = 1'bz;
    endcase
  endfunction

  integer steps, s, n;
  initial begin
    use_model = 1'b0;
    for (round = 1; round <= ROUNDS; round = round + 1) begin
      // inputs unknown, then floating, then random (RST_N high most of the time: the search runs)
      use_model = 1'b0;
      clk = 1'bx; rst_n = 1'bx; cmp_drive = 1'bx; tm = 1'bx; tc = 3'bxxx;
      #7;
      clk = 1'bz; rst_n = 1'bz; cmp_drive = 1'bz; tm = 1'bz; tc = 3'bzzz;
      #7;
      steps = (round == 1) ? 0 : 20 + ($unsigned($random(seed)) % 200);
      for (s = 0; s < steps; s = s + 1) begin
        clk = ~clk === 1'bx ? 1'b0 : ~clk;
        cmp_drive = junk($random(seed));
        tm = junk($random(seed));
        tc = {junk($random(seed)), junk($random(seed)), junk($random(seed))};
        rst_n = (($unsigned($random(seed)) % 16) == 0) ? junk($random(seed)) : 1'b1;
        #(1 + ($unsigned($random(seed)) % HALF));
      end
      // reset with the clock stopped, CMP, TM and TC unknown
      clk = 1'b0; cmp_drive = 1'bx; tm = 1'bx; tc = 3'bxxx;
      #1 rst_n = 1'b0;
      #(SAMPLE_NS) check_outputs("reset, clock stopped");
      // the clock running in reset, CMP, TM and TC random, X or Z
      for (n = 0; n < 5; n = n + 1) begin
        #(HALF) clk = 1'b1;
        cmp_drive = junk($random(seed));
        tm = junk($random(seed));
        tc = {junk($random(seed)), junk($random(seed)), junk($random(seed))};
        #(HALF) clk = 1'b0;
      end
      #(SAMPLE_NS) check_outputs("reset, after five clocks");
      // release, CMP from the monitor's model, TM and TC at random 0 or 1 (a pin's level; the
      // state taken at release is what they set), a full search or test mode checked clock by clock
      t = round % 9;
      use_model = 1'b1;
      tm = $random(seed);
      tc = $random(seed);
      #(HALF - 1) rst_n = 1'b1;
      for (n = 0; n < 40; n = n + 1) begin
        #(HALF) clk = 1'b1;
        #(SAMPLE_NS) check_outputs($sformatf("clock %0d after reset", n + 1));
        // after the first clock TM and TC go random, X or Z: taken at release only
        if (n == 0) begin
          tm_rounds = tm_rounds + tm;
          tm = junk($random(seed));
          tc = {junk($random(seed)), junk($random(seed)), junk($random(seed))};
        end
        #(HALF - SAMPLE_NS) clk = 1'b0;
      end
      if (cal_done !== 1'b1) $display("NOTE round %0d: no CAL_DONE 40 clocks after reset", round);
    end
    $display("rounds = %0d", ROUNDS);
    $display("test_mode_rounds = %0d", tm_rounds);
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
