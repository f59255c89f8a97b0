* blk_moncmp: monitor comparator decisions at 0 and 85 C
* Usage: signoff sim signoff/tacryn.toml blk_moncmp --corner C --at vdd=V
* Prints cmp_errors: wrong decisions of four (a held and a flipped replica, 0 and 85 C).
.include ../cells/sram_half6t.sp
.include ../cells/sram_wldrv.sp
.include ../cells/sram_moncmp.sp
.include ../cells/sram_monitor.sp
.csparam vddc={vdd}
vdd vdd 0 {vdd}
vss vss 0 0
ven en_a 0 0
vlo lo_a 0 {vdd}
* inputs: PWL sources through kit inv_1 cells (each source the complement of its pin);
* STROBE rises at 20 ns for one 50 MHz clock
vst st_a 0 pwl(0 {vdd} 20n {vdd} 20.2n 0 40n 0 40.2n {vdd})
xien en_a vss vss vdd vdd en sky130_fd_sc_hd__inv_1
xilo lo_a vss vss vdd vdd lo sky130_fd_sc_hd__inv_1
xist st_a vss vss vdd vdd strobe sky130_fd_sc_hd__inv_1
* held replica (S0 = 0) and flipped replica (S0 = VDD); EN high, WR0, TRIAL and CODE low
xmh en lo lo lo lo lo strobe cmph vdd vss sram_monitor
xmf en lo lo lo lo lo strobe cmpf vdd vss sram_monitor
xlh cmph vss vss vdd vdd ncmph sky130_fd_sc_hd__inv_1
xlf cmpf vss vss vdd vdd ncmpf sky130_fd_sc_hd__inv_1
* each comparator's latch starts the other way, so only a decision gives the right CMP
.ic v(xmh.s0)=0 v(xmh.xc.qf)={vdd} v(xmh.xc.qn)=0 v(xmf.s0)={vdd} v(xmf.s1)=0 v(xmf.xc.qf)=0 v(xmf.xc.qn)={vdd}
.save v(cmph) v(cmpf)
.control
set num_threads=1
let errs = 0
let half = vddc / 2
* CMP read at 40 ns, where the RTL takes it; held must give 0, flipped 1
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
