* sram_cell6t: Tacryn 6T bitcell
* Ports: BL BLB WL VDD VSS (inner nodes Q on the BL side, QB on the BLB side)
.subckt sram_cell6t BL BLB WL VDD VSS
* two cross-coupled halves; device sizes and their reasons: cells/sram_half6t.sp
X0 BL WL Q QB QB VDD VSS sram_half6t
X1 BLB WL QB Q Q VDD VSS sram_half6t
.ends sram_cell6t
