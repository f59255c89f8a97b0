// tacryn_cal: start-up code search and test mode
`timescale 1ns / 1ps

module tacryn_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,       // monitor: 1 = the replica flipped (code too strong)
    input  logic       tm,        // test mode, taken on the first clock after reset release
    input  logic [2:0] tc,        // the test mode's code, taken with TM
    output logic       en,        // monitor enable: ladder, replica wordline, comparator clock
    output logic       wr0,       // rewrite the replica to 0 with the full wordline
    output logic       trial,     // hold the trial code's wordline
    output logic       strobe,    // fire the comparator
    output logic [2:0] code,      // trial code during the search, final code after it
    output logic       cal_done,  // search finished
    output logic       cal_ok     // 0 when even code 7 flips the monitor
);

  typedef enum logic [3:0] {
    S_RESET  = 4'd0,    // first clock after release: TM and TC taken
    S_PRE0   = 4'd1,    // two clocks with EN high: the ladder's taps settle
    S_PRE1   = 4'd2,
    S_WR0    = 4'd3,    // a trial, one clock each: replica rewritten to S0 = 0, full wordline
    S_GAP    = 4'd4,    //   wordline off, legs settle to the trial code
    S_TRIAL  = 4'd5,    //   wordline at the trial code, replica bitlines at VDD
    S_SETTLE = 4'd6,    //   wordline off, the replica settles
    S_STROBE = 4'd7,    //   comparator fired, CMP taken at the end
    S_DECIDE = 4'd8,    //   answer bit taken, next code set
    S_REST   = 4'd9,    // one more WR0 at the final code (R-13); CODE final from here
    S_FINAL  = 4'd10,   // EN low; CAL_DONE set at its end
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
          // the first clock after reset release: TM and TC are read here only, so a change
          // later has no effect until the next reset
          if (tm) begin
            // test mode: no search, the monitor stays off; CODE = TC two clocks before
            // CAL_DONE, through the search's own last two states
            code   <= tc;
            cal_ok <= 1'b1;
            state  <= S_REST;
          end else begin
            en    <= 1'b1;
            state <= S_PRE0;
          end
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
          // (in test mode WR0 and EN are low already)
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
