snm_cal: one die's calibrated read SNM
* Its monitor's search at 0 and 85 C, its cell read at the smaller code and at code 0.
* (design argument: doc/benches_sampled.md, section snm_cal; post: tools/snm.py on snm_code.txt
* and snm_raw.txt; prints code_cold, code_hot, code_read, ok_cold, ok_hot, temp_read)
.include ../cells/sram_half6t.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_moncmp.sp
.include ../cells/sram_monitor.sp
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
* the monitor's supply (cal_trial.inc)
vmon vddm vdd 0

* ---- the die's monitor and its search: benches/cal_trial.inc and cal_sar.inc (shared with search)
.control
set num_threads=1
set cal_temps = ( 0 85 )
let code_read = 0
let c_b0 = 0
let c_b1 = 0
let c_b2 = 0
* the butterfly's ramp (vu below)
let t_ramp = 6.8e-6
.endc
.include $ROOT/benches/cal_trial.inc
.include $ROOT/benches/cal_sar.inc

* ---- the die's cell: loop broken, WL from a row driver copy on the monitor's code nets
* SEL_B at VSS: the row is selected
xwd vss code0 code1 code2 wlc vdd vss sram_wldrv
* the butterfly's input, quasi-static: at 1.4 V and a 50 ns step, 5 mV apart through 0.2-0.5 VDD
* (the halves' steep fall; 0.1 V/us), 14-15 mV above; 70 mV apart below 0.2 VDD, where both
* halves' outputs sit at VDD (no SNM figure moved by more than 0.003 mV against 14 mV there)
vu u 0 pwl(0 0 0.2u {0.2*vdd} 4.4u {0.5*vdd} 6.8u {vdd})
xha vdd wlc qb_a u u vdd vss sram_half6t
xhb vdd wlc q_b u u vdd vss sram_half6t
.save v(qb_a) v(q_b) v(u)

.control
* the cell at the row's temperature: the smaller code (code_b is -1 after a search at one
* temperature), then code 0
let code_read = code_a
if code_b ge 0
  if code_b lt code_a
    let code_read = code_b
  end
end
* the code sources are the complements of the bits (inverter drivers)
let c_b0 = (1 - code_read % 2) * vddc
let c_b1 = (1 - floor(code_read / 2) % 2) * vddc
let c_b2 = (1 - floor(code_read / 4)) * vddc
alter vc0 = $&c_b0
alter vc1 = $&c_b1
alter vc2 = $&c_b2
option temp = $trow_s
* no device bypass through the sweeps (cal_trial.inc sets it for the trials): a bypassed half
* moves its output in steps along the slow ramp, and its curve is no longer an inverter's
option bypass=0
* the monitor idle through the sweeps (WR0, TRIAL, STROBE low; EN stays high)
alter @vwr[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vtr[pwl] = [ 0 $&vddc 1 $&vddc ]
alter @vst[pwl] = [ 0 $&vddc 1 $&vddc ]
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
