* sram_wldrv: Tacryn wordline driver with underdrive legs
* Ports: SEL_B (low: row selected) UD0 UD1 UD2 (high: leg on) WL VDD VSS
* Self-contained: the row decoder and the monitor include it as it is.

* sram_wlleg: one underdrive unit, WL to VSS, on while UDD is high and UDB low; every leg is
* a count of this one unit, so the legs track bin for bin
.subckt sram_wlleg WL UDD UDB VDD VSS
* junction areas: W x 0.29 um for a source or drain, perimeter 2 (W + 0.29)
* NMOS W 0.42 L 1.5: saturated (gate at VDD), about half of the unit's current at code 1
XUN WL UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* PMOS W 0.42 L 0.2: source on WL, n-well on VDD; the other half, with the driver's temperature
* behaviour. Both L set the step: about 38 mV at code 1, 27 mV at code 7 (sf 85 C 1.4 V)
XUP VSS UDB WL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
.ends sram_wlleg

.subckt sram_wldrv SEL_B UD0 UD1 UD2 WL VDD VSS
* driver PMOS: W 5.0 L 0.15: charges ~110 fF of WL fast enough for the write's flat top at
* sf 85 C; its linear-region conductance against the legs sets dV
XP WL SEL_B VDD VDD sky130_fd_pr__pfet_01v8 w=5.0 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1
* driver NMOS: W 2.0 L 0.15: drops WL below 10% of VDD ~0.4 ns after WLEN falls at ss 0 C,
* holds unselected rows at VSS against cell and bitline coupling
XN WL SEL_B VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
* leg gate inverters, two a leg (UDi -> UDBi -> UDDi): the UD bus sees three minimum inputs a
* row, not the long leg gates; W 0.42 L 0.15: at most four leg gates (under 20 fF) each
XI0N UDB0 UD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI0P UDB0 UD0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XJ0N UDD0 UDB0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XJ0P UDD0 UDB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI1N UDB1 UD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI1P UDB1 UD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XJ1N UDD1 UDB1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XJ1P UDD1 UDB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI2N UDB2 UD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XI2P UDB2 UD2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XJ2N UDD2 UDB2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
XJ2P UDD2 UDB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* leg 0: one unit (UD0)
XL0 WL UDD0 UDB0 VDD VSS sram_wlleg
* leg 1: two units (UD1)
XL1A WL UDD1 UDB1 VDD VSS sram_wlleg
XL1B WL UDD1 UDB1 VDD VSS sram_wlleg
* leg 2: four units (UD2)
XL2A WL UDD2 UDB2 VDD VSS sram_wlleg
XL2B WL UDD2 UDB2 VDD VSS sram_wlleg
XL2C WL UDD2 UDB2 VDD VSS sram_wlleg
XL2D WL UDD2 UDB2 VDD VSS sram_wlleg
.ends sram_wldrv
