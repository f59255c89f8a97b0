* blk_rowdec: row decoder timing at codes 0 and 7
* Usage: signoff sim signoff/tacryn.toml blk_rowdec --corner C --at vdd=V
* Prints, for N = 0 and 7: wlen_wl_cN_ns, wlen_rwl_cN_ns, wl_high_cN_mv, wl_off_cN_ns,
* wl_other_max_cN_mv (each defined beside its measure below).
.include ../cells/sram_half6t.sp
.include ../cells/sram_cell6t.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_rowdec.sp
.param c0=0 c1=0 c2=0
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
* A = 5 (row 5 selected); addresses and UD0..2 from kit buf_4 cells, WLEN from a buf_8, all
* driven by PWL sources with 200 ps edges; WLEN rises at 1 ns, falls at 5 ns
va0 ia0 0 pwl(0 {vdd})
va1 ia1 0 pwl(0 0)
va2 ia2 0 pwl(0 {vdd})
va3 ia3 0 pwl(0 0)
vu0 iu0 0 pwl(0 {c0*vdd})
vu1 iu1 0 pwl(0 {c1*vdd})
vu2 iu2 0 pwl(0 {c2*vdd})
vwlen iwlen 0 pwl(0 0 1n 0 1.2n {vdd} 5n {vdd} 5.2n 0)
xba0 ia0 vss vss vdd vdd a0 sky130_fd_sc_hd__buf_4
xba1 ia1 vss vss vdd vdd a1 sky130_fd_sc_hd__buf_4
xba2 ia2 vss vss vdd vdd a2 sky130_fd_sc_hd__buf_4
xba3 ia3 vss vss vdd vdd a3 sky130_fd_sc_hd__buf_4
xbu0 iu0 vss vss vdd vdd ud0 sky130_fd_sc_hd__buf_4
xbu1 iu1 vss vss vdd vdd ud1 sky130_fd_sc_hd__buf_4
xbu2 iu2 vss vss vdd vdd ud2 sky130_fd_sc_hd__buf_4
xbwlen iwlen vss vss vdd vdd wlen sky130_fd_sc_hd__buf_8
* the replica row's select, low while WLEN is high (in the macro the control drives it ahead of
* WLEN; here one kit inverter, so wlen_rwl includes its delay)
xbrs wlen vss vss vdd vdd rsel_b sky130_fd_sc_hd__inv_4
xdec a0 a1 a2 a3 wlen rsel_b ud0 ud1 ud2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13
+ wl14 wl15 rwl vdd vss sram_rowdec
* WL5 and RWL: 16 cells each (bitlines at VDD) and 16 x 0.5 fF of estimated wire
xc5_0 bl bl wl5 vdd vss sram_cell6t
xc5_1 bl bl wl5 vdd vss sram_cell6t
xc5_2 bl bl wl5 vdd vss sram_cell6t
xc5_3 bl bl wl5 vdd vss sram_cell6t
xc5_4 bl bl wl5 vdd vss sram_cell6t
xc5_5 bl bl wl5 vdd vss sram_cell6t
xc5_6 bl bl wl5 vdd vss sram_cell6t
xc5_7 bl bl wl5 vdd vss sram_cell6t
xc5_8 bl bl wl5 vdd vss sram_cell6t
xc5_9 bl bl wl5 vdd vss sram_cell6t
xc5_10 bl bl wl5 vdd vss sram_cell6t
xc5_11 bl bl wl5 vdd vss sram_cell6t
xc5_12 bl bl wl5 vdd vss sram_cell6t
xc5_13 bl bl wl5 vdd vss sram_cell6t
xc5_14 bl bl wl5 vdd vss sram_cell6t
xc5_15 bl bl wl5 vdd vss sram_cell6t
cw5 wl5 0 8f
xcr_0 bl bl rwl vdd vss sram_cell6t
xcr_1 bl bl rwl vdd vss sram_cell6t
xcr_2 bl bl rwl vdd vss sram_cell6t
xcr_3 bl bl rwl vdd vss sram_cell6t
xcr_4 bl bl rwl vdd vss sram_cell6t
xcr_5 bl bl rwl vdd vss sram_cell6t
xcr_6 bl bl rwl vdd vss sram_cell6t
xcr_7 bl bl rwl vdd vss sram_cell6t
xcr_8 bl bl rwl vdd vss sram_cell6t
xcr_9 bl bl rwl vdd vss sram_cell6t
xcr_10 bl bl rwl vdd vss sram_cell6t
xcr_11 bl bl rwl vdd vss sram_cell6t
xcr_12 bl bl rwl vdd vss sram_cell6t
xcr_13 bl bl rwl vdd vss sram_cell6t
xcr_14 bl bl rwl vdd vss sram_cell6t
xcr_15 bl bl rwl vdd vss sram_cell6t
cwr rwl 0 8f
* the other rows: a lumped 50 fF each (they stay low)
cl0 wl0 0 50f
cl1 wl1 0 50f
cl2 wl2 0 50f
cl3 wl3 0 50f
cl4 wl4 0 50f
cl6 wl6 0 50f
cl7 wl7 0 50f
cl8 wl8 0 50f
cl9 wl9 0 50f
cl10 wl10 0 50f
cl11 wl11 0 50f
cl12 wl12 0 50f
cl13 wl13 0 50f
cl14 wl14 0 50f
cl15 wl15 0 50f
.save v(vdd) v(wlen) v(wl5) v(rwl) v(wl4)
.control
set num_threads=1
foreach code 0 7
  if $code = 7
    alterparam c0 = 1
    alterparam c1 = 1
    alterparam c2 = 1
    reset
  end
  tran 5p 7n
  let vd = v(vdd)[0]
  let vh = 0.5*vd
  * wl_high: settled WL5 high; wlen_wl, wlen_rwl: WLEN 50% to WL5 (RWL) at 90% of its settled
  * high; wl_off: WLEN fall 50% to WL5 below 10% of VDD; wl_other_max: the highest of WL4
  meas tran whi avg v(wl5) from=4.5n to=4.9n
  meas tran rhi avg v(rwl) from=4.5n to=4.9n
  let w90 = 0.9*whi
  let r90 = 0.9*rhi
  let v10 = 0.1*vd
  meas tran ten when v(wlen)=$&vh rise=1
  meas tran tw when v(wl5)=$&w90 rise=1
  meas tran tr when v(rwl)=$&r90 rise=1
  meas tran tenf when v(wlen)=$&vh fall=1
  meas tran twf when v(wl5)=$&v10 fall=1
  meas tran wother max v(wl4) from=0.5n to=7n
  let d1 = (tw - ten)*1e9
  let d2 = (tr - ten)*1e9
  let d3 = (twf - tenf)*1e9
  let hm = whi*1000
  let om = wother*1000
  set n1 = wlen_wl_c{$code}_ns
  set n2 = wlen_rwl_c{$code}_ns
  set n3 = wl_high_c{$code}_mv
  set n4 = wl_off_c{$code}_ns
  set n5 = wl_other_max_c{$code}_mv
  echo "$n1 = $&d1"
  echo "$n2 = $&d2"
  echo "$n3 = $&hm"
  echo "$n4 = $&d3"
  echo "$n5 = $&om"
end
.endc
.end
