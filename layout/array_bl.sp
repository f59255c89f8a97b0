Tacryn array: capacitance of bitline BL0 near VDD, every wordline off
* BL0 is ramped from VDD - 0.2 V to VDD; the charge its source gives, over 0.2 V, is the bitline's
* capacitance (20 access drains, wire to ground and to its neighbours). The other bitlines and RBL
* sit at VDD, as precharged; the wordlines and RWL are at 0.
.include ../cells/sram_array.sp
.include ../cells/sram_cell6t.sp
.include ../cells/sram_half6t.sp
.option method=gear
Vdd vdd 0 {vdd}
Vbl bl0 0 pwl(0 {vdd-0.2} 1n {vdd-0.2} 2n {vdd})
Xarr bl0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd vdd 0 sram_array
.tran 10p 4n
.control
set num_threads=1
run
meas tran qbl integ i(vbl) from=0.5n to=4n
let bl_cap_ff = abs(qbl) / 0.2 * 1e15
print bl_cap_ff
.endc
.end
