# Tacryn design failures

Each design failure met while building Tacryn: what failed, its cause, its fix, and the run
that showed it. The first cut's failures come first; the assist cell's second cut follows at
the end. Scratch decks of the design runs are not kept; where a bench in `benches/` shows the case, it is named, and Runs named by a bench in `benches/` can be
repeated with `signoff sim signoff/tacryn.toml BENCH --corner C --at vdd=V`.

## Whole macro and benches

- **The first march deck could not be judged.** `march` at tt 1.8 V ran 23 minutes and ended in
  2056 ngspice errors (`RHS "errors + (v(q0)[10390] lt half)" invalid`). Cause: the vectors
  `half` and `errors` were made in the transient's plot, and `linearize` opens a new plot that
  does not see them. Fix: every vector is made after `linearize`, from the linearized `v(vdd)`
  (benches/gen_macro.py); the same deck then gave bit_errors = 0 at tt 1.8 V.
- **A full-macro transient was too slow.** The access bench (0.82 us) took over 10 minutes with
  Sparse and a 50 ps step ceiling (stopped), 4.5 minutes with KLU and a 1 ns ceiling (tt 1.4 V). Further options changed little on 300 ns of
  the same deck: reltol 3e-3 15% faster, a 3 ns ceiling 8%, gear slower. Cause:
  about 15 ms a Newton iteration for the macro's BSIM4 devices, with only 4 time points a ns.
  Fix: KLU and the 1 ns ceiling in every full-macro deck; the march still takes about 25 minutes
  (listed as ci_time in signoff/pending).
- **Cells and latches started from the operating point.** The first full-macro decks left every
  bitcell and sense latch to the operating point, where a symmetric cell can sit at its
  metastable point. Fix: `.ic` on every bitcell (benches/array_ic_top.inc, generated) and every
  sense amplifier's output latch.

## bitcell, sizing tables, SNM extractor

- **Mismatch table in one deck.** What failed: a single ngspice deck with 300 copies of each of
  16 sizes (4800 instances) took 8 min for one corner and type. Cause: run time grows faster
  than the instance count. Fix: `tools/sizing/build_tables.py` runs one deck per size (300
  copies, about 10 s each), one process at a time.
- **Closed-lobe sign in tools/snm.py.** What failed: the first convention for a closed lobe took
  the most negative s(c) on that side of the Q = QB diagonal; on a monostable butterfly the open
  lobe of the other state reaches across the diagonal, so the closed lobe read -450 mV where the
  crossed curves overlap by 150 mV (tests/test_snm.py::test_closed_lobe_reads_negative). Cause:
  the minimum is set by the other lobe, not by the crossing. Fix: one formula for both cases,
  max s(c) on the lobe's side: the square of an open eye, or minus the overlap where the
  crossed curves come closest; continuous through zero.
- **Pelgrom bound in the sizing test.** What failed: tests/test_sizing.py bounded
  sigma(0.42/0.15) / sigma(1.0/1.0) by 8 (area alone gives 4); the kit's nfet gives 12.6.
  Cause: the short narrow nfet carries extra mismatch (voff and width terms) beyond vth0's
  3.36 mV um / sqrt(WL). Fix: the bound is 2..20; the tables, not the area law, size the cell.

## periphery (wordline driver, decoder, column I/O, sense amplifier, control)

Each entry: what failed, its cause, the fix, and the run that showed it.

### sram_wldrv: first-cut levels far too deep
- Failed: the first cut gave WL 0.18 V at code 6 (tt, 1.8 V): the legs (0.42/0.50 units)
  overpowered the 1.0 um driver PMOS, and dV grew regeneratively once the PMOS left its linear
  region (scratch sweep of PMOS width against leg units: W 1.5, L 0.5 units reached
  1.24 V of dV at 7 units, tt 1.4 V).
- Cause: unit current too large against the PMOS; dV(n) is only near-linear while dV stays well
  under the PMOS overdrive.
- Fix: PMOS W 3.0 (also for the WL rise), unit W 0.42 L 1.30 in its own subcircuit
  (sram_wlleg), so a retune is one line. blk_wldrv_levels: dV(7) = 347 mV tt, 350 sf,
  283 fs at 1.4 V.

### sram_sa: 27 mV systematic offset from the output latch
- Failed: blk_sa_offset at tt 1.4 V without mismatch gave offset_mv = 27.1.
- Cause: the NAND set-reset latch hung directly on XO/XOB; its input capacitance depends on the
  latch's state (one NAND's lower NMOS on with its source at VSS, the other's off), so the two
  StrongARM outputs carried unequal loads.
- Fix: one identical inverter on each of XO and XOB (both in the same state at every SAE rise)
  and a NOR latch behind them. Nominal offset then 0.02 mV.

### sram_sa: offset sigma 24 mV with minimum-length latch devices
- Failed: blk_sa_offset, 40 samples tt 1.4 V: sigma 24.1 mV (budget 15).
- Cause: inputs near VDD give the input pair a large overdrive and little gain ahead of the
  latch, so the latch NMOS (W 1.0 L 0.15, 0.15 um2) dominated: with the latch NMOS made very
  large the sigma fell to 6.6 mV, with the input pair made very large it stayed at 12.9 mV.
- Fix: latch NMOS W 3.0 L 0.30, latch PMOS W 1.0 L 0.30, input pair W 2.5 L 0.6.
  blk_sa_offset: sigma 9.1 mV (100 samples, tt), 10.3 mV (40 samples, sf); SAE to Q 0.83 ns ss.

### sram_rowdec: WLEN buffer in the decoder cost 0.28 ns
- Failed: blk_rowdec at ss 0 C 1.4 V: WLEN to WL 0.79 ns (code 0), 1.22 ns (code 7), of which
  0.28 ns was the decoder's own buf_8 on WLEN.
- Fix: the control drives WLEN from a nand2_4 straight into the 17 NAND3 inputs.

### sram_wldrv: WL slow to fall at the end of an access
- Failed: blk_rowdec at ss: WL below 10% of VDD 0.74 ns after WLEN fell (driver NMOS W 1.0).
- Fix: driver NMOS W 2.0 (0.42 ns with the decoder buffer removed).

### sram_wldrv: write wordline too slow for a flat top after the cell's access grew to W 1.0
- Failed: wl_levels at sf 85 C 1.4 V, code 7: wl_write_min_pct = 89.8 (limit 95) with a 3 um
  driver PMOS. The legs were off in time (UD0..2 and the dummy at 0 V 0.8 ns before WL rose);
  the wordline itself, now ~110 fF, took > 0.3 ns from mid-rise to 95%.
- Fix: PMOS W 5.0, unit leg L 1.30 -> 0.70 to keep dV(7) ~350 mV (tt/sf). wl_levels sf:
  98.2%. WLEN to WL (code 7, ss) 1.33 -> 0.96 ns. Cost: 250 uA crowbar at code 7 while a row is on.

### sram_ctrl: short write pulse at ss
- Failed: wl_levels at ss 0 C 1.4 V: write wordline pulse 0.85 ns (sf: 1.71 ns); the flat top
  left to measure was 0.3 ns.
- Cause: WLEN's write term came from a nand2_1 driving the nand2_4's input: 0.6 ns from WRGO to
  WLEN, eaten out of the two-cell delay line that ends the pulse.
- Fix: nand2_2 there, and a third dlygate4sd3_1 in the write-done line.

### sram_ctrl: RBL to SAE 0.97 ns at ss
- Failed: wl_levels at ss: RBL through VDD/2 to SAE 0.97 ns (sf 0.61 ns).
- Cause: the trip inverter (inv_1) drove the nand3_4 of SAE and another inverter with a slow edge.
- Fix: inv_2 for the trip inverter.

## calibration (monitor, search logic, search benches)

Each: what failed, cause, fix; the run that showed it.

- **Comparator never fired with a mid-rail reference.** The PMOS-input StrongARM compared S0
  with VDD/2; both input drains stayed at VSS through the strobe. Cause: a W 4 L 1 pfet_01v8
  with its gate at VDD/2 conducts 2 nA at tt 1.4 V (operating point): the long pfet's
  threshold is near 0.8 V. Fix: reference tap at VDD/4, so the reference side has 1.05 V of gate
  drive and a held S0 (near 0 V) still wins by 350 mV.
- **Replica bitline sagged 170 mV in a trial.** One W 8 pfet held RBL0 against six access
  devices at code 0 (tt 1.4 V), which hid most of the read disturb. Fix:
  four W 8 pfets; RBL0 now within about 10 mV of VDD.
- **The replica never flipped.** With the 6:4 access count alone, and even 12:4, the replica held
  at code 0 at tt and sf 1.4 V with the cell of the time (beta 2, then beta 1 at L 0.3), and with
  a series drop up to 0.45 V on the stored-1 pull-up supply at tt. Cause: the cell's read SNM at code 0 (about 260 mV tt, 207 mV sf 85 C, 1.4 V) is far above the target. First fix: stored-1 pull-up supply from a
  ladder tap at 7/16 VDD; the search then picked 3 at tt but 7 with CAL_OK = 0 at ff and sf
  1.95 V, 6 at sf 1.4 V, and moved from code 0 at 0 C to 5 at 85 C (tt): the stored-1 pull-up
  was nearly off, so the replica lost the pull-up (DR-2), and the drop, a ratio of VDD, grew
  with the supply. Fix: tap at 11/16 VDD, chosen from a sweep of the drop ratio at every corner
  and both supplies.
- **The first trial held where later ones flipped.** search at tt 1.4 V: RTL code 3, sweep
  code 1. Cause: the ladder (units l 5, 1.8 pF on the stored-1 tap) settled with a time constant
  of about 40 ns, so the first trial ran with the tap 40 mV high. Fix:
  units l 2.5 and 0.45 pF on that tap (a few ns); then RTL 3, sweep 3.
- **Comparator read too soon in snm_cal.** CMP read 3 ns after the strobe missed a flipped
  replica at sf 85 C (nominal). Fix: read at the end of the strobe clock,
  where the RTL takes it.
- **snm_cal ran every trial at the row's temperature.** ngspice's `reset` puts back the
  netlist's `.temp`, so `option temp` before a reset is lost. Fix: codes
  by `alter` of the sources, no reset; `option temp` before each analysis.
- **Control-section state lost after the first analysis.** A `let` after an analysis makes a
  vector of that plot only; the next trial's plot does not see it. Fix: make every vector before
  the first analysis (const plot).
- **`$isunknown` of a known concatenation returned 1 in this Icarus (13.0).** Fix: the bench tests
  the XOR of the outputs for x.
- **d_cosim model card in the cell did not reach the RTL.** signoff puts the project's root in
  for $ROOT in a deck, not in a cell's file; the cell's card came first in cells.spice and ngspice
  looked for "$root/build/rtl/tacryn_cal.vvp". Fix: the deck defines the model tacryn_cal_rtl.
- **The search ran at twice the clock at some corners.** search at ff 1.4 V: CAL_DONE after 11
  clocks, a trial every 3 clocks, no WR0 pulse seen. Cause: the input adc bridges had an unknown
  band (0.3 to 0.7 VDD); where a time step fell inside it on a clock edge, Icarus saw 0 -> X -> 1,
  two rising edges. Fix: one threshold (in_low = in_high = VDD/2).
- **snm_cal took 16-17 s a sample.** Cause: ten kit buf_4 bench drivers (40% of the deck's
  devices), a 0.2 ns step ceiling on every trial (450 points a trial), and two `.dc` butterflies
  of 281 points each, which in this ngspice (ngbehavior=hsa, set by signoff's .spiceinit) solve
  a full operating point at every step: about 23 Newton iterations a step with the monitor in
  the circuit, 2.5 s a sweep (the same sweep takes 2.7 iterations a step
  without hsa). Fix: kit inv_1 drivers (the cell's row driver takes UD from the monitor's code
  nets), a 1 ns ceiling (S0's peak in a trial within +0.5 to +4.5 mV of a 0.2 ns ceiling at sf
  85 C 1.4 V and ff 1.95 V, no decision changed), and the butterfly by a
  quasi-static ramp of u (0.1 V/us, 5 mV steps), about 350 iterations a sweep; against `.dc`
  at 5 mV on the same die the fixed lobe moves by -0.02 to +0.30 mV (3 samples each at sf 85 C and tt 0 C). Now 1.93-1.97 s user a sample on the
  shared machine (load about 6; ngspice alone on one sample's deck, five runs), with the monitor's four added gates in it; the first cut took 16.1-16.2 s there.
- **The trial's written state forced S1 as well as S0.** `.ic v(xm.s1)={vdd}` held S1 at VDD
  in the operating point; the S1 side's pull-ups (on the tap VS1) then charged VS1 above its
  level, and the trial ran with the replica holding better than after a real write: at ss
  1.95 V code 2 held (S0 peak 0.63 V) where the RTL's search, a 20 ns WR0 from idle, or a
  rewrite after a flipped trial all flipped (0.92 V); the sequence picked 2 against the RTL's 3
  (search, ss 1.95 V). The
  first round's snm_cal had the same .ic, so its codes leaned low. Fix: `.ic` on S0 alone (it
  picks the state); sequence = RTL = sweep at every corner since.
- **The replica bitline's restore drew 1.43 mA at ff 1.95 V.** At WR0's fall the RBL0 pull-down
  (gate WR0) and the 32 um of pull-up (gate WR0) conducted together through the edge. Fix:
  break-before-make gates (BNG = WR0 & WR0D, BPG = WR0 | WR0D); 0.87 mA there now.
- **The comparator kicked the reference tap by 5.1-8.1 mV at 1.95 V** (1.8 pF MIM). Fix: 55 x 55 um
  (about 6 pF): 1.7-2.7 mV at 1.95 V (search, all corners). The tap's
  recharge to VDD after EN falls (about 100 ns a time constant) then reached into the RTL
  deck's off-current window (0.3-2.2 uA read there); the off current is now taken static, from
  the sequence deck's operating point with EN low.
- **DR-2: the replica answers a weaker pull-up the wrong way (closed in the second cut).** With no mismatch at sf
  85 C 1.4 V, a pull-up |Vt| larger by 50 mV (gate-series sources in copies of the half-cell and the monitor) in replica and cell kept the codes (0 cold, 1 hot)
  while the cell lost 11.8 mV (207.0 to 195.2 mV); +100 mV and +200 mV LOWERED the hot code to 0
  (cell 182.4 and 155.3 mV), and so did +100 mV on the stored-1 side's four pull-ups alone. Cause, as the runs read: that pull-up's
  source is the tap VS1 at 11/16 VDD, below the level that the access device pulls S1 to in the
  trial, so it conducts backwards and SINKS S1; a weaker one sinks less and the replica holds
  better, where the array cell, whose pull-up sources from VDD, gets weaker. The noise source
  has to sit where it does not reverse a device (e.g. the stored-0 pull-down's source, from a
  driver that can carry the replica's read current, as the architecture's step 2 first said).

# Second cut: the assist cell, the mended monitor, the drawn array

Runs are `signoff sim signoff/tacryn.toml BENCH --corner C --at vdd=V [--at temp=T]
[--samples N]` from the project's root unless named otherwise.

## cell and wordline legs

- **The first cut's cell made the calibration idle.** Access and pull-down 1.0/0.3 met the
  read margin at code 0 at 1.4 V, so every die read at code 0 (R-1). Fix: the beta-1 cell,
  access = pull-down nfet 0.55/0.15, pull-up pfet 0.42/0.30; write trip at fs 0 C 1.4 V 421.1 /
  36.2 mV, mean - 4 sigma 276.2 mV (`write_trip --corner fs --at vdd=1.4 --samples 200`).
- **NMOS-only leg units.** Steps at sf 0 C were 45 % larger than at 85 C, so a code chosen cold
  under-drove a hot read. Cause: a saturated NMOS against the driver's PMOS in its linear region
  moves differently with temperature. Fix: a PMOS half in each unit
  (`blk_wldrv_levels --corner sf --at vdd=1.4 --at temp=0`).
- **PMOS-only leg units.** Steps shrank from 52 to 22 mV toward code 7: too coarse at the low
  codes. Fix: the unit is an NMOS 0.42/1.5 and a PMOS 0.42/0.2 in parallel; steps 24-43 mV at
  1.4 V at every corner and temperature (`make crossings`, blk_wldrv_levels).

## monitor

- **A replica skewed by counts alone did not flip at sf 85 C 1.4 V at any code.** Static
  replica butterflies against the nominal cell (scratch sweeps, not kept) showed 6:4 access to
  pull-down and 6:4 pull-down to pull-up moving the flip by about 65 mV of cell SNM, 16:4 by
  about 110 mV, where about 185 mV (65 mV + 4 sigma) is needed; series stacks of pull-downs or
  pull-ups and PMOS leakers added almost nothing. Fix: a disturb stack of twelve access copies
  in series from the stored-1 node to VSS on the replica wordline.
- **The stack alone picked code 7 with CAL_OK = 0 at sf 0 C** (code 6 at 85 C): it disturbs far
  more cold. Fix: three clamp pairs (access copies) from VDD to the stored-1 node
  (`search --corner sf --at vdd=1.4 --at temp=0`). The cold decision still leans cautious: DR-3
  tracking is open.
- **Clamps gated by EN drew a static crowbar** of 87-334 uA while a flipped replica held S1 low
  at the end of the search. Fix: the clamps are gated by the row select.
- **Two W 4 replica bitline pull-ups let the bitline sag 350 mV in a trial.** Fix: four W 8
  (70 mV).
- **The PMOS-input StrongARM could not fire at 1.4 V 0 C** (R-2). Cause: with its inputs near
  0.35 V, three PMOS in series had no headroom. Fix: `cells/sram_moncmp.sp`, NMOS inputs against
  a mid-rail tap; `blk_moncmp` decides right at 28 crossings.

## SNM extractor

- **Split at Q = QB read a skewed lobe low** (R-7): fixed by splitting at the metastable
  crossing (`tests/test_snm.py`).
- **Real butterflies then failed the extractor with "2 metastable crossings".** On snm_aged at
  tt (fresh cell) the read-loaded curves run within 0.01 mV of each other mid-rail and cross
  three times there; on snm_cal at sf 85 C code 0, 10 of 40 dies had a third, middle stable
  state (loop gain 0.7 between two metastable crossings) whose lobes are 7 and 20 mV
  (`snm_cal --corner sf --at vdd=1.4 --at temp=85 --samples 40`). Fix: crossings closer than
  1 mV count as one, and each stored value's lobe ends at the metastable crossing next to it;
  tests for a pinched and a three-state butterfly. The 40 dies then all read.

## whole-macro benches

- **`set xtrtol=7` voided the march at fs 1.4 V.** It halved a march at tt 1.8 V with the same
  answers (1588 to 944 CPU-s), but at fs 1.4 V d_cosim stopped on three time-reversal errors
  during the search (`march --corner fs --at vdd=1.4` with the option in the deck);
  `irreversible=1` did not help. Cause: d_cosim runs Icarus forward only. When Icarus's output
  falls more than the model's `delay` (100 ps) before the end of an analog step, d_cosim cuts the
  step back to just after that output; the truncation-error test can then reject the cut step, and
  the next try ends before the time Icarus has already reached (the errors came at 240.38, 260.38
  and 500.38 ns, 15 ps before Icarus's time, with xtrtol 7 and bypass as with xtrtol 7 alone).
  The looser step control makes steps longer and so the cut, and its rejection, more frequent.
  Fix: the d_cosim model's delay is the logic's clock-to-output, 1 ns (its registers and output
  buffers at the slow corner, DR-8's 0.3-1 ns), and the step ceiling is 0.9 ns, below it: an
  output then always lies ahead of the analog time and no step is cut. With xtrtol 7 and bypass
  the march gives the same answers (fs 1.4 V: 0 bit errors, code 0; tt 1.8 V: 0, code 0; no
  time-reversal error) in 625 and 662 s against 1494 s before (`make typical`;
  `signoff sim signoff/tacryn.toml march --corner fs --at vdd=1.4`). xtrtol 7 itself was then
  dropped for its accuracy (below, "fourth cut").
- **A 0.5 ns step ceiling on wl_levels gave a false wordline overshoot** (headroom -33.8 mV,
  write minimum 96.85 %). Fix: a 50 ps ceiling; 540 s to 115 s with the figures within 1 mV.
- **The port-only start state tripped first_access.** The operating point holds every wordline
  at VDD (to write Q = 0 through the ports), so the early-wordline check counted one. Fix: the
  check starts half a period in.
- **The DR-7 shift gives no deceptive read.** A 0.8 V pull-up shift takes the static SNM below
  zero at the chosen code, but the cell does not flip within the 0.5 ns read pulse; `make dr7`
  fails (listed).
- **A whole-macro run holds about 3.9 GB.** The kit's transistor models take about 1 MB an
  instance in ngspice (1000 nfet instances: 1.0 GB in an operating point), and the macro has
  about 3500. Eight at once would not fit in 24 GB. Fix: `make check` runs as many sign-off
  jobs as memory holds (five here).

## drawn array

- **Strap implant errors:** 152 nsdm.1 and 38 psdm.2 in KLayout, from 0.27 um psdm slivers and
  a small nsdm island beside the rows' nsdm. Fix: one nsdm band across the strap
  (`signoff run signoff/array.toml --only drc`).
- **Bitline over budget:** 20.45 fF at ss with the dummy rows' four access drains and 0.26 um
  met2. Fix: the dummy rows' bitline contacts on the VSS rail, met2 at 0.14 um (16.40 fF with
  the final cell).
- **Poly notch after shrinking the cell:** poly.2 (740 in KLayout, 2040 in Magic): the gate
  contact pad 0.135 um above the pull-up gate. Fix: the leg as wide as the pad's side.
- **A measure with param= failed under signoff** ("insertnumber: fails"). Fix: the figure is
  computed with let and printed in `.control`.
- **A listed parent hid the layout:** with the top cell `tacryn` listed, the benches simulated
  the array's schematic. Fix: the top is included by the decks, not listed.
- **The array's inner nets in `.ic` did not survive extraction** (x0_0.q becomes x0_0_q one
  level down only). Fix: the benches set their start state through the array's ports.

# Third cut: the extracted access, the model, the search logic's own checks

## sign-off

- **CI failed on a pending row that nothing failed under** (stop 8, `issues ci`: "nothing fails
  under the pending row tacryn:spec:read_access"). Cause: with the array simulated typed as
  drawn, read_access was met on the schematic array, and a pending row under which nothing fails
  fails the sign-off. Fix: the row left the list, and the access deck now simulates the drawn
  array's Magic extraction, as the row names it: a second cell `sram_array_pex` (the same drawing,
  top cell renamed; `make layout`) with the layout key, under the top `tacryn_pex`
  (`cells/gen_top.py --pex`), instantiated by `benches/access.sp` alone, so the marches keep the
  array typed as drawn.

## search logic (bench, reset test, flow)

- **The flow's default Verilog reader stopped on the RTL:** "rtl/tacryn_cal.sv:76: ERROR: syntax
  error, unexpected TOK_ID" at `return a | low_ones;` (`bash flow/tacryn_cal/run.sh`). Cause:
  Yosys's default reader takes no `return` in a function. Fix: `SYNTH_HDL_FRONTEND = slang` in
  `flow/tacryn_cal/config.mk`; the RTL is unchanged.
- **`make logic` broke on a shell quoting error** ("unexpected EOF while looking for matching
  `''"). Cause: an apostrophe inside `${PDK_ROOT:?...}` in `benches/logic_run.sh`. Fix: the
  message reworded.
- **The first per-corner slack script used commands this OpenROAD lacks** (`sta::find_corner`,
  `report_worst_slack -corner`). Fix: `report_checks -corner C -path_delay max|min -format
  summary` (`flow/tacryn_cal/slack.tcl`).

## real-number model and its bench

- **Control deck: every measure failed** and `benches/model.py` exited 1 (`signoff sim
  signoff/tacryn.toml model --corner tt --at vdd=1.4`). Cause: the deck's `.save` left out
  `v(vddb)`, which its measures read. Fix: saved.
- **Row deck on the whole array: 5.5 minutes and 3.7 GB a code** (8 codes would take 45 minutes).
  Fix: a reduced read path with the array's loads as cells (row 0's and column 0's cells, the
  replica column, column 0's slice and sense amplifier, and the extraction's capacitance on
  BL0, BLB0, WL0, RWL and RBL when the array is extracted): the same delays within 3 % at code 4,
  tt (WLEN to WL 0.328 against 0.339 ns, WLEN to RWL 0.303 against 0.306, RWL to TRIP 0.199
  against 0.201), in 5.6 s.
- **The model's code one step high where the replica never flips** (ff and fs 1.4 V, tt from
  1.6 V): the flip-level bisection ended at its 0.05 mV floor, so FLIP_T came out 1 against the
  transistor search's 0. Fix: a replica that holds at the full wordline has flip level 0; one
  that flips at the deepest level searched flips at every code.
- **A false "no `.param split` line" error:** the check compared the deck before and after its
  rewrite, and at the deck's own 0.1 V nothing changed. Fix: the check looks for the line.

## test mode (TM, TC) and the reads at code 7 (R-17)

- **The model's bench judged every read against the next word** (`model_read_errors = 16` on a
  hand-written parameter file, `python3 -m pytest tests/test_model.py`). Cause: the first cut of
  `model/tacryn_model_tb.sv` forked each read's check (`fork check_read(checkerboard(n), ...)
  join_none`) in a loop; Icarus evaluated the forked call's arguments once the loop had moved to
  the next word. Fix: no fork: the next read's inputs are set at the falling edge, then the read
  just made is judged 1 ns before the next rising edge, in sequence.
- **The test mode's reset case after CAL_DONE ran twice** in the first `benches/logic_bench.sv`
  with TM: a reset "after clock 4" of a three-clock test mode never fired (the loop ends at
  CAL_DONE), so that case only repeated the clean one. Fix: resets after clocks 1 to 3, the last
  one after CAL_DONE, as the search's cases do.

## sampled benches (snm_cal, snm_aged, the trial of cal_trial.inc)

- **snm_cal's cold codes were the integration's, not the monitor's.** At sf the cold search read
  up to four codes high (`signoff sim signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4 --at
  temp=85 --samples 40`): against a converged run of the same dies, 33 of 40 dies had another
  code (cold code 6 where it was 2 to 5), and 13 read their cell one or two codes high, with a
  calibrated SNM up to 25.7 mV high; at sf 0 C 20 of 24 dies were off, at ff 85 C one, at tt 0 C
  none. With no mismatch at sf 0 C the search bench's sequence deck picked code 6 where the RTL's
  own search picked 3 (`signoff sim signoff/tacryn.toml search --corner sf --at vdd=1.4 --at
  temp=0`; the row runs at sf 85 C, where the two agreed). Cause: at sf most cold trials end
  TRIAL in a middle stable state of the read-loaded replica (S0 0.55-0.72 V, S1 0.5-0.6 V), and
  the wordline's fall decides which rail it reaches. The 1 ns ceiling took steps of several
  regeneration time constants near the replica's metastable point, where a trapezoidal step
  turns the growth of a small separation into an alternating sign, and stepped over the fall's
  coupling into S0 and S1. The first cut checked that ceiling without mismatch at 85 C, where no
  trial ends in the middle state. Fix: a 0.25 ns ceiling and time points every 0.1 ns through the
  fall (`benches/cal_trial.inc`); the argument and the reference runs are in
  `doc/benches_sampled.md`. The calibrated SNM at sf falls with it (200 dies, 1.4 V): 85 C
  213.0 / 33.3 / 79.7 mV (mean / sigma / mean - 4 sigma) in place of 217.3 / 32.2 / 88.7, 0 C
  221.5 / 32.7 / 90.6 in place of 226.6 / 31.3 / 101.6; code 0 is unchanged.
- **`trtol` 1 at the 1 ns ceiling** still left 11 of those 40 dies off the converged codes, and a
  0.5 ns ceiling decided 2 of 27 middle-state trials wrongly. Fix: the 0.25 ns ceiling above.
- **Tolerances switched per phase** (`option trtol` while a transient is stopped, then `resume`)
  did nothing: the resumed analysis keeps the tolerances it started with. Fix: one ceiling for
  the whole trial, finer points only where PWL corners force them.
- **Corners over the whole approach and lingering in place of a ceiling** cost more than the
  ceiling: after each corner ngspice cuts the step to a tenth, about four points a corner (485
  points a trial against 245). Fix: corners through the fall alone.
- **`option bypass=1`** cut snm_cal's CPU by a quarter at the old settings, but its butterflies
  came out non-monotonic at the 0.1 mV level (`tools/snm.py` refused them); at the new settings
  it took more iterations for the same CPU. Not used.
- **A 10 mV butterfly ramp throughout** read up to 0.56 mV off a 1 mV ramp. Fix: 5 mV steps through
  0.2-0.5 VDD, where the halves fall steeply, and 14-15 mV elsewhere (as accurate as 5 mV
  throughout, 168 points a sweep in place of 290).
- **Dropping the bench's CMP load inverter** kept every code but moved the cell's SNM by tens of
  mV: the mismatch is drawn instance by instance in netlist order, so every instance after a
  dropped one draws anew and the dies change. No device is dropped before the cell.
- **KLU in search's RTL deck timed the bench out at sf 1.95 V** (122 s against 13.3 s with
  Sparse 1.3 for the same deck; `signoff sim signoff/tacryn.toml search --corner sf --at
  vdd=1.95`). The trial decks keep KLU (as fast or faster there); the d_cosim deck does not.
- **A 2.8 ns GAP was short of settled.** The UD2 legs' gates were still 9-16 mV under VDD when
  TRIAL rose at ss and sf 0 C (they reach 1 mV by 5.6-5.9 ns). No code changed, but the phase was
  not yet over. Fix: TRIAL from 8 ns.

# Fourth cut: CI within its limit, test mode

## whole-macro benches and CI time

- **xtrtol 7 moved the read access by 0.65 ns.** With the access deck in test mode at code 7,
  ss 0 C 1.4 V (extracted array), xtrtol 7 gave 3.56 ns with 0.5 ns of scatter from read to read
  (3.02 to 3.56 ns over 15 reads), where trtol 1 gives 2.92 ns within 17 ps over the same reads
  and a 0.1 ns ceiling with no bypass 2.906 ns (`signoff sim signoff/tacryn.toml access --corner ss
  --at vdd=1.4`, the deck's solver lines edited). xtrtol 2 read 2.949 ns, xtrtol 3 2.959 ns.
  Cause: the looser step control lets the sense path's edges (replica bitline through the trip
  inverter, the sense amplifier's regeneration) take steps whose error shifts the edge; the error
  is not small or smooth. Fix: the timing decks (access, read_code7, read_current, the model's
  access deck) keep the XSPICE default trtol 1 with device bypass (2.921 ns, 15 ps over the
  reference); the march, a functional bench, runs at xtrtol 3 (838 s against 1351 s at trtol 1
  and 684 s at xtrtol 7 at tt 1.8 V, all with bypass; the same answers at tt 1.8 V and fs 1.4 V).
- **CI time, attempt 1: the whole-macro step control.** Device bypass (30 % on an idle macro,
  15 % on wl_levels with figures within 0.05 mV), the d_cosim delay above the step ceiling (no
  time reversal), and xtrtol 7 took a march from 1494 s to 625-662 s. The access error above
  took the march back to xtrtol 3 (about 850 s) and the timing decks to trtol 1.
- **CI time, attempt 2: snm_cal's trial.** The monitor trial's GAP, SETTLE and strobe phases were
  cut to their settled physics, but the trial's 1 ns ceiling turned out to decide the cold codes
  at sf by integration error (sampled benches, below); the converged 0.25 ns ceiling took back
  what the cut saved: 3.5-3.9 s a die, as before (`doc/benches_sampled.md`).
- **CI time, attempt 3: fewer and shorter runs.** DR-8's first access is measured in every
  march (three whole-macro runs fewer); the access, read-current and model decks run in test
  mode (no 460 ns search); the access deck is two writes and three reads, and every word at code
  7 is one run at ss (`read_code7`). The device count is not cut: a whole-macro run holds 3.8 GB
  (5057 kit devices, each about 0.77 MB in ngspice), so five run at once on 24 GB, and the marches
  and `snm_cal` (about 9300 and 7400 CPU-s) stay the bulk. The result is the CI run of
  `doc/budget.md`: `ci_time` stays open.

## control

- **The dummy UD net falls before UD0.** `sram_ctrl`'s write waits for UDD, a copy of the UD net
  meant to be loaded like the slowest real one; since the legs got their own gate inverters,
  each UD net drives 17 inverter inputs and the dummy only five, so UDD fell 19 ps before UD0
  at sf 85 C 1.4 V (`signoff sim signoff/tacryn.toml wl_levels --corner sf --at vdd=1.4` with
  v(xctrl.udd) and v(ud0) added to its `.save`). The write is still safe there
  (the leg gates are off 0.61-0.74 ns before the wordline rises; `wl_levels --corner sf --at
  vdd=1.4`: write minimum 99.96 %), but the margin is not the one designed. Open, listed as
  `ud_dummy_load`.


# Fifth cut: the read path mended on the schematic

## reset and re-calibration (R-22)

- **A reset cut the access under way.** RST_N fed the control's go terms and the CAL_DONE
  register's reset directly, and the search logic's asynchronous reset. `benches/recal.sp` (resets
  0.5 and 1 ns after a read's and a write's clock edge, a search after each) on a copy with those
  four connections turned back to RST_N: 56 errors at fs 1.4 V (24 in the two cut reads, whose SAE
  never fired, so Q kept the last read's data; 32 from the write cut 0.5 ns after its edge, which
  never landed; the one cut 1 ns after landed), 40 at sf 1.4 V (8 in the cut reads, 32 in the
  read-backs), and an array wordline up for 1.6-1.7 ns after the CAL_DONE register had been reset. Cause: the reset reached the control and the search
  logic in the high phase, where the access runs. Fix: two falling-edge flip-flops in the control
  (RST_S) for the go terms, the CAL_DONE register and the search logic's reset; every wordline
  ends 4-5 ns before CLK's fall. The same deck: 0 errors at fs and sf 1.4 V
  (`signoff sim signoff/tacryn.toml recal --corner fs --at vdd=1.4`, and sf).
- **The fixture released RST_N on CLK's falling edge.** The decks raised RST_N half a period after
  a rising edge, with the same 200 ps edge and buffer as CLK's fall: a synchronizer sampling on
  that fall would have raced it. The fixture now raises RST_N a quarter period into a high phase,
  after two falling edges low (the power-up rule), and the start state holds the synchronizer's
  flip-flops in reset.

## self-timing: the split at SAE (R-16, R-21)

- **The replica waited for a full swing.** With RWL selected with the rows, `wl_levels --corner
  tt --at vdd=1.4` gave a split of 1360 mV at SAE (BLB1 down to 0.116 V): RBL crossed VDD/2 67 ps
  after the row, then 0.50 ns of gates (trip inverter, nand3_4, inv_12) let a 16-cell bitline fall
  on. Cause: the replica's own time was small against the gates after it. Fix: the replica row is
  selected one gate from CLK (RSEL_B, the control's nand3_2), two NAND stages ahead of the rows,
  and the row stops on SAE (doc/design.md, control: self-timing).
- **Attempt 1, the lead alone, undershot at ss 0 C.** `read_path --corner ss --at vdd=1.4`: 52 mV
  at code 0 and 107 mV at code 7 (tt 78 / 139 mV, fs 0 C 112 / 191 mV, ff 1.95 V 214-239 mV).
  Cause: RWL carries 12 access gates and 7 fF of wire against a row's 32 gates and 17 fF, so with
  the same driver it rose faster than the row, and at ss 0 C, where Vt is a large part of VDD, the
  replica started its discharge well before the bitline did. Fix: an NMOS gate W 2.0 L 1.0 on RWL
  in the decoder (RWL rises like a row) and W 0.42 L 1.0 on RBL in the control: floor 176.3 mV
  (ss 1.4 V code 0), ceiling 420.3 mV (sf 1.95 V code 0) over the ten points. A larger RWL load
  (W 3.0) gave 235 mV at ss but 439 mV at ff 1.95 V; W 1.0 on RBL with W 2.0 on RWL 228 and 444 mV
  (design runs of `read_path` with the widths as parameters, not kept).
- **The reduced read path on the extracted array was not reduced.** `read_path` with the whole
  `sram_array_pex` (its replica column) held 3.4 GB and ran over 3 minutes at tt 1.4 V (the kit's
  models cost about 0.8 MB a device; the array is 2220 of them). Fix: of the array only row 5,
  columns 1 and 2 and the replica column, schematic cells with the extraction's wire on each net
  (summed from `sram_array_pex`'s capacitors), the other 14 columns as one lumped pair: 38-40 s a
  point, and its access at ss 1.4 V code 7 (2.332 ns) within 0.1 % of the whole macro's on the
  extracted array (2.330 ns, `access --corner ss --at vdd=1.4`).
- **`wl_levels`' split is not the row's.** On the schematic array, which has no wire, the split is
  383 mV at tt and 415 mV at sf 85 C (1.4 V, code 7), where `read_path`, with the extraction's wire
  on the bitlines, RBL and RWL, gives 255 and 258 mV: the bitline without wire falls faster than the
  replica tracks. The split rows run on `read_path`; `wl_levels` keeps its figure for DR-1's read.
- **Attempt 2, a high-threshold trip inverter for the supply.** The splits at 1.95 V are 1.6-2.2
  times those at 1.4 V (the replica's share follows VDD - Vtrip, Vtrip near VDD/2), so the
  ceiling (420.3 mV, sf 85 C 1.95 V) has 30 mV of room. A PMOS-strong trip inverter (PMOS W 2.0
  L 0.15, NMOS W 0.42 L 0.5; threshold about VDD - |Vtp|) took sf 1.95 V to 306-329 mV but ss 1.4 V
  code 0 to 34 mV (`read_path --corner sf --at vdd=1.95`, `--corner ss --at vdd=1.4`, the widths as
  parameters; not kept): at ss 0 C 1.4 V little is left of VDD - |Vtp|. The kit inv_2 stays.

## the monitor decides cleanly cold (R-18)

Design runs of the monitor's trial (`benches/cal_trial.inc`, no mismatch, codes 0..7 at 0 and
85 C) are repeated by `signoff sim signoff/tacryn.toml search --corner C --at vdd=V`, which now
prints `code_cold`, `code_hot` and the strobe margin; the scratch decks that tried the variants
below are not kept.

- **The disturb stack made the replica far more cautious cold than the cell.** The twelve-device
  stack on RWL with three clamp pairs picked, cold against hot at 1.4 V: tt 2/0, ss 2/0, ff 3/0,
  sf 3/3, while the cell's own read margin is nearly flat in temperature (code 0 at sf: 175.3 mV
  at 0 C, 170.8 mV at 85 C, mean of 200 dies). At sf 0 C every code from 0 to 5 ended TRIAL in
  the read-loaded replica's middle state (S0 0.59-0.77 V, S1 0.53-0.56 V), so the wordline's
  fall, not the disturb, decided codes 0-5: the cold code moved with the time step, and over 200
  dies its sigma was 1.55 steps (mean + 4 sigma 10, R-11's cold range). Cause: the stack is
  twelve strongly driven nfets (gate at RWL) pulling S1 against the stored-1 pfets; cold the
  nfets gain mobility while the slow pfets lose overdrive. The clamps did not cancel it: without
  them tt and ff kept the same codes (sf 0 C went to 6, cleanly). They held S1 up where it
  should have fallen and so made the middle state. Fix: no stack, no clamps (and no SEL
  inverter); the disturb is a degeneration of the stored-0 pull-downs' sources (node PS),
  a ratio of nfets like the cell's own read ratio.
- **Attempt 1, a diode-connected copy under a shorter stack** (1-6 copies on RWL over 1-2
  diode-connected copies): the replica held at every code at tt and sf. The diode's drop took
  the stack's pull away as S1 fell.
- **Attempt 2, degeneration with its gates at VDD or at the 3/4 tap.** Temperature slope of the
  right sign at 1.4 V but too steep hot, and far too steep in supply: one device on the 3/4 tap
  picked sf 3/4 (cold/hot) at 1.4 V and 7/7 at 1.95 V (code 7 flipped: CAL_OK = 0); two picked
  ff 3/5 at 1.95 V. Cause: the read current grows with the supply while an nfet with its gate at
  3/4 VDD drops its conductance hot (mobility).
- **Attempt 3, sixteen on the mid-rail tap alone.** Codes within a step at every corner,
  temperature and supply without mismatch (sf 2/2 at both supplies), but near threshold their
  conductance rises hot, so the replica leaned cold: forced-level boundaries (the bisection of
  `benches/tracking.py`) at sf 1.4 V 79 mV cold against 42 mV hot, and over 200 dies at sf 0 C
  cold codes of mean 2.60 and sigma 1.02 step (mean + 4 sigma 6.67, just inside 7), hot 1.76 and
  0.84; calibrated SNM mean - 4 sigma 70.3 mV at sf 0 C and 60.9 mV at sf 85 C (`signoff sim
  signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4 --at temp=T --samples 200` on that
  netlist). Fix: the mix of the two, eight on the mid-rail tap and two series pairs on the
  3/4 tap, whose slopes cancel at 1.4 V (sf boundaries 55 mV cold, 51 mV hot).
  With the mix, over 200 dies at sf 0 C 1.4 V (`make monitor-mc`): cold codes mean 2.12, sigma
  0.85 step (mean + 4 sigma 5.51 against R-18's 7; the stack's were 3.75, 1.55 and 10), hot
  2.06 and 0.75; calibrated SNM mean - 4 sigma 78.6 mV at sf 0 C and 69.5 mV at sf 85 C.
- **Open: the replica stays cautious at sf.** DR-3's forced-level measure (`make tracking`) is
  within 0.002 step of the cell at tt, ss, ff and fs, but +0.93 step at sf 0 C and +0.62 at sf
  85 C (was up to +5.3). Matching sf within a quarter step would take the replica to lean hot by
  about 10 mV more than the mix does, and would spend the SNM margin at sf that the monitor's own
  spread uses; not tried in this cut.
- **One boundary die in 24 still moves with the step.** At sf 0 C, die 22 of `make monitor-mc`
  flips its cold trial at code 1 at the 0.25 ns ceiling and holds it at 0.05 ns (cold code 2
  against 1; it reads at the more cautious code). Its trial sits at the replica's threshold,
  where the flip creeps through TRIAL; the first cut's monitor moved 20 of 24 dies between a
  1 ns and a converged ceiling, this one 2 of 24 (dies 17 and 22; `doc/benches_sampled.md`).

# Sixth cut: CI's cost (the march, the monitor trial, the timing decks)

## whole-macro benches (R-27)

- **A looser step control moved the march's margin.** The march now prints its smallest split
  at SAE over every read and column (`bl_split_min_mv`), the margin on which a looser step
  control is judged (within 10 % of the march at xtrtol 3). At xtrtol 7 and reltol 2e-3 the
  one-read march read the same bits (0), codes (0, 2, 3) and search clocks (23) at ss 1.4 V,
  sf 85 C 1.4 V and ff 85 C 1.95 V, but its margin was 565.3 against 200.4 mV at ss (+182 %),
  515.3 against 317.9 mV at sf (+62 %) and 402.7 against 468.9 mV at ff (-14 %): SAE came 0.1-0.3
  ns later, and the bitline falls at 1-2 V/ns. The runs took 637-712 s against 943-988 s, each
  with nine other runs on the eight cores. Cause: as for the access in the fourth cut, the
  looser truncation control lets the replica path's and the sense path's edges take steps whose
  error shifts them. Fix: the march and recal keep xtrtol 3; the looser deck stays a comparison
  (`benches/march_loose.sp`, `make march-steps`, which reruns both at the three points).
- **Three other step controls at ss 1.4 V** (same answers each): xtrtol 3 with reltol 2e-3, margin
  242.1 mV (+21 %), 830 CPU-s; xtrtol 5, 211.4 mV (+5.5 %), 874 CPU-s, not run at sf and ff and
  its gain not told apart from the machine's load (the runs shared the cores with eight others);
  xtrtol 7 and reltol 2e-3 with time points forced every 25 ps through each read's first 2.5 ns
  (a PWL source's corners), 1010 CPU-s by two thirds of the march, when it was stopped: the forced
  points cost more than the looser control saved. None taken (each: `benches/march.sp` with its
  solver lines edited, the last with a PWL source of those corners added, run by `signoff sim
  signoff/tacryn.toml march --corner ss --at vdd=1.4`).
- **Memory, attempt 1: the isolated dummy cells.** The drawn ring's cells whose every port is a
  rail (the four dummy rows, the right dummy column below the replica rows, the replica column's
  four dummy halves: 88 instances, 516 kit devices) load no net that moves; the schematic top
  simulates `cells/sram_array_live.sp` (typed by `cells/gen_array.py --live`) without them, and
  `cells/sram_array.sp` keeps them for LVS.
- **Memory, attempt 2: the control's five dummy drivers.** Five idle `sram_wldrv` copies (140
  devices) carried the dummy UD net; 20 leg-gate inverters on UD2's path (and2, buf_16: 90
  devices in all) now carry it (below). With attempts 1 and 2 a whole-macro run holds 3.37 GB
  against 3.85 GB (4531 kit devices against 5113, about 0.74 MB each: every instance of the kit's
  continuous models carries its own copy of the 48 model bins, whose `rsh` depends on the
  instance's width). Measured: `ps` during the runs, and the march's own `rusage space`
  ("Maximum ngspice program size = 3366 MB").
- **Memory, attempt 3: what else loads nothing.** 2.8 GB needs about 3750 devices, 780 fewer.
  Every device left in the macro carries a net that moves during a march; the bench's own
  drivers and loads (28 buf_4 on the inputs, 21 buf_2 on the outputs: 406 devices) are the
  source impedance and load that the architecture names. Not cut: a whole-macro run stays over
  2.8 GB, so six run at once on 24 GB, not eight (`macro_run`).
- **The dummy UD net on a buf_2 fell before UD2.** With 20 leg-gate inverters on the dummy's
  and2 and a buf_2 (weaker than any UD buffer), UDD fell 14.6-27.9 ps before the latest UD net at
  tt, sf and fs 1.4 V (`signoff sim signoff/tacryn.toml wl_levels --corner tt,sf,fs --at
  vdd=1.4`, which now prints each UD net's fall). Cause: the slowest stage is the and2 that drives
  buf_16's input, so UD2 falls last (11-21 ps after UD0 and UD1), not UD0 with the smallest
  buffer. Fix: the dummy takes UD2's path, and2 and buf_16, with 20 inverters (17 as a UD net
  and three more): 1.9-3.3 ps after UD2 at the three corners (row `ud_dummy_lag`).

## sampled benches (R-28)

- **Two seconds a die not reached.** The trial from rest (no WR0 and gap simulated), the
  strobe and the read cut to their settling, device bypass in the trials and a coarse butterfly
  ramp below 0.2 VDD took a die to 0.67 of its time (2.65 s against 3.94 s, twelve dies at sf
  0 C side by side on the loaded machine; 12.5 G against 19.5 G instructions under valgrind),
  about 2.2 s on the 3.3 s scale of CI run 5. Cause: the start-up (0.8-1.1 s, the kit's models
  and the expansion of about 250 kit devices) and the 20 ns hold under the 0.25 ns ceiling (about
  80 of 147 points a trial, 6-8 trials) stay. Open, in `ci_time`.
- **Device bypass through the butterflies.** About 25 % faster, but `tools/snm.py` refused 44 of
  200 dies at sf 0 C ("a transfer curve rises with slope >= 1"): along the slow ramp a bypassed
  half's nearly static output moves in steps, and its curve is no longer an inverter's. Fix:
  `option bypass=0` before the sweeps; bypass in the trials only.
- **A kit device that carries nothing (CMP's load inverter `xlc`) left out.** The codes stay but
  the die changes (die 1's `snm_mv` 194.344 to 217.876 mV): the mismatch is drawn instance by
  instance in netlist order, so any device removed before the cell redraws the cell. Not taken;
  bypass skips the idle devices instead.
- **A coarser ceiling in the hold.** At 1 ns the replica takes another path through the hold (S1
  at 20 ns 0.397 V against 0.582 V at 0.25 and at 0.02 ns; die 1, code 1, sf 0 C). Not taken; the
  0.25 ns ceiling stays over the hold and the fall. ngspice has no ceiling that changes within a
  transient, and PWL corners cost about four points each.
- **A coarser butterfly ramp above 0.5 VDD, or 10 mV steps in 0.2-0.3 and 0.4-0.5 VDD**, moved
  SNM figures by 0.12-0.65 mV (the square's corners lie there at some corners). Not taken.

## timing decks on cut arrays (R-29)

- **A cut column read slower, not faster.** The first cut deck (rows 5 and 10 and the replica
  path whole, the other cells of every column cut) timed all 16 bits and read +1.24 % (ss 1.4 V)
  and +1.30 % (ff 1.95 V) slow against the whole extraction: the slow bits were on cut columns
  (2.3606 against 2.3337 ns). Cause: a bitline without its 14 drains carries a larger share of
  coupling from its neighbours' swing. Fix: columns 12-14 kept whole, and only bit 13 (the
  slowest on the whole extraction at both corners) timed; the other bits read for errors.
- **A looser step moved read_code7's slowest read by up to 1.5 %, and not in step with the
  setting.** xtrtol 3: -0.10 % at ss, +1.54 % at ff; xtrtol 2: +1.34 % and +0.87 %; 0 errors
  each. Fix: it stays at trtol 1 (on the cut without the isolated cells, which saves memory
  only: every row is read).

## DR-7's target

- **`make dr7` read no figure.** It took each march's `bit_errors` from `signoff sim`'s summary
  line, which now ends in "and N more" before it (the march prints its margin's measures); the
  target printed "none" for both marches and failed without a result. Fix: it reads `bit_errors =
  N` from each run folder's log. Rerun (`make dr7`, sf 1.4 V): 0 bit errors on the one-read march
  and 0 on the two-read march, code 2 in both; the planted cell still does not flip within its
  read pulse, so the test fails as before (`dr7_deceptive_read`).

