blk_moncmp: the monitor's comparator decides a held and a flipped replica at 0 and 85 C
* Two sram_monitor copies, EN high, WR0 and TRIAL low (replica wordline off), code 0: in one the
* replica holds S0 = 0 (held), in the other S0 = VDD (flipped), each set by .ic with its
* comparator's latch set the other way, so that only a decision gives the right CMP. STROBE
* rises at 20 ns for one 50 MHz clock; CMP is read at 40 ns (where the RTL takes it). The run is
* made at 0 C and again at 85 C (option temp). Prints cmp_errors: wrong decisions of the four
* (held must give CMP = 0, flipped CMP = 1).
* Inputs: PWL sources through kit sky130_fd_sc_hd__inv_1 cells (each source is the complement
* of its pin), as in benches/cal_trial.inc.
.include ../cells/sram_half6t.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_moncmp.sp
.include ../cells/sram_monitor.sp
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
ven en_a 0 0
vlo lo_a 0 {vdd}
vst st_a 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
xien en_a vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xilo lo_a vss vss vdd vdd lo sky130_fd_sc_hd__inv_1
xist st_a vss vss vdd vdd strobe sky130_fd_sc_hd__inv_1
* held replica (S0 = 0) and flipped replica (S0 = VDD); WR0, TRIAL and CODE low
xmh en lo lo lo lo lo strobe cmph vdd vss sram_monitor
xmf en lo lo lo lo lo strobe cmpf vdd vss sram_monitor
xlh cmph vss vss vdd vdd ncmph sky130_fd_sc_hd__inv_1
xlf cmpf vss vss vdd vdd ncmpf sky130_fd_sc_hd__inv_1
.ic v(xmh.s0)=0 v(xmh.xc.qf)={vdd} v(xmh.xc.qn)=0 v(xmf.s0)={vdd} v(xmf.s1)=0 v(xmf.xc.qf)=0 v(xmf.xc.qn)={vdd}
.save v(cmph) v(cmpf)
.control
set num_threads=1
let errs = 0
let half = vddc / 2
foreach tc 0 85
  option temp = $tc
  tran 0.1n 42n 0 0.5n
  meas tran vh find v(cmph) at=40n
  meas tran vf find v(cmpf) at=40n
  if vh gt half
    let errs = errs + 1
  end
  if vf lt half
    let errs = errs + 1
  end
  echo "temp $tc held cmp $&vh flipped cmp $&vf"
end
echo "cmp_errors = $&errs"
.endc
.end
