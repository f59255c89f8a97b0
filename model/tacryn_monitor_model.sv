// tacryn_monitor_model: real-number model of the replica monitor
`timescale 1ns / 1ps

module tacryn_monitor_model #(
    parameter integer FLIP_T = 4,      // flip threshold 0..8: codes below it flip the replica
    parameter real    T_CMP_NS = 0.5   // comparator decision time after STROBE rises
) (
    input  logic       en,
    input  logic       wr0,
    input  logic       trial,
    input  logic       strobe,
    input  logic [2:0] code,
    output logic       cmp
);

  logic flipped = 1'b0;   // replica state: 0 = S0 held, 1 = flipped by the trial

  // WR0 rewrites the replica; a trial at a code below the threshold flips it
  always @(posedge wr0) flipped <= 1'b0;
  always @(posedge trial) if (en && (code < FLIP_T)) flipped <= 1'b1;

  initial cmp = 1'b0;
  always @(posedge strobe) if (en) cmp <= #(T_CMP_NS) flipped;
  always @(negedge en) cmp <= 1'b0;

endmodule
