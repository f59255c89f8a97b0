// tacryn_model_tb: the access sequence of benches/access.sp on the real-number model.
//
// 50 MHz clock (rising edges at k x 20 ns), RST_N released half a period after edge 2, the
// search, then from edge 35 one access an edge: write word 5 = AAAA, word 10 = 5555, read 5,
// read 10, read 5. Inputs change at the falling edge before their clock edge. Reads 2 and 3
// flip every Q bit; the access time is the larger of their CLK edge to last Q change.
// Prints model_access_ns, model_code, model_cal_ok, model_cal_clocks (rising edges from reset
// release to CAL_DONE), model_read_errors (reads 1..3 against the written words) and the last
// read's wordline level, split and SAE time.
`timescale 1ns / 1ps

module tacryn_model_tb;
  localparam real T = 20.0;
  localparam integer FIRST = 35;       // first access edge: reset edge 2, 1, 32 search edges

  logic clk = 1'b0, rst_n = 1'b0, ce = 1'b0, we = 1'b0;
  logic [3:0] a = 4'd0;
  logic [15:0] d = 16'h0000;
  wire [15:0] q;
  wire cal_done, cal_ok;
  wire [2:0] code;

  tacryn_model dut (.VDD(1'b1), .VSS(1'b0), .CLK(clk), .RST_N(rst_n), .CE(ce), .WE(we), .A(a),
                    .D(d), .Q(q), .CAL_DONE(cal_done), .CAL_OK(cal_ok), .CODE(code));

  // rising edge k at k x T, as the transistor bench's clock source
  initial begin
    #(T);
    forever begin
      clk = 1'b1; #(T / 2);
      clk = 1'b0; #(T / 2);
    end
  end

  real t_edge, t_last, worst;
  integer errors = 0, clocks = 0, edges = 0;
  always @(posedge clk) begin
    edges = edges + 1;
    if (rst_n && !cal_done) clocks = clocks + 1;
  end
  always @(q) t_last = $realtime;

  task automatic access(input logic w, input [3:0] word, input [15:0] data);
    @(negedge clk);
    ce = 1'b1; we = w; a = word;
    if (w) d = data;
  endtask

  task automatic check_read(input [15:0] want, input logic timed);
    // the read was sampled at the edge just passed; judge Q just before the next edge
    t_edge = $realtime;
    #(T - 1.0);
    if (q !== want) errors = errors + 1;
    if (timed && (t_last - t_edge > worst)) worst = t_last - t_edge;
  endtask

  initial begin
    worst = 0.0;
    t_last = 0.0;
    repeat (2) @(posedge clk);
    #(T / 2) rst_n = 1'b1;
    while (edges < FIRST - 1) @(posedge clk);
    access(1'b1, 4'd5, 16'hAAAA);  @(posedge clk);
    access(1'b1, 4'd10, 16'h5555); @(posedge clk);
    access(1'b0, 4'd5, 16'h0);     @(posedge clk); fork check_read(16'hAAAA, 1'b0); join_none
    access(1'b0, 4'd10, 16'h0);    @(posedge clk); fork check_read(16'h5555, 1'b1); join_none
    access(1'b0, 4'd5, 16'h0);     @(posedge clk); fork check_read(16'hAAAA, 1'b1); join_none
    @(negedge clk); ce = 1'b0; we = 1'b0;
    repeat (2) @(posedge clk);
    if (!cal_done) errors = errors + 16;
    $display("model_access_ns = %0.4f", worst);
    $display("model_code = %0d", code);
    $display("model_cal_ok = %0d", cal_ok);
    $display("model_cal_clocks = %0d", clocks);
    $display("model_read_errors = %0d", errors);
    $display("model_flip_t = %0d", dut.FLIP_T);
    $display("model_wl_high_v = %0.4f", dut.wl_high_v);
    $display("model_split_mv = %0.2f", dut.split_mv);
    $display("model_t_sae_ns = %0.4f", dut.t_sae_ns);
    $finish;
  end
endmodule
