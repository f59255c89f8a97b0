# Sampled benches: how they run and why

The design argument of the benches that run one die a sample (`snm_cal`, `snm_aged`), of the
trial and search that they share with `search` (`benches/cal_trial.inc`, `benches/cal_sar.inc`),
and of the command benches built on them (`dr2_pullup`, `snm_drift`, `tracking`). Each section
names the command that repeats its figures. History and failed attempts are in
[`failures.md`](failures.md).

## cal_trial.inc and cal_sar.inc

`cal_trial.inc` is one trial of the start-up search on the monitor's transistors
(`sram_monitor`); `cal_sar.inc` runs the SAR of `rtl/tacryn_cal.sv` on it in ngspice's control
language. `snm_cal`, `snm_aged` (and through `snm_cal` `dr2_pullup` and `snm_drift`) include
both; the `search` bench runs the trial of `cal_trial.inc` for its sweep of the eight codes and
both files for its sequence deck, whose code the row `search_sequence_code` compares with the
RTL's own search through d_cosim on the same monitor. The order that the SNM rows rely on is
therefore the order that a row checks.

**Drivers and state.** Every monitor input comes from a PWL source through a kit
`sky130_fd_sc_hd__inv_1` (a real gate edge on every pin, two devices each; ten `buf_4` drivers
were 40 % of the first deck's devices). The code nets CODE0..2 also feed the cell's row driver
in `snm_cal`, as the macro's row drivers take UD = CODE. Codes change by `alter` of the sources
(no `reset`: a reset costs about 1 s and puts back the netlist's temperature), the temperature by
`option temp` before each analysis. Each trial starts from an operating point with `.ic` on S0
alone (the written state at rest, below) and the comparator latch idle; EN is high from the
operating point, as after the RTL's two PRE clocks.

**The trial.** The RTL's order and its TRIAL hold, from the replica written and at rest: the
operating point, with S0 = 0 by `.ic`, is the state that the RTL's WR0 and gap leave (after
WR0's fall every node that settles, S1, RBL0, the wordline and the legs' gates, the last UDD2 at
code 7, is within 1 mV of this rest 3.6 ns later at ss and sf 0 C, 0.02 ns ceiling; the RTL's gap
is 20 ns), so WR0 and the gap are not simulated. TRIAL runs 0.2-20.2 ns (the RTL's 20 ns hold)
under the 0.25 ns ceiling through its fall; STROBE rises 5 ns after the fall (S0 is within 1 % of
VDD of its rail 2.5 ns after the fall); CMP is read 1.5 ns after the strobe edge (it settles in
0.7 ns). The trial runs 27.3 ns with 147 time points, where the trial before this cut ran 43 ns
with 257 (a 2 ns WR0, a 5.8 ns gap, 0.1 ns corners through the fall, CMP read 4.3 ns after a
strobe 10 ns after the fall). Device bypass (`option bypass=1`) skips the kit devices that do not
move in a trial (the drivers, the decode, the deck's own cell); `snm_cal` and `snm_aged` turn it
off for their butterflies (with it, a bypassed half's slow output moved in steps, and
`tools/snm.py` refused 44 of 200 dies at sf 0 C: "a transfer curve rises with slope >= 1"). On
the 200 dies at sf 0 C and at sf 85 C, 1.4 V, every die's cold and hot code is the trial's before
this cut except die 22's cold code (2 before, 1 now, at both points): its trial at code 1 ends the
hold at the replica's threshold; it holds at a 0.02 ns ceiling in both timelines, and at 0.25 ns it
flips without bypass and holds with it, so the new answer is the fine-step reference's and the
change comes from bypass, not from the cut timeline. The SNM figures of every other die are
within 0.003 mV (runs: `signoff sim signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4 --at
temp=T --samples 200 -j 3` on this tree and on the tree before, T = 0 and 85).

**Step control.** With the first cut's monitor (a disturb stack and clamps on S1; R-18), at sf
(and at sf only, of the points checked) most cold trials and some hot ones did not flip or hold
during TRIAL: the read-loaded replica sits at a third, middle stable
state (S0 about 0.55-0.72 V, S1 about 0.5-0.6 V) until the wordline fell, and the fall decided
which rail it reached. Two things decide such an outcome in a simulation:

- near the replica's metastable point a small separation grows with the latch's regeneration
  time constant; a trapezoidal step longer than about twice that constant turns the growth into
  an alternating sign, so a long step can send the replica to the wrong rail without any large
  local truncation error. The trial runs at a 0.25 ns step ceiling (`trial_max`); at 0.5 ns two of
  the 27 reference trials decided wrongly, at 0.35 ns none;
- the wordline's fall couples into S0 and S1 within a few hundred ps and sets the separation that
  then grows. Corners of the TRIAL source every 0.1 ns through the fall (the same level: they only
  forced time points) resolved it in the first cut's monitor; the R-18 monitor's trial, below, no
  longer needs them.

The reference for these settings is the RTL's trial timing at a 0.01 ns ceiling, `trtol` 1 and
`reltol` 1e-4, on 27 trials that end TRIAL in the middle state (sf 0 and 85 C, 1.4 V; checked
again with `method = gear`: the same 27 decisions, the separation 0.8 ns after the fall within
2.1 mV). The trial as now run makes the same 27 decisions, the separation within 14 mV. On whole
dies, the RTL's timing at a 0.05 ns ceiling with 0.02 ns points through the fall is the
reference; against it the present trial gives the same cold and hot code on every die checked
(40 dies at sf 85 C, 24 at sf 0 C, ff 85 C and tt 0 C, 1.4 V).

**The R-18 monitor.** Since the disturb is a degeneration of the stored-0 pull-downs
(`doc/design.md`, Monitor), no stack pulls S1 and no clamp holds it up, and the middle state is
gone except where the read-loaded replica leaves its held state at sf 0 C: there codes 0 and 1
(no mismatch) end TRIAL in the loaded flipped state (S0 0.77 V, S1 0.53 V; at code 1 S1 creeps
down through TRIAL, 1.33 V at 12 ns and 0.90 V at 20 ns), which regenerates to the flipped rail,
and code 2 ends clearly held (S0 0.45 V, S1 1.36 V). The codes of that mismatch-free monitor are
the same at step ceilings of 0.02, 0.1, 0.25, 0.5 and 1 ns at sf 0 and 85 C 1.4 V, ff 0 C 1.4 V
and ff 85 C 1.95 V (design runs of the trial with the ceiling changed; not kept). With mismatch,
24 dies at sf 0 C 1.4 V (`snm_cal --samples 24`, samples 1-24 of the 200 of `make monitor-mc`)
against the reference trial (a 0.05 ns ceiling, 0.02 ns points through the fall, in a copy of the
tree): 23 of 24 give the same cold and hot codes; die 22's cold trial at code 1 flips at the
0.25 ns ceiling and holds in the reference (cold code 2 against 1; it reads at 2 against 1, the
cautious side). With a 1 ns ceiling 23 of 24 agree as well (die 17's cold code 4 against 3),
where the first cut's monitor moved 20 of 24 (`doc/failures.md`). The 0.25 ns ceiling stays.

KLU gives the same figures as
Sparse 1.3 on this deck (12 dies at sf 85 C: every code and SNM figure equal) with a sixth less
CPU.

**The SAR** (`cal_sar.inc`): code 3; then 1 or 5; then 0, 2, 4 or 6; code 7 itself only when all
three flipped (CAL_OK = 0 when it flips too). Every vector is made before the first analysis, so
that it lives in the const plot and each trial's plot sees it.

## snm_cal

One die a sample (the rows `snm_cal_*`): its monitor searches at 0 C (`code_cold`) and at 85 C
(`code_hot`), and its cell is read at the row's temperature at the smaller code (`code_read`,
the stronger wordline and the smaller SNM: the radio calibrates at one end and reads across the
range; architecture step 5, DR-5), and again at code 0 (`snm_raw`). One run is one die: no
reset within the run, so the mismatch drawn for the monitor and the cell stays. Devices are
never added to or dropped from the deck lightly: the mismatch is drawn instance by instance in
netlist order, so a device removed before the cell changes every later draw and the dies.

**Butterfly.** Two `sram_half6t` with the loop broken (half A: output QB, input Q; half B:
output Q, input QB), the wordline from a copy of `sram_wldrv` whose UD inputs are the monitor's
code nets, set to the code read, both bitlines at VDD. `tools/snm.py` takes the fixed lobe
(`snm_mv`), the other lobe and the smaller of the two. The input u is a quasi-static ramp in a
transient, not a `.dc` sweep: under signoff's `ngbehavior=hsa` a `.dc` step solves a full
operating point (31 Newton iterations a step with the monitor in the circuit, against 2.2 for a
ramp step). The ramp takes 5 mV a 50 ns step through 0.2-0.5 VDD, where the halves' outputs fall
steeply, and 14-15 mV elsewhere (at 1.4 V): 168 points a sweep in place of 290 at 5 mV
throughout, with the same error against a 0.5 mV ramp (at most 0.30 mV on the fixed lobe, eight
dies at sf 0 C; a 10 mV ramp throughout was up to 0.56 mV off). Below 0.2 VDD, where both halves'
outputs sit at VDD, it takes 70 mV steps: 152 points a sweep, every SNM figure within 0.003 mV of
the 168-point ramp on 55 dies at sf 0 C, fs 85 C, ff 85 C, tt 0 C and ss 0 C (coarser steps above
0.5 VDD, or 10 mV steps in 0.2-0.3 or 0.4-0.5 VDD, moved figures by 0.12-0.65 mV: the square's
corners lie there at some corners). The ramp is at most 0.3 V/us; an
open half has tens of uA of drive into fF, so its lag is far under 0.1 mV (at 1 V/us it read up
to 0.4 mV high). The monitor stays in the circuit, idle (WR0, TRIAL, STROBE low, EN high).

**Run time.** 3.3-4.1 s of CPU a die (mean of 12 dies at each of sf 85 C, sf 0 C, ff 85 C and
tt 0 C, 1.4 V; `ngspice -b run.sp` alone in the folders of `signoff sim signoff/tacryn.toml
snm_cal --corner C --at vdd=1.4 --at temp=T --samples 12 -j 2`, two at a time on the shared
machine), about what the 1 ns trial took: 0.9 s reads the kit's models and expands the netlist
(about 250 kit transistors, each a subcircuit with its model bins), each of the 6-8 trials takes
about 0.4 s (245 time points, 3.4 Newton iterations a point, one operating point) and each
butterfly 0.12 s. With the R-18 monitor (44 kit transistors fewer: no stack, clamps or SEL
inverter; twelve degeneration devices more): 3.25 s of CPU a die, signoff's own work included
(the user time of `signoff sim signoff/tacryn.toml snm_cal --corner ss --at vdd=1.4 --at
temp=85 --samples 200 -j 2`, 650.8 s for 200 dies). With the trial cut to its physics and bypass
in the trials (this cut): 2.65 s a die against 3.94 s for the trial before it, twelve dies at sf
0 C run side by side on the same loaded machine (0.67 of the time, 0.66 of the CPU), 12.5 G
against 19.5 G instructions for die 1 under valgrind (load-independent); on the 3.3 s scale about
2.2 s a die. What is left: the start-up (0.8-1.1 s) and the 20 ns hold under the 0.25 ns ceiling
(about 80 of a trial's 147 points, 6-8 trials).

Run: `signoff sim signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4 --at temp=85 --samples
200 -j 2`, summed up by `.venv/bin/python benches/monitor_mc.py FOLDER`; R-18's point (sf 0 C
1.4 V, cold code mean + 4 sigma <= 7) is `make monitor-mc`.

**With the R-18 monitor** (200 dies a point, 1.4 V: `signoff sim signoff/tacryn.toml snm_cal
--corner C --at vdd=1.4 --at temp=T --samples 200 -j 2`, summed up by `benches/monitor_mc.py`),
calibrated read SNM mean / sigma / mean - 4 sigma in mV, and the codes read:

| Point | Calibrated | Codes read (0..7) | Cold codes | Hot codes |
|---|---|---|---|---|
| tt 0 C / 85 C | 243.6 / 29.12 / 127.1; 240.2 / 30.18 / 119.5 | 200 at 0 | 200 at 0 | 200 at 0 |
| ss 0 C / 85 C | 258.5 / 29.07 / 142.2; 258.8 / 29.83 / 139.4 | 200 at 0 | 200 at 0 | 200 at 0 |
| ff 0 C / 85 C | 218.4 / 30.80 / 95.2; 211.0 / 32.06 / 82.8 | 132, 67, 1 at 0-2 | 115, 81, 4 at 0-2 | 131, 68, 1 at 0-2 |
| sf 0 C / 85 C | 205.9 / 31.84 / 78.6; 198.8 / 32.33 / 69.5 | 11, 36, 98, 53, 2 at 0-4 | 9, 30, 93, 64, 4 at 0-4 (mean 2.12, sigma 0.85) | 2, 42, 99, 55, 2 at 0-4 (mean 2.06, sigma 0.75) |
| fs 0 C / 85 C | 305.7 / 29.41 / 188.1; 302.5 / 30.50 / 180.5 | 200 at 0 | 200 at 0 | 200 at 0 |

No die searched to code 7 or ended at CAL_OK = 0; the monitor's share of the SNM sigma is 13.7 %
at sf 0 C, 10.8 % at sf 85 C, 5.9-6.5 % at ff. The dies are not those of the first cut's runs:
the mismatch is drawn instance by instance and the monitor now has other devices before the cell.

## snm_aged

As `snm_cal` (the monitor's search at 0 and 85 C, the cell read at the smaller code at the row's
temperature, the same ramp), with the cell's threshold shifts after "An analytical model for read
static noise margin including soft oxide breakdown, negative and positive bias temperature
instabilities" (Sections 3-4): a cell that held Q = 0, QB = 1 under stress ages its pull-up
holding the stored 1 (half A, QB side: NBTI) and its pull-down holding the stored 0 (half B, Q
side: PBTI), the reference's PL and NR. Each shift is 10 % of the device's |Vth|
(`tools/sizing/ids.csv`, tt, 1.4 V, 27 C, vth_lin): pfet 0.42/0.3 847 mV gives dvt_pu 85 mV;
nfet 0.55/0.15, between 0.5/0.15 (696 mV) and 0.42/0.15 (700 mV), gives dvt_pd 70 mV. They are
voltage sources in series with those gates (GP of half A raised, GN of half B lowered), which
weakens both as a larger |Vth| does. Both shifts weaken the stored-0 state: the lobe with Q low
(`snm_mv`) is the stressed state's. The same cell is swept again with the sources at 0 V (the
mismatch persists within the run): `snm_fresh_mv` is that lobe unaged, and `aged_loss_mv =
snm_fresh_mv - snm_mv` shows that the one-sided shift moves the stressed lobe down (row
`aged_lobe_loss`). The monitor is not aged: it picks the code of a fresh die, the smaller
underdrive. Run: `signoff sim signoff/tacryn.toml snm_aged --corner tt --at vdd=1.4 --samples
200 -j 2`.

## search

A command bench (`command = ".venv/bin/python benches/search.py"`, rows `search_code`, `search_clocks`,
`search_sequence_code`) on one mismatch-free monitor. It writes three decks from
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, runs them in `$SIGNOFF_DIR` and exits non-zero when a
simulation fails or a figure is missing.

- The RTL deck: `rtl/tacryn_cal.sv` through d_cosim (`build/rtl/tacryn_cal.vvp`) with the
  monitor's transistors in the loop, 50 MHz, inputs from PWL sources (200 ps edges) through kit
  `buf_4` cells. Its horizon is 48 clocks after reset release; the run stops 10 ns after CAL_DONE
  (`stop when`, then `resume` to that time): the idle half that followed the search
  (490-1030 ns at sf 1.4 V) took a third of the bench's CPU and fed only a second off-current
  figure, `i_off_rtl_ua`, which held the reference tap's recharge and is no longer printed (the
  static `i_off_ua` stays). The bench took 35.6 s and takes 21.1 s, every other figure equal
  (`signoff sim signoff/tacryn.toml search --corner sf --at vdd=1.4`, one after the other on the
  shared machine). KLU, which the trial decks use, made this deck nine times slower at sf 1.95 V
  (122 s against 13.3 s): the RTL deck keeps Sparse 1.3.
- The sweep deck: codes 0..7 through the trial of `cal_trial.inc`, with its step settings, at
  the row's temperature and at 0 and 85 C (R-18: one run covers both ends of the temperature
  range; 16 or 24 trials, about 4 s more than the eight of one temperature).
- The sequence deck: `cal_trial.inc` and `cal_sar.inc` at the row's temperature, then the
  monitor off (EN low, the code found applied) for its static leakage.

Printed: `code` (the RTL's), `code_sweep` (the smallest code that does not flip at the row's
temperature; 7 when every code flips), `code_sequence` (`cal_sar.inc`'s), `code_error_steps` =
|code - code_sweep|, `sequence_error_steps` = code - code_sequence (row `search_sequence_code`),
`search_clocks` (rising clock edges from reset release to CAL_DONE), `cal_ok`,
`sweep_nonmonotone` (codes that flip above one that held, at the row's temperature), `code_cold`
and `code_hot` (the sweep's code at 0 and at 85 C) and `code_cold_minus_hot` (row
`monitor_cold_hot_code`, within one step), `s0_strobe_rtl_pct` (the smallest |S0 - VDD/2| at a
rising STROBE edge of the RTL's own search, in % of VDD, from the deck's `wrdata` of STROBE and
S0) and `s0_strobe_margin_pct` (the smaller of that and the same at the strobe of every sweep
trial at every temperature: row `monitor_strobe_margin`, at least 25 %), `i_off_ua` (monitor
supply current with EN low, static, from the sequence deck), `i_peak_ua` (largest monitor supply
current in a sweep trial or in the RTL's search), `i_avg_ua` (monitor supply current averaged
from reset release to CAL_DONE in the RTL's search), `kick_mv` (largest move of the comparator's
reference tap from 1 ns before a strobe to the CMP reading, sweep trials).

With the R-18 monitor, `signoff sim signoff/tacryn.toml search --corner tt,ss,ff,sf,fs --at
vdd=1.4,1.95 -j 2` (about 20 s a run): RTL, sweep and sequence agree at all ten points
(`code_error_steps` and `sequence_error_steps` 0), 23 clocks, codes at the row's temperature tt
0 / 1, ss 0 / 0, ff 0 / 3, sf 2 / 4, fs 0 / 0 (1.4 / 1.95 V); `code_cold_minus_hot` 0 at 1.4 V
and -1 to 0 at 1.95 V; S0 at a rail at every strobe (`s0_strobe_margin_pct` 50 at all ten);
`kick_mv` 11.6-38.2 mV; `i_avg_ua` 37.9-62.7 at 1.4 V and 90.9-173 at 1.95 V, `i_peak_ua`
365-737 and 1126-1664, `i_off_ua` up to 0.164 (ff 1.95 V, the row driver copy's PMOS).

## dr2_pullup

R-3 (DR-2), a command bench with the blocks of `snm_cal`, no mismatch, at sf 85 C 1.4 V (row
`dr2_pullup_tracking`). It runs `snm_cal`'s deck with its search at the row's temperature alone,
on the netlist as it is and on a copy in which every pull-up of the replica and of the cell is
50 mV weaker (a source of 50 mV in series with `sram_half6t`'s pull-up gate in the bench's own
copy of the netlist; the product's netlist carries no switch), and reads the cell at a second
code in place of code 0. Printed: `code_base`, `code_shift` (the code that the search picks
without and with the shift), `dr2_code_diff` = code_shift - code_base (a weaker pull-up must not
lower the code), `snm_base_mv` (the cell's fixed lobe at code_base), `snm_base_at_shift_mv`
(the unshifted cell at code_shift), `snm_shift_mv` (the shifted cell at code_shift),
`snm_shift_at_base_mv`. Each run searches at the one temperature (the 1 ns bench searched it
twice): 12.1 s to 9.4 s, the same codes (3 and 5) and the SNM figures within 0.17 mV (`signoff
sim signoff/tacryn.toml dr2_pullup --corner sf --at vdd=1.4 --at temp=85`).

## snm_drift

DR-5 (`make snm_drift`): a die calibrated at 1.95 V and read at 1.4 V. It runs `snm_cal`'s deck
twice on the same netlist and seed (through `dr2_pullup`'s runner): at 1.95 V for the smaller of
the 0 and 85 C codes (`code_195`), and at 1.4 V for the die's own code (`code_14`, its cell at
that code `snm_own_mv`) and the cell read at code_195 (`snm_drift_mv`); `drift_loss_mv` =
snm_own_mv - snm_drift_mv.

## tracking

DR-3 (`make tracking`), without mismatch at the ten points (5 corners x 0 and 85 C, 1.4 V). In
its own copy of the netlist the replica's row driver takes its supply from a bench source and
its legs are off, so the trial of `cal_trial.inc` runs with the replica wordline at any level,
set during GAP (2.4-2.9 ns); a bisection finds the underdrive `dv_replica_mv` at which the
replica stops flipping. A sweep of the cell's butterfly (two `sram_half6t`, as `snm_cell`) over
the underdrive finds `dv_cell_mv`, where its fixed lobe reaches the target 185 mV (65 mV + 4 x 30
mV: mean - 4 sigma 65 mV at the 30 mV sigma of `snm_cell`'s 200 samples at sf 85 C 1.4 V). The
legs' dV(code) on the same netlist gives the local step: `track_error_mv` = dv_replica -
dv_cell, `step_mv`, `track_error_steps`. The trial's timing and step come from `cal_trial.inc`.
With the R-18 monitor (`make tracking`): the replica's level is within 0.002 step of the
cell's at tt, ss, ff and fs at 0 and 85 C (both at code 0: the cell's fixed lobe clears 185 mV
with the full wordline there, and the replica holds at the full wordline); at sf the replica
decides at 55.2 mV (0 C) and 51.4 mV (85 C) against the cell's 19.1 and 29.6 mV, +0.93 and
+0.62 step (steps 38.8 and 35.4 mV). The forced level and the code's trial now agree: at sf 0 C
the forced level (55 mV) lies between codes 1 and 2, and the search picks 2 (`search --corner
sf --at vdd=1.4 --at temp=0`). (The first cut's monitor: +1.2 to +5.3 steps at 0 C, +2.1 at sf
85 C, and a forced level of 223 mV at sf 0 C where the search picked 3.) DR-3's quarter step is
met at four corners of five; at sf the replica stays cautious by 0.6-0.9 step, which the SNM
rows' margin at sf uses (`snm_cal` at sf 85 C: 69.5 mV against 50).
