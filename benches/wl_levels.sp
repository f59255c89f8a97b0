* wl_levels: DR-1, the wordline of a read right after a write
* Usage: signoff sim signoff/tacryn.toml wl_levels --corner C --at vdd=V
* Prints DR-1's wl_read_excess_mv, wl_read_headroom_mv and wl_write_min_pct, and wl_settled_mv,
* wl_write_pulse_ns, clk_wl_ns, wl_sae_ns, rbl_sae_ns, sae_q_ns, clk_q_ns, bl_split_mv,
* read_errors, ud_dummy_lag_ps (each defined beside its measure below).
.include ../cells/sram_half6t.sp
.include ../cells/sram_cell6t.sp
.include ../cells/sram_array_live.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_rowdec.sp
.include ../cells/sram_colio.sp
.include ../cells/sram_sa.sp
.include ../cells/sram_ctrl.sp
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* ---- inputs through kit buf_4 cells on their own supply, PWL sources with 200 ps edges
* CLK rises at 20, 40, 60, 80 ns; inputs change at CLK fall. Edge 40 ns: write row 5 with
* D = 0xAAAA; edge 60 ns: read row 5; edge 80 ns: read row 5 again. CAL_DONE high from 5 ns
vs_clk s_clk 0 pulse(0 {vdd} 20n 200p 200p 9.8n 20n)
xb_clk s_clk 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4
vs_rst s_rst 0 pwl(0 0 5n 0 5.2n {vdd})
xb_rst s_rst 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_4
vs_cd s_cd 0 pwl(0 0 5n 0 5.2n {vdd})
xb_cd s_cd 0 0 vddb vddb cal_done sky130_fd_sc_hd__buf_4
* CODE fixed at 7 (no search here)
vs_code s_code 0 pwl(0 {vdd})
xb_c0 s_code 0 0 vddb vddb code0 sky130_fd_sc_hd__buf_4
xb_c1 s_code 0 0 vddb vddb code1 sky130_fd_sc_hd__buf_4
xb_c2 s_code 0 0 vddb vddb code2 sky130_fd_sc_hd__buf_4
vs_ce s_ce 0 pwl(0 0 30n 0 30.2n {vdd})
xb_ce s_ce 0 0 vddb vddb ce sky130_fd_sc_hd__buf_4
vs_we s_we 0 pwl(0 0 30n 0 30.2n {vdd} 50n {vdd} 50.2n 0)
xb_we s_we 0 0 vddb vddb we sky130_fd_sc_hd__buf_4
* address 5 = 0101
vs_hi s_hi 0 pwl(0 {vdd})
vs_lo s_lo 0 pwl(0 0)
xb_a0 s_hi 0 0 vddb vddb a0 sky130_fd_sc_hd__buf_4
xb_a1 s_lo 0 0 vddb vddb a1 sky130_fd_sc_hd__buf_4
xb_a2 s_hi 0 0 vddb vddb a2 sky130_fd_sc_hd__buf_4
xb_a3 s_lo 0 0 vddb vddb a3 sky130_fd_sc_hd__buf_4
* data 0xAAAA: odd bits 1
xb_d0 s_lo 0 0 vddb vddb d0 sky130_fd_sc_hd__buf_4
xb_d1 s_hi 0 0 vddb vddb d1 sky130_fd_sc_hd__buf_4
xb_d2 s_lo 0 0 vddb vddb d2 sky130_fd_sc_hd__buf_4
xb_d3 s_hi 0 0 vddb vddb d3 sky130_fd_sc_hd__buf_4
xb_d4 s_lo 0 0 vddb vddb d4 sky130_fd_sc_hd__buf_4
xb_d5 s_hi 0 0 vddb vddb d5 sky130_fd_sc_hd__buf_4
xb_d6 s_lo 0 0 vddb vddb d6 sky130_fd_sc_hd__buf_4
xb_d7 s_hi 0 0 vddb vddb d7 sky130_fd_sc_hd__buf_4
xb_d8 s_lo 0 0 vddb vddb d8 sky130_fd_sc_hd__buf_4
xb_d9 s_hi 0 0 vddb vddb d9 sky130_fd_sc_hd__buf_4
xb_d10 s_lo 0 0 vddb vddb d10 sky130_fd_sc_hd__buf_4
xb_d11 s_hi 0 0 vddb vddb d11 sky130_fd_sc_hd__buf_4
xb_d12 s_lo 0 0 vddb vddb d12 sky130_fd_sc_hd__buf_4
xb_d13 s_hi 0 0 vddb vddb d13 sky130_fd_sc_hd__buf_4
xb_d14 s_lo 0 0 vddb vddb d14 sky130_fd_sc_hd__buf_4
xb_d15 s_hi 0 0 vddb vddb d15 sky130_fd_sc_hd__buf_4
* ---- the blocks: control, decoder, array, 16 column slices, 16 sense amplifiers (SAE's load)
xctrl clk rst_n ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 code0 code1 code2 cal_done rbl wlen ud0 ud1 ud2
+ wen pre_b sae rsel_b a_l0 a_l1 a_l2 a_l3
+ d_l0 d_l1 d_l2 d_l3 d_l4 d_l5 d_l6 d_l7 d_l8 d_l9 d_l10 d_l11 d_l12 d_l13 d_l14 d_l15 rst_s vdd 0 sram_ctrl
* the control's reset synchronizer starts released (RST_S = 1: master latch node of each kit
* dfrtn_1 at 0) and its CAL_DONE register at 0 (master at VDD), which takes CAL_DONE at 30 ns
.ic v(xctrl.xrs1.a_543_47#)=0 v(xctrl.xrs2.a_543_47#)=0 v(xctrl.xrcd.a_543_47#)={vdd}
xdec a_l0 a_l1 a_l2 a_l3 wlen rsel_b ud0 ud1 ud2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl vdd 0 sram_rowdec
xarr bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 rwl rbl vdd 0 sram_array_live
xcol0 bl0 blb0 pre_b wen d_l0 vdd 0 sram_colio
xcol1 bl1 blb1 pre_b wen d_l1 vdd 0 sram_colio
xcol2 bl2 blb2 pre_b wen d_l2 vdd 0 sram_colio
xcol3 bl3 blb3 pre_b wen d_l3 vdd 0 sram_colio
xcol4 bl4 blb4 pre_b wen d_l4 vdd 0 sram_colio
xcol5 bl5 blb5 pre_b wen d_l5 vdd 0 sram_colio
xcol6 bl6 blb6 pre_b wen d_l6 vdd 0 sram_colio
xcol7 bl7 blb7 pre_b wen d_l7 vdd 0 sram_colio
xcol8 bl8 blb8 pre_b wen d_l8 vdd 0 sram_colio
xcol9 bl9 blb9 pre_b wen d_l9 vdd 0 sram_colio
xcol10 bl10 blb10 pre_b wen d_l10 vdd 0 sram_colio
xcol11 bl11 blb11 pre_b wen d_l11 vdd 0 sram_colio
xcol12 bl12 blb12 pre_b wen d_l12 vdd 0 sram_colio
xcol13 bl13 blb13 pre_b wen d_l13 vdd 0 sram_colio
xcol14 bl14 blb14 pre_b wen d_l14 vdd 0 sram_colio
xcol15 bl15 blb15 pre_b wen d_l15 vdd 0 sram_colio
xsa0 bl0 blb0 sae q0 vdd 0 sram_sa
xsa1 bl1 blb1 sae q1 vdd 0 sram_sa
xsa2 bl2 blb2 sae q2 vdd 0 sram_sa
xsa3 bl3 blb3 sae q3 vdd 0 sram_sa
xsa4 bl4 blb4 sae q4 vdd 0 sram_sa
xsa5 bl5 blb5 sae q5 vdd 0 sram_sa
xsa6 bl6 blb6 sae q6 vdd 0 sram_sa
xsa7 bl7 blb7 sae q7 vdd 0 sram_sa
xsa8 bl8 blb8 sae q8 vdd 0 sram_sa
xsa9 bl9 blb9 sae q9 vdd 0 sram_sa
xsa10 bl10 blb10 sae q10 vdd 0 sram_sa
xsa11 bl11 blb11 sae q11 vdd 0 sram_sa
xsa12 bl12 blb12 sae q12 vdd 0 sram_sa
xsa13 bl13 blb13 sae q13 vdd 0 sram_sa
xsa14 bl14 blb14 sae q14 vdd 0 sram_sa
xsa15 bl15 blb15 sae q15 vdd 0 sram_sa
* ---- output loads: a buf_2 input and 10 fF each
xo0 q0 0 0 vddb vddb o0 sky130_fd_sc_hd__buf_2
co0 q0 0 10f
xo1 q1 0 0 vddb vddb o1 sky130_fd_sc_hd__buf_2
co1 q1 0 10f
xo2 q2 0 0 vddb vddb o2 sky130_fd_sc_hd__buf_2
co2 q2 0 10f
xo3 q3 0 0 vddb vddb o3 sky130_fd_sc_hd__buf_2
co3 q3 0 10f
xo4 q4 0 0 vddb vddb o4 sky130_fd_sc_hd__buf_2
co4 q4 0 10f
xo5 q5 0 0 vddb vddb o5 sky130_fd_sc_hd__buf_2
co5 q5 0 10f
xo6 q6 0 0 vddb vddb o6 sky130_fd_sc_hd__buf_2
co6 q6 0 10f
xo7 q7 0 0 vddb vddb o7 sky130_fd_sc_hd__buf_2
co7 q7 0 10f
xo8 q8 0 0 vddb vddb o8 sky130_fd_sc_hd__buf_2
co8 q8 0 10f
xo9 q9 0 0 vddb vddb o9 sky130_fd_sc_hd__buf_2
co9 q9 0 10f
xo10 q10 0 0 vddb vddb o10 sky130_fd_sc_hd__buf_2
co10 q10 0 10f
xo11 q11 0 0 vddb vddb o11 sky130_fd_sc_hd__buf_2
co11 q11 0 10f
xo12 q12 0 0 vddb vddb o12 sky130_fd_sc_hd__buf_2
co12 q12 0 10f
xo13 q13 0 0 vddb vddb o13 sky130_fd_sc_hd__buf_2
co13 q13 0 10f
xo14 q14 0 0 vddb vddb o14 sky130_fd_sc_hd__buf_2
co14 q14 0 10f
xo15 q15 0 0 vddb vddb o15 sky130_fd_sc_hd__buf_2
co15 q15 0 10f
* ---- reference driver: selected, UD = 7, its WL is the settled read level at code 7
xb_rsel s_lo 0 0 vddb vddb rsel sky130_fd_sc_hd__buf_4
xb_ru0 s_hi 0 0 vddb vddb ru0 sky130_fd_sc_hd__buf_4
xb_ru1 s_hi 0 0 vddb vddb ru1 sky130_fd_sc_hd__buf_4
xb_ru2 s_hi 0 0 vddb vddb ru2 sky130_fd_sc_hd__buf_4
xref rsel ru0 ru1 ru2 wlref vdd 0 sram_wldrv
* ---- defined start: operating point with every wordline at VDD, BL at 0, BLB at VDD (every cell
* Q = 0 on its BL side; array ports only, no net inside the array), every sense latch at Q = 0
.ic v(wl0)={vdd} v(wl1)={vdd} v(wl2)={vdd} v(wl3)={vdd} v(wl4)={vdd} v(wl5)={vdd} v(wl6)={vdd} v(wl7)={vdd} v(wl8)={vdd} v(wl9)={vdd} v(wl10)={vdd} v(wl11)={vdd} v(wl12)={vdd} v(wl13)={vdd} v(wl14)={vdd} v(wl15)={vdd}
.ic v(bl0)=0 v(blb0)={vdd} v(bl1)=0 v(blb1)={vdd} v(bl2)=0 v(blb2)={vdd} v(bl3)=0 v(blb3)={vdd} v(bl4)=0 v(blb4)={vdd} v(bl5)=0 v(blb5)={vdd} v(bl6)=0 v(blb6)={vdd} v(bl7)=0 v(blb7)={vdd} v(bl8)=0 v(blb8)={vdd} v(bl9)=0 v(blb9)={vdd} v(bl10)=0 v(blb10)={vdd} v(bl11)=0 v(blb11)={vdd} v(bl12)=0 v(blb12)={vdd} v(bl13)=0 v(blb13)={vdd} v(bl14)=0 v(blb14)={vdd} v(bl15)=0 v(blb15)={vdd}
.ic v(xsa0.qi)=0 v(xsa1.qi)=0 v(xsa2.qi)=0 v(xsa3.qi)=0 v(xsa4.qi)=0 v(xsa5.qi)=0 v(xsa6.qi)=0 v(xsa7.qi)=0 v(xsa8.qi)=0 v(xsa9.qi)=0 v(xsa10.qi)=0 v(xsa11.qi)=0 v(xsa12.qi)=0 v(xsa13.qi)=0 v(xsa14.qi)=0 v(xsa15.qi)=0
.save v(ud0) v(ud1) v(xctrl.udd) v(vdd) v(clk) v(wl5) v(wl4) v(wlen) v(wlref) v(sae) v(rbl) v(bl1) v(blb1) v(ud2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.control
set num_threads=1
option klu
* device bypass: a device whose terminal voltages have not moved is not evaluated again (figures
* within 0.05 mV and 0.1 ps of a run without it, 120 s against 142 s: signoff sim
* signoff/tacryn.toml wl_levels --corner sf --at vdd=1.4)
option bypass=1
* 20 ps print step, 50 ps step ceiling (the edges take the steps that the truncation error asks)
tran 20p 90n 0 50p
let vd = v(vdd)[0]
let half = 0.5*vd
* ---- write at the 40 ns edge
* wl_write_min_pct: lowest WL5 over the write's flat top, % of VDD (DR-1: >= 95); the flat top
* runs from 0.3 ns after WL5 rises through VDD/2 to WLEN's fall through VDD/2 (write done)
meas tran tw50 when v(wl5)=$&half rise=1 td=40n
meas tran twef when v(wlen)=$&half fall=1 td=40n
meas tran tw50f when v(wl5)=$&half fall=1 td=40n
let tft = tw50 + 0.3n
meas tran wminw min v(wl5) from=$&tft to=$&twef
let pct = 100*wminw/vd
echo "wl_write_min_pct = $&pct"
let wpw = (tw50f - tw50)*1e9
echo "wl_write_pulse_ns = $&wpw"
* ud_dummy_lag_ps: the control's dummy UD net (UDD, which the write's wordline waits for) through
* VDD/2 falling minus the latest of UD0, UD1 and UD2 at the write (code 7: every UD net falls);
* positive: the wordline waits for the slowest leg gate's net
meas tran tud0 when v(ud0)=$&half fall=1 td=40n
meas tran tud1 when v(ud1)=$&half fall=1 td=40n
meas tran tud2 when v(ud2)=$&half fall=1 td=40n
meas tran tudd when v(xctrl.udd)=$&half fall=1 td=40n
let udlag = 1e12*(tudd - max(tud0, max(tud1, tud2)))
echo "ud_dummy_lag_ps = $&udlag"
* ---- read at the 60 ns edge
meas tran wset avg v(wlref) from=60n to=70n
let wsm = 1000*wset
echo "wl_settled_mv = $&wsm"
* wl_read_excess_mv: highest WL5 from the read edge to the end of its cycle, minus the settled
* read level (DR-1: <= 10 mV)
meas tran wmaxr max v(wl5) from=60n to=80n
let exc = 1000*(wmaxr - wset)
echo "wl_read_excess_mv = $&exc"
* headroom to DR-1's bound (settled level + 10 mV): a positive figure is met
let headroom = 10 - exc
echo "wl_read_headroom_mv = $&headroom"
* clk_wl_ns: CLK to WL5 at 90% of the settled read level
meas tran tclk when v(clk)=$&half rise=1 td=59n
let w90 = 0.9*wset
meas tran twl90 when v(wl5)=$&w90 rise=1 td=59n
let d1 = (twl90 - tclk)*1e9
echo "clk_wl_ns = $&d1"
meas tran twl50 when v(wl5)=$&half rise=1 td=59n
meas tran tsae when v(sae)=$&half rise=1 td=59n
meas tran trbl when v(rbl)=$&half fall=1 td=59n
let d2 = (tsae - twl50)*1e9
echo "wl_sae_ns = $&d2"
* rbl_sae_ns: RBL through VDD/2 to SAE through VDD/2
let d3 = (tsae - trbl)*1e9
echo "rbl_sae_ns = $&d3"
meas tran tq1 when v(q1)=$&half rise=1 td=59n
let d4 = (tq1 - tsae)*1e9
echo "sae_q_ns = $&d4"
let d5 = (tq1 - tclk)*1e9
echo "clk_q_ns = $&d5"
* bl_split_mv: BL1 - BLB1 at SAE, on the schematic array, which has no wire, so the bitline falls
* faster than the drawn one's (tt 1.4 V, code 7: 383 mV here, 255 mV in read_path); the split's
* rows run on read_path, which carries the extraction's wire
meas tran vbls find v(bl1) at=$&tsae
meas tran vblbs find v(blb1) at=$&tsae
let spl = 1000*(vbls - vblbs)
echo "bl_split_mv = $&spl"
* ---- read_errors: bits of Q unlike D after each read (79 ns; the second read at 89.9 ns, as
* 99 ns would be past the end)
let errs = 0
foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let want = ($j % 2)*vd
  meas tran qa find v(q$j) at=79n
  meas tran qb find v(q$j) at=89.9n
  if abs(qa - want) > half
    let errs = errs + 1
  end
  if abs(qb - want) > half
    let errs = errs + 1
  end
end
echo "read_errors = $&errs"
.endc
.end
