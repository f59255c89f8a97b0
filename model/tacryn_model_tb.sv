// tacryn_model_tb: the model's search, then benches/access.sp's sequence at code 7
`timescale 1ns / 1ps

module tacryn_model_tb;
  localparam real T = 20.0;            // 50 MHz; rising edge k at k x T, as the decks' clock
  localparam integer TM_EDGES = 3;     // test mode: CAL_DONE on the third edge after release
  localparam logic [2:0] READ_CODE = 3'd7;   // the access deck's test code (benches/gen_macro.py)

  logic clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0, tm = 1'b0;
  logic [2:0] tc = 3'd0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'h0000;
  wire [15:0] q;
  wire cal_done, cal_ok;
  wire [2:0] code;

  tacryn_model dut (.VDD(1'b1), .VSS(1'b0), .CLK(clk), .RST_N(rst_n), .TM(tm), .TC(tc), .CE(ce),
                    .WE(we), .A(a), .D(d), .Q(q), .CAL_DONE(cal_done), .CAL_OK(cal_ok), .CODE(code));

  initial begin
    #(T);
    forever begin
      clk = 1'b1; #(T / 2);
      clk = 1'b0; #(T / 2);
    end
  end

  real t_edge, t_last, worst;
  integer errors = 0, clocks = 0, n;
  logic counting = 1'b0;               // the search's clocks, reset release to CAL_DONE
  logic [2:0] search_code;
  logic search_ok;
  logic [15:0] prev;
  always @(posedge clk) if (counting && rst_n && !cal_done) clocks = clocks + 1;
  always @(q) t_last = $realtime;

  task automatic access(input logic w, input [3:0] word, input [15:0] data);
    @(negedge clk);
    ce = 1'b1; we = w; a = word;
    if (w) d = data;
  endtask

  // the read sampled at t_edge: Q judged 1 ns before the next edge; timed when the read flips
  // every Q bit, as the transistor deck times it
  task automatic check_read(input [15:0] want, input logic timed);
    if (q !== want) errors = errors + 1;
    if (timed && (t_last - t_edge > worst)) worst = t_last - t_edge;
  endtask

  function automatic [15:0] checkerboard(input integer w);
    checkerboard = w[0] ? 16'hAAAA : 16'h5555;
  endfunction

  initial begin
    worst = 0.0;
    t_last = 0.0;
    // the search (TM low): the code that this corner's die would pick
    repeat (2) @(posedge clk);
    #(T / 2) begin rst_n = 1'b1; counting = 1'b1; end
    for (n = 0; n < 100 && !cal_done; n = n + 1) @(posedge clk);
    #1 begin search_code = code; search_ok = cal_ok; counting = 1'b0; end
    // test mode at READ_CODE: reset with TM and TC set, released on a falling edge
    @(negedge clk) begin rst_n = 1'b0; tm = 1'b1; tc = READ_CODE; end
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    repeat (TM_EDGES) @(posedge clk);
    // every word written checkerboard, then every word read
    for (n = 0; n < 16; n = n + 1) begin
      access(1'b1, n[3:0], checkerboard(n)); @(posedge clk);
    end
    prev = q;
    access(1'b0, 4'd0, 16'h0); @(posedge clk);
    for (n = 0; n < 16; n = n + 1) begin
      t_edge = $realtime;
      // the next read's inputs at the falling edge, then this read judged
      if (n < 15) access(1'b0, n[3:0] + 4'd1, 16'h0);
      else begin @(negedge clk); ce = 1'b0; we = 1'b0; end
      #(T / 2 - 1.0) check_read(checkerboard(n), (checkerboard(n) ^ prev) == 16'hFFFF);
      prev = checkerboard(n);
      @(posedge clk);
    end
    repeat (2) @(posedge clk);
    if (!cal_done || code !== READ_CODE) errors = errors + 16;
    $display("model_access_ns = %0.4f", worst);
    $display("model_code = %0d", code);
    $display("model_search_code = %0d", search_code);
    $display("model_cal_ok = %0d", search_ok);
    $display("model_cal_clocks = %0d", clocks);
    $display("model_read_errors = %0d", errors);
    $display("model_flip_t = %0d", dut.FLIP_T);
    $display("model_wl_high_v = %0.4f", dut.wl_high_v);
    $display("model_split_mv = %0.2f", dut.split_mv);
    $display("model_t_sae_ns = %0.4f", dut.t_sae_ns);
    $finish;
  end
endmodule
