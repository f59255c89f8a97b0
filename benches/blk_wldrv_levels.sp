* blk_wldrv_levels: wordline driver levels at codes 0..7 (DC)
* Usage: signoff sim signoff/tacryn.toml blk_wldrv_levels --corner C --at vdd=V
* Prints dv_cN_mv = VDD - WL at code N, dv_step_min_mv and dv_step_max_mv (the smallest and
* largest step dV(N) - dV(N-1)), ileg_c7_ua (a row's crowbar at code 7).
.include ../cells/sram_half6t.sp
.include ../cells/sram_cell6t.sp
.include ../cells/sram_wldrv.sp
vdd vdd 0 {vdd}
vss vss 0 0
* bitlines held at VDD (precharged)
vbl bl 0 {vdd}
* one driver a code, each selected: SEL_B and UD0..2 from kit buf_4 cells with their inputs at
* a rail; each WL carries a row's 16 cells, so the level is that of a selected row on a read
xsel 0 vss vss vdd vdd selb sky130_fd_sc_hd__buf_4
xu0_0 vss vss vss vdd vdd ud0_0 sky130_fd_sc_hd__buf_4
xu0_1 vss vss vss vdd vdd ud0_1 sky130_fd_sc_hd__buf_4
xu0_2 vss vss vss vdd vdd ud0_2 sky130_fd_sc_hd__buf_4
xd0 selb ud0_0 ud0_1 ud0_2 wl0 vdd_d0 vss sram_wldrv
vm0 vdd vdd_d0 0
xc0_0 bl bl wl0 vdd vss sram_cell6t
xc0_1 bl bl wl0 vdd vss sram_cell6t
xc0_2 bl bl wl0 vdd vss sram_cell6t
xc0_3 bl bl wl0 vdd vss sram_cell6t
xc0_4 bl bl wl0 vdd vss sram_cell6t
xc0_5 bl bl wl0 vdd vss sram_cell6t
xc0_6 bl bl wl0 vdd vss sram_cell6t
xc0_7 bl bl wl0 vdd vss sram_cell6t
xc0_8 bl bl wl0 vdd vss sram_cell6t
xc0_9 bl bl wl0 vdd vss sram_cell6t
xc0_10 bl bl wl0 vdd vss sram_cell6t
xc0_11 bl bl wl0 vdd vss sram_cell6t
xc0_12 bl bl wl0 vdd vss sram_cell6t
xc0_13 bl bl wl0 vdd vss sram_cell6t
xc0_14 bl bl wl0 vdd vss sram_cell6t
xc0_15 bl bl wl0 vdd vss sram_cell6t
xu1_0 vdd vss vss vdd vdd ud1_0 sky130_fd_sc_hd__buf_4
xu1_1 vss vss vss vdd vdd ud1_1 sky130_fd_sc_hd__buf_4
xu1_2 vss vss vss vdd vdd ud1_2 sky130_fd_sc_hd__buf_4
xd1 selb ud1_0 ud1_1 ud1_2 wl1 vdd_d1 vss sram_wldrv
vm1 vdd vdd_d1 0
xc1_0 bl bl wl1 vdd vss sram_cell6t
xc1_1 bl bl wl1 vdd vss sram_cell6t
xc1_2 bl bl wl1 vdd vss sram_cell6t
xc1_3 bl bl wl1 vdd vss sram_cell6t
xc1_4 bl bl wl1 vdd vss sram_cell6t
xc1_5 bl bl wl1 vdd vss sram_cell6t
xc1_6 bl bl wl1 vdd vss sram_cell6t
xc1_7 bl bl wl1 vdd vss sram_cell6t
xc1_8 bl bl wl1 vdd vss sram_cell6t
xc1_9 bl bl wl1 vdd vss sram_cell6t
xc1_10 bl bl wl1 vdd vss sram_cell6t
xc1_11 bl bl wl1 vdd vss sram_cell6t
xc1_12 bl bl wl1 vdd vss sram_cell6t
xc1_13 bl bl wl1 vdd vss sram_cell6t
xc1_14 bl bl wl1 vdd vss sram_cell6t
xc1_15 bl bl wl1 vdd vss sram_cell6t
xu2_0 vss vss vss vdd vdd ud2_0 sky130_fd_sc_hd__buf_4
xu2_1 vdd vss vss vdd vdd ud2_1 sky130_fd_sc_hd__buf_4
xu2_2 vss vss vss vdd vdd ud2_2 sky130_fd_sc_hd__buf_4
xd2 selb ud2_0 ud2_1 ud2_2 wl2 vdd_d2 vss sram_wldrv
vm2 vdd vdd_d2 0
xc2_0 bl bl wl2 vdd vss sram_cell6t
xc2_1 bl bl wl2 vdd vss sram_cell6t
xc2_2 bl bl wl2 vdd vss sram_cell6t
xc2_3 bl bl wl2 vdd vss sram_cell6t
xc2_4 bl bl wl2 vdd vss sram_cell6t
xc2_5 bl bl wl2 vdd vss sram_cell6t
xc2_6 bl bl wl2 vdd vss sram_cell6t
xc2_7 bl bl wl2 vdd vss sram_cell6t
xc2_8 bl bl wl2 vdd vss sram_cell6t
xc2_9 bl bl wl2 vdd vss sram_cell6t
xc2_10 bl bl wl2 vdd vss sram_cell6t
xc2_11 bl bl wl2 vdd vss sram_cell6t
xc2_12 bl bl wl2 vdd vss sram_cell6t
xc2_13 bl bl wl2 vdd vss sram_cell6t
xc2_14 bl bl wl2 vdd vss sram_cell6t
xc2_15 bl bl wl2 vdd vss sram_cell6t
xu3_0 vdd vss vss vdd vdd ud3_0 sky130_fd_sc_hd__buf_4
xu3_1 vdd vss vss vdd vdd ud3_1 sky130_fd_sc_hd__buf_4
xu3_2 vss vss vss vdd vdd ud3_2 sky130_fd_sc_hd__buf_4
xd3 selb ud3_0 ud3_1 ud3_2 wl3 vdd_d3 vss sram_wldrv
vm3 vdd vdd_d3 0
xc3_0 bl bl wl3 vdd vss sram_cell6t
xc3_1 bl bl wl3 vdd vss sram_cell6t
xc3_2 bl bl wl3 vdd vss sram_cell6t
xc3_3 bl bl wl3 vdd vss sram_cell6t
xc3_4 bl bl wl3 vdd vss sram_cell6t
xc3_5 bl bl wl3 vdd vss sram_cell6t
xc3_6 bl bl wl3 vdd vss sram_cell6t
xc3_7 bl bl wl3 vdd vss sram_cell6t
xc3_8 bl bl wl3 vdd vss sram_cell6t
xc3_9 bl bl wl3 vdd vss sram_cell6t
xc3_10 bl bl wl3 vdd vss sram_cell6t
xc3_11 bl bl wl3 vdd vss sram_cell6t
xc3_12 bl bl wl3 vdd vss sram_cell6t
xc3_13 bl bl wl3 vdd vss sram_cell6t
xc3_14 bl bl wl3 vdd vss sram_cell6t
xc3_15 bl bl wl3 vdd vss sram_cell6t
xu4_0 vss vss vss vdd vdd ud4_0 sky130_fd_sc_hd__buf_4
xu4_1 vss vss vss vdd vdd ud4_1 sky130_fd_sc_hd__buf_4
xu4_2 vdd vss vss vdd vdd ud4_2 sky130_fd_sc_hd__buf_4
xd4 selb ud4_0 ud4_1 ud4_2 wl4 vdd_d4 vss sram_wldrv
vm4 vdd vdd_d4 0
xc4_0 bl bl wl4 vdd vss sram_cell6t
xc4_1 bl bl wl4 vdd vss sram_cell6t
xc4_2 bl bl wl4 vdd vss sram_cell6t
xc4_3 bl bl wl4 vdd vss sram_cell6t
xc4_4 bl bl wl4 vdd vss sram_cell6t
xc4_5 bl bl wl4 vdd vss sram_cell6t
xc4_6 bl bl wl4 vdd vss sram_cell6t
xc4_7 bl bl wl4 vdd vss sram_cell6t
xc4_8 bl bl wl4 vdd vss sram_cell6t
xc4_9 bl bl wl4 vdd vss sram_cell6t
xc4_10 bl bl wl4 vdd vss sram_cell6t
xc4_11 bl bl wl4 vdd vss sram_cell6t
xc4_12 bl bl wl4 vdd vss sram_cell6t
xc4_13 bl bl wl4 vdd vss sram_cell6t
xc4_14 bl bl wl4 vdd vss sram_cell6t
xc4_15 bl bl wl4 vdd vss sram_cell6t
xu5_0 vdd vss vss vdd vdd ud5_0 sky130_fd_sc_hd__buf_4
xu5_1 vss vss vss vdd vdd ud5_1 sky130_fd_sc_hd__buf_4
xu5_2 vdd vss vss vdd vdd ud5_2 sky130_fd_sc_hd__buf_4
xd5 selb ud5_0 ud5_1 ud5_2 wl5 vdd_d5 vss sram_wldrv
vm5 vdd vdd_d5 0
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
xu6_0 vss vss vss vdd vdd ud6_0 sky130_fd_sc_hd__buf_4
xu6_1 vdd vss vss vdd vdd ud6_1 sky130_fd_sc_hd__buf_4
xu6_2 vdd vss vss vdd vdd ud6_2 sky130_fd_sc_hd__buf_4
xd6 selb ud6_0 ud6_1 ud6_2 wl6 vdd_d6 vss sram_wldrv
vm6 vdd vdd_d6 0
xc6_0 bl bl wl6 vdd vss sram_cell6t
xc6_1 bl bl wl6 vdd vss sram_cell6t
xc6_2 bl bl wl6 vdd vss sram_cell6t
xc6_3 bl bl wl6 vdd vss sram_cell6t
xc6_4 bl bl wl6 vdd vss sram_cell6t
xc6_5 bl bl wl6 vdd vss sram_cell6t
xc6_6 bl bl wl6 vdd vss sram_cell6t
xc6_7 bl bl wl6 vdd vss sram_cell6t
xc6_8 bl bl wl6 vdd vss sram_cell6t
xc6_9 bl bl wl6 vdd vss sram_cell6t
xc6_10 bl bl wl6 vdd vss sram_cell6t
xc6_11 bl bl wl6 vdd vss sram_cell6t
xc6_12 bl bl wl6 vdd vss sram_cell6t
xc6_13 bl bl wl6 vdd vss sram_cell6t
xc6_14 bl bl wl6 vdd vss sram_cell6t
xc6_15 bl bl wl6 vdd vss sram_cell6t
xu7_0 vdd vss vss vdd vdd ud7_0 sky130_fd_sc_hd__buf_4
xu7_1 vdd vss vss vdd vdd ud7_1 sky130_fd_sc_hd__buf_4
xu7_2 vdd vss vss vdd vdd ud7_2 sky130_fd_sc_hd__buf_4
xd7 selb ud7_0 ud7_1 ud7_2 wl7 vdd_d7 vss sram_wldrv
vm7 vdd vdd_d7 0
xc7_0 bl bl wl7 vdd vss sram_cell6t
xc7_1 bl bl wl7 vdd vss sram_cell6t
xc7_2 bl bl wl7 vdd vss sram_cell6t
xc7_3 bl bl wl7 vdd vss sram_cell6t
xc7_4 bl bl wl7 vdd vss sram_cell6t
xc7_5 bl bl wl7 vdd vss sram_cell6t
xc7_6 bl bl wl7 vdd vss sram_cell6t
xc7_7 bl bl wl7 vdd vss sram_cell6t
xc7_8 bl bl wl7 vdd vss sram_cell6t
xc7_9 bl bl wl7 vdd vss sram_cell6t
xc7_10 bl bl wl7 vdd vss sram_cell6t
xc7_11 bl bl wl7 vdd vss sram_cell6t
xc7_12 bl bl wl7 vdd vss sram_cell6t
xc7_13 bl bl wl7 vdd vss sram_cell6t
xc7_14 bl bl wl7 vdd vss sram_cell6t
xc7_15 bl bl wl7 vdd vss sram_cell6t
.control
set num_threads=1
op
let dv0 = 1000*(v(vdd)-v(wl0))
echo "dv_c0_mv = $&dv0"
let dv1 = 1000*(v(vdd)-v(wl1))
echo "dv_c1_mv = $&dv1"
let dv2 = 1000*(v(vdd)-v(wl2))
echo "dv_c2_mv = $&dv2"
let dv3 = 1000*(v(vdd)-v(wl3))
echo "dv_c3_mv = $&dv3"
let dv4 = 1000*(v(vdd)-v(wl4))
echo "dv_c4_mv = $&dv4"
let dv5 = 1000*(v(vdd)-v(wl5))
echo "dv_c5_mv = $&dv5"
let dv6 = 1000*(v(vdd)-v(wl6))
echo "dv_c6_mv = $&dv6"
let dv7 = 1000*(v(vdd)-v(wl7))
echo "dv_c7_mv = $&dv7"
* steps: the smallest must be positive (else the SAR is not monotonic), the largest is the
* coarsest step
let smin = dv1 - dv0
let smax = dv1 - dv0
let st = 0
let st = dv2 - dv1
if st lt smin
  let smin = st
end
if st gt smax
  let smax = st
end
let st = dv3 - dv2
if st lt smin
  let smin = st
end
if st gt smax
  let smax = st
end
let st = dv4 - dv3
if st lt smin
  let smin = st
end
if st gt smax
  let smax = st
end
let st = dv5 - dv4
if st lt smin
  let smin = st
end
if st gt smax
  let smax = st
end
let st = dv6 - dv5
if st lt smin
  let smin = st
end
if st gt smax
  let smax = st
end
let st = dv7 - dv6
if st lt smin
  let smin = st
end
if st gt smax
  let smax = st
end
echo "dv_step_min_mv = $&smin"
echo "dv_step_max_mv = $&smax"
let ic7 = 1e6*i(vm7)
echo "ileg_c7_ua = $&ic7"
.endc
.end
