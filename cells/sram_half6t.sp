* sram_half6t: Tacryn bitcell half
* Ports: BL WL Q (this side's node) GP GN (pull-up, pull-down gates) VDD VSS
.subckt sram_half6t BL WL Q GP GN VDD VSS
* junction areas: one contact a diffusion, 0.29 um long: ad = as = 0.29 W, pd = ps = 2 W + 0.58
* access: nfet 0.55/0.15 as the pull-down (beta 1: the wordline level sets the read ratio);
* sized for the write at the full wordline (write trip at fs 0 C)
XAX BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
* pull-down: nfet 0.55/0.15, identical to the access (one model bin; the replica copies it)
XPD Q GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
* pull-up: pfet 0.42/0.30, long and weak, so the full-wordline access writes through it
XPU Q GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends sram_half6t
