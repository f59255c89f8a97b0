* blk_sa: sense amplifier delay and hold
* Usage: signoff sim signoff/tacryn.toml blk_sa --corner C --at vdd=V
* Prints sae_q_rise_ns, sae_q_fall_ns (SAE 50% to Q 50%), sae_to_q_ns (the larger),
* hold_glitch_mv (Q's largest move from its level while SAE is low, after each decision).
.include ../cells/sram_sa.sp
.param split=0.1
* bitlines from sources through 1 kohm into 20 fF (a precharged column), split 100 mV (the
* access budget's split at SAE); the split reverses at 4.5 ns, while SAE is low
vdd vdd 0 {vdd}
vss vss 0 0
vbls bls 0 pwl(0 {vdd} 4.5n {vdd} 4.7n {vdd-split})
vblbs blbs 0 pwl(0 {vdd-split} 4.5n {vdd-split} 4.7n {vdd})
rbl bls bl 1k
rblb blbs blb 1k
cbl bl 0 20f
cblb blb 0 20f
* SAE from a kit buf_4 (PWL, 200 ps edges): pulse 1 with BL high (Q rises), pulse 2 with BLB
* high (Q falls); Q starts at 0 and drives a kit buf_2 input plus 10 fF
vsaein saein 0 pwl(0 0 1n 0 1.2n {vdd} 3n {vdd} 3.2n 0 7n 0 7.2n {vdd} 9n {vdd} 9.2n 0)
xbsae saein vss vss vdd vdd sae sky130_fd_sc_hd__buf_4
xsa bl blb sae q vdd vss sram_sa
xload q vss vss vdd vdd qbuf sky130_fd_sc_hd__buf_2
cq q 0 10f
.ic v(xsa.qi)=0 v(xsa.qn)={vdd}
.save v(vdd) v(sae) v(q) v(bl) v(blb)
.control
set num_threads=1
tran 5p 12n
let vh = 0.5*v(vdd)[0]
meas tran sae_r1 when v(sae)=$&vh rise=1
meas tran q_r when v(q)=$&vh rise=1
meas tran sae_r2 when v(sae)=$&vh rise=2
meas tran q_f when v(q)=$&vh fall=1
let dr = (q_r - sae_r1)*1e9
let df = (q_f - sae_r2)*1e9
echo "sae_q_rise_ns = $&dr"
echo "sae_q_fall_ns = $&df"
let dm = max(dr, df)
echo "sae_to_q_ns = $&dm"
* Q must stay high from 3 ns to 7.1 ns (SAE fall, split reversal), low from 9 ns to 12 ns
meas tran qmin1 min v(q) from=3n to=7.1n
meas tran qmax2 max v(q) from=9.2n to=12n
let g1 = 1000*(v(vdd)[0] - qmin1)
let g2 = 1000*qmax2
let gm = max(g1, g2)
echo "hold_glitch_mv = $&gm"
.endc
.end
