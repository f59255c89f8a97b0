# Tacryn datasheet: 16-word x 16-bit 6T SRAM macro with read-assist self-calibration (SKY130)

## What it is

Tacryn is a 16-word by 16-bit static RAM macro on SKY130 (sky130A, `nfet_01v8` and
`pfet_01v8`, standard logic rules), one supply domain of 1.4 to 1.95 V, for the packet buffer of
a low-power radio's baseband. Its 6T cell is a dense assist cell (access = pull-down nfet
0.55/0.15, pull-up pfet 0.42/0.30, 5.86 um2 drawn) whose read margin with the full wordline
falls short at the weakest read corner. At every power-up the macro therefore calibrates
itself: a successive-approximation search, run against a replica read-disturb monitor built of
the cell's own devices, picks a 3-bit wordline-underdrive code (0 = full wordline, 7 = deepest
underdrive), and every read then runs with the wordline lowered by that code. Writes always use
the full wordline. The specified figure is a read static noise margin (SNM) of at least 50 mV
at mean - 4 sigma down to 1.4 V, at every corner and at 0 and 85 C.

Inside: input latches and self-timed control (kit `sky130_fd_sc_hd` cells), a 4:16 row decoder
whose inverter wordline drivers carry underdrive legs of 1, 2 and 4 identical units, 16 x 16
cells with a replica timing column and a ring of dummy cells, 16 precharge-equalize and write
slices, 16 StrongARM sense amplifiers with output latches, the replica monitor with its clocked
StrongARM comparator and switched resistor-ladder reference, and the search logic
(`rtl/tacryn_cal.sv`). The monitor is off once the search is done.

**Where each figure comes from.** Every figure below names its source and the run that made it:
*schematic* (hand-written transistor netlists, junction areas on every device; the array typed
as drawn, less the dummy cells whose every port is a rail, and no wire loads), *extracted*
(Magic's capacitance extraction of the drawn array, or of a cut of it for the timing decks,
schematic periphery) or *model* (the real-number SystemVerilog model, `model/tacryn_model.sv`).
"CI run 6" is `CI=true HOME= bash .ci/run` on a clean clone of commit 35c03b4 (this cut), "CI run
5" the same on f894da2 (the fifth cut; CI runs 2, 3 and 4 were commits 3c106fe, e838f78 and
8b4a305), which runs `signoff run signoff/tacryn.toml` and `signoff run signoff/array.toml`; a
figure named as CI run 5's is that run's, and CI run 6 gave the same where the tables say so; other figures name the
`signoff sim` or `make` command that made them, run from the project's root. Mismatch figures
are 200 fixed-seed samples; mean - 4 sigma is extrapolated from their mean and sigma.

## Pins

From `cells/tacryn.sp` (subcircuit `tacryn`):

| Pin | Direction | Function |
|---|---|---|
| `VDD`, `VSS` | supply | 1.4 to 1.95 V, one domain; they also tie the n-wells (`VDD`) and the substrate (`VSS`) |
| `CLK` | in | clock, 50 MHz, 50 % duty; a rising edge starts an access |
| `RST_N` | in | asynchronous at the pin, taken on `CLK`'s falling edge by two flip-flops (`RST_S`, below); low: macro idle (bitlines precharged, no wordline, search reset, `CAL_DONE` low); its release starts the search, which keeps the data (re-calibration) |
| `TM` | in | test mode, taken on the first `CLK` rise after the reset's release (below) and held until the next reset: 1 skips the search and reads at `CODE` = `TC`; 0 (normal use) runs the search |
| `TC0`..`TC2` | in | the test mode's code, taken with `TM` (0 = full wordline, 7 = deepest underdrive) |
| `CE` | in | chip enable, sampled at `CLK` rise; ignored until `CAL_DONE` is high |
| `WE` | in | sampled at `CLK` rise: 1 = write, 0 = read |
| `A0`..`A3` | in | word address, sampled at `CLK` rise |
| `D0`..`D15` | in | write data, sampled at `CLK` rise |
| `Q0`..`Q15` | out | read data, valid one access time after the read's `CLK` rise, held until the next read (writes and idle cycles leave it) |
| `CAL_DONE` | out | the search has finished; stays high until the next reset |
| `CAL_OK` | out | 1: a code was found; 0: even code 7 flipped the monitor, and the macro reads at code 7 (this sheet's margins do not cover such a die; none of the simulated dies below ended there) |
| `CODE0`..`CODE2` | out | the underdrive code in use, final two clocks before `CAL_DONE` |

The benches drive every input from a `sky130_fd_sc_hd__buf_4` fed by a source with 200 ps edges,
and load every `Q` with a `sky130_fd_sc_hd__buf_2` input and 10 fF; the figures below hold for
those conditions.

## Operation and timing

**Power-up.** Hold `RST_N` low while `VDD` ramps, keep `CLK` running (at least two falling
edges with `RST_N` low), and release `RST_N` once `VDD` is within 1.4 to 1.95 V. The search then
runs on its own:

- 2 clocks with the monitor's ladder on, then one trial of 6 clocks for each code bit, most
  significant first (rewrite the replica with the full wordline, hold the trial code's
  wordline, release, strobe the comparator, decide), then 3 clocks: one more rewrite, so that
  the replica rests in the state the trials test, the monitor off, and `CAL_DONE`;
- `CAL_DONE` rises **23 clocks** after the reset's release reaches the logic (460 ns at 50 MHz),
  the 24th or 25th rising edge after `RST_N` rises; **29 clocks** (580 ns) when all three
  trials flipped and a fourth trial checks code 7
  (`rtl/tacryn_cal.sv`; `tests/test_cal_rtl.py` runs every threshold in Icarus);
- `CODE` is final two clocks before `CAL_DONE`; the monitor's enable drops one clock before it.

**Reset and re-calibration.** `RST_N` may change at any time: the control takes it on `CLK`'s
falling edge through two flip-flops (`RST_S`, which also resets the search logic), so a reset
acts only between accesses, never on a wordline that is up or on the code during a read. Every
wordline ends 3-5 ns into the 10 ns high phase at 1.4 V (`access` at the five corners, `recal`
at fs and sf), so a write pulse could outlast the high phase only above about 100 MHz.

- *Entering reset*: the macro is in reset from the second falling edge after `RST_N` falls (1-2
  clocks); accesses on the rising edges before it still run whole (hold `CE` low from `RST_N`'s
  fall if they are not wanted). `CAL_DONE` falls about 1 ns after that falling edge. With the
  clock stopped no reset is taken.
- *Leaving reset*: `TM` and `TC` are taken on the first rising edge after the second falling
  edge after `RST_N` rises; keep them steady until then. After power-up, a low level across one
  falling edge (meeting a kit `dfrtn_1`'s set-up and hold) is enough for a reset.
- *Re-calibration*: a release of `RST_N` after power-up with `TM` = 0 reruns the search and keeps
  the data: no array wordline rises from the reset until `CAL_DONE`; only the monitor's replica
  is written. Use it after a change of supply range or temperature region. Test: a pattern
  written, then a read and a write each cut by a reset 0.5 ns and 1 ns after their edge, a
  search after each, every word read back: 0 errors at fs 0 C and sf 85 C, 1.4 V (row
  `recal_errors`: `signoff sim signoff/tacryn.toml recal --corner fs --at vdd=1.4`, and sf; the
  same deck on a control fed RST_N directly gave 56 and 40 errors).

**Test mode.** With `TM` = 1 at the first `CLK` rise after the reset's release, the macro skips the
search: the monitor stays off, `CODE` = `TC` and `CAL_OK` = 1 from that edge, and `CAL_DONE` rises
two clocks later (three clocks after the release), `CODE` final before it as in a search. `TM`
and `TC` are taken once; a change later has no effect until the next reset. On silicon it gives
the read margin and access against the code; the access and read-current figures below are taken
in it at code 7, the deepest code a die may pick and the slowest read.

**First access.** `CE`, `WE`, `A`, `D` are ignored until `CAL_DONE` is high. The control takes
`CAL_DONE` into its own register on the falling `CLK` edge, so the first access is the one on
the **first `CLK` rise after `CAL_DONE` rises**, with `CODE` already steady. Inputs held at a
read (`CE` = 1, `WE` = 0) through the search start no wordline before that edge (row
`dr8_first_access`, below).

**Cycles.** `CE`, `WE`, `A0..A3` and `D0..D15` pass through latches that are transparent while
`CLK` is low and close at its rise: set them up before the rise and hold them briefly after it
(the latches close about 0.2 ns after the edge by design, `cells/sram_ctrl.sp`; set-up and hold
are not characterised yet). Each access runs in the high phase:

- *read* (`CE` = 1, `WE` = 0): precharge off, the row's wordline rises to `VDD - dV(CODE)` (the
  legs are already at `CODE`, since the underdrive is applied whenever no write is under way),
  the replica row, started one gate after the edge and ahead of the rows, discharges the replica
  bitline, which fires the sense amplifiers at a bitline split of 181-283 mV at 1.4 V and
  359-421 mV at 1.95 V (every corner, codes 0 and 7, CI run 5; at least 5 times the sense
  amplifier's |mean| + 4 sigma offset), the wordline drops at the sense enable, and `Q` is valid
  one access time after the edge; the `CLK` fall returns precharge and `Q` holds;
- *write* (`CE` = 1, `WE` = 1): the legs turn off, the wordline rises to the full `VDD` once
  they are off, the write drivers pull one bitline of each column low, and a delay line ends
  the pulse; at the `CLK` fall the legs return to `CODE` about 10 ns before the next edge.

**Supply and temperature after calibration.** The code is chosen once, at power-up, and kept.
It holds from 0 to 85 C: the SNM table below reads each die at the smaller of the codes that its
search finds at 0 and at 85 C, so a die calibrated at either end and read at either end is
covered. The supply is taken as regulated: after a change of supply range, pulse `RST_N` to
search again (the data are kept). A die calibrated at 1.95 V and read at 1.4 V keeps less margin: at sf 85 C, 50
dies, the code is 2.0 on average against 3.1 when calibrated at 1.4 V, and the read SNM mean -
4 sigma at 1.4 V is 89.4 mV against 105.7 mV (schematic, mismatch; `make snm_drift`, run on the
third cut's monitor and not rerun with the R-18 monitor).

## Operating conditions

| Parameter | Range |
|---|---|
| Supply `VDD` | 1.4 to 1.95 V (the margins below bind at 1.4 V) |
| Temperature | 0 to 85 C |
| Process | sky130A corners tt, ss, ff, sf, fs; in this kit sf is a fast nfet with a slow pfet (the weakest read) and fs the reverse (the weakest write) |
| Clock | 50 MHz, 50 % duty |
| Corner points of the sign-off | tt 1.8 V 27 C, ss 1.4 V 0 C, ff 1.95 V 85 C, sf 1.4 V 85 C, fs 1.4 V 0 C (`signoff/tacryn.limits.toml`); rows that name another supply or temperature override it |

## Results

### Read SNM before and after calibration

1.4 V, every corner at 0 and 85 C. One die a sample, 200 fixed-seed samples a point: each die's
own monitor searches at 0 and 85 C (the RTL's trial order on the monitor's transistors), and its
cell is read at the smaller of the two codes ("calibrated") and at code 0, the full wordline
("code 0"). The SNM is one fixed lobe of the butterfly (`tools/snm.py`). Schematic transistors
with mismatch. Run: CI run 6 (rows `snm_cal_*`, limit mean - 4 sigma >= 50 mV), summed up by
`benches/monitor_mc.py`; one point alone: `signoff sim signoff/tacryn.toml snm_cal --corner C
--at vdd=1.4 --at temp=T --samples 200` (`make monitor_mc` runs all ten).

| Corner, temperature | Code 0: mean / sigma / mean - 4 sigma (mV) | Calibrated: mean / sigma / mean - 4 sigma (mV) | Codes read (dies at each code) |
|---|---|---|---|
| tt 0 C | 243.6 / 29.12 / 127.1 | 243.6 / 29.12 / **127.1** | 200 at 0 |
| tt 85 C | 240.2 / 30.18 / 119.5 | 240.2 / 30.18 / **119.5** | 200 at 0 |
| ss 0 C | 258.5 / 29.07 / 142.2 | 258.5 / 29.07 / **142.2** | 200 at 0 |
| ss 85 C | 258.8 / 29.83 / 139.4 | 258.8 / 29.83 / **139.4** | 200 at 0 |
| ff 0 C | 212.0 / 28.91 / 96.4 | 218.4 / 30.80 / **95.2** | 132 at 0, 67 at 1, 1 at 2 |
| ff 85 C | 204.6 / 30.29 / 83.4 | 211.0 / 32.06 / **82.8** | 132 at 0, 67 at 1, 1 at 2 |
| sf 0 C | 173.1 / 28.00 / 61.1 | 205.8 / 31.86 / **78.4** | 11 at 0, 37 at 1, 97 at 2, 53 at 3, 2 at 4 |
| sf 85 C | 168.6 / 29.19 / 51.9 | 198.8 / 32.34 / **69.4** | 11 at 0, 37 at 1, 97 at 2, 53 at 3, 2 at 4 |
| fs 0 C | 305.7 / 29.41 / 188.1 | 305.7 / 29.41 / **188.1** | 200 at 0 |
| fs 85 C | 302.5 / 30.50 / 180.5 | 302.5 / 30.50 / **180.5** | 200 at 0 |

With the full wordline the cell sits at the limit at sf 85 C (51.9 mV over these 200 dies; 46.6
mV over CI run 4's, whose mismatch draws differed); calibrated, every point clears it, the least
by 19.4 mV (sf 85 C, 69.4 mV). At sf the dies read at codes 0 to 4 (mostly 2, about 73 mV of
underdrive) and the calibration adds 17.3 mV to mean - 4 sigma; at tt, ss and fs every search
settles at code 0 (the full wordline already clears the row there), at ff at 0 to 2. The monitor
now decides alike cold and hot: the 0 C searches pick the same codes as the 85 C ones within a
step (sf 0 C: codes 0 to 4, mean 2.12, sigma 0.85 step, mean + 4 sigma 5.52; `make monitor-mc`),
where the earlier disturb stack picked up to code 7 cold. The monitor's own mismatch adds 0 to
14 % to the SNM's sigma (+10.8 % at sf 85 C, +13.8 % at sf 0 C, +5.9 to +6.5 % at ff; R-10 allows
15 %). Against CI run 5 one die of the 200 at sf moved (die 22's cold code 2 to 1, with the
monitor trial started from its written rest: `doc/benches_sampled.md`).

![Read SNM of 200 dies at sf 85 C, 1.4 V, code 0 and calibrated](plots/snm_spread_sf85.png)

*Read SNM of 200 dies at sf 85 C, 1.4 V, at code 0 and calibrated; dashed lines: mean - 4 sigma;
solid line: the 50 mV limit. Schematic transistors with mismatch. Made by `make
datasheet-plots` (`python3 doc/plots/plot_datasheet.py`), which runs `signoff sim
signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4 --at temp=85 --samples 200 -j 2`.*

![Butterflies at code 0 and at the die's code, sf 85 C, 1.4 V](plots/snm_butterfly.png)

*Read butterfly of the nominal cell (no mismatch) at sf 85 C, 1.4 V: at code 0 (172.7 mV) and
at code 2 (203.4 mV), the code that the nominal die's search reads with (code 2 from its 0 C
search and from its 85 C search). Dashed: the fixed lobe's largest square. The wordline comes
from a copy of the row driver set to the code. Schematic transistors. Made by `make
datasheet-plots`, which runs `signoff sim signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4
--at temp=85 --samples 0 -j 2`.*

### Read SNM and wordline level against the code

Nominal cell and driver (no mismatch), 1.4 V. The wordline level is that of a selected row
loaded by its 16 cells with the bitlines at `VDD` (`blk_wldrv_levels`); the SNM is the cell's
butterfly with its wordline at that level (`snm_cell`). Schematic transistors.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| sf 85 C: dV = VDD - WL (mV) | 0.0 | 38.1 | 73.4 | 106.5 | 137.6 | 167.1 | 195.2 | 222.2 |
| sf 85 C: read SNM (mV) | 172.7 | 188.5 | 203.2 | 216.9 | 229.9 | 242.1 | 253.8 | 264.9 |
| tt 27 C: dV (mV) | 0.0 | 39.3 | 75.8 | 109.8 | 141.8 | 172.1 | 201.0 | 228.8 |
| tt 27 C: read SNM (mV) | 247.4 | 264.9 | 281.2 | 296.5 | 310.8 | 324.3 | 337.3 | 349.7 |

A code step lowers the wordline by 27.0 to 39.3 mV at these two points and is worth 11 to 18 mV
of read SNM (the most at the low codes). At code 7 the legs draw 176 uA (sf 85 C) and 189 uA (tt
27 C) from the selected row's driver while its wordline is high. Over all corners, 0 and 85 C,
at 1.4 V the step is 24.1 to 43.1 mV (rows `leg_step_min` >= 10 mV and `leg_step_max` <= 45 mV,
met; `make crossings`).

![Read SNM and wordline high against code](plots/snm_vs_code.png)

*Read SNM (top) and settled wordline high (bottom) against the code, sf 85 C and tt 27 C, 1.4 V,
no mismatch. Schematic transistors. Made by `make datasheet-plots`, which runs `signoff sim
signoff/tacryn.toml blk_wldrv_levels --corner C --at vdd=1.4 -j 2` and then `signoff sim
signoff/tacryn.toml snm_cell --corner C --at vdd=1.4 --at wl_dv=DV0,...,DV7 -j 2` with the
eight levels it measured (C = sf, tt).*

### Write trip

Bitline voltage at which the cell flips with the full wordline, 1.4 V, 200 fixed-seed samples
a corner, schematic transistors with mismatch. Limit: mean - 4 sigma >= 150 mV (rows
`write_trip_*`). Run: `signoff sim signoff/tacryn.toml write_trip --corner C --at vdd=1.4
--samples 200`, at the corner's own temperature.

| Corner | Mean (mV) | Sigma (mV) | Mean - 4 sigma (mV) |
|---|---|---|---|
| tt 27 C | 531.5 | 36.1 | **387.0** |
| ss 0 C | 489.2 | 35.8 | **346.2** |
| ff 85 C | 581.6 | 36.0 | **437.7** |
| sf 85 C | 643.9 | 34.6 | **505.3** |
| fs 0 C (the weakest write) | 421.1 | 36.2 | **276.2** |

### Access time

Clock edge to the last output bit valid, 1.4 V, whole macro in test mode at **code 7**, the
deepest code a die may pick and the slowest read (row `read_access`, limit 8 ns): two words
written, then three reads, the last two flipping every output bit. The access deck simulates the
**extracted** array (Magic's capacitance extraction of the drawn array, cut as a memory
compiler's characteriser cuts it: rows 5 and 10 and columns 12-14 whole, the replica path kept,
the other cells drawn as their wire only; top `tacryn_trim_access` on `sram_array_trim_access`;
bit 13, the slowest on the whole extraction, timed) with the schematic periphery.

| Corner | ss 0 C | tt 27 C | ff 85 C | sf 85 C | fs 0 C |
|---|---|---|---|---|---|
| Access at code 7, cut extracted array (ns), CI run 6 | **2.334** | 1.734 | 1.346 | 1.611 | 1.853 |
| The same on the whole extraction (ns), CI run 5 | 2.332 | 1.734 | 1.346 | 1.609 | 1.848 |
| The same before the early replica row (ns), CI run 4 | 2.921 | 2.160 | 1.683 | 2.037 | 2.256 |
| Access at the searched code, extracted array (ns), CI run 3 | 2.74 (code 2) | 2.04 (1) | 1.61 (0) | 1.97 (3) | 2.08 (0) |

"CI run 6" is `CI=true HOME= bash .ci/run` on a clean clone of commit 35c03b4, "CI run 5" the
same on commit f894da2, "CI run 4" on commit 8b4a305 (their figures and times: README,
`doc/budget.md`). The cut deck against the whole extraction: +0.09 % at ss 1.4 V, +0.19 % at ff
1.95 V (`benches/access_whole.sp`; `make timing-compare`). One corner alone: `signoff sim
signoff/tacryn.toml access --corner ss --at vdd=1.4` (about 2 minutes on one thread). Every word read at code 7 at ss 0 C 1.4 V (the deck
`read_code7`: all 16 words written checkerboard, then all 16 read, extracted array less its
isolated dummy cells): **0 read errors**, the slowest of the 15 reads that flip every bit 2.335
ns (row `r17_read_code7`, CI runs 5 and 6). The sense enable fires at a bitline split of 150-450 mV at every corner, supply and code
(rows `bl_split_floor` and `bl_split_ceiling` on the reduced read path `benches/read_path.sp`:
181.2 mV at ss 0 C 1.4 V code 0, 420.6 mV at sf 85 C 1.95 V code 0, CI run 5), at least 5.0
times the sense amplifier's |mean| + 4 sigma offset (0.22 mV and 8.69 mV at ss, 0.24 and 8.77 mV
at fs, 40 draws each; four goals, met). The timing decks keep ngspice's trtol at 1 (the XSPICE setting): with xtrtol 7 the code-7
access at ss read 3.56 ns with 0.5 ns of scatter from read to read, against 2.906 ns at a 0.1 ns
step ceiling and 2.921 ns as run (`doc/failures.md`).

![Access time against supply, model](plots/model_access_supply.png)

*Read access at code 7 (test mode) against supply at tt 27 C, from the real-number model
(block runs at each supply with the extraction's loads, then the model in Icarus): `make
model-sweeps model-plots`. 1.711, 1.421, 1.218, 1.072, 0.959 and 0.837 ns at 1.4, 1.5, 1.6,
1.7, 1.8 and 1.95 V. The model column of the table below is the same target's corner sweep at
1.4 V.*

### Real-number model

`model/tacryn_model.sv` is a SystemVerilog real-number model of the macro with the pins of
`cells/tacryn.sp`. It reads like its equations: the wordline of a read stands at
VDD - dV(CODE); the accessed cell's read current at that level discharges the bitline until the
replica column trips the sense enable; the split sets the sense amplifier's regeneration time;
writes land at the full wordline. Its start-up search is the RTL itself (`rtl/tacryn_cal.sv`)
on a model of the monitor (`model/tacryn_monitor_model.sv`) whose flip threshold is the
smallest code whose underdrive reaches the replica's flip level. Every parameter comes from
block simulations that the bench `model` (`benches/model.py`) runs at the corner: the legs'
dV table, the cell's read current at each wordline level, the control's and the row path's
delays, the bitline capacitance, the sense amplifier's delay at two splits and the replica's
flip level. The bench then runs the model and the transistor access deck (extracted array) and
prints `access_error_pct` (row `model_access_error`, at most 15 %, every corner at 1.4 V).

| Corner (1.4 V) | Model (ns) | Transistors, extracted array (ns) | Error | Code read (both) / the model's own search |
|---|---|---|---|---|
| tt 27 C | 1.711 | 1.734 | 1.34 % | 7 / 0 |
| ss 0 C | 2.276 | 2.334 | **2.47 %** | 7 / 0 |
| ff 85 C | 1.345 | 1.346 | 0.07 % | 7 / 0 |
| sf 85 C | 1.597 | 1.611 | 0.88 % | 7 / 2 |
| fs 0 C | 1.830 | 1.853 | 1.23 % | 7 / 0 |

Run: CI run 6 (row `model_access_error`, at most 15 %; the transistors on the cut extracted
array, as the access deck); one corner alone: `signoff sim
signoff/tacryn.toml model --corner tt --at vdd=1.4` (about 3 minutes on one thread). Both sides
read in test mode at code 7, as the access deck does; the model's search still runs first on its
monitor model and picks the codes in the last column, the same as the marches' at 1.4 V.

The model is 0.1-2.4 % fast at every corner (it reads one row's path; the transistor deck takes
the last of 16 bits of words 5 and 10). Its sense time starts at the replica row's select
(`RSEL_B`, one gate from CLK), as the control's does. Its split, the cell's settled read current
times the time from the row's rise to SAE over the bitline's capacitance, reads 479-549 mV at
code 7 (`make model-sweeps`, corners at 1.4 V), about twice the transistors' 233-283 mV
(`read_path`, CI run 5): the cell's current is still rising with the wordline over much of that
time. In the model the split only sets the sense amplifier's delay, so the error stays small.

Records too long for CI run through the model: `make model-sweeps` (access and code against
supply at tt, and at every corner at 1.4 V; tables in `build/model_sweeps/`).

### Search logic

The search (`rtl/tacryn_cal.sv`) has its own checks, each a command bench of the sign-off:

| Row | Figure | Run |
|---|---|---|
| `logic_bench`: self-checking bench around the monitor's model, every flip threshold 0..8 and every test code, a reset after each clock of the search | 0 failures in 277 cases | `signoff sim signoff/tacryn.toml logic_bench` |
| `logic_reset`: Icarus reset test, X, Z and random inputs (TM and TC among them) | 0 unknown of 6048 output bits | `signoff sim signoff/tacryn.toml logic_reset` |
| `logic_routed`, `logic_setup_slack`, `logic_hold_slack`: the stock OpenROAD flow, sky130hd, 50 MHz, 5 % derate | 0 violations; setup 8.833 ns (slow; `rst_n` arrives from the control's falling-edge synchronizer), hold 0.153 ns (fast) | `signoff sim signoff/tacryn.toml logic_flow` (`flow/tacryn_cal/`) |

Figures of CI run 5. The routed logic of CI run 4 is 184 instances on 1434 um2 of cells; its netlist passes
the same bench and reset test with the kit's cell models.

### Read current, function and search

| Figure | Value | Condition | Source and run |
|---|---|---|---|
| Continuous read current, 50 MHz, outputs toggling | **158.8 uA** (limit 450) at code 7 (test mode: every leg of the selected row on; 158.6 uA at trtol 1 in CI run 5; 164.8 uA in CI run 4, before the early replica row) | tt 1.8 V 27 C | schematic, xtrtol 3, CI run 6 (row `read_current`) |
| Checkerboard and inverse, all 16 words written, each read once (each read twice in CI runs 3 to 5) | **0 bit errors**; the smallest bitline split at sense over the reads 212.8 mV (ss 1.4 V) to 512.6 mV (sf 1.95 V) | tt 1.8 V 27 C; every corner at 1.4 and 1.95 V | schematic, search logic in the run through d_cosim, CI runs 3 to 6 (rows `function_typical`, `function_corners`) |
| Code chosen by the whole macro in those runs (1.4 / 1.95 V) | tt 0 / 1, ss 0 / 0, ff 0 / 3, sf 2 / 4, fs 0 / 0; tt 1.8 V: 1 | each corner's own temperature | schematic, CI runs 5 and 6 (the R-18 monitor) |
| Search clocks, reset release to `CAL_DONE` | **23** (limit 64) | every corner, 1.4 and 1.95 V | schematic monitor, RTL through d_cosim, CI runs 3 to 6 (row `search_clocks`) |
| Search code against a sweep of all eight codes on the same monitor | **0 steps** (limit 1) | every corner, 1.4 and 1.95 V | same run (row `search_code`) |
| First access after `CAL_DONE`, inputs held at a read through the search | 0 errors | every corner, 1.4 and 1.95 V (measured in each march) | schematic, CI runs 5 and 6 (row `dr8_first_access`) |
| Read right after a write at code 7: wordline headroom under `VDD - dV(7)`; write wordline minimum | 11.7 mV; 99.968 % of `VDD` at sf 85 C 1.4 V; 10.6 mV; 99.964 % at tt 1.4 V (the read's row stops at SAE); write minimum 99.936 % at fs 0 C 1.4 V, the weakest write | sf 85 C, tt and fs 0 C, 1.4 V | schematic, CI run 6 (rows `dr1_read_wl_headroom`, `dr1_write_wl_min`) |
| A write's wordline waits for the slowest UD net: the dummy UD net's fall after UD2's (the latest) | 1.9-3.3 ps | tt, sf 85 C, fs 0 C, 1.4 V | schematic, CI run 6 (row `ud_dummy_lag`) |
| Monitor current during the search, average / peak | 37.9-62.7 uA / 0.37-0.74 mA at 1.4 V; 90.9-173 uA / 1.13-1.66 mA at 1.95 V | every corner at its temperature | schematic, CI runs 5 and 6 (bench `search`) |
| Monitor current after the search (off) | up to 164 nA | ff 1.95 V 85 C | schematic, CI runs 5 and 6 (bench `search`) |

### Blocks

| Figure | Value | Condition | Source and run |
|---|---|---|---|
| Sense amplifier, `SAE` to `Q` | 0.28-0.83 ns | every corner, 0 and 85 C, 1.4 and 1.95 V | schematic (`make crossings`, bench `blk_sa`) |
| Sense amplifier offset, sigma | 9.1 mV, mean 2.0 mV (100 samples, tt 27 C); 10.3 mV (40 samples, sf 85 C); 8.69 mV, mean 0.22 mV (ss 0 C) and 8.77 mV, mean 0.24 mV (fs 0 C), 40 samples each, CI run 5 (rows `sa_offset_*`) | 1.4 V | schematic with mismatch (`signoff sim signoff/tacryn.toml blk_sa_offset --corner tt --at vdd=1.4 --samples 100`) |
| Row decoder, `WLEN` to `WL` | 0.28-0.45 ns (code 0), 0.31-0.62 ns (code 7) | every corner, 0 and 85 C, 1.4 V | schematic (`make crossings`, bench `blk_rowdec`) |
| Column slice: write pulls `BL` low; precharge | 0.12-0.30 ns; 0.42-0.97 ns | every crossing | schematic (`make crossings`, bench `blk_colio`) |
| Bitline capacitance | 16.40 fF worst (ss); limit 20 fF | tt, ss, ff | extracted array, `signoff run signoff/array.toml` (row `bl_cap`) |

### Aged cell (stretch)

Read SNM with a 10 % threshold shift on the stressed pull-up and pull-down, at each die's own
code, tt 27 C 1.4 V, 200 samples, schematic with mismatch: mean 198.7 mV, sigma 29.3 mV, **mean
- 4 sigma 81.5 mV** (CI runs 5 and 6), every die at code 0 (stretch row `snm_aged`, at least 30 mV, gates nothing;
`signoff sim signoff/tacryn.toml snm_aged --corner tt --at vdd=1.4 --samples 200`). On the
nominal die the stressed lobe falls from 247.4 to 202.7 mV while the other rises to 275.9 mV
(`signoff sim signoff/tacryn.toml snm_aged --corner tt --at vdd=1.4`). The monitor is not aged
in these runs (the die keeps the code of its fresh search). A later reset searches again on the
replica, which rests, and so ages, in the state that the trials test; how well it tracks the
aged cells is not measured.

### Areas

| Part | Area | Source |
|---|---|---|
| Bitcell | 3.29 x 1.78 um = **5.86 um2** | drawn (`make layout`) |
| Array: 16 x 16 cells, replica column, dummy ring, straps and buses | 63.57 x 40.22 um = **2557 um2** | drawn (`make layout`); 0 DRC errors in Magic and KLayout, 2220 devices and 52 ports matched in netgen (`signoff run signoff/array.toml`) |
| Monitor | about 285 um2 | a footprint estimate, not drawn (`benches/monitor_mc.py` over CI run 5's snm_cal runs) |
| Decoder, control, column slices, sense amplifiers, search logic | not drawn | - |

![Drawn array](plots/array_layout.png)

*The drawn 16 x 16 array with its replica column and dummy ring (`make layout-plots`, from
`build/layout/sram_array.gds` written by `make layout`).*

## Checks of the specification that do not apply

- **Stability of feedback amplifiers: none in the macro.** The sense amplifiers
  (`cells/sram_sa.sp`) and the monitor's comparator (`cells/sram_moncmp.sp`) are clocked
  StrongARM latches, reset while their clock is low and regenerative when it is high; the
  wordline driver (`cells/sram_wldrv.sp`) is an open-loop inverter with switched legs; the
  control and the search are logic. No block closes a linear feedback loop.
- **Start-up of self-biased blocks: none in the macro.** The monitor's reference
  (`cells/sram_monitor.sp`) is a divider of four `res_high_po` units switched by an NMOS on
  `EN`, with a MIM on its tap; no current reference, bandgap or bias loop exists. The macro's
  own start-up is the calibration search, covered by the rows `search_code`, `search_clocks`
  and `dr8_first_access`.
- **Noise:** the macro has no analog signal path; the sense amplifier's decision is limited by
  its offset (mismatch, above), and no `.noise` figure is given.

## Open items

From `signoff/pending` at this commit, in short:

- built and failing (kept as listed misses): the replica cautious at sf in the forced-level
  measure (`dr3_tracking`: within 0.002 step at tt, ss, ff and fs, +0.93 step at sf 0 C and +0.62
  at sf 85 C); the planted deceptive read does not flip within the read pulse
  (`dr7_deceptive_read`);
- budgets of the plan not met (no locked row missed): the cell is 5.86 um2 against a 5 um2 target
  (`cell_area`); the monitor's current at 1.95 V (`monitor_current`); a code step worth 16-19 mV
  of SNM at ff's low codes against 15 (`step_snm_ff`); CI over its own budgets, 4733 s and 25093
  CPU-s against 2400 s and 12000 (`ci_time`, `doc/budget.md`); a whole-macro run of 3.4 GB and
  15-17 minutes with six at once against 2.8 GB and 450 s (`macro_run`); the split at sense
  139.3 mV against its 150 mV floor at the crossing sf 0 C 1.4 V, code 0 (`crossing_sf_0C_split`,
  `doc/crossings.md`);
- later work: standby rows and the drivers' leakage (`standby_rows`), the drawn periphery
  (`drawn_periphery`) and its planted layout faults (`periphery_faults`), the replica bitline's
  rise before its wordline is down at the end of WR0 (`r31_edge_order`);
- not built yet: byte write, standby at ff 85 C 1.4 V, read and write energy, the input
  latches' set-up and hold, the 1.2 V figures (`modes`).
