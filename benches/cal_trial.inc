* cal_trial.inc: one trial of Tacryn's start-up search on the monitor's transistors: the monitor,
* its bench drivers and its written state. Hand-written. Included by benches/snm_cal.sp, by the
* search bench's decks sequence.sp and sweep.sp (benches/search.py), so that the trial that the
* SNM rows run is the trial that the search rows compare with the RTL.
*
* The including deck defines vdd, vss, the .csparam vddc = {vdd} and the monitor's supply net
* vddm (a 0 V source from vdd, which reads the monitor's current).
*
* Inputs: PWL sources with 200 ps edges through kit sky130_fd_sc_hd__inv_1 cells (each source
* is the complement of its monitor pin): a real driver and edge on every pin, 2 devices each
* (a buf_4 has 10, and the ten buf_4 drivers of the first cut were 40% of snm_cal's devices).
* The code nets CODE0..2 are left to the deck to load further (snm_cal's cell row driver takes
* its UD from them, as the macro's row drivers take UD = CODE). Codes: `alter vcI` to the
* complement of bit I times vddc.
*
* A trial keeps the RTL's clock (50 MHz) and order: WR0 (its written state is the operating
* point, from the .ic, then 2 ns), GAP 20 ns (legs settle to the code), TRIAL 20 ns (wordline at
* the code, both replica bitlines at VDD), SETTLE 20 ns, STROBE 20 ns; CMP is read at the end of
* the strobe clock (81.5 ns), where the RTL takes it (3 ns after the strobe is too soon: at sf
* 85 C the comparator had not yet decided a flipped replica). EN is high from the operating
* point, as after the RTL's two PRE clocks. Run it with `tran 0.2n 82n 0 1n` (148 points a
* trial in place of 450 at a 0.2 ns ceiling). The search bench's sweep runs the same trial at
* a 0.2 ns ceiling: a replica that ends its trial near its flip can decide differently there
* (no mismatch, sf 0 C 1.4 V: code 5 held at 0.2 ns, flipped at 1 ns), which the row
* search_sequence_code would show at its points.

ven en_a 0 0
vwr wr_a 0 pwl(0 0 2n 0 2.2n {vdd})
vtr tr_a 0 pwl(0 {vdd} 22n {vdd} 22.2n 0 42n 0 42.2n {vdd})
vst st_a 0 pwl(0 {vdd} 62n {vdd} 62.2n 0)
vc0 c0_a 0 {vdd}
vc1 c1_a 0 {vdd}
vc2 c2_a 0 {vdd}
xien en_a vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xiwr wr_a vss vss vdd vdd wr0 sky130_fd_sc_hd__inv_1
xitr tr_a vss vss vdd vdd trial sky130_fd_sc_hd__inv_1
xist st_a vss vss vdd vdd strobe sky130_fd_sc_hd__inv_1
xic0 c0_a vss vss vdd vdd code0 sky130_fd_sc_hd__inv_1
xic1 c1_a vss vss vdd vdd code1 sky130_fd_sc_hd__inv_1
xic2 c2_a vss vss vdd vdd code2 sky130_fd_sc_hd__inv_1
xm en wr0 trial code0 code1 code2 strobe cmp vddm vss sram_monitor
* CMP drives a kit gate input, as the logic's input bridge stands for one
xlc cmp vss vss vdd vdd ncmp sky130_fd_sc_hd__inv_1
* the written replica (S0 = 0 picks the state; S1 is left to the operating point, and the
* 2 ns WR0 writes it) and an idle comparator latch
.ic v(xm.s0)=0 v(xm.xc.qf)=0 v(xm.xc.qn)={vdd}
* temperature probe (reads the row's temperature; no block sees it)
btemp tprobe 0 v=temper
rtemp tprobe 0 1meg
.save v(cmp) v(tprobe)

