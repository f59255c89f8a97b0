* sram_cell6t: the Tacryn 6T bitcell, two cross-coupled sram_half6t
* X0 holds Q on the BL side, X1 holds QB on the BLB side (inner nodes v(xc.q), v(xc.qb)).
* Device sizes and their reasons: cells/sram_half6t.sp.
.subckt sram_cell6t BL BLB WL VDD VSS
X0 BL WL Q QB QB VDD VSS sram_half6t
X1 BLB WL QB Q Q VDD VSS sram_half6t
.ends sram_cell6t
