* blk_sa_offset: sense amplifier offset, one mismatch sample a run
* Usage: signoff sim signoff/tacryn.toml blk_sa_offset --corner C --at vdd=V --samples N
* Prints offset_mv (BL - BLB where the decision turns; the sign is the sample's).
.include ../cells/sram_sa.sp
.param vd=0
* BLB at VDD - 50 mV, BL at VDD - 50 mV + vd, through 1 kohm into 20 fF; SAE from a kit buf_4
vdd vdd 0 {vdd}
vss vss 0 0
vbls bls 0 {vdd-0.05+vd}
vblbs blbs 0 {vdd-0.05}
rbl bls bl 1k
rblb blbs blb 1k
cbl bl 0 20f
cblb blb 0 20f
vsaein saein 0 pwl(0 0 0.5n 0 0.7n {vdd})
xbsae saein vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xsa bl blb sae q vdd vss sram_sa
xload q vss vss vdd vdd qbuf sky130_fd_sc_hd__buf_2
cq q 0 10f
.ic v(xsa.qi)=0 v(xsa.qn)={vdd}
.save v(xsa.xo) v(xsa.xob)
.control
set num_threads=1
* bisection over vd: 12 steps over +-80 mV, 0.04 mV resolution; the mismatch draw persists
* across alterparam and reset
set lo = -0.08
set hi = 0.08
repeat 12
  let mid = 0.5*($lo + $hi)
  set midv = $&mid
  alterparam vd = $midv
  reset
  tran 10p 2n
  * XO low means the latch took BL as the higher input
  let d = v(xsa.xob)[length(v(xsa.xob))-1] - v(xsa.xo)[length(v(xsa.xo))-1]
  if d > 0
    set hi = $midv
  else
    set lo = $midv
  end
  destroy all
end
let off = 1000*0.5*($lo + $hi)
echo "offset_mv = $&off"
.endc
.end
