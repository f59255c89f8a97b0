snm_cal: one die a sample: its monitor searches at 0 and 85 C, its cell is read at the smaller code
* One run is one die: no reset within the run (codes by alter, temperature by option).
* 1. The die's monitor (sram_monitor, its transistors) runs the search of rtl/tacryn_cal.sv in
*    the RTL's order and clock, one short transient a trial: the trial, its drivers and its
*    written state are benches/cal_trial.inc, the SAR is benches/cal_sar.inc; the search bench
*    runs the same two files on a mismatch-free monitor and compares their code with the RTL's
*    (row search_sequence_code). The search runs at 0 C (code_cold) and at 85 C (code_hot).
* 2. The die's cell is read at the row's temperature at the SMALLER of the two codes: the smaller
*    code is the stronger wordline and the smaller SNM (the radio calibrates at one end and reads
*    across the range; architecture step 5, DR-5). Butterfly: two sram_half6t with the loop
*    broken (half A: QB output, Q input; half B: Q output, QB input), WL from a sram_wldrv copy
*    whose UD are the monitor's code nets, set to that code, BL and BLB at VDD; and again at
*    code 0 (snm_raw). The sweep is a quasi-static ramp of the halves' input (see below).
* post: python3 tools/snm.py snm=snm_code.txt snm_raw=snm_raw.txt (in the run's folder) prints
*    snm_mv (fixed lobe), snm_other_mv, snm_min_mv and snm_raw_mv ...
* The deck prints code_cold, code_hot, code_read, ok_cold, ok_hot.
* Run time: about 2 s a sample on one thread (ngspice alone on one sample, sf 85 C, machine
* load 6: 1.93-1.97 s user; the first cut took 16.1-16.2 s there).
.include ../cells/sram_half6t.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_moncmp.sp
.include ../cells/sram_monitor.sp
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
* the monitor's supply (cal_trial.inc)
vmon vddm vdd 0

* ---- the die's monitor and its search: benches/cal_trial.inc and cal_sar.inc (shared with the search bench)
.control
set num_threads=1
* the search's temperatures: 0 C then 85 C (code_a = code_cold, code_b = code_hot)
set cal_temps = ( 0 85 )
let code_read = 0
let c_b0 = 0
let c_b1 = 0
let c_b2 = 0
let t_ramp = vddc * 1e-5
.endc
.include $ROOT/benches/cal_trial.inc
.include $ROOT/benches/cal_sar.inc

* ---- the die's cell: loop broken, WL from a row driver copy whose legs take UD from the
* monitor's code nets (one driver each), set to the code read for the sweeps
* SEL_B at VSS: the row is selected
xwd vss code0 code1 code2 wlc vdd vss sram_wldrv
* the butterfly's input: a ramp of 0.1 V/us from 0 to VDD (quasi-static; see the .control part)
vu u 0 pwl(0 0 {vdd*1e-5} {vdd})
xha vdd wlc qb_a u u vdd vss sram_half6t
xhb vdd wlc q_b u u vdd vss sram_half6t
.save v(qb_a) v(q_b) v(u)

.control
* the cell at the row's temperature: the smaller code, then code 0
let code_read = code_a
if code_b lt code_a
  let code_read = code_b
end
* the code sources are the complements of the bits (inverter drivers)
let c_b0 = (1 - code_read % 2) * vddc
let c_b1 = (1 - floor(code_read / 2) % 2) * vddc
let c_b2 = (1 - floor(code_read / 4)) * vddc
alter vc0 = $&c_b0
alter vc1 = $&c_b1
alter vc2 = $&c_b2
option temp = $trow_s
* the monitor idle through the sweeps (WR0, TRIAL, STROBE low; EN stays high)
alter @vwr[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vtr[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vst[pwl] = [ 0 $&vddc 1 $&vddc ]
* Butterfly by a quasi-static ramp of u (0.1 V/us, steps of at most 50 ns = 5 mV, the first
* cut's dc step): this ngspice runs with ngbehavior=hsa, whose .dc solves a full operating
* point at every step (about 23 Newton iterations a step with the monitor in the circuit,
* 0.9 s a sweep of 10 mV steps); the ramp takes about 350 iterations a sweep. Each half is an
* open inverter (no loop, no hysteresis) with fF on its output and tens of uA of drive: its
* lag at 0.1 V/us is far under 0.1 mV. Against .dc at 5 mV on the same die the fixed lobe moves
* by -0.02 to +0.30 mV (3 samples each at sf 85 C and tt 0 C); at 1 V/us it read up to 0.4 mV
* high.
tran 10n $&t_ramp 0 50n
let u_in = v(u)
setscale u_in
wrdata snm_code.txt v(qb_a) v(q_b)
alter vc0 = $&vddc
alter vc1 = $&vddc
alter vc2 = $&vddc
tran 10n $&t_ramp 0 50n
let u_in = v(u)
setscale u_in
wrdata snm_raw.txt v(qb_a) v(q_b)
echo "code_cold = $&code_a"
echo "code_hot = $&code_b"
echo "code_read = $&code_read"
echo "ok_cold = $&ok_a"
echo "ok_hot = $&ok_b"
echo "temp_read = $&trow"
.endc
.end
