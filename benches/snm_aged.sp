snm_aged: one die a sample, its cell aged by BTI, read at the code its own monitor picks
* As benches/snm_cal.sp (its monitor's search at 0 and 85 C through benches/cal_trial.inc and
* cal_sar.inc, the cell read at the smaller code, at the row's temperature), with the cell's
* threshold shifts after "An analytical model for read static noise margin including soft oxide
* breakdown, negative and positive bias temperature instabilities" (Sections 3-4): a cell that
* held Q = 0, QB = 1 under stress ages its pull-up holding the stored 1 (half A, QB side: NBTI)
* and its pull-down holding the stored 0 (half B, Q side: PBTI), the reference's PL and NR.
* Each shift is 10% of the device's |Vth| (tools/sizing/ids.csv, tt, 1.4 V, 27 C, vth_lin):
* pfet 0.42/0.3 847 mV -> dvt_pu 85 mV; nfet 0.55/0.15 between 0.5/0.15 (696 mV) and
* 0.42/0.15 (700 mV) -> dvt_pd 70 mV; as voltage sources in series with those gates (GP of
* half A raised, GN of half B lowered), which weakens both as a larger |Vth| does.
* Both shifts weaken the stored-0 state: the lobe with Q low (tools/snm.py's fixed lobe,
* snm_mv) is the stressed state's. The same cell is swept again with the sources at 0 V
* (mismatch persists within the run): snm_fresh_mv is that lobe unaged, and aged_loss_mv =
* snm_fresh_mv - snm_mv shows that the one-sided shift moves the stressed lobe down.
* The monitor is not aged (it picks the code of a fresh die: the smaller underdrive).
* post: python3 benches/snm_aged_post.py (in the run's folder: snm_mv, snm_other_mv,
*    snm_min_mv, snm_fresh_mv ..., aged_loss_mv). The deck prints code_cold, code_hot, code_read.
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
let t_ramp = vddc * 1e-5
.endc
.include $ROOT/benches/cal_trial.inc
.include $ROOT/benches/cal_sar.inc

* ---- the die's aged cell: loop broken, WL from a row driver copy on the monitor's code nets
xwd vss code0 code1 code2 wlc vdd vss sram_wldrv
* the butterfly's input: a ramp of 0.1 V/us from 0 to VDD (quasi-static, as in snm_cal)
vu u 0 pwl(0 0 {vdd*1e-5} {vdd})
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
