* sram_rowdec: Tacryn row decoder and wordline drivers
* WLEN high: the addressed row rises; RSEL_B low: the replica row RWL rises (doc/design.md).
* Needs cells/sram_wldrv.sp.
.subckt sram_rowdec A0 A1 A2 A3 WLEN RSEL_B UD0 UD1 UD2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10
+ WL11 WL12 WL13 WL14 WL15 RWL VDD VSS
* WLEN goes straight to the 16 NAND3 inputs (~42 fF), driven by the control: no buffer here
* address complements: inv_2: each drives two NOR2 inputs
XIA0 A0 VSS VSS VDD VDD A0B sky130_fd_sc_hd__inv_2
XIA1 A1 VSS VSS VDD VDD A1B sky130_fd_sc_hd__inv_2
XIA2 A2 VSS VSS VDD VDD A2B sky130_fd_sc_hd__inv_2
XIA3 A3 VSS VSS VDD VDD A3B sky130_fd_sc_hd__inv_2
* predecode A1A0 -> P0..P3 and A3A2 -> R0..R3: nor2_2: each line drives four NAND3 inputs
* P0 = !A1 !A0, P1 = !A1 A0, P2 = A1 !A0, P3 = A1 A0 (R likewise for A3 A2)
XP0 A0 A1 VSS VSS VDD VDD P0 sky130_fd_sc_hd__nor2_2
XP1 A0B A1 VSS VSS VDD VDD P1 sky130_fd_sc_hd__nor2_2
XP2 A0 A1B VSS VSS VDD VDD P2 sky130_fd_sc_hd__nor2_2
XP3 A0B A1B VSS VSS VDD VDD P3 sky130_fd_sc_hd__nor2_2
XR0 A2 A3 VSS VSS VDD VDD R0 sky130_fd_sc_hd__nor2_2
XR1 A2B A3 VSS VSS VDD VDD R1 sky130_fd_sc_hd__nor2_2
XR2 A2 A3B VSS VSS VDD VDD R2 sky130_fd_sc_hd__nor2_2
XR3 A2B A3B VSS VSS VDD VDD R3 sky130_fd_sc_hd__nor2_2
* row select: nand3_2: pulls SEL_B (the driver's 5 um PMOS and 2 um NMOS gates, ~11 fF) down in ~0.1 ns
XS0 P0 R0 WLEN VSS VSS VDD VDD SB0 sky130_fd_sc_hd__nand3_2
XS1 P1 R0 WLEN VSS VSS VDD VDD SB1 sky130_fd_sc_hd__nand3_2
XS2 P2 R0 WLEN VSS VSS VDD VDD SB2 sky130_fd_sc_hd__nand3_2
XS3 P3 R0 WLEN VSS VSS VDD VDD SB3 sky130_fd_sc_hd__nand3_2
XS4 P0 R1 WLEN VSS VSS VDD VDD SB4 sky130_fd_sc_hd__nand3_2
XS5 P1 R1 WLEN VSS VSS VDD VDD SB5 sky130_fd_sc_hd__nand3_2
XS6 P2 R1 WLEN VSS VSS VDD VDD SB6 sky130_fd_sc_hd__nand3_2
XS7 P3 R1 WLEN VSS VSS VDD VDD SB7 sky130_fd_sc_hd__nand3_2
XS8 P0 R2 WLEN VSS VSS VDD VDD SB8 sky130_fd_sc_hd__nand3_2
XS9 P1 R2 WLEN VSS VSS VDD VDD SB9 sky130_fd_sc_hd__nand3_2
XS10 P2 R2 WLEN VSS VSS VDD VDD SB10 sky130_fd_sc_hd__nand3_2
XS11 P3 R2 WLEN VSS VSS VDD VDD SB11 sky130_fd_sc_hd__nand3_2
XS12 P0 R3 WLEN VSS VSS VDD VDD SB12 sky130_fd_sc_hd__nand3_2
XS13 P1 R3 WLEN VSS VSS VDD VDD SB13 sky130_fd_sc_hd__nand3_2
XS14 P2 R3 WLEN VSS VSS VDD VDD SB14 sky130_fd_sc_hd__nand3_2
XS15 P3 R3 WLEN VSS VSS VDD VDD SB15 sky130_fd_sc_hd__nand3_2
* wordline drivers with the underdrive legs
XD0 SB0 UD0 UD1 UD2 WL0 VDD VSS sram_wldrv
XD1 SB1 UD0 UD1 UD2 WL1 VDD VSS sram_wldrv
XD2 SB2 UD0 UD1 UD2 WL2 VDD VSS sram_wldrv
XD3 SB3 UD0 UD1 UD2 WL3 VDD VSS sram_wldrv
XD4 SB4 UD0 UD1 UD2 WL4 VDD VSS sram_wldrv
XD5 SB5 UD0 UD1 UD2 WL5 VDD VSS sram_wldrv
XD6 SB6 UD0 UD1 UD2 WL6 VDD VSS sram_wldrv
XD7 SB7 UD0 UD1 UD2 WL7 VDD VSS sram_wldrv
XD8 SB8 UD0 UD1 UD2 WL8 VDD VSS sram_wldrv
XD9 SB9 UD0 UD1 UD2 WL9 VDD VSS sram_wldrv
XD10 SB10 UD0 UD1 UD2 WL10 VDD VSS sram_wldrv
XD11 SB11 UD0 UD1 UD2 WL11 VDD VSS sram_wldrv
XD12 SB12 UD0 UD1 UD2 WL12 VDD VSS sram_wldrv
XD13 SB13 UD0 UD1 UD2 WL13 VDD VSS sram_wldrv
XD14 SB14 UD0 UD1 UD2 WL14 VDD VSS sram_wldrv
XD15 SB15 UD0 UD1 UD2 WL15 VDD VSS sram_wldrv
* replica row: selected by the control's RSEL_B, which leads WLEN and this decoder's NAND3, so
* RWL rises before the rows (doc/design.md, control); the same driver, legs and UD nets, so
* the replica sees the read's underdriven wordline
XDR RSEL_B UD0 UD1 UD2 RWL VDD VSS sram_wldrv
* replica wordline load: NMOS gate W 2.0 L 1.0 (about 17 fF), so RWL rises like a row's
* wordline (a row carries 32 access gates and 17 fF of wire, RWL 12 gates and 7 fF); a faster
* RWL started the replica ahead of the bitline where Vt is a large part of VDD (ss 0 C)
XCRWL VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
.ends sram_rowdec
