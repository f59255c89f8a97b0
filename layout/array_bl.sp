* array_bl: bitline capacitance of the extracted array
* Prints bl_cap_ff: BL0 near VDD, every wordline off (row bl_cap of signoff/array.toml).
.include ../cells/sram_array.sp
.include ../cells/sram_cell6t.sp
.include ../cells/sram_half6t.sp
.option method=gear
Vdd vdd 0 {vdd}
* BL0 ramped from VDD - 0.2 V to VDD: the charge its source gives, over 0.2 V, is the capacitance
Vbl bl0 0 pwl(0 {vdd-0.2} 1n {vdd-0.2} 2n {vdd})
* the other bitlines and RBL at VDD (precharged), the wordlines and RWL at 0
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
