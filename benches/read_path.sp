* read_path: reduced read path, bitline split at SAE, codes 0 and 7
* Usage: signoff sim signoff/tacryn.toml read_path --corner C --at vdd=V
* The control and the decoder as they are; of the array, row 5, columns 1 and 2 and the replica
* column (schematic cells, wire from the extraction); columns 1 and 2 with their slices, the other
* 14 as one lumped pair; no search logic, no monitor, CODE from a source. Row 5 is read at code 0,
* then (reset, a second transient) at code 7. Prints, for N = 0 and 7: bl_split_cN_mv,
* wl_sae_cN_ns, t_access_cN_ns; then bl_split_min_mv, bl_split_max_mv, read_errors.
.include ../cells/sram_half6t.sp
.include ../cells/sram_cell6t.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_rowdec.sp
.include ../cells/sram_colio.sp
.include ../cells/sram_sa.sp
.include ../cells/sram_ctrl.sp
* code: 0 or 1 (code 7), set by the control section between the two transients
.param code=0
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* ---- inputs through kit buf_4 cells on their own supply, PWL sources with 200 ps edges
* CLK: idle edges at 2 and 6 ns (CAL_DONE is taken on the fall at 4 ns, RST_S starts high; CE
* low), then the read of row 5 (A = 0101) at 12 ns, CLK high 10 ns as at 50 MHz
vs_clk s_clk 0 pwl(0 0 2n 0 2.2n {vdd} 4n {vdd} 4.2n 0 6n 0 6.2n {vdd} 8n {vdd} 8.2n 0 12n 0 12.2n {vdd} 22n {vdd} 22.2n 0)
xb_clk s_clk 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vs_rst s_rst 0 pwl(0 0 1n 0 1.2n {vdd})
xb_rst s_rst 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_4
xb_cd s_rst 0 0 vddb vddb cal_done sky130_fd_sc_hd__buf_4
vs_code s_code 0 pwl(0 {code*vdd})
xb_c0 s_code 0 0 vddb vddb code0 sky130_fd_sc_hd__buf_4
xb_c1 s_code 0 0 vddb vddb code1 sky130_fd_sc_hd__buf_4
xb_c2 s_code 0 0 vddb vddb code2 sky130_fd_sc_hd__buf_4
vs_ce s_ce 0 pwl(0 0 9n 0 9.2n {vdd})
xb_ce s_ce 0 0 vddb vddb ce sky130_fd_sc_hd__buf_4
vs_hi s_hi 0 pwl(0 {vdd})
vs_lo s_lo 0 pwl(0 0)
xb_we s_lo 0 0 vddb vddb we sky130_fd_sc_hd__buf_4
xb_a0 s_hi 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_4
xb_a1 s_lo 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_4
xb_a2 s_hi 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_4
xb_a3 s_lo 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_4
* ---- control and decoder, whole (D inputs low: no write here)
xctrl clk rst_n ce we a0 a1 a2 a3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 code0 code1 code2 cal_done rbl wlen ud0 ud1 ud2
+ wen pre_b sae rsel_b a_l0 a_l1 a_l2 a_l3
+ d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15 rst_s vdd 0 sram_ctrl
* the control's reset synchronizer starts released (RST_S = 1: master latch node of each kit
* dfrtn_1 at 0) and its CAL_DONE register at 0 (master at VDD), which takes CAL_DONE at 4 ns
.ic v(xctrl.xrs1.a_543_47#)=0 v(xctrl.xrs2.a_543_47#)=0 v(xctrl.xrcd.a_543_47#)={vdd}
xdec a_l0 a_l1 a_l2 a_l3 wlen rsel_b ud0 ud1 ud2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 sram_rowdec
* ---- the array's part, as cells/gen_array.py types it: row 5's 16 cells and its dummy (left),
* columns 1 and 2's other 15 cells each; row 5's cells of the other 14 columns on one lumped pair
* (blx, blbx); the other rows' cells of those columns are left out (their wordlines stay low)
x5_0 blx blbx wl5 vdd 0 sram_cell6t
x5_1 bl1 blb1 wl5 vdd 0 sram_cell6t
x5_2 bl2 blb2 wl5 vdd 0 sram_cell6t
x5_3 blx blbx wl5 vdd 0 sram_cell6t
x5_4 blx blbx wl5 vdd 0 sram_cell6t
x5_5 blx blbx wl5 vdd 0 sram_cell6t
x5_6 blx blbx wl5 vdd 0 sram_cell6t
x5_7 blx blbx wl5 vdd 0 sram_cell6t
x5_8 blx blbx wl5 vdd 0 sram_cell6t
x5_9 blx blbx wl5 vdd 0 sram_cell6t
x5_10 blx blbx wl5 vdd 0 sram_cell6t
x5_11 blx blbx wl5 vdd 0 sram_cell6t
x5_12 blx blbx wl5 vdd 0 sram_cell6t
x5_13 blx blbx wl5 vdd 0 sram_cell6t
x5_14 blx blbx wl5 vdd 0 sram_cell6t
x5_15 blx blbx wl5 vdd 0 sram_cell6t
xdl5 vdd vdd wl5 vdd 0 sram_cell6t
x0_1 bl1 blb1 wl0 vdd 0 sram_cell6t
x1_1 bl1 blb1 wl1 vdd 0 sram_cell6t
x2_1 bl1 blb1 wl2 vdd 0 sram_cell6t
x3_1 bl1 blb1 wl3 vdd 0 sram_cell6t
x4_1 bl1 blb1 wl4 vdd 0 sram_cell6t
x6_1 bl1 blb1 wl6 vdd 0 sram_cell6t
x7_1 bl1 blb1 wl7 vdd 0 sram_cell6t
x8_1 bl1 blb1 wl8 vdd 0 sram_cell6t
x9_1 bl1 blb1 wl9 vdd 0 sram_cell6t
x10_1 bl1 blb1 wl10 vdd 0 sram_cell6t
x11_1 bl1 blb1 wl11 vdd 0 sram_cell6t
x12_1 bl1 blb1 wl12 vdd 0 sram_cell6t
x13_1 bl1 blb1 wl13 vdd 0 sram_cell6t
x14_1 bl1 blb1 wl14 vdd 0 sram_cell6t
x15_1 bl1 blb1 wl15 vdd 0 sram_cell6t
x0_2 bl2 blb2 wl0 vdd 0 sram_cell6t
x1_2 bl2 blb2 wl1 vdd 0 sram_cell6t
x2_2 bl2 blb2 wl2 vdd 0 sram_cell6t
x3_2 bl2 blb2 wl3 vdd 0 sram_cell6t
x4_2 bl2 blb2 wl4 vdd 0 sram_cell6t
x6_2 bl2 blb2 wl6 vdd 0 sram_cell6t
x7_2 bl2 blb2 wl7 vdd 0 sram_cell6t
x8_2 bl2 blb2 wl8 vdd 0 sram_cell6t
x9_2 bl2 blb2 wl9 vdd 0 sram_cell6t
x10_2 bl2 blb2 wl10 vdd 0 sram_cell6t
x11_2 bl2 blb2 wl11 vdd 0 sram_cell6t
x12_2 bl2 blb2 wl12 vdd 0 sram_cell6t
x13_2 bl2 blb2 wl13 vdd 0 sram_cell6t
x14_2 bl2 blb2 wl14 vdd 0 sram_cell6t
x15_2 bl2 blb2 wl15 vdd 0 sram_cell6t
* replica column: 16 halves on RBL, Q held at 0, rows 0..3 on RWL; the right dummy column's
* four cells on RWL
xr0 rbl rwl rq0 vdd vdd vdd 0 sram_half6t
xr1 rbl rwl rq1 vdd vdd vdd 0 sram_half6t
xr2 rbl rwl rq2 vdd vdd vdd 0 sram_half6t
xr3 rbl rwl rq3 vdd vdd vdd 0 sram_half6t
xr4 rbl 0 rq4 vdd vdd vdd 0 sram_half6t
xr5 rbl 0 rq5 vdd vdd vdd 0 sram_half6t
xr6 rbl 0 rq6 vdd vdd vdd 0 sram_half6t
xr7 rbl 0 rq7 vdd vdd vdd 0 sram_half6t
xr8 rbl 0 rq8 vdd vdd vdd 0 sram_half6t
xr9 rbl 0 rq9 vdd vdd vdd 0 sram_half6t
xr10 rbl 0 rq10 vdd vdd vdd 0 sram_half6t
xr11 rbl 0 rq11 vdd vdd vdd 0 sram_half6t
xr12 rbl 0 rq12 vdd vdd vdd 0 sram_half6t
xr13 rbl 0 rq13 vdd vdd vdd 0 sram_half6t
xr14 rbl 0 rq14 vdd vdd vdd 0 sram_half6t
xr15 rbl 0 rq15 vdd vdd vdd 0 sram_half6t
xdr0 vdd vdd rwl vdd 0 sram_cell6t
xdr1 vdd vdd rwl vdd 0 sram_cell6t
xdr2 vdd vdd rwl vdd 0 sram_cell6t
xdr3 vdd vdd rwl vdd 0 sram_cell6t
* wire: the net's capacitors in Magic's extraction of the drawn array, summed (to rails and to
* neighbours, all taken to ground): a bitline 9.9 fF, a wordline 16.9 fF, RWL 6.9 fF, RBL 8.8 fF
* (signoff sim signoff/tacryn.toml access --corner ss --at vdd=1.4 extracts the array). The lumped
* pair: 14 bitlines' wire and 15 more access drains each (about 0.3 fF a drain)
cw_bl1 bl1 0 9.9f
cw_blb1 blb1 0 9.9f
cw_bl2 bl2 0 9.9f
cw_blb2 blb2 0 9.9f
cw_wl5 wl5 0 16.9f
cw_rwl rwl 0 6.9f
cw_rbl rbl 0 8.8f
cw_blx blx 0 202f
cw_blbx blbx 0 202f
* ---- column slices: columns 1 and 2 each, the other 14 all on the lumped pair (their precharge
* on PRE_B, their amplifiers on SAE); outputs of 1 and 2 loaded as in the access bench
xcol0 blx blbx pre_b wen d_l0 vdd 0 sram_colio
xcol1 bl1 blb1 pre_b wen d_l1 vdd 0 sram_colio
xcol2 bl2 blb2 pre_b wen d_l2 vdd 0 sram_colio
xcol3 blx blbx pre_b wen d_l3 vdd 0 sram_colio
xcol4 blx blbx pre_b wen d_l4 vdd 0 sram_colio
xcol5 blx blbx pre_b wen d_l5 vdd 0 sram_colio
xcol6 blx blbx pre_b wen d_l6 vdd 0 sram_colio
xcol7 blx blbx pre_b wen d_l7 vdd 0 sram_colio
xcol8 blx blbx pre_b wen d_l8 vdd 0 sram_colio
xcol9 blx blbx pre_b wen d_l9 vdd 0 sram_colio
xcol10 blx blbx pre_b wen d_l10 vdd 0 sram_colio
xcol11 blx blbx pre_b wen d_l11 vdd 0 sram_colio
xcol12 blx blbx pre_b wen d_l12 vdd 0 sram_colio
xcol13 blx blbx pre_b wen d_l13 vdd 0 sram_colio
xcol14 blx blbx pre_b wen d_l14 vdd 0 sram_colio
xcol15 blx blbx pre_b wen d_l15 vdd 0 sram_colio
xsa0 blx blbx sae qx0 vdd 0 sram_sa
xsa1 bl1 blb1 sae q1 vdd 0 sram_sa
xsa2 bl2 blb2 sae q2 vdd 0 sram_sa
xsa3 blx blbx sae qx3 vdd 0 sram_sa
xsa4 blx blbx sae qx4 vdd 0 sram_sa
xsa5 blx blbx sae qx5 vdd 0 sram_sa
xsa6 blx blbx sae qx6 vdd 0 sram_sa
xsa7 blx blbx sae qx7 vdd 0 sram_sa
xsa8 blx blbx sae qx8 vdd 0 sram_sa
xsa9 blx blbx sae qx9 vdd 0 sram_sa
xsa10 blx blbx sae qx10 vdd 0 sram_sa
xsa11 blx blbx sae qx11 vdd 0 sram_sa
xsa12 blx blbx sae qx12 vdd 0 sram_sa
xsa13 blx blbx sae qx13 vdd 0 sram_sa
xsa14 blx blbx sae qx14 vdd 0 sram_sa
xsa15 blx blbx sae qx15 vdd 0 sram_sa
xo1 q1 0 0 vddb vddb o1 sky130_fd_sc_hd__buf_2
co1 q1 0 10f
xo2 q2 0 0 vddb vddb o2 sky130_fd_sc_hd__buf_2
co2 q2 0 10f
* ---- defined start: an operating point with every wordline at VDD and the bitlines set, so
* column 1 and the lumped pair store 1 on the BL side and column 2 stores 0 (ports only); each
* sense latch starts at the other value, so the read turns Q1 and Q2
.ic v(wl0)={vdd} v(wl1)={vdd} v(wl2)={vdd} v(wl3)={vdd} v(wl4)={vdd} v(wl5)={vdd} v(wl6)={vdd} v(wl7)={vdd} v(wl8)={vdd} v(wl9)={vdd} v(wl10)={vdd} v(wl11)={vdd} v(wl12)={vdd} v(wl13)={vdd} v(wl14)={vdd} v(wl15)={vdd}
.ic v(bl1)={vdd} v(blb1)=0 v(bl2)=0 v(blb2)={vdd} v(blx)={vdd} v(blbx)=0
.ic v(xsa0.qi)=0 v(xsa1.qi)=0 v(xsa2.qi)={vdd} v(xsa3.qi)=0 v(xsa4.qi)=0 v(xsa5.qi)=0 v(xsa6.qi)=0 v(xsa7.qi)=0 v(xsa8.qi)=0 v(xsa9.qi)=0 v(xsa10.qi)=0 v(xsa11.qi)=0 v(xsa12.qi)=0 v(xsa13.qi)=0 v(xsa14.qi)=0 v(xsa15.qi)=0
.save v(vdd) v(clk) v(wl5) v(sae) v(bl1) v(blb1) v(bl2) v(blb2) v(q1) v(q2)
.control
set num_threads=1
option klu
option bypass=1
* trtol 1, as the macro's timing decks run it (their XSPICE devices set it; this deck has none,
* and a looser step control moves the sense path's edges: doc/failures.md, fourth cut)
option trtol=1
* the read at 12 ns, at code 0, then at code 7 from the same start; each code's figures are
* kept in shell variables across the two transients
foreach c 0 7
  if $c = 7
    alterparam code = 1
    reset
  end
  tran 20p 20n 0 50p
  let vd = v(vdd)[0]
  let half = 0.5*vd
  * CLK, WL5 and SAE through VDD/2; Q1 rises, Q2 falls
  meas tran tck when v(clk)=$&half rise=1 td=11n
  meas tran twl when v(wl5)=$&half rise=1 td=11n
  meas tran tsae when v(sae)=$&half rise=1 td=11n
  meas tran tq1 when v(q1)=$&half rise=1 td=11n
  meas tran tq2 when v(q2)=$&half fall=1 td=11n
  meas tran b1 find v(bl1) at=$&tsae
  meas tran bb1 find v(blb1) at=$&tsae
  meas tran b2 find v(bl2) at=$&tsae
  meas tran bb2 find v(blb2) at=$&tsae
  meas tran qe1 find v(q1) at=19.9n
  meas tran qe2 find v(q2) at=19.9n
  * bl_split_cN_mv: the bitline of the stored 1 minus the other, at SAE; the smaller of columns
  * 1 and 2
  let spl = 1000*min(b1 - bb1, bb2 - b2)
  if $c = 0
    echo "bl_split_c0_mv = $&spl"
  else
    echo "bl_split_c7_mv = $&spl"
  end
  set split$c = $&spl
  * wl_sae_cN_ns: the row through VDD/2 to SAE through VDD/2
  let wsae = 1e9*(tsae - twl)
  if $c = 0
    echo "wl_sae_c0_ns = $&wsae"
  else
    echo "wl_sae_c7_ns = $&wsae"
  end
  * t_access_cN_ns: CLK to Q through VDD/2, the later of a rise (Q1) and a fall (Q2)
  let acc = 1e9*(max(tq1, tq2) - tck)
  if $c = 0
    echo "t_access_c0_ns = $&acc"
  else
    echo "t_access_c7_ns = $&acc"
  end
  * read errors: Q1 low or Q2 high 7.9 ns after the edge
  let ne = (qe1 lt half) + (qe2 gt half)
  set err$c = $&ne
  destroy all
end
* over the two codes (rows bl_split_floor, bl_split_ceiling)
let smin = min($split0, $split7)
let smax = max($split0, $split7)
let errs = $err0 + $err7
echo "bl_split_min_mv = $&smin"
echo "bl_split_max_mv = $&smax"
echo "read_errors = $&errs"
.endc
.end
