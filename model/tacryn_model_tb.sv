// tacryn_model_tb: the model's search, reads at code 7, a re-calibration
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
  real wl_high_v, split_mv, t_sae_ns;  // the last read at READ_CODE
  integer errors = 0, clocks = 0, release_clocks = 0, recal_errors = 0, n;
  logic counting = 1'b0;               // the search's clocks to CAL_DONE: from RST_S's release, and from RST_N's
  logic [2:0] search_code, read_code, recal_code;
  logic search_ok;
  logic [15:0] prev;
  always @(posedge clk) if (counting && dut.rst_s && !cal_done) clocks = clocks + 1;
  always @(posedge clk) if (counting && rst_n && !cal_done) release_clocks = release_clocks + 1;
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
    // the search (TM low): the code that this corner's die would pick. RST_N low through two
    // falling edges, released a quarter period after edge 3 (as benches/gen_macro.py's fixture)
    repeat (3) @(posedge clk);
    #(T / 4) begin rst_n = 1'b1; counting = 1'b1; end
    @(posedge dut.rst_s);
    for (n = 0; n < 100 && !cal_done; n = n + 1) @(posedge clk);
    #1 begin search_code = code; search_ok = cal_ok; counting = 1'b0; end
    // test mode at READ_CODE: RST_N low with TM and TC set through one falling edge, released a
    // quarter period after the next rising edge; CAL_DONE on the third edge after RST_S's release
    @(posedge clk) #(T / 4) begin rst_n = 1'b0; tm = 1'b1; tc = READ_CODE; end
    @(posedge clk) #(T / 4) rst_n = 1'b1;
    @(posedge dut.rst_s);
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
    read_code = code;
    wl_high_v = dut.wl_high_v; split_mv = dut.split_mv; t_sae_ns = dut.t_sae_ns;
    // re-calibration (R-22): RST_N low 0.5 ns after a write's clock edge, TM low; the write lands
    // (the reset is taken on the falling edges), the search reruns, every word is read back
    access(1'b1, 4'd3, 16'h0F0F); @(posedge clk);
    #0.5 begin rst_n = 1'b0; tm = 1'b0; end
    @(negedge clk) begin ce = 1'b0; we = 1'b0; end
    @(posedge clk) #(T / 4) rst_n = 1'b1;
    @(posedge dut.rst_s);
    for (n = 0; n < 100 && !cal_done; n = n + 1) @(posedge clk);
    recal_code = code;
    for (n = 0; n < 16; n = n + 1) begin
      access(1'b0, n[3:0], 16'h0); @(posedge clk);
      #(T / 2 - 1.0) if (q !== ((n == 3) ? 16'h0F0F : checkerboard(n))) recal_errors = recal_errors + 1;
    end
    $display("model_access_ns = %0.4f", worst);
    $display("model_code = %0d", read_code);
    $display("model_search_code = %0d", search_code);
    $display("model_cal_ok = %0d", search_ok);
    $display("model_cal_clocks = %0d", clocks);
    $display("model_release_clocks = %0d", release_clocks);
    $display("model_recal_code = %0d", recal_code);
    $display("model_recal_errors = %0d", recal_errors);
    $display("model_read_errors = %0d", errors);
    $display("model_flip_t = %0d", dut.FLIP_T);
    $display("model_wl_high_v = %0.4f", wl_high_v);
    $display("model_split_mv = %0.2f", split_mv);
    $display("model_t_sae_ns = %0.4f", t_sae_ns);
    $finish;
  end
endmodule
