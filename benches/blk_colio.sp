* blk_colio: column I/O write and precharge times
* Usage: signoff sim signoff/tacryn.toml blk_colio --corner C --at vdd=V
* Prints write_bl_ns, flip_ns, pre_ns (each defined beside its measure below).
.include ../cells/sram_half6t.sp
.include ../cells/sram_cell6t.sp
.include ../cells/sram_colio.sp
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
* PRE_B, WEN, D and WL from kit buf_4 cells driven by PWL (200 ps edges): precharge on to 1 ns;
* WEN high with D = 0 and WL high at 1.5 ns; WL low 3.8 ns; WEN low 4 ns; precharge on 4.5 ns
vs_pre s_pre 0 pwl(0 0 1n 0 1.2n {vdd} 4.5n {vdd} 4.7n 0)
vs_wen s_wen 0 pwl(0 0 1.5n 0 1.7n {vdd} 4n {vdd} 4.2n 0)
vs_wl s_wl 0 pwl(0 0 1.5n 0 1.7n {vdd} 3.8n {vdd} 4n 0)
vs_d s_d 0 pwl(0 0)
xb_pre s_pre 0 0 vddb vddb pre_b sky130_fd_sc_hd__buf_4
xb_wen s_wen 0 0 vddb vddb wen sky130_fd_sc_hd__buf_4
xb_wl s_wl 0 0 vddb vddb wl sky130_fd_sc_hd__buf_4
xb_d s_d 0 0 vddb vddb d sky130_fd_sc_hd__buf_4
xcol bl blb pre_b wen d vdd 0 sram_colio
* one cell storing 1 on its BL side, its wordline high through the write: the driver pulls BL
* down against its pull-up and access
xcell bl blb wl vdd 0 sram_cell6t
* 20 fF a bitline: 16 cells' drains and wire
cbl bl 0 20f
cblb blb 0 20f
.ic v(xcell.q)={vdd} v(xcell.qb)=0
.save v(vdd) v(bl) v(blb) v(wen) v(pre_b) v(xcell.q) v(xcell.qb)
.control
set num_threads=1
tran 5p 8n
let vd = v(vdd)[0]
let half = 0.5*vd
* write_bl_ns: WEN through VDD/2 to BL below 100 mV
meas tran twen when v(wen)=$&half rise=1
meas tran tbl when v(bl)=0.1 fall=1
let d1 = (tbl - twen)*1e9
echo "write_bl_ns = $&d1"
* flip_ns: WEN through VDD/2 to the cell's nodes crossing
let dq = v(xcell.q) - v(xcell.qb)
meas tran tflip when dq=0 fall=1
let d2 = (tflip - twen)*1e9
echo "flip_ns = $&d2"
* pre_ns: PRE_B through VDD/2 to both bitlines within 10 mV of VDD and of each other
meas tran tpre when v(pre_b)=$&half fall=1
* settle: the last time after PRE_B fell that either bitline was more than 10 mV off VDD
let off = max(abs(v(bl) - vd), abs(v(blb) - vd))
let off2 = abs(v(bl) - v(blb))
let e = max(off, off2)
meas tran tset when e=0.01 fall=last
let d3 = (tset - tpre)*1e9
echo "pre_ns = $&d3"
.endc
.end
