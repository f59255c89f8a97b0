* cal_trial.inc: one trial of the start-up search on the monitor's transistors
* (design argument: doc/benches_sampled.md, section cal_trial.inc and cal_sar.inc)
* The including deck defines vdd, vss, .csparam vddc = {vdd} and vmon (vddm, a 0 V source from vdd).

* inputs through kit inv_1 cells (each source is the complement of its pin); codes: alter vcI
ven en_a 0 0
* The trial starts from the replica written and at rest: the operating point, with S0 = 0 by .ic
* below, S1 at VDD, RBL0 at VDD, the wordline low and the legs' gates at the code, is the state
* that WR0 and the GAP leave (after WR0's fall every node named is within 1 mV of this rest 3.6 ns
* later, the last UDD2 at code 7, ss and sf 0 C, 1.4 V, 0.02 ns ceiling; the RTL's GAP is 20 ns).
* WR0 stays low (its source is kept for the decks that alter it).
vwr wr_a 0 pwl(0 {vdd} 1n {vdd})
* TRIAL 0.2-20.2 ns (the RTL's 20 ns hold: 0.2 ns edges, 19.8 ns flat), under the 0.25 ns ceiling
* through its fall as well
vtr tr_a 0 pwl(0 {vdd} 0.2n {vdd} 0.4n 0 20.2n 0 20.4n {vdd})
* STROBE 5 ns after the wordline's fall (S0 within 1 % of VDD of its rail 2.5 ns after it where
* the loaded replica regenerates, sf 0 C); CMP read 1.5 ns after the strobe edge (within 1 % of
* its rail 0.7 ns after it)
vst st_a 0 pwl(0 {vdd} 25.4n {vdd} 25.6n 0)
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
* the written replica (S0 = 0 picks the state, S1 follows) and an idle comparator latch
.ic v(xm.s0)=0 v(xm.xc.qf)=0 v(xm.xc.qn)={vdd}
* temperature probe (reads the row's temperature; no block sees it)
btemp tprobe 0 v=temper
rtemp tprobe 0 1meg
.save v(cmp) v(tprobe)

.control
* KLU: the same figures as Sparse 1.3, a sixth less CPU on this deck
option klu
* device bypass: a kit device whose terminal voltages moved less than the Newton tolerance since
* its last evaluation keeps its last currents and conductances. Through a trial only the replica,
* its wordline and the comparator move; the input drivers, the decode and a deck's own cell
* carry nothing and are skipped (snm_cal and snm_aged turn it off for their butterflies)
option bypass=1
* one trial: tran 0.2n $trial_stop 0 $trial_max, then CMP at $trial_take; STROBE rises at
* $trial_strobe. The 0.25 ns ceiling holds the replica's growth near its metastable point (a
* 0.5 ns ceiling flipped trials that hold)
set trial_stop = 27.3n
set trial_take = 27.1n
set trial_strobe = 25.4n
set trial_max = 0.25n
.endc
