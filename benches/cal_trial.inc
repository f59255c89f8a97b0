* cal_trial.inc: one trial of the start-up search on the monitor's transistors
* (design argument: doc/benches_sampled.md, section cal_trial.inc and cal_sar.inc)
* The including deck defines vdd, vss, .csparam vddc = {vdd} and vmon (vddm, a 0 V source from vdd).

* inputs through kit inv_1 cells (each source is the complement of its pin); codes: alter vcI
ven en_a 0 0
* WR0 from the operating point to 2 ns
vwr wr_a 0 pwl(0 0 2n 0 2.2n {vdd})
* GAP to 8 ns (the legs' gates, RBL0 and S1 within 1 mV of their rest by 6 ns at ss and sf 0 C);
* TRIAL 8-28 ns (the RTL's 20 ns hold); the corners 28.3-29.2 ns keep TRIAL's level and only
* force time points at 0.1 ns through the wordline's fall, where the replica leaves its middle state
vtr tr_a 0 pwl(0 {vdd} 8n {vdd} 8.2n 0 28n 0 28.2n {vdd} 28.3n {vdd} 28.4n {vdd} 28.5n {vdd}
+ 28.6n {vdd} 28.7n {vdd} 28.8n {vdd} 28.9n {vdd} 29n {vdd} 29.1n {vdd} 29.2n {vdd})
* STROBE from 38 ns (10 ns after the fall); CMP read at 42.5 ns
vst st_a 0 pwl(0 {vdd} 38n {vdd} 38.2n 0)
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
* the written replica (S0 = 0 picks the state; the 2 ns WR0 writes S1) and an idle comparator latch
.ic v(xm.s0)=0 v(xm.xc.qf)=0 v(xm.xc.qn)={vdd}
* temperature probe (reads the row's temperature; no block sees it)
btemp tprobe 0 v=temper
rtemp tprobe 0 1meg
.save v(cmp) v(tprobe)

.control
* KLU: the same figures as Sparse 1.3, a sixth less CPU on this deck
option klu
* one trial: tran 0.2n $trial_stop 0 $trial_max, then CMP at $trial_take. The 0.25 ns ceiling
* holds the replica's growth near its metastable point (a 0.5 ns ceiling flipped trials that
* hold); 0.1 ns through the fall by the corners of vtr above
set trial_stop = 43n
set trial_take = 42.5n
set trial_max = 0.25n
.endc
