# Tacryn design notes

Why each block, bench and script is built as it is: the operation, the sizing arguments and what
was measured. A source file carries its title, its ports and the reason beside each device; the
argument is here, one section a block or script. What failed on the way, with its cause and fix,
is in [`failures.md`](failures.md); the blocks over every corner crossing are in
[`crossings.md`](crossings.md); the user's figures are in the [datasheet](datasheet.md).

Runs are `signoff sim signoff/tacryn.toml BENCH --corner C --at vdd=V [--at temp=T]` from the
project's root (shortened below to `BENCH --corner C --at vdd=V`). The corners take their own
temperature unless one is given: tt 27 C, ss 0 C, ff 85 C, sf 85 C, fs 0 C. Figures without
mismatch unless a sample count is named; schematic transistors unless the extracted array is.

Junction areas, every hand-drawn device: one contact a diffusion, 0.29 um long, so ad = as =
0.29 W and pd = ps = 2 (W + 0.29).

## Bitcell (`cells/sram_half6t.sp`, `cells/sram_cell6t.sp`)

The cell is two identical halves, each an access nfet, a pull-down nfet and a pull-up pfet; the
cell joins X0 (Q, on the BL side) and X1 (QB, on the BLB side), inner nodes `v(xc.q)` and
`v(xc.qb)` of an instance `xc`. A half's two gates are separate ports (GP, GN): in the cell both
are the other storage node, and a bench can put an aging source in series with one gate
(`snm_aged`) or break the loop to draw a butterfly on these very devices (`snm_cell`, `snm_cal`).

- Access = pull-down, nfet 0.55/0.15 (beta 1). The wordline level, not a width ratio, sets the
  read ratio: with the full wordline the cell misses the read margin at the weakest read (sf
  85 C), and the underdrive code picked by the monitor restores it. The width is set by the
  write at the full wordline, whose weakest corner is fs 0 C.
- The pull-down is the same device as the access: one model bin, and the monitor's replica
  copies both with one subcircuit.
- Pull-up pfet 0.42/0.30: long and weak, so the full-wordline access writes through it.

## Array and replica column (`cells/gen_array.py`, `cells/sram_array.sp`)

`cells/gen_array.py` types the array out (`make netlists`); `--name sram_array_pex` types the
same array under the name of the cell whose Magic extraction the access bench simulates
(`signoff/parts/cell.toml`). The netlist holds:

- 256 `sram_cell6t`, one line each: cell (r, c) on WLr, BLc and BLBc.
- The replica column: 16 `sram_half6t` on RBL with GP = GN = VDD, so the pull-up is off, the
  pull-down on and Q held at 0: each half pulls RBL through its access while its wordline is
  high. K of them (rows 0..K-1) have their wordline on RWL, the other 16 - K on VSS as load, so
  RBL carries 16 access drains and the same wire as a bitline (equal capacitance) and falls
  about K times faster than a read bitline. K = 4: at 1.4 V RBL crosses VDD/2 (0.7 V down) when
  a bitline has split about 0.7/4 = 175 mV, above the 100 mV the sense amplifier needs, with
  room for a cell at -4 sigma. A tt 1.4 V transient of the array alone (ideal 0.1 ns WL and RWL
  edges, WL high at VDD - dV; a design deck, not kept) gave a split of 222, 214, 210 and 206 mV
  at the RBL crossing for dV = 0, 0.2, 0.3 and 0.4 V (the replica slows as RBL falls: a ratio of
  about 3.2), and a bitline of 14.6 fF near VDD. The control starts the replica row
  ahead of the rows by about the trip-to-SAE delay, so the split at SAE is 176-420 mV over the
  corners, codes 0 and 7 and both supplies (Control, self-timing).
- The dummy ring as `layout/array.py` draws it (LVS matches it; the extraction brings the wire
  capacitance): a dummy row on each side of the array's two halves (rows 0..7 and 8..15, with an
  n-tap strap row between them), `XD<d>_<column>`, wordline and bitlines on VSS (its bitline
  contacts go to the VSS rail, so a bitline carries only its 16 cells); a dummy column on each
  side, `XDL<row>` on the row's wordline and `XDR<row>` on the replica's (RWL or VSS), both with
  bitlines on VDD; `XD<d>_L` and `XD<d>_R` at the corners (wordline and bitlines on VSS);
  `XRD<d>`, a replica half-cell in each dummy row, its access gate and bitline contact on VSS.
  Each bitline and RBL carries 16 access drains.

## Drawn array (`layout/array.py`, `layout/plot.py`, `layout/array_bl.sp`)

`python3 layout/array.py` (`make layout`) draws the array with gdstk under the standard logic
rules of sky130A (no `areaid:ce`). Units are um; x runs along the wordline, y along the
bitline. Device sizes are those of `cells/sram_half6t.sp`.

- The bitcell is two identical halves, the second turned by 180 degrees about the cell centre.
  A half is one vertical n column (pull-down, then access, the channel 0.55 wide all along)
  and the pull-up on the shared p column in the middle; its gate poly turns up beside the p
  column and is contacted by the other half's storage-node li, so the cross-coupling needs no
  metal.
- Rows are mirrored in y (the VSS, VDD and substrate-tap contacts on a row edge are shared) and
  columns in x (a wordline-poly contact sits on the shared column edge).
- Layers: li inside the cell; met1 carries the VSS rails on the row edges (stepping into the row
  around the VDD contact's via stack) and the wordline in the middle of the row; met2 carries
  BL, BLB and VDD along the columns.
- Taps: a p tap on each n column in the row edge that has no source contact (inside every
  cell); n taps in strap rows at the bottom, the middle and the top, so each p diffusion is
  within 10 um of one (LU.3 allows 15 um).
- Dummy ring: a row of cells on each side of every strap (wordline on VSS, bitline contacts on
  the VSS rail, so a bitline carries only its 16 cells) and a column of cells on each side
  (bitlines on VDD; the left one on the row's wordline, the right one on the replica's), so
  every active cell has cells as neighbours.

The cell is 3.29 x 1.78 um (5.86 um2) and the array 63.57 x 40.22 um, as `python3
layout/array.py` prints them. `layout/plot.py` draws the PNGs of the datasheet from the GDS
(`make layout-plots`).

`layout/array_bl.sp` measures a bitline's capacitance on the extracted array: BL0 is ramped
from VDD - 0.2 V to VDD, and the charge its source gives, over 0.2 V, is the capacitance (its
access drains, wire to ground and to its neighbours); the other bitlines and RBL sit at VDD, as
precharged, the wordlines and RWL at 0. Row `bl_cap` of `signoff/array.toml` (`signoff run
signoff/array.toml`): 16.40 fF worst, at ss.

## Wordline driver (`cells/sram_wldrv.sp`)

An inverter drives WL from SEL_B (low = row selected). Three binary-weighted legs, 1, 2 and 4
instances of one unit (`sram_wlleg`, on while UD0, UD1, UD2 are high), pull WL toward VSS
against the driver's PMOS and so set the wordline's high to VDD - dV(CODE). Every leg is the
same unit instance, so the legs track each other bin for bin at every corner: the ratios are
counts. A leg conducts only while its row's PMOS is on: the crowbar flows in the selected row
alone; in an unselected row WL sits at VSS and the legs carry no current. The file is
self-contained: the row decoder, the control's dummy load and the monitor include it as it is.

- The unit is an NMOS 0.42/1.5 and a PMOS 0.42/0.2 in parallel. An NMOS alone (gate at VDD,
  saturated) grows its steps toward code 7 and, against the driver's PMOS in its linear
  region, gives steps 45 % larger at sf 0 C than at 85 C (a code chosen cold would under-drive
  a hot read); a PMOS alone (source on WL) shrinks its steps toward code 7 and tracks the driver
  in temperature. The two in parallel share the unit's current about evenly at code 1, and
  their lengths set the step. `blk_wldrv_levels --corner sf --at vdd=1.4`: steps 38.1 mV at
  code 1 and 27.0 mV at code 7, dV(7) = 222.2 mV; `--at temp=0`: steps 37.0-40.9 mV, dV(7) =
  270.2 mV. Over the 28 corner crossings the steps stay within 24.1-43.1 mV at 1.4 V (`make
  crossings`, `doc/crossings.md`).
- Step bounds (rows `leg_step_min`, `leg_step_max`, `signoff/parts/periphery.toml`): every code
  must lower the wordline, or the SAR's order breaks. The coarsest step counts at 1.4 V, where
  the SNM rows bind: the read SNM gains 0.415-0.45 mV a mV of underdrive (`snm_cell`, wl_dv 0
  to 0.4 V), so a 45 mV step is at most 20 mV of SNM at the low codes, where the fast corners
  settle, and 36 mV (15 mV of SNM) from code 4 up.
- Driver PMOS W 5.0 L 0.15: it charges about 110 fF of wordline (16 cells' access gates, wire,
  legs) and must bring the write's wordline past 95 % of VDD 0.3 ns after mid-rise at sf 85 C
  (the write's flat top, `wl_levels`); its linear-region conductance against the legs sets dV.
  WLEN to WL at 90 % of its settled high: 0.45 ns at code 0 and 0.58 ns at code 7
  (`blk_rowdec --corner ss --at vdd=1.4`). Crowbar of a row at code 7: 176 uA at sf 85 C, 189
  uA at tt (`ileg_c7_ua`).
- Driver NMOS W 2.0 L 0.15: drops WL below 10 % of VDD 0.40 ns after WLEN falls (code 0,
  `blk_rowdec --corner ss --at vdd=1.4`) and holds unselected rows at VSS against cell and
  bitline coupling.
- Leg gate inverters, two a leg: UDi to UDBi (the PMOS halves, on when low) to UDDi (the NMOS
  halves, on when high). The UD bus then sees three minimum inverter inputs a row driver, not
  the legs' gates (the NMOS halves are long: 0.63 um2 of gate each). Minimum devices: each
  drives at most four leg gates (under 20 fF) in tens of ps.

## Row decoder (`cells/sram_rowdec.sp`)

Two 2:4 predecoders (NOR2 of true and complement address bits) and one NAND3 a row of (A1A0
line, A3A2 line, WLEN); its output is the row's SEL_B (low = selected), which the inverter in
`sram_wldrv` turns into WL. RWL's SEL_B is the control's RSEL_B, one gate from CLK, so RWL leads
the rows (Control, self-timing); its driver has the same legs on the same UD nets, so the replica
column sees the read's underdriven wordline, and an NMOS gate (W 2.0 L 1.0) loads RWL like a row.
The addresses come from the control's latches and settle before WLEN rises; WLEN falls before
they change, so no other row glitches. The control drives WLEN straight into the 16 NAND3 inputs
(about 42 fF), and each of UD0..UD2 into the 17 drivers' leg-gate inverters.

`blk_rowdec --corner ss --at vdd=1.4`: WLEN to WL 0.46 ns (code 0) and 0.58 ns (code 7); to RWL
0.37 and 0.50 ns, through a kit inv_4 on WLEN that stands in for the control's RSEL_B (in the
macro RSEL_B comes one gate from CLK, ahead of WLEN); settled high 1179 mV at code 7; off
0.41 ns; the highest unselected wordline 0.20 mV.

## Column I/O (`cells/sram_colio.sp`)

Precharge: PRE_B low turns on two PMOS to VDD and one PMOS between BL and BLB. Write: WEN high
pulls BL low through a two-NMOS stack when D = 0, and BLB low when D = 1; with WEN low both
stacks are off and the bitlines float for the cells and the sense amplifier. The control keeps
PRE_B high (off) while WEN is high, so the two never fight.

- Write stacks W 1.5 L 0.15 each (about 0.75 um effective a stack): about 150 uA at fs 0 C
  1.4 V. The WEN device sits at the bitline, so a column with WEN low shows the bitline one
  small drain.
- `blk_colio --corner fs --at vdd=1.4`: BL below 100 mV 0.25 ns after WEN, the cell flipped
  0.23 ns after WEN (`write_bl_ns`, `flip_ns`); `blk_colio --corner ss --at vdd=1.4`: both
  bitlines within 10 mV of VDD 0.95 ns after PRE_B falls (`pre_ns`).

## Sense amplifier (`cells/sram_sa.sp`)

An NMOS-input StrongARM latch and a NOR set-reset output latch. The inputs sit near VDD
(precharged bitlines), which suits an NMOS input pair. SAE low: the four reset PMOS hold XO,
XOB, P and PB at VDD, the tail is off, and no static current flows. SAE high: the pair
discharges P, PB and XO, XOB; the cross-coupled inverters regenerate, and the side whose
bitline is lower keeps its output high: BL > BLB gives XO low, so Q = 1 (the cell's BL-side
node stores 1). With XO and XOB both high (reset: SAE low through writes and idle) the NOR latch
behind two buffer inverters holds Q until the next SAE; Q is buffered from the latch by one
inverter.

- Offset: with inputs near VDD the input pair has a large overdrive and little gain ahead of
  the latch, so the latch devices dominate. The latch NMOS (W 3.0 L 0.30, 0.9 um2) and PMOS (W
  1.0 L 0.30) are long for their mismatch; the input pair (W 2.5 L 0.6, 1.5 um2 each) gives
  about 6 mV sigma alone (`blk_sa_offset` with the latch devices made W 8 L 2 in a copy), and
  loads each bitline with a few fF. `blk_sa_offset --corner tt --at vdd=1.4 --samples 100`:
  sigma 9.1 mV; at sf 85 C (`--corner sf`, 40 samples): 10.3 mV.
- The buffer inverters give XO and XOB one identical load each, in the same state at every SAE
  rise, so the output latch's state loads neither side (S = NOT XO, R = NOT XOB, both low while
  SAE is low). NOR latch: QN = NOR(S, QI), QI = NOR(R, QN); S high (XO low) sets QI = 1, QN = 0.
- `blk_sa --corner ss --at vdd=1.4`: SAE to Q 0.83 ns (the tail, W 3.0, makes it quick), Q
  moves 0.37 mV while SAE is low.

## Control (`cells/sram_ctrl.sp`)

Kit `sky130_fd_sc_hd` cells and hand transistors: the replica bitline's precharge and its load,
and the dummy UD net's load (20 leg-gate inverters).

- Ports. Inputs CLK, RST_N, CE, WE, A0..A3, D0..D15, CODE0..2, CAL_DONE and RBL (the replica
  bitline); outputs WLEN, UD0..2, WEN, PRE_B, SAE, RSEL_B (the replica row's select, low: RWL
  up), the latched A_L0..A_L3 and D_L0..D_L15, and RST_S (RST_N taken on CLK's fall: the search
  logic's reset); VDD, VSS. The row decoder takes WLEN (high: the addressed row may rise),
  RSEL_B, UD0..2 and A_L, and drives WL0..WL15 and RWL.

- Inputs. CE, WE, A0..A3 and D0..D15 are taken by latches that are transparent while CLK is low
  and close at CLK rise: they are sampled at the rise (set-up before it; they close about 0.2 ns
  after it, behind the clock buffer, which is their hold time) and held through the high phase,
  in which the access runs. The decode and the go terms are
  thus settled before the edge, and CLK rise reaches WLEN through two gates.
- CAL_DONE has its own register, a flip-flop on the falling CLK edge (reset by RST_S): the
  search raises CAL_DONE just after a rising edge, the register takes it at the next fall, and
  the first access runs at the first rising edge after CAL_DONE, with CODE already steady (the
  search sets CODE one clock before CAL_DONE).
- RST_N is taken by two falling-edge kit flip-flops (XRS1, XRS2, their own resets tied off):
  their output RST_S moves only just after CLK's fall, when every wordline is down, and resets
  the go terms, the CAL_DONE register and the search logic (`doc/logic_and_model.md`, reset and
  re-calibration).
- GO = CE_L & CAL_DONE_R & RST_S; RGO = GO & !WE_L (read); WGO = GO & WE_L (write).
- Read (CLK rise, RGO): PRE_B rises (bitline and replica-bitline precharge off); RSEL_B falls
  one gate after CLK, and the replica row's driver raises RWL; WLEN rises two gates after CLK,
  and the row's NAND3 and driver raise its WL. UD is already CODE (it is CODE whenever no write is
  under way), so both drivers' legs are settled before either wordline rises. The four replica
  cells pull RBL; RBL below the trip inverter's threshold gives TRIP, which ends RWL and fires SAE;
  SAE ends WLEN, so the row falls. RBL stays low until precharge, so SAE and both stops hold
  through the high phase; CLK fall drops SAE (the sense amplifier's output latch holds Q) and
  PRE_B (precharge returns). A write raises no RWL (RSEL_B needs RGO).
- Write (CLK rise, WGO): WRITE rises; PRE_B and WEN rise (the column drivers pull one bitline
  low); UD0..2 and the dummy UD net UDD fall; WLEN waits for UDD low, so the row rises at the
  full wordline; a delay line ends the pulse (write done). CLK fall ends WRITE: WEN falls, UD
  returns to CODE about 10 ns before the next rising edge, and precharge returns.
- RST_S low (RST_N taken on two falling edges): GO = 0: no wordline, PRE_B low (precharge on), WEN and SAE low, CAL_DONE_R = 0.
- The UD buffers (buf_4, buf_8, buf_16) were sized when the UD nets drove the leg units' gates
  (17, 34 and 68 units); since the legs have their gate inverters each UD net drives 17 inverter
  inputs (one in each row driver and the replica row's), and the nets are no longer equal: the
  and2 that drives buf_16's input is the slowest stage, so UD2 falls last, 11-21 ps after UD0 and
  UD1 at tt, sf and fs 1.4 V (`signoff sim signoff/tacryn.toml wl_levels --corner tt,sf,fs --at
  vdd=1.4`, which prints the fall times). The dummy UD net UDD is UD2's path with more load: the
  same and2 (its CODE input high) and buf_16, on 20 inverters identical to a row's leg-gate
  inverter (17 and three more), so it falls after every UD net; the write's WLEN waits for UDD
  low (row `ud_dummy_lag` >= 0 ps at tt, sf and fs 1.4 V). It replaces five idle `sram_wldrv`
  copies (140 kit devices) whose five inverter inputs let UDD fall 19 ps before UD0 at sf 85 C
  (`doc/failures.md`). DR-1's write figure measures the outcome (lowest write wordline 99.96 % of
  VDD over its flat top at sf 85 C, 99.96 % at fs 0 C).
- Write done: three dlygate4sd3_1 (about 1.3 ns at ss 0 C 1.4 V). The pulse must cover the
  cell's flip at fs 0 C (0.23 ns, `blk_colio --corner fs --at vdd=1.4`) and leave the flat top
  that DR-1 measures. `wl_levels --corner tt --at vdd=1.4`: write wordline pulse 2.46 ns, its
  lowest point over the flat top 99.96 % of VDD; the read's wordline 1.3 mV under its settled
  level (headroom 11.3 mV against DR-1's 10 mV; the row now stops on SAE, later than it stopped on
  TRIP, so it comes closer to its settled level: 18.8 mV of headroom before); CLK to WL 0.85 ns,
  WL to SAE 0.17 ns, SAE to Q 0.65 ns, CLK to Q 1.58 ns (1.99 ns before); no read error. At sf
  85 C (`--corner sf`): headroom 13.4 mV (20.1 before), write minimum 99.96 %, CLK to Q 1.48 ns.

### Self-timing: the replica technique

The sense amplifier needs a split of a few times its offset (`blk_sa_offset`: mean 0.2 mV, sigma
8.7-8.8 mV at ss and fs 0 C 1.4 V, 40 samples), while a 16-cell bitline falls at 1-5 V/ns across
the corners, codes and supplies. So the time from the row's rise to SAE must follow the cell's
current, not a gate delay. The replica column (K = 4 half-cells on RWL, 16 drains on RBL, the
array's own devices and wire) gives that time: RBL falls about K times as fast as a read bitline,
so when it has fallen to the trip inverter's threshold a bitline has split by about
(VDD - Vtrip) / K, at every corner. The gates from RBL's crossing to SAE (trip inverter inv_2,
nand3_4, inv_12 into 16 amplifiers, about 0.5 ns at tt 1.4 V and 0.69-0.74 ns at ss 0 C) would
add their own delay times the bitline's slope; the previous cut, RWL with the rows, gave 1360 mV
at tt 1.4 V (`wl_levels`, RBL to SAE 0.50 ns).

As in Amrutur and Horowitz ("A replica technique for wordline and sense control in low-power
SRAMs", IEEE JSSC 1998), the replica path starts earlier by about those gates' delay:

- RSEL_B = !(CLK & RGO & !TRIP), one nand3_2 from CLK straight to the replica driver's SEL_B (a
  port of the decoder), while a row waits for XWLR, XWLEN (nand2_4 into 16 NAND3 inputs) and its
  NAND3: RWL leads the row by two NAND stages (before RWL had its load, below: 0.52-0.53 ns at
  tt 1.4 V and 0.73-0.75 ns at ss 0 C 1.4 V, against 0.50 and 0.69-0.74 ns from RBL's crossing to
  SAE, in `read_path` with RWL, RBL and TRIP measured). Lead and chain are both kit gates, so they
  scale together with corner and supply, and what is left between the row and SAE is the
  replica's discharge. The replica row keeps its `sram_wldrv` on the UD nets, so it sees
  the read's code. TRIP ends RWL (RBL stays low until precharge): no leg crowbar in the replica row
  after the trip, and none in writes.
- The row stops on SAE (WLEN's read term CLK & RGO & !SAE, SAEB from an inv_1 on SAE), since
  TRIP now comes before the row is up.
- RWL's load: an NMOS gate W 2.0 L 1.0 (about 17 fF) in the decoder, so RWL rises like a row's
  wordline (a row carries 32 access gates and 17 fF of wire, RWL 12 gates and 7 fF in the
  extraction). Without it RWL rose faster than the row, and where Vt is a large part of VDD (ss
  0 C 1.4 V) the replica started well ahead of the bitline: 52 mV at code 0 (`doc/failures.md`).
- RBL's load: an NMOS gate W 0.42 L 1.0 (about 4 fF) in the control, a part of the load that a
  bitline carries in its slice (the amplifier's input gate, the slice's drains) and RBL does not.

The split at SAE, from the reduced read path (`read_path --corner C --at vdd=V`, every corner
at its temperature, codes 0 and 7; `signoff sim signoff/tacryn.toml read_path --at
vdd=1.4,1.95 -j 2`):

| Corner | 1.4 V code 0 / code 7, mV | WL to SAE, ns | 1.95 V code 0 / code 7, mV | WL to SAE, ns |
|---|---|---|---|---|
| tt 27 C | 210.0 / 255.4 | 0.127 / 0.219 | 395.5 / 374.9 | 0.077 / 0.105 |
| ss 0 C | **176.3** / 231.9 | 0.153 / 0.298 | 400.2 / 392.9 | 0.090 / 0.129 |
| ff 85 C | 227.2 / 255.9 | 0.100 / 0.149 | 379.3 / 366.0 | 0.067 / 0.085 |
| sf 85 C | 248.9 / 258.2 | 0.117 / 0.167 | **420.3** / 404.2 | 0.081 / 0.099 |
| fs 0 C | 233.1 / 281.4 | 0.163 / 0.307 | 363.7 / 348.2 | 0.078 / 0.117 |

Floor 176.3 mV (ss 0 C 1.4 V, code 0; the fast replica at code 0 makes code 0 the lower one at
1.4 V), ceiling 420.3 mV (sf 85 C 1.95 V, code 0); 176.3 mV is 5.0 times the amplifier's |mean| +
4 sigma at ss (35.0 mV) and 233.1 mV 6.6 times at fs (35.3 mV). The splits at 1.95 V are 1.6-2.2
times those at 1.4 V: the replica's share grows with VDD - Vtrip, so the supply, not the corner,
spends most of the 3:1 room between 150 and 450 mV.

## Monitor (`cells/sram_monitor.sp`)

One trial is a flip test: WR0 writes the replica to S0 = 0 (S1 = 1) with the full wordline;
TRIAL holds the replica wordline at the trial code with the replica bitlines at VDD; the
wordline drops; STROBE fires the comparator (`cells/sram_moncmp.sp`) on S0 against the ladder's
mid-rail tap. CMP = 1: S0 above the tap, the replica flipped, the code is too strong. The SAR in
`rtl/tacryn_cal.sv` looks for the smallest code that does not flip it.

The replica is copies of the array cell's half: `sram_half6t` instances, and on the stored-0
side device copies of it (the same W, L and junctions), no `m=`; every device's source is on
VDD, VSS or a replica node, and the ladder's taps drive gates only. Its skew is counts of
identical devices:

- 6 access copies against 4 pull-downs on S0, 6 pull-downs against 4 pull-ups on S1. Counts of
  4-6 on the cell's own paths alone move the replica's flip by only about 65 mV of the cell's
  read SNM at sf 85 C: a series noise source supplies the rest of the margin.
- The noise source is a degeneration of the four stored-0 pull-downs: their sources sit on a
  node PS, tied to VSS through access copies. In the trial the read current through the
  pull-downs raises PS and with it S0, which is how the SNM itself is defined (a series source
  at the inverter), and the amount is a ratio of nfets (the access devices' current against
  the pull-down and degeneration conductance), as the cell's own read bump is. A deeper code
  lowers the read current and relieves the replica as it relieves the cell; a weaker pull-up
  (sf, or a +|Vt| shift) lowers the trip of the stored-1 side and flips it at a lower code.
- The degeneration's gates set its slope in temperature and supply. Eight copies in parallel
  have their gates on the mid-rail tap (0.7 V at 1.4 V, near threshold: their conductance
  rises hot, so the replica leans cold) and two series pairs on the 3/4 tap (above threshold:
  their conductance falls hot, so it leans hot); the mix cancels at 1.4 V, where the SNM rows
  bind. The forced-level bisection of `benches/tracking.py` puts the replica's flip at sf 1.4 V
  at 55 mV of underdrive at 0 C and 51 mV at 85 C (sixteen on the mid-rail tap alone: 79 and
  42 mV; `doc/failures.md`, R-18). The taps are ratios of VDD, so the noise source grows with
  the supply much as the read current does. The count sets the margin: more copies, a smaller
  source, smaller codes.
- The first cut's disturb (twelve access copies in series from S1 to VSS on RWL, with three
  clamp pairs from VDD to S1) pulled S1 with strongly driven nfets against the stored-1 pfets:
  cold it picked two or three codes more than hot at tt, ss and ff 1.4 V, and at sf 0 C the
  clamps held S1 up into a middle state in which the wordline's fall, not the disturb, decided
  codes 0-5. Both are gone (`doc/failures.md`, R-18).
- The replica bitline RBL0 (stored-0 side) is !WR0: low to write S0 = 0, at VDD through the
  trial; RBL1 is VDD itself. Its pull-ups, 4 x W 8, hold RBL0 within 70 mV of VDD against six
  access copies at code 0 (sf 85 C 1.4 V): a bitline that sags hides part of the disturb, most
  where the PMOS is slow. Its pull-down (W 2 L 0.3) writes against the four stored-0 pull-ups;
  L 0.3 for its leakage while the monitor is off. Break-before-make: the pull-down's gate BNG =
  WR0 & WR0D rises late and falls at once, the pull-ups' gate BPG = WR0 | WR0D rises at once
  and falls late (WR0D: WR0 through two kit inverters), so the two never conduct together.
- The reference ladder: four `res_high_po` units w 0.35 l 10 (about 10 kohm each, 40 kohm with
  the switch), the comparator's tap at mid-rail, the enable NMOS at the bottom: 35 uA at 1.4 V
  and 49 uA at 1.95 V while EN is high (about 40 % of the search's average at 1.4 V). The tap's
  source resistance (about 10 kohm) with its MIM settles in under 1 ns. With EN low no current
  flows and the taps rest at VDD (no gate floats; the degeneration is then fully on, and a held
  replica draws no current through it).
- The tap's MIM, 4 x 4 um (about 32 fF), is sized from the decision margin: S0 rests near 0 or
  VDD and the tap at VDD/2, and the comparator's kick and the degeneration gates' coupling move
  the tap by 11.6-38.2 mV (`kick_mv` of `search --corner C --at vdd=V`, every corner, 1.4 and 1.95 V),
  far under that margin.

Without mismatch the monitor's codes, 0 C / 85 C (`search --corner C --at vdd=V`, figures
`code_cold`, `code_hot`; the sweep of the eight codes at each temperature):

| Supply | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 1.4 V | 0 / 0 | 0 / 0 | 0 / 0 | 2 / 2 | 0 / 0 |
| 1.95 V | 1 / 1 | 0 / 1 | 2 / 3 | 3 / 4 | 0 / 0 |

(The first cut's, 1.4 V: tt 2/0, ss 2/0, ff 3/0, sf 3/3, fs 0/0.) At every strobe of those
sweeps and of the RTL's own search S0 rests at a rail: `s0_strobe_margin_pct`, the smallest
|S0 - VDD/2| in % of VDD, is 50 % at every corner and supply (rows `monitor_strobe_margin`,
at least 25 %, and `monitor_cold_hot_code`, within one step). A trial that leaves the held state
at sf 0 C 1.4 V ends TRIAL in the read-loaded flipped state (S0 0.77 V, S1 0.53 V at codes 0
and 1), which regenerates to the flipped rail after the wordline's fall at every step ceiling
tried (0.02 to 1 ns); code 2 ends clearly held (S1 1.36 V). Over 200 dies at sf 0 C 1.4 V
(`make monitor-mc`) the cold codes have mean 2.12 and sigma 0.85 step (mean + 4 sigma 5.51,
against 7), the hot ones 2.06 and 0.75.

## Monitor comparator (`cells/sram_moncmp.sp`)

An NMOS-input StrongARM with a NAND set-reset latch decides INP (the replica's S0) against INN
(the ladder's mid-rail tap) on each rising edge of CK; OUT = 1 when INP was above INN, held
until the next decision. With CK low the outputs and the input pair's drains are reset to VDD
and the tail is off: no static current, and the latch holds. After a trial INP rests near 0 V
(held) or near VDD (flipped), so the decision has about VDD/2 of margin: every device is small,
and the NMOS inputs have VDD/2 of gate voltage on the tap side at 1.4 V 0 C, where a PMOS-input
StrongARM with its inputs near 0.35 V could not fire (three PMOS in series, no headroom).
`blk_moncmp --corner tt --at vdd=1.4`: no wrong decision of four (a held and a flipped replica,
0 and 85 C); `doc/crossings.md`: none at any of the 28 crossings.

## Block benches (`benches/blk_*.sp`, `benches/wl_levels.sp`)

Each bench drives its block through kit `sky130_fd_sc_hd` buffers fed by PWL sources (200 ps
edges) and prints its figures as `name = number`; the stimulus and each figure's definition
stand beside the sources and measures in the deck.

- `blk_wldrv_levels`: one driver a code, each selected, each wordline loaded with a row's 16
  cells (bitlines at VDD), so a settled level is that of a selected row on a read; an operating
  point. Rows `leg_step_min` and `leg_step_max`; its deck is also the model's leg run
  (`benches/model.py`).
- `blk_rowdec`: row 5 selected, WL5 and RWL loaded with 16 cells and 16 x 0.5 fF of estimated
  wire, the other rows with 50 fF each; codes 0 and 7.
- `blk_colio`: one column with 20 fF a bitline (16 cells' drains and wire) and one cell storing
  1 on its BL side, its wordline high through the write, so the driver pulls BL down against
  the cell's pull-up and access.
- `blk_sa`: bitlines through 1 kohm into 20 fF, split 100 mV (the access budget's split at
  SAE); two decisions, and the split reversed while SAE is low.
- `blk_sa_offset`: a 12-step bisection over the split (+-80 mV, 0.04 mV resolution), one
  mismatch draw a run (it persists across `alterparam` and `reset`). Rows `sa_offset_ss_*` and
  `sa_offset_fs_*`: mean and sigma of 40 draws at the split's floor corners, ss and fs 0 C 1.4 V
  (`blk_sa_offset --corner ss,fs --at vdd=1.4 --samples 40`: mean 0.22 and 0.24 mV, sigma 8.69
  and 8.77 mV), and goals that hold the floor at 3 (|mean| + 4 sigma) at each.
- `read_path` (R-16, R-21): the reduced read path: the control and the decoder whole; of the array
  row 5, columns 1 and 2 (the read columns, storing 1 and 0) and the replica column, as
  `cells/gen_array.py` types them, each net with the wire that Magic's extraction of the drawn
  array puts on it (a bitline 9.9 fF, a wordline 16.9 fF, RWL 6.9 fF, RBL 8.8 fF, summed from its
  capacitors); the other 14 columns' row-5 cells, slices and amplifiers on one lumped pair, so
  WL5, PRE_B and SAE carry their whole loads. CODE from a source; one read at code 0, then
  (`reset`, a second transient) at code 7; trtol 1 as the macro's timing decks. 38-40 s a point on
  one thread. At ss 1.4 V its code-7 access, 2.332 ns, is within 0.1 % of the whole macro's on the
  extracted array (2.330 ns, `access --corner ss --at vdd=1.4`). Rows `bl_split_floor` (>= 150 mV)
  and `bl_split_ceiling` (<= 450 mV) at every corner, 1.4 and 1.95 V; `bl_split_floor_ss` and
  `_fs` at the floor's corners for the goals against the amplifier's offset; `read_path_errors`.
- `blk_moncmp`: two monitors with EN high and the replica wordline off, one holding S0 = 0 and
  one S0 = VDD, each comparator's latch started the other way, so only a decision gives the
  right CMP; read at 40 ns, where the RTL takes it, at 0 and 85 C.
- `wl_levels` (DR-1): control, decoder, array, 16 column slices and 16 sense amplifiers; CODE
  held at 7; a write of row 5 at the 40 ns edge, then two reads. The settled read level comes
  from a reference `sram_wldrv` held selected at code 7 in the same deck.

## SNM extractor (`tools/snm.py`)

The largest axis-parallel square between two monotonic curves. With both transfer curves
decreasing, a square fits in a lobe exactly when its two diagonal corners do, so the largest
square lies on a 45-degree line Q - QB = c. Along such a line curve A (Q = u, QB = fA(u)) is
met at Q_A(c), from u - fA(u) = c, and curve B (Q = fB(u), QB = u) at Q_B(c), from fB(u) - u =
c; s(c) = Q_A(c) - Q_B(c) is the side of the square whose diagonal joins the two points.

- The curves cross where s(c) = 0; a crossing where the loop gain fA'(Q) fB'(QB) exceeds 1 is
  the metastable point, the others are the stable states. The lobes are split at the metastable
  crossing c_m, not at Q = QB: a skewed cell's metastable point lies off the diagonal, and its
  largest square can lie across it.
- Fixed lobe (upper left: Q low, QB high, stored 0 on the Q/BL side), c < c_m: s > 0 where the
  eye is open; NAME_mv = max s(c) over c < c_m. Other lobe (lower right), c > c_m:
  NAME_other_mv = max -s(c) over c > c_m. NAME_min_mv is the smaller.
- A read-loaded cell whose inverters have a gain under 1 mid-rail can hold a third, middle state
  between two metastable crossings; each stored value's lobe then ends at the metastable
  crossing next to it (the fixed lobe at the first, the other lobe at the last), and the middle
  state's small lobes count for neither. Crossings whose curves run within 1 mV of each other in
  between count as one.
- A cell with one state has no metastable crossing and one lobe closed (the curves crossed; the
  cell flips out of that state). The closed lobe reads minus the side of the square by which
  the crossed curves overlap where they come closest, which is <= 0; the lobes are then split at
  the open lobe's largest square (the closed one lies on the far side of it from the stable
  state). So a cell that flips reads <= 0, and the figure passes continuously through zero as a
  lobe closes: its statistics stay those of one near-normal quantity.

`tests/test_snm.py` checks the method on analytic butterflies whose squares are known by hand.

## Sizing tables (`tools/sizing/build_tables.py`)

Device tables of `nfet_01v8` and `pfet_01v8` at 1.4 V and 27 C, corners tt, sf (fast nfet, slow
pfet) and fs (slow nfet, fast pfet), from ngspice sweeps run in batch mode, one process of one
thread at a time; the mismatch runs are count-bounded (SAMPLES copies of each size).

- `ids.csv`: corner, type, w_um, l_um, id_ua, vth_lin_mv, vth_sat_mv, gmid_03..gmid_14. id_ua
  is the drain current at |Vgs| = |Vds| = 1.4 V; vth_* the constant-current threshold, |Id| =
  100 nA * W/L, at |Vds| = 0.05 V (lin) and 1.4 V (sat); gmid_NN the gm/ID in 1/V at |Vds| =
  0.7 V and |Vgs| = NN/10 V.
- `sigma.csv`: corner, type, w_um, l_um, samples, seed, sigma_vth_lin_mv, sigma_vth_sat_mv,
  sigma_id_pct: one-device mismatch, a fixed-seed run of SAMPLES copies in the kit's CORNER_mm
  section, each copy its own draw; the sigma of the thresholds above and of id_ua.

`tests/test_sizing.py` reads the kit's drain currents back (W 1 L 0.15: nfet 258 uA tt, 292 sf,
224 fs; pfet 89, 72, 106 uA).

## Datasheet plots (`doc/plots/plot_datasheet.py`, `doc/plots/plot_model.py`)

`make datasheet-plots` runs, through `signoff sim`, each into its own folder under `build/hs`:

- `blk_wldrv_levels --corner sf --at vdd=1.4` and `--corner tt`: the settled wordline high of a
  loaded row at codes 0..7;
- `snm_cell --corner C --at vdd=1.4 --at wl_dv=DV0,..,DV7` at those eight levels: the read SNM at
  each code (`snm_vs_code.png`);
- `snm_cal --corner sf --at vdd=1.4 --at temp=85 --samples 0`: the nominal die's search and its
  butterflies at code 0 and at the code it reads with (`snm_butterfly.png`);
- the same with `--samples 200` (about 5 minutes on 2 cores): the read SNM at code 0 and
  calibrated, die by die (`snm_spread_sf85.png`).

The script reads what each run wrote (run.log, post.log, the butterfly files); it draws the
fixed lobe's square as `tools/snm.py` finds it and stops when the square and the run's figure
differ by more than 1 mV. `make model-sweeps model-plots` makes `model_access_supply.png` from
the model's supply sweep (`benches/model_sweeps.py`).
