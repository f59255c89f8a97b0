* sram_colio: Tacryn column precharge and write driver
* Ports: BL BLB PRE_B (low: precharge) WEN (high: write D) D VDD VSS
.subckt sram_colio BL BLB PRE_B WEN D VDD VSS
* junction areas: W x 0.29 um for a source or drain, perimeter 2 (W + 0.29)
* precharge PMOS: W 1.0 L 0.15: lifts a written-low 20 fF bitline to VDD within 10 mV in ~1 ns at ss 0 C
XPBL BL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
XPBLB BLB PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
* equalizer PMOS: W 0.84 L 0.15: shorts BL to BLB so the pair ends equal even if one precharger is slow
XPEQ BL PRE_B BLB VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
* data inverter: W 0.42 / 0.84 L 0.15: minimum, it only drives the two stack gates (DB)
XDIP DB D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1
XDIN DB D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* write stacks: W 1.5 L 0.15 each: ~150 uA at fs 0 C 1.4 V against the cell (blk_colio); the
* WEN device at the bitline, so an idle column shows the bitline one small drain
XWBL BL WEN NBL VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XDBL NBL DB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XWBLB BLB WEN NBLB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
XDBLB NBLB D VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 nf=1
.ends sram_colio
