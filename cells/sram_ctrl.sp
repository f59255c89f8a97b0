* sram_ctrl: Tacryn control and access timing
* Ports as in the .subckt line; their roles: doc/design.md (Control).
* Kit cells and kit transistors only.
.subckt sram_ctrl CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 CODE0 CODE1 CODE2 CAL_DONE RBL WLEN UD0 UD1 UD2 WEN PRE_B SAE RSEL_B A_L0 A_L1 A_L2 A_L3 D_L0
+ D_L1 D_L2 D_L3 D_L4 D_L5 D_L6 D_L7 D_L8 D_L9 D_L10 D_L11 D_L12 D_L13 D_L14 D_L15 RST_S VDD VSS
* kit cell ports: inputs, VGND VNB VPB VPWR, output
* ---- clock for the latches: clkbuf_8 drives 22 latch gates (~60 fF); the timing gates take
* CLK itself, so the latches close ~0.2 ns after the gates open (the inputs' hold time)
XCKB CLK VSS VSS VDD VDD CK sky130_fd_sc_hd__clkbuf_8
* ---- input latches (transparent while CK is low): dlxtn_1, small loads
XLCE CE CK VSS VSS VDD VDD CE_L sky130_fd_sc_hd__dlxtn_1
XLWE WE CK VSS VSS VDD VDD WE_L sky130_fd_sc_hd__dlxtn_1
XLA0 A0 CK VSS VSS VDD VDD A_L0 sky130_fd_sc_hd__dlxtn_1
XLA1 A1 CK VSS VSS VDD VDD A_L1 sky130_fd_sc_hd__dlxtn_1
XLA2 A2 CK VSS VSS VDD VDD A_L2 sky130_fd_sc_hd__dlxtn_1
XLA3 A3 CK VSS VSS VDD VDD A_L3 sky130_fd_sc_hd__dlxtn_1
XLD0 D0 CK VSS VSS VDD VDD D_L0 sky130_fd_sc_hd__dlxtn_1
XLD1 D1 CK VSS VSS VDD VDD D_L1 sky130_fd_sc_hd__dlxtn_1
XLD2 D2 CK VSS VSS VDD VDD D_L2 sky130_fd_sc_hd__dlxtn_1
XLD3 D3 CK VSS VSS VDD VDD D_L3 sky130_fd_sc_hd__dlxtn_1
XLD4 D4 CK VSS VSS VDD VDD D_L4 sky130_fd_sc_hd__dlxtn_1
XLD5 D5 CK VSS VSS VDD VDD D_L5 sky130_fd_sc_hd__dlxtn_1
XLD6 D6 CK VSS VSS VDD VDD D_L6 sky130_fd_sc_hd__dlxtn_1
XLD7 D7 CK VSS VSS VDD VDD D_L7 sky130_fd_sc_hd__dlxtn_1
XLD8 D8 CK VSS VSS VDD VDD D_L8 sky130_fd_sc_hd__dlxtn_1
XLD9 D9 CK VSS VSS VDD VDD D_L9 sky130_fd_sc_hd__dlxtn_1
XLD10 D10 CK VSS VSS VDD VDD D_L10 sky130_fd_sc_hd__dlxtn_1
XLD11 D11 CK VSS VSS VDD VDD D_L11 sky130_fd_sc_hd__dlxtn_1
XLD12 D12 CK VSS VSS VDD VDD D_L12 sky130_fd_sc_hd__dlxtn_1
XLD13 D13 CK VSS VSS VDD VDD D_L13 sky130_fd_sc_hd__dlxtn_1
XLD14 D14 CK VSS VSS VDD VDD D_L14 sky130_fd_sc_hd__dlxtn_1
XLD15 D15 CK VSS VSS VDD VDD D_L15 sky130_fd_sc_hd__dlxtn_1
* ---- reset synchronizer (R-22): RST_N is asynchronous at the pin; two falling-edge flip-flops
* (their own reset tied off) take it, so RST_S moves only just after CLK's fall, when every
* wordline is down (a read's ends at TRIP, a write's at the write-done delay); the second flop
* gives the first a whole period to settle a metastable sample
XRS1 CLK RST_N VDD VSS VSS VDD VDD RS1 sky130_fd_sc_hd__dfrtn_1
XRS2 CLK RS1 VDD VSS VSS VDD VDD RST_S sky130_fd_sc_hd__dfrtn_1
* ---- CAL_DONE register: falling-edge flip-flop, reset by RST_S (just after a fall)
XRCD CLK CAL_DONE RST_S VSS VSS VDD VDD CALD sky130_fd_sc_hd__dfrtn_1
* ---- go terms, settled while CLK is low
XIWE WE_L VSS VSS VDD VDD WEB_L sky130_fd_sc_hd__inv_1
XGR CE_L CALD RST_S WEB_L VSS VSS VDD VDD RGO sky130_fd_sc_hd__and4_1
XGW CE_L CALD RST_S WE_L VSS VSS VDD VDD WGO sky130_fd_sc_hd__and4_1
XGA RGO WGO VSS VSS VDD VDD GO sky130_fd_sc_hd__or2_1
* ---- replica bitline: precharge PMOS (as a column's, W 1.0 L 0.15), trip inverters
XPRBL RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* trip: inv_2 on RBL (threshold near VDD/2, so the replica's share of the split is about
* VDD/2 over K; a PMOS-strong, high-threshold trip took ss 1.4 V to 34 mV: doc/failures.md;
* inv_2 so TRIP drives the SAE nand3_4 with a sharp edge), an inv_1 for the replica row's stop
XTR1 RBL VSS VSS VDD VDD TRIP sky130_fd_sc_hd__inv_2
* replica bitline load: NMOS gate W 0.42 L 1.0 (about 4 fF), part of the load that a bitline
* carries in its slice (amplifier input gate, slice drains) and RBL does not; with the RWL load
* in the decoder it sets the split's floor at ss (doc/design.md, control)
XCRBL VSS RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XTR2 TRIP VSS VSS VDD VDD TRIPB sky130_fd_sc_hd__inv_1
* ---- write start and the dummy UD net
* WRITEB = !(CLK & WGO): nand2_4 drives WEN's inverter, the UD gates and the dummy's and2
XWRB CLK WGO VSS VSS VDD VDD WRITEB sky130_fd_sc_hd__nand2_4
XWEN WRITEB VSS VSS VDD VDD WEN sky130_fd_sc_hd__inv_8
* UDk = CODEk & WRITEB: and2_1 then a buffer; each UD net drives 17 rows' leg-gate inverters
XUA0 CODE0 WRITEB VSS VSS VDD VDD UDA0 sky130_fd_sc_hd__and2_1
XUA1 CODE1 WRITEB VSS VSS VDD VDD UDA1 sky130_fd_sc_hd__and2_1
XUA2 CODE2 WRITEB VSS VSS VDD VDD UDA2 sky130_fd_sc_hd__and2_1
* buf_4, buf_8, buf_16: sized for 17, 34 and 68 leg units, the load before the legs had gate inverters
XUB0 UDA0 VSS VSS VDD VDD UD0 sky130_fd_sc_hd__buf_4
XUB1 UDA1 VSS VSS VDD VDD UD1 sky130_fd_sc_hd__buf_8
XUB2 UDA2 VSS VSS VDD VDD UD2 sky130_fd_sc_hd__buf_16
* dummy: UD2's path, the slowest (its and2 carries buf_16's input: UD2 falls 11-21 ps after UD0
* and UD1 at tt, sf and fs 1.4 V), the same and2 and buf_16 on what a UD net drives, the leg-gate
* inverters of the 17 row drivers (sram_wldrv's XI: W 0.42 L 0.15), and three more, so that UDD
* falls after every UD net; the write's wordline waits for UDD low
XUAD VDD WRITEB VSS VSS VDD VDD UDAD sky130_fd_sc_hd__and2_1
XUBD UDAD VSS VSS VDD VDD UDD sky130_fd_sc_hd__buf_16
XDN0 UDDB0 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP0 UDDB0 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN1 UDDB1 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP1 UDDB1 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN2 UDDB2 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP2 UDDB2 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN3 UDDB3 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP3 UDDB3 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN4 UDDB4 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP4 UDDB4 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN5 UDDB5 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP5 UDDB5 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN6 UDDB6 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP6 UDDB6 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN7 UDDB7 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP7 UDDB7 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN8 UDDB8 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP8 UDDB8 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN9 UDDB9 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP9 UDDB9 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN10 UDDB10 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP10 UDDB10 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN11 UDDB11 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP11 UDDB11 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN12 UDDB12 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP12 UDDB12 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN13 UDDB13 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP13 UDDB13 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN14 UDDB14 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP14 UDDB14 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN15 UDDB15 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP15 UDDB15 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN16 UDDB16 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP16 UDDB16 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN17 UDDB17 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP17 UDDB17 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN18 UDDB18 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP18 UDDB18 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDN19 UDDB19 UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XDP19 UDDB19 UDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* WRGO = WRITE & !UDD = NOR(WRITEB, UDD): the write's wordline may start
XWGO WRITEB UDD VSS VSS VDD VDD WRGO sky130_fd_sc_hd__nor2_1
* write done: delay line from WRGO (three dlygate4sd3_1, ~1.3 ns at ss 0 C 1.4 V): the write
* wordline's flat top; WLEN's write term is WRGO & !WDL
XWD1 WRGO VSS VSS VDD VDD WD1 sky130_fd_sc_hd__dlygate4sd3_1
XWD2 WD1 VSS VSS VDD VDD WD2 sky130_fd_sc_hd__dlygate4sd3_1
XWD3 WD2 VSS VSS VDD VDD WDL sky130_fd_sc_hd__dlygate4sd3_1
XWDI WDL VSS VSS VDD VDD WDLB sky130_fd_sc_hd__inv_1
* ---- replica row select: RSEL_B = !(CLK & RGO & !TRIP), one gate from CLK to the replica
* driver's SEL_B, so RWL leads the rows (two gates and a NAND3 from CLK) by about the trip-to-SAE
* delay; reads only; the trip ends it (RBL stays low until precharge)
XRWS CLK RGO TRIPB VSS VSS VDD VDD RSEL_B sky130_fd_sc_hd__nand3_2
* ---- WLEN = (CLK & RGO & !SAE) | (WRGO & !WDL): two NAND levels from CLK; the read's row
* stops on SAE, as the trip now comes before the row is up; nand2_4 drives 16 NAND3 inputs
XSAB SAE VSS VSS VDD VDD SAEB sky130_fd_sc_hd__inv_1
XWLR CLK RGO SAEB VSS VSS VDD VDD WLR_B sky130_fd_sc_hd__nand3_2
* nand2_2: it drives the nand2_4 input, and its delay comes out of the write pulse
XWLW WRGO WDLB VSS VSS VDD VDD WLW_B sky130_fd_sc_hd__nand2_2
XWLEN WLR_B WLW_B VSS VSS VDD VDD WLEN sky130_fd_sc_hd__nand2_4
* ---- SAE = CLK & RGO & TRIP: nand3_4 and inv_12 for 16 sense amplifiers (~150 fF)
XSAN CLK RGO TRIP VSS VSS VDD VDD SAE_B sky130_fd_sc_hd__nand3_4
XSAI SAE_B VSS VSS VDD VDD SAE sky130_fd_sc_hd__inv_12
* ---- PRE_B = CLK & GO: nand2_2 and inv_8 for 16 columns and the replica (~80 fF)
XPRN CLK GO VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__nand2_2
XPRI PRE_N VSS VSS VDD VDD PRE_B sky130_fd_sc_hd__inv_8
.ends sram_ctrl
