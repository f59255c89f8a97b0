* sram_sa: Tacryn sense amplifier
* Ports: BL BLB SAE (high: decide) Q (1: BL above BLB, held while SAE is low) VDD VSS
.subckt sram_sa BL BLB SAE Q VDD VSS
* junction areas: W x 0.29 um for a source or drain, perimeter 2 (W + 0.29)
* tail: W 3.0 L 0.15: strong, so the decision is quick (SAE to Q 0.83 ns at ss 0 C 1.4 V); off while SAE is low
XT TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* input pair: W 2.5 L 0.6 (1.5 um2 each): ~6 mV sigma of offset of its own; a few fF on each bitline
XI1 P BL TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
XI2 PB BLB TAIL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 nf=1
* latch NMOS: W 3.0 L 0.30 (0.9 um2): with inputs near VDD these dominate the offset;
* at 0.9 um2 the total is ~9 mV sigma
XN1 XO XOB P VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.30 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
XN2 XOB XO PB VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.30 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
* latch PMOS: W 1.0 L 0.30: restores the winning side to VDD; L 0.30 halves their mismatch share
XP1 XO XOB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XP2 XOB XO VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.30 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* reset PMOS: W 0.6 L 0.15: return the four nodes to VDD within the 10 ns SAE-low time
XR1 XO SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XR2 XOB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XR3 P SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
XR4 PB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 nf=1
* buffer inverters: W 0.42 / 0.84 L 0.15: one identical inverter on each of XO and XOB, in the
* same state at every SAE rise, so the latch's state loads neither side; S = !XO, R = !XOB
XSP S XO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XSN S XO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XRP R XOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XRN R XOB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* NOR set-reset latch (S sets QI, R clears it, both low hold): W 1.5 for the series PMOS (the
* slow edge of Q) / 0.42 NMOS, L 0.15
XA1P NA S VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XA2P QN QI NA VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XA1N QN S VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XA2N QN QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XB1P NB R VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XB2P QI QN NB VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XB1N QI R VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XB2N QI QN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* output inverter from QN: W 1.0 / 2.0 L 0.15: drives a buf_2 input and 10 fF in ~100 ps
XOP Q QN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
XON Q QN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
.ends sram_sa
