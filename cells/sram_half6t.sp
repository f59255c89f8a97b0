* sram_half6t: one side of the Tacryn 6T bitcell, its access device and its inverter
* Ports: BL, WL, Q (this side's storage node), GP (pull-up gate), GN (pull-down gate), VDD, VSS.
* In the cell GP = GN = the other storage node; they are apart so that a bench can put an aging
* source in series with one gate. Benches read margins on these very devices (loop broken).
* Junction areas: one contact a diffusion, 0.29 um long: ad = as = 0.29 W, pd = ps = 2 W + 0.58.
.subckt sram_half6t BL WL Q GP GN VDD VSS
* access: nfet 0.55/0.15, the same device as the pull-down (beta 1: the wordline level, not a
* width ratio, sets the read ratio); sized for the write at the full wordline (write trip at fs 0 C)
XAX BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
* pull-down: nfet 0.55/0.15, identical to the access (one model bin; the replica copies it)
XPD Q GN VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68 nf=1
* pull-up: pfet 0.42/0.30, long and weak, so the full-wordline access writes through it
XPU Q GP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends sram_half6t
