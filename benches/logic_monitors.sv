// logic_monitors: nine monitor models, flip thresholds 0..8
//
// One model a flip threshold t = 0..8, for the logic benches.
// Each model (model/tacryn_monitor_model.sv) sees every EN, WR0, TRIAL, STROBE and CODE of the
// search, so each keeps its own replica state as the real monitor would; cmp[t] is the CMP of
// the monitor whose flip threshold is t. Used by benches/logic_bench.sv and benches/logic_reset.sv.
`timescale 1ns / 1ps

module logic_monitors (
    input  logic       en,
    input  logic       wr0,
    input  logic       trial,
    input  logic       strobe,
    input  logic [2:0] code,
    output logic [8:0] cmp
);

  genvar g;
  generate
    for (g = 0; g <= 8; g = g + 1) begin : mon
      tacryn_monitor_model #(.FLIP_T(g)) m (.en(en), .wr0(wr0), .trial(trial), .strobe(strobe),
                                            .code(code), .cmp(cmp[g]));
    end
  endgenerate

endmodule
