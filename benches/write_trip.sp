write_trip: the bitcell's write trip voltage
* On the BL side, at the full wordline.
* The cell stores 1 on the Q/BL side (Q = VDD, QB = 0), WL at VDD (writes use the full
* wordline), BLB held at VDD. BL falls slowly from VDD to 0 (14 mV/ns: the cell settles in
* tens of ps, so the ramp is quasi-static). vtrip_mv is the BL voltage at the instant Q
* crosses QB. One side only (the cell is symmetric; the two sides' trips are not combined).
* The ramp source is the swept quantity of this characterisation, as in a DC sweep.
.include ../cells/sram_half6t.sp
.include ../cells/sram_cell6t.sp
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vblb blb 0 {vdd}
vbl bl 0 pwl(0 {vdd} 1n {vdd} 101n 0)
xc bl blb wl vdd 0 sram_cell6t
.ic v(xc.q)={vdd} v(xc.qb)=0
.save v(bl) v(xc.q) v(xc.qb)
.control
set num_threads=1
tran 0.05n 101n
meas tran tflip when v(xc.q)=v(xc.qb)
meas tran vtrip find v(bl) at=tflip
let vtrip_mv = vtrip * 1000
echo "vtrip_mv = $&vtrip_mv"
.endc
.end
