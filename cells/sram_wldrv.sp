* sram_wldrv: one Tacryn wordline driver with its read-underdrive legs. Hand-written.
* An inverter drives WL from SEL_B (low = row selected). Three binary-weighted PMOS legs (1, 2
* and 4 instances of one unit, sram_wlleg, on when UD0, UD1, UD2 are high) pull WL toward VSS
* against the driver's PMOS and so set WL high to VDD - dV(CODE). Every leg is the same unit
* instance, so the legs track each other bin for bin at every corner; ratios are counts.
* The legs are PMOS, as the driver's pull-up is: dV is a ratio of two PMOS currents, so it holds
* from 0 to 85 C (NMOS legs against this PMOS gave 45 % larger steps at sf 0 C than at 85 C:
* a code chosen cold then under-drove a hot read). Check: signoff sim signoff/tacryn.toml
* blk_wldrv_levels --corner sf --at vdd=1.4 --at temp=0 (and temp=85).
* A leg conducts only while its row's PMOS is on: the crowbar flows in the selected row alone;
* in an unselected row WL sits at VSS and a leg (source on WL) carries no current.
* The file is self-contained: the row decoder and the calibration monitor include it as it is.
* Ports: SEL_B, UD0 UD1 UD2 (active high), WL, VDD, VSS.
* Junction areas: W x 0.29 um for a source or drain, perimeter 2 (W + 0.29).

* sram_wlleg: one underdrive unit, WL to VSS, on while its gate UDB is low.
* pfet W 0.64 L 0.15: source on WL, so its drive falls as WL falls and the steps shrink toward
* code 7 (sf 85 C 1.4 V: about 50 mV at code 1, 22 mV at code 7; blk_wldrv_levels); L 0.15 keeps
* it in the driver PMOS's L bin, W sets the step. N-well on VDD.
.subckt sram_wlleg WL UDB VDD VSS
XU VSS UDB WL VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 nf=1
.ends sram_wlleg

.subckt sram_wldrv SEL_B UD0 UD1 UD2 WL VDD VSS
* driver PMOS: W 5.0 L 0.15: charges ~110 fF of WL (16 cells' access gates, wire, legs) from
* WLEN to 90% of its settled high in 0.56 ns (code 0) / 0.96 ns (code 7) at ss 0 C 1.4 V, and at
* full drive past 95% of VDD 0.3 ns after mid-rise at sf 85 C (the write's flat top); its
* linear-region conductance against the legs sets dV
XP WL SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
* driver NMOS: W 2.0 L 0.15: drops WL below 10% of VDD ~0.4 ns after WLEN falls at ss 0 C
* (0.74 ns with W 1.0) and holds unselected rows at VSS against cell and bitline coupling
XN WL SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* leg gate inverters, one a leg: UDi high -> UDBi low -> leg on. nfet and pfet W 0.42 L 0.15
* (minimum): each drives at most four leg gates (about 4 fF), tens of ps
XI0N UDB0 UD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI0P UDB0 UD0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI1N UDB1 UD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI1P UDB1 UD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI2N UDB2 UD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI2P UDB2 UD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* leg 0: one unit (UD0)
XL0 WL UDB0 VDD VSS sram_wlleg
* leg 1: two units (UD1)
XL1A WL UDB1 VDD VSS sram_wlleg
XL1B WL UDB1 VDD VSS sram_wlleg
* leg 2: four units (UD2)
XL2A WL UDB2 VDD VSS sram_wlleg
XL2B WL UDB2 VDD VSS sram_wlleg
XL2C WL UDB2 VDD VSS sram_wlleg
XL2D WL UDB2 VDD VSS sram_wlleg
.ends sram_wldrv
