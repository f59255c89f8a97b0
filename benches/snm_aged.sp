snm_aged: one die's BTI-aged cell read at its own code
* (design argument: doc/benches_sampled.md, section snm_aged; post: benches/snm_aged_post.py;
* prints code_cold, code_hot, code_read)
.include ../cells/sram_half6t.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_moncmp.sp
.include ../cells/sram_monitor.sp
.param dvt_pu=0.085 dvt_pd=0.070
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
* the monitor's supply (cal_trial.inc)
vmon vddm vdd 0

* ---- the die's monitor and its search: benches/cal_trial.inc and cal_sar.inc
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

* ---- the die's aged cell: loop broken, WL from a row driver copy on the monitor's code nets
xwd vss code0 code1 code2 wlc vdd vss sram_wldrv
* the butterfly's input, as in snm_cal: 70 mV a step below 0.2 VDD, 5 mV through 0.2-0.5 VDD,
* 14-15 mV above
vu u 0 pwl(0 0 0.2u {0.2*vdd} 4.4u {0.5*vdd} 6.8u {vdd})
* half A (input Q = u, output QB): aged pull-up, gate at u + dvt_pu
vagp gpa u {dvt_pu}
xha vdd wlc qb_a gpa u vdd vss sram_half6t
* half B (input QB = u, output Q): aged pull-down, gate at u - dvt_pd
vbgn u gnb {dvt_pd}
xhb vdd wlc q_b u gnb vdd vss sram_half6t
.save v(qb_a) v(q_b) v(u)

.control
let code_read = code_a
if code_b lt code_a
  let code_read = code_b
end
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
wrdata bfly.txt v(qb_a) v(q_b)
* the same cell unaged
alter vagp = 0
alter vbgn = 0
tran 10n $&t_ramp 0 50n
let u_in = v(u)
setscale u_in
wrdata bfly_fresh.txt v(qb_a) v(q_b)
echo "code_cold = $&code_a"
echo "code_hot = $&code_b"
echo "code_read = $&code_read"
.endc
.end
