* sram_wldrv: one Tacryn wordline driver with its read-underdrive legs. Hand-written.
* An inverter drives WL from SEL_B (low = row selected). Three binary-weighted legs (1, 2 and 4
* instances of one unit, sram_wlleg, on when UD0, UD1, UD2 are high) pull WL toward VSS against
* the driver's PMOS and so set WL high to VDD - dV(CODE). Every leg is the same unit instance,
* so the legs track each other bin for bin at every corner; ratios are counts.
* A unit is an NMOS and a PMOS in parallel. An NMOS alone (gate at VDD, saturated) grows its
* steps toward code 7 and, against the driver's PMOS, gives 45 % larger steps at sf 0 C than at
* 85 C (a code chosen cold then under-drives a hot read); a PMOS alone (source on WL) shrinks
* its steps toward code 7 and tracks the driver in temperature. Together the steps stay within
* 24-43 mV at every corner at 1.4 V, and within 20 % from 0 to 85 C (blk_wldrv_levels:
* signoff sim signoff/tacryn.toml blk_wldrv_levels --corner sf --at vdd=1.4 --at temp=0).
* A leg conducts only while its row's PMOS is on: the crowbar flows in the selected row alone;
* in an unselected row WL sits at VSS and the legs carry no current.
* The file is self-contained: the row decoder and the calibration monitor include it as it is.
* Ports: SEL_B, UD0 UD1 UD2 (active high), WL, VDD, VSS.
* Junction areas: W x 0.29 um for a source or drain, perimeter 2 (W + 0.29).

* sram_wlleg: one underdrive unit, WL to VSS, on while UDD is high and UDB low.
.subckt sram_wlleg WL UDD UDB VDD VSS
* NMOS W 0.42 L 1.5: saturated (gate at VDD), about half of the unit's current at code 1
XUN WL UDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
* PMOS W 0.42 L 0.2: source on WL, n-well on VDD; the other half, with the driver's temperature
* behaviour. Both L set the step: about 38 mV at code 1, 27 mV at code 7 (sf 85 C 1.4 V)
XUP VSS UDB WL VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1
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
* leg gate inverters, two a leg: UDi -> UDBi (PMOS halves, on when low) -> UDDi (NMOS halves,
* on when high). The UD bus sees three minimum inverter inputs a row driver, not the legs'
* gates (the NMOS halves are long: 0.63 um2 of gate each). nfet and pfet W 0.42 L 0.15
* (minimum): each drives at most four leg gates (under 20 fF), tens of ps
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
