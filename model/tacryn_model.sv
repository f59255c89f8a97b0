// tacryn_model: real-number model of the Tacryn macro (16 words x 16 bits, 6T, wordline underdrive).
//
// Ports as cells/tacryn.sp (VDD and VSS are the supply pins; the supply's value is the
// parameter P_VDD of the parameter file). Every number comes from block simulations at one
// corner, which the bench (benches/model.py) writes into tacryn_model_params.svh:
//   dv_mv(c)          wordline underdrive of code c (legs against the driver, blk_wldrv_levels)
//   i_read_ua(c)      read current of one cell at the wordline VDD - dV(c), bitline at VDD
//   t_wlen_wl_ns(c)   WLEN to the accessed wordline at 50 % (row decoder and driver, code c)
//   t_wlen_rwl_ns(c)  WLEN to the replica wordline RWL at 50 %
//   t_rwl_trip_ns(c)  RWL at 50 % to the replica bitline's trip inverter output at 50 %
//                     (4 replica cells pull RBL; same legs, so it tracks the code)
//   T_CLK_WLEN_NS     CLK to WLEN (control), T_TRIP_SAE_NS: TRIP to SAE (control)
//   C_BL_FF           a read bitline with its 16 cells, column slice and sense amplifier
//   T_SA_LO_NS, TAU_SA_NS: sense amplifier SAE to Q at the split SA_LO_MV, and its time
//                     constant (the blk_sa deck at SA_LO_MV and SA_HI_MV)
//   DV_FLIP_MV        the monitor's flip level: its replica flips for any underdrive below it
// Equations of a read (CLK rise, CE = 1, WE = 0, after CAL_DONE):
//   WL high      = VDD - dV(code)
//   t_WL         = T_CLK_WLEN + t_wlen_wl(code)
//   t_SAE        = T_CLK_WLEN + t_wlen_rwl(code) + t_rwl_trip(code) + T_TRIP_SAE
//   split        = min(I_read(code) (t_SAE - t_WL) / C_BL, VDD)   (uA ns / fF = V)
//   t_SA         = T_SA_LO - TAU_SA ln(min(split, SA_HI) / SA_LO)  (regeneration from the split;
//                  held beyond SA_HI, the largest split simulated)
//   t_Q          = t_SAE + t_SA
//   t_access     = t_Q (CLK edge to the last Q bit valid; every bit sees the same path)
// A split below SA_MIN_MV is a read that the sense amplifier can not trust: Q goes to X.
// A write (WE = 1) runs at the full wordline (the legs are off) and always lands in the model;
// its margin is the write_trip rows' business. Q holds between reads.
// Start-up search: rtl/tacryn_cal.sv itself against tacryn_monitor_model, whose flip threshold
//   FLIP_T = smallest code c with dV(c) >= DV_FLIP_MV, 8 when none
// (VDD - dV(c) <= V_FLIP, the replica's flip level), so the model's code is the RTL's SAR on it.
`timescale 1ns / 1ps

module tacryn_model (
    input  wire        VDD,
    input  wire        VSS,
    input  wire        CLK,
    input  wire        RST_N,
    input  wire        CE,
    input  wire        WE,
    input  wire [3:0]  A,
    input  wire [15:0] D,
    output logic [15:0] Q,
    output wire        CAL_DONE,
    output wire        CAL_OK,
    output wire [2:0]  CODE
);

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

  // ---- start-up search: the RTL on the monitor model
  logic en, wr0, trial, strobe, cmp, cal_done, cal_ok;
  logic [2:0] code;
  tacryn_cal u_cal (.clk(CLK), .rst_n(RST_N), .cmp(cmp), .en(en), .wr0(wr0), .trial(trial),
                    .strobe(strobe), .code(code), .cal_done(cal_done), .cal_ok(cal_ok));
  tacryn_monitor_model #(.FLIP_T(FLIP_T)) u_mon (.en(en), .wr0(wr0), .trial(trial),
                                                 .strobe(strobe), .code(code), .cmp(cmp));
  assign CAL_DONE = cal_done;
  assign CAL_OK   = cal_ok;
  assign CODE     = code;

  // ---- control: CAL_DONE taken on the falling clock edge (as sram_ctrl), accesses after it
  logic cald = 1'b0;
  always @(negedge CLK or negedge RST_N)
    if (!RST_N) cald <= 1'b0;
    else        cald <= cal_done;

  logic [15:0] mem [0:15];
  initial Q = 16'h0000;

  // the last read's figures, for the bench
  real wl_high_v, t_wl_ns, t_sae_ns, split_mv, t_sa_ns, t_access_ns;

  always @(posedge CLK) begin
    if (RST_N && cald && CE) begin
      if (WE) begin
        mem[A] <= D;                                   // full wordline: the write lands
      end else begin
        wl_high_v = P_VDD - dv_mv(code) / 1000.0;      // underdriven wordline
        t_wl_ns   = T_CLK_WLEN_NS + t_wlen_wl_ns(code);
        t_sae_ns  = T_CLK_WLEN_NS + t_wlen_rwl_ns(code) + t_rwl_trip_ns(code) + T_TRIP_SAE_NS;
        split_mv  = 1000.0 * i_read_ua(code) * (t_sae_ns - t_wl_ns) / C_BL_FF;
        if (split_mv > 1000.0 * P_VDD) split_mv = 1000.0 * P_VDD;   // the bitline stops at VSS
        t_sa_ns   = T_SA_LO_NS - TAU_SA_NS * $ln(((split_mv < SA_HI_MV) ? split_mv : SA_HI_MV) / SA_LO_MV);
        t_access_ns = t_sae_ns + t_sa_ns;
        if (split_mv >= SA_MIN_MV) Q <= #(t_access_ns) mem[A];
        else                       Q <= #(t_access_ns) 16'hxxxx;   // too small a split to sense
      end
    end
  end

endmodule
