* sram_moncmp: Tacryn monitor comparator
* Ports: CK (rise: decide) INP INN OUT (1: INP was above INN, held until the next rise) VDD VSS
.subckt sram_moncmp CK INP INN OUT VDD VSS
* junction areas: W x 0.29 um for a source or drain, perimeter 2 (W + 0.29)
* tail: nfet W 1 L 0.15, on while CK is high
XT TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* input pair: nfet W 1 L 0.5: NMOS for VDD/2 of gate drive on the tap side at 1.4 V 0 C;
* 0.5 um2 each: offset a few mV against hundreds of mV of margin
XIA XA INP TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XIB XB INN TAIL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* cross-coupled nfet (W 0.84) on the input drains and pfet (W 0.42) to VDD; OA falls when INP
* is the higher input
XNA OA OB XA VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XNB OB OA XB VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XPA OA OB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XPB OB OA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* reset: pfet W 0.42 on the outputs and the input drains, on while CK is low
XRA OA CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XRB OB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XRC XA CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XRD XB CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* set-reset latch (kit NAND pair): OA low sets QF (flipped), OB low clears it; both high
* (reset) hold
XSA OA QN VSS VSS VDD VDD QF sky130_fd_sc_hd__nand2_1
XSB OB QF VSS VSS VDD VDD QN sky130_fd_sc_hd__nand2_1
* output buffer: OUT drives the logic's input bridge
XOB QF VSS VSS VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends sram_moncmp
