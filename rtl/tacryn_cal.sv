// tacryn_cal: Tacryn's start-up search for the wordline-underdrive code. Synthesisable.
//
// After reset the search finds the SMALLEST CODE THAT DOES NOT FLIP the replica monitor
// (sram_monitor). flip(c) is monotone: true for c below a threshold t, false from t on, with
// t = 0..8 (t = 8: even code 7 flips).
//
// SAR, one answer bit a trial, MSB first. The answer a = min(t, 7); its bit b is 1 exactly when
// flip(code) for code = (bits of a above b) with bit b = 0 and every bit below b = 1:
//   trial 1: code 3;  trial 2: code 1 or 5;  trial 3: code 0, 2, 4 or 6.
// Only when all three flipped (a = 7, so t is 7 or 8) a fourth trial checks code 7 itself:
// if it flips too, CAL_OK = 0 and CODE = 7. The trial never tests "the last flipping code",
// so the answer is never one step too weak.
//
// A trial is six clocks (the monitor's flip test, DR-2):
//   WR0     full wordline, replica rewritten to S0 = 0 (the code is set at the start of WR0;
//           the monitor holds its legs off while WR0 is high)
//   GAP     wordline off, legs settle to the trial code
//   TRIAL   wordline at the trial code, both replica bitlines at VDD
//   SETTLE  wordline off, the replica settles (flipped or held)
//   STROBE  the comparator fires; CMP is sampled at the end of this clock
//   DECIDE  the answer bit is taken; the next trial's code is set at the end of this clock
// Two clocks (PRE) with EN high come first, for the monitor's ladder taps to settle.
// After the last trial one more WR0 (REST) rewrites the replica to S0 = 0, the state that the
// trials test, so that it rests and ages in that state while the monitor is off (R-13).
// Clocks from reset release to CAL_DONE: 2 + 3 x 6 + 3 = 23, or 29 with the check of code 7.
// CODE is final from the REST clock on, two clocks before CAL_DONE (DR-8); EN drops one clock
// before CAL_DONE, which then stays high until the next reset. Every output is a register
// reset to a known value.
`timescale 1ns / 1ps

module tacryn_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // monitor: 1 = the replica flipped (code too strong)
    output logic       en,        // monitor enable: ladder, replica wordline, comparator clock
    output logic       wr0,       // rewrite the replica to 0 with the full wordline
    output logic       trial,     // hold the trial code's wordline
    output logic       strobe,    // fire the comparator
    output logic [2:0] code,      // trial code during the search, final code after it
    output logic       cal_done,  // search finished
    output logic       cal_ok     // 0 when even code 7 flips the monitor
);

  typedef enum logic [3:0] {
    S_RESET  = 4'd0,
    S_PRE0   = 4'd1,
    S_PRE1   = 4'd2,
    S_WR0    = 4'd3,
    S_GAP    = 4'd4,
    S_TRIAL  = 4'd5,
    S_SETTLE = 4'd6,
    S_STROBE = 4'd7,
    S_DECIDE = 4'd8,
    S_REST   = 4'd9,
    S_FINAL  = 4'd10,
    S_DONE   = 4'd11
  } state_t;

  state_t     state;
  logic [2:0] ans;      // answer bits decided so far (bits below the current one are 0)
  logic [1:0] bitpos;   // the answer bit under test (2, 1, 0)
  logic       check;    // the fourth trial: code 7 itself
  logic       flip;     // CMP taken at the end of STROBE

  // the answer with bit bitpos set when this trial flipped
  logic [2:0] ans_next;
  always_comb begin
    ans_next = ans;
    if (flip && !check) ans_next[bitpos] = 1'b1;
  end

  // trial code for answer bit b: decided bits above b, bit b = 0, ones below
  function automatic logic [2:0] trial_code(input logic [2:0] a, input logic [1:0] b);
    logic [2:0] low_ones;
    low_ones = (3'd1 << b) - 3'd1;
    return a | low_ones;
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_RESET;
      ans      <= 3'd0;
      bitpos   <= 2'd2;
      check    <= 1'b0;
      flip     <= 1'b0;
      en       <= 1'b0;
      wr0      <= 1'b0;
      trial    <= 1'b0;
      strobe   <= 1'b0;
      code     <= 3'd0;
      cal_done <= 1'b0;
      cal_ok   <= 1'b0;
    end else begin
      case (state)
        S_RESET: begin
          en    <= 1'b1;
          state <= S_PRE0;
        end
        S_PRE0: state <= S_PRE1;
        S_PRE1: begin
          code  <= trial_code(3'd0, 2'd2);
          wr0   <= 1'b1;
          state <= S_WR0;
        end
        S_WR0: begin
          wr0   <= 1'b0;
          state <= S_GAP;
        end
        S_GAP: begin
          trial <= 1'b1;
          state <= S_TRIAL;
        end
        S_TRIAL: begin
          trial <= 1'b0;
          state <= S_SETTLE;
        end
        S_SETTLE: begin
          strobe <= 1'b1;
          state  <= S_STROBE;
        end
        S_STROBE: begin
          strobe <= 1'b0;
          flip   <= cmp;
          state  <= S_DECIDE;
        end
        S_DECIDE: begin
          ans <= ans_next;
          if (check) begin
            // code 7 itself: flipped means no code holds the monitor
            cal_ok <= !flip;
            code   <= 3'd7;
            wr0    <= 1'b1;
            state  <= S_REST;
          end else if (bitpos != 2'd0) begin
            bitpos <= bitpos - 2'd1;
            code   <= trial_code(ans_next, bitpos - 2'd1);
            wr0    <= 1'b1;
            state  <= S_WR0;
          end else if (ans_next == 3'd7) begin
            // every trial flipped: t is 7 or 8, so try code 7 itself
            check <= 1'b1;
            code  <= 3'd7;
            wr0   <= 1'b1;
            state <= S_WR0;
          end else begin
            cal_ok <= 1'b1;
            code   <= ans_next;
            wr0    <= 1'b1;
            state  <= S_REST;
          end
        end
        S_REST: begin
          // the replica rewritten to S0 = 0 with the full wordline; then the monitor goes off
          wr0   <= 1'b0;
          en    <= 1'b0;
          state <= S_FINAL;
        end
        S_FINAL: begin
          cal_done <= 1'b1;
          state    <= S_DONE;
        end
        S_DONE: state <= S_DONE;
        default: state <= S_RESET;
      endcase
    end
  end

endmodule
