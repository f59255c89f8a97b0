* sram_monitor: Tacryn replica read-disturb monitor
* Ports: EN WR0 TRIAL CODE0 CODE1 CODE2 STROBE CMP VDD VSS (CMP = 1: the replica flipped)
* Needs cells/sram_half6t.sp, cells/sram_wldrv.sp and cells/sram_moncmp.sp.
.subckt sram_monitor EN WR0 TRIAL CODE0 CODE1 CODE2 STROBE CMP VDD VSS

* ---- control decode (kit cells) -----------------------------------------------------------
* SELB low = replica row selected: EN & (WR0 | TRIAL)
XSEL WR0 TRIAL EN VSS VSS VDD VDD SELB sky130_fd_sc_hd__o21ai_1
* legs: UDi = CODEi & EN & !WR0 (full wordline for the write, code otherwise)
XUD0 WR0 CODE0 EN VSS VSS VDD VDD UD0 sky130_fd_sc_hd__and3b_1
XUD1 WR0 CODE1 EN VSS VSS VDD VDD UD1 sky130_fd_sc_hd__and3b_1
XUD2 WR0 CODE2 EN VSS VSS VDD VDD UD2 sky130_fd_sc_hd__and3b_1
* comparator clock: CK = STROBE & EN
XCK STROBE EN VSS VSS VDD VDD CK sky130_fd_sc_hd__and2_1

* ---- replica wordline: the row driver itself, same legs ------------------------------------
XWD SELB UD0 UD1 UD2 RWL VDD VSS sram_wldrv

* ---- replica bitlines ---------------------------------------------------------------------
* RBL0 (stored-0 side) = !WR0: low to write S0 = 0, at VDD through the trial.
* break-before-make gates (WR0D: WR0 delayed by two inverters): BNG = WR0 & WR0D for the
* pull-down, BPG = WR0 | WR0D for the pull-ups, so the two never conduct together
XDW1 WR0 VSS VSS VDD VDD WR0B1 sky130_fd_sc_hd__inv_1
XDW2 WR0B1 VSS VSS VDD VDD WR0D sky130_fd_sc_hd__inv_1
XBNG WR0 WR0D VSS VSS VDD VDD BNG sky130_fd_sc_hd__and2_1
XBPG WR0 WR0D VSS VSS VDD VDD BPG sky130_fd_sc_hd__or2_1
* PMOS 4 x W 8 L 0.15: hold RBL0 within 70 mV of VDD against six access copies at code 0
* (sf 85 C 1.4 V); a bitline that sags hides part of the disturb, most where the PMOS is slow
XBLPA RBL0 BPG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XBLPB RBL0 BPG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XBLPC RBL0 BPG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
XBLPD RBL0 BPG VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
* NMOS W 2 L 0.3: pulls RBL0 low against the replica's four stored-0 pull-ups (W 0.42 L 0.3)
* in the write; L 0.3 for its leakage from RBL0 (at VDD) while the monitor is off
XBLN RBL0 BNG VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* RBL1 (stored-1 side) is VDD itself: it holds S1 high in the write and is at VDD in the trial.

* ---- replica cell ---------------------------------------------------------------------------
* stored-0 side: four halves drawn as device copies of sram_half6t (access, pull-down, pull-up,
* the same W, L and junctions), so that their pull-downs' sources can sit on PS, not VSS
XR0AAX RBL0 RWL S0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0APD S0 S1 PS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0APU S0 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XR0BAX RBL0 RWL S0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0BPD S0 S1 PS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0BPU S0 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XR0CAX RBL0 RWL S0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0CPD S0 S1 PS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0CPU S0 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XR0DAX RBL0 RWL S0 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0DPD S0 S1 PS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XR0DPU S0 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* stored-0 side: two access-only halves (pull-up gate VDD, pull-down gate VSS: both off)
XR0E RBL0 RWL S0 VDD VSS VDD VSS sram_half6t
XR0F RBL0 RWL S0 VDD VSS VDD VSS sram_half6t
* stored-1 side: four full halves (gates on S0)
XR1A VDD RWL S1 S0 S0 VDD VSS sram_half6t
XR1B VDD RWL S1 S0 S0 VDD VSS sram_half6t
XR1C VDD RWL S1 S0 S0 VDD VSS sram_half6t
XR1D VDD RWL S1 S0 S0 VDD VSS sram_half6t
* stored-1 side: two pull-down-only halves (access gate VSS, pull-up gate VDD: both off).
* The 6:4 counts move the flip by about 65 mV of cell SNM; the degeneration below gives the rest.
XR1E VDD VSS S1 VDD S0 VDD VSS sram_half6t
XR1F VDD VSS S1 VDD S0 VDD VSS sram_half6t
* degeneration of the stored-0 pull-downs: access copies from PS to VSS. The read current through
* the pull-downs raises PS and so S0, a series noise source at the pull-downs as the SNM is
* defined, set by a ratio of nfets (access against pull-down and degeneration), so it keeps the
* cell's slope in temperature and supply (doc/design.md, Monitor). Eight in parallel on the
* mid-rail tap, near threshold at 1.4 V (their conductance rises hot), and two pairs in series on
* the 3/4 tap, above threshold (theirs falls hot): the mix cancels the slope at 1.4 V. The count
* sets the margin; with EN low the taps rest at VDD and no current flows in a held replica.
XDG1 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDG2 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDG3 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDG4 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDG5 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDG6 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDG7 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDG8 PS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDT1A PS T1 PT1 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDT1B PT1 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDT2A PS T1 PT2 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
XDT2B PT2 T1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1

* ---- reference ladder: 4 identical res_high_po units, tap at mid-rail, enable at the bottom ---
* units w 0.35 l 10 (about 10 kohm each): 35 uA at 1.4 V while EN is high; the tap settles
* in under 1 ns with its MIM; with EN low no current flows and the tap rests at VDD
XL1 VDD T1 VSS sky130_fd_pr__res_high_po_0p35 l=10
XL2 T1 VREF VSS sky130_fd_pr__res_high_po_0p35 l=10
XL3 VREF T3 VSS sky130_fd_pr__res_high_po_0p35 l=10
XL4 T3 LB VSS sky130_fd_pr__res_high_po_0p35 l=10
* enable: NMOS W 1 L 0.3, a few hundred ohm (under 1 % of the ladder); L 0.3 for its leakage
XLEN LB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* tap capacitor (kit MIM): 4 x 4 um, about 32 fF: the comparator's kick moves the tap by
* 9-44 mV (search), far under the VDD/2 decision margin
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* ---- comparator -----------------------------------------------------------------------------
XC CK S0 VREF CMP VDD VSS sram_moncmp
.ends sram_monitor
