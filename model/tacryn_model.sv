// tacryn_model: real-number model of the Tacryn macro
`timescale 1ns / 1ps

module tacryn_model (
    input  wire        VDD,
    input  wire        VSS,
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        TM,         // test mode: CODE = TC, no search (taken at reset's release)
    input  wire [2:0]  TC,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    output logic [15:0] Q,
    output wire        CAL_DONE,
    output wire        CAL_OK,
    output wire [2:0]  CODE
);

// every number from block simulations at one corner (benches/model.py writes the file)
`include "tacryn_model_params.svh"

  // read fails below this split: the sense amplifier's offset is about 9 mV sigma (input pair
  // and latch, cells/sram_sa.sp), so 50 mV is 5.5 sigma
  localparam real SA_MIN_MV = 50.0;

  // the monitor's threshold from its flip level against the dV table
  function automatic integer flip_threshold(input real dv_flip);
    integer c;
    flip_threshold = 8;
    for (c = 7; c >= 0; c = c - 1)
      if (dv_mv(c[2:0]) >= dv_flip) flip_threshold = c;
  endfunction
  localparam integer FLIP_T = flip_threshold(DV_FLIP_MV);

  // ---- reset synchronizer (as sram_ctrl's XRS1, XRS2): RST_N taken on two falling clock edges,
  // so the reset reaches the search and the accesses only just after a fall, when no wordline is up;
  // both start in reset, as after two falling edges with RST_N low
  logic rs1 = 1'b0, rst_s = 1'b0;
  always @(negedge CLK) begin
    rs1   <= RST_N;
    rst_s <= rs1;
  end

  // ---- start-up search or test mode: the RTL itself on the monitor model, reset by RST_S
  logic en, wr0, trial, strobe, cmp, cal_done, cal_ok;
  logic [2:0] code;
  tacryn_cal u_cal (.clk(CLK), .rst_n(rst_s), .cmp(cmp), .tm(TM), .tc(TC), .en(en), .wr0(wr0),
                    .trial(trial), .strobe(strobe), .code(code), .cal_done(cal_done), .cal_ok(cal_ok));
  tacryn_monitor_model #(.FLIP_T(FLIP_T)) u_mon (.en(en), .wr0(wr0), .trial(trial),
                                                 .strobe(strobe), .code(code), .cmp(cmp));
  assign CAL_DONE = cal_done;
  assign CAL_OK   = cal_ok;
  assign CODE     = code;

  // ---- control: CAL_DONE taken on the falling clock edge (as sram_ctrl), reset by RST_S;
  // accesses after it
  logic cald = 1'b0;
  always @(negedge CLK or negedge rst_s)
    if (!rst_s) cald <= 1'b0;
    else        cald <= cal_done;

  logic [15:0] mem [0:15];
  initial Q = 16'h0000;

  // the last read's figures, for the bench
  real wl_high_v, t_wl_ns, t_sae_ns, split_mv, t_sa_ns, t_access_ns;

  always @(posedge CLK) begin
    if (rst_s && cald && CE) begin
      if (WE) begin
        mem[A] <= D;                                   // full wordline: the write lands
      end else begin
        wl_high_v = P_VDD - dv_mv(code) / 1000.0;      // WL high = VDD - dV(code)
        t_wl_ns   = T_CLK_WLEN_NS + t_wlen_wl_ns(code);  // t_WL = T_CLK_WLEN + t_wlen_wl(code)
        // t_SAE = T_CLK_RSEL + t_rsel_rwl(code) + t_rwl_trip(code) + T_TRIP_SAE (replica timing:
        // the replica row starts one gate from CLK, ahead of the rows)
        t_sae_ns  = T_CLK_RSEL_NS + t_rsel_rwl_ns(code) + t_rwl_trip_ns(code) + T_TRIP_SAE_NS;
        // split = I_read(code) (t_SAE - t_WL) / C_BL  (uA ns / fF = V), at most VDD
        split_mv  = 1000.0 * i_read_ua(code) * (t_sae_ns - t_wl_ns) / C_BL_FF;
        if (split_mv > 1000.0 * P_VDD) split_mv = 1000.0 * P_VDD;   // the bitline stops at VSS
        // t_SA = T_SA_LO - TAU_SA ln(split / SA_LO), held beyond SA_HI (the largest split simulated)
        t_sa_ns   = T_SA_LO_NS - TAU_SA_NS * $ln(((split_mv < SA_HI_MV) ? split_mv : SA_HI_MV) / SA_LO_MV);
        t_access_ns = t_sae_ns + t_sa_ns;              // CLK to the last Q bit: every bit the same path
        if (split_mv >= SA_MIN_MV) Q <= #(t_access_ns) mem[A];
        else                       Q <= #(t_access_ns) 16'hxxxx;   // too small a split to sense
      end
    end
  end

endmodule
