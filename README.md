# Tacryn: 16 x 16 6T SRAM macro with read-assist self-calibration (SKY130)

Tacryn is a 16-word by 16-bit 6T SRAM macro on SKY130 (sky130A, nfet_01v8 / pfet_01v8) for the
packet buffer of a low-power radio's baseband. Its main figure is a read static noise margin of
at least 50 mV at mean minus four sigma down to a 1.4 V supply. At every power-up a successive-
approximation search picks a 3-bit wordline-underdrive code against a replica read-disturb
monitor, so each die reads with as much wordline drive as its own cells tolerate; underdrive
applies on reads only, writes use the full wordline. Supply 1.4 to 1.95 V, 0 to 85 C, corners
tt ss ff sf fs.

This is the sixth cut: the fifth (a sense enable timed by a replica row started ahead of the rows,
so the bitline split at sense is 150-450 mV at every corner, supply and code; `RST_N` taken on
the clock's falling edge, so a reset never cuts an access and a later reset re-calibrates with
the data kept; a monitor whose disturb is a degeneration of the replica's stored-0 pull-downs,
cold and hot codes within a step; a test mode, pins `TM`, `TC[2:0]`, that forces the code) with
CI's cost cut where the benches allow it: the march reads each word once (the two-read march is
`make dr7`'s) and prints its margin, the smallest bitline split at sense; the whole-macro decks
leave out the drawn array's isolated dummy cells; the control's dummy UD net, which a write waits
for, now falls after the slowest UD net; the monitor trial starts from its written rest; the
timing decks run on netlists cut from the drawn array's extraction as a memory compiler's
characteriser cuts them. CI run 6 took 4733 s and 25093 CPU-seconds, over the project's own
budgets of 2400 s and 12000 (`ci_time`, `doc/budget.md`): six whole-macro runs at once share the
memory bus, and a looser step control, the one lever left for the march, moves its margin 62-182 %.
The cell is a dense beta-1 assist cell whose full-wordline read margin
falls short at the weakest read corner (sf 85 C, 1.4 V), so the calibration carries the margin
there; every analog block is hand-written transistor SPICE; the search logic is SystemVerilog run
inside ngspice through d_cosim; the 16 x 16 array with its replica column and dummy ring is drawn
(gdstk), clean in Magic's and KLayout's DRC, matched in netgen, and the access bench simulates
its extraction. The search logic has its own self-checking bench, reset test and run through the
kit's stock OpenROAD flow; a real-number SystemVerilog model of the macro takes its parameters
from block simulations. Faults are planted in circuits, the layout and the logic. The user's
guide is the datasheet, [`doc/datasheet.md`](doc/datasheet.md); open items stand in
`signoff/pending`.

## Block diagram

```
            CLK RST_N TM TC[2:0] CE WE A[3:0] D[15:0]           Q[15:0]  CAL_DONE CAL_OK CODE[2:0]
              |    |   |  |   |      |                            ^          ^
        +-----v----v---v--v---v------v------+   SAE, PRE_B, WEN   |          |
        | sram_ctrl: input latches, RST_N     |--------------------+---+      |
        | synchronizer, self-timing (replica  |                        |      |
        | row first, WLEN off at SAE / done)  |<--- RBL (replica BL)   |      |
        +--+--------------+----------+--------+                        |      |
           | A_L, WLEN, UD| D_L, WEN | PRE_B                           |      |
  +--------v---------+  +-v----------v----------------------+  +-------+------+-----+
  | sram_rowdec      |  | 16 x sram_colio (precharge-eq,     |  | 16 x sram_sa        |
  | 4:16 decode,     |  |  write driver)                     |  | StrongARM + latch,  |
  | 17 x sram_wldrv: |  +-----------------+------------------+  | fired by SAE        |
  | inverter + legs  |        BL/BLB[15:0]|                     +---------^-----------+
  | 1x 2x 4x (UD)    |  +-----------------v--------------------------------+----------+
  |                  |->| sram_array: 16 x 16 sram_cell6t + replica column (RWL, RBL)|
  +--------^---------+  +--------------------------------------------------------------+
           | UD = CODE except during a write (full wordline)
  +--------+---------------------------+      +--------------------------------------+
  | tacryn_cal (SystemVerilog, d_cosim |<-CMP-| sram_monitor: replica 6T cell of the  |
  | in ngspice): reset -> SAR search   |----->| array's own devices skewed by counts, |
  | over CODE -> rest WR0 -> CAL_DONE  | EN,  | degenerated pull-downs, sram_wldrv,   |
  +------------------------------------+ WR0, | res_high_po mid-rail tap, sram_moncmp |
                                        TRIAL,| NMOS StrongARM; all off after search  |
                                        STROBE+--------------------------------------+
```

| Block | File | What it is |
|---|---|---|
| bitcell | `cells/sram_half6t.sp`, `cells/sram_cell6t.sp` | beta-1 assist cell: access = pull-down nfet 0.55/0.15, pull-up pfet 0.42/0.30; the read margin comes from the underdrive code, the write from the full wordline |
| array | `cells/sram_array.sp` (typed out by `cells/gen_array.py`), `layout/array.py` | 256 cells, replica column of 16 half-cells (k = 4 on RWL), ring of dummy cells; drawn with gdstk under the logic rules (cell 3.29 x 1.78 um = 5.86 um2, array 63.57 x 40.22 um), simulated as Magic's capacitance extraction in the timing decks (cut to the accessed rows and timed columns, `cells/array_trim.py`), typed less its isolated dummy cells in the whole-macro decks (`cells/sram_array_live.sp`) |
| wordline driver | `cells/sram_wldrv.sp` | inverter driver, underdrive legs of 1, 2 and 4 identical `sram_wlleg` units (NMOS 0.42/1.5 and PMOS 0.42/0.2 in parallel), local gate inverters |
| row decoder | `cells/sram_rowdec.sp` | NOR2 predecode, NAND3 per row gated by WLEN, 16 row drivers; the replica row's driver selected by the control's `RSEL_B`, ahead of the rows, with a load like a row's |
| column I/O | `cells/sram_colio.sp` | precharge-equalize, two-NMOS write stacks |
| sense amplifier | `cells/sram_sa.sp` | NMOS-input StrongARM, NOR set-reset output latch |
| control | `cells/sram_ctrl.sp` | kit sky130_fd_sc_hd cells: input latches, RST_N synchronizer (two falling-edge flip-flops, `RST_S`), CAL_DONE register, the replica row's select one gate from CLK, replica-timed SAE (the row stops on it), UD gating, a dummy UD net on UD2's path that a write waits for, and write timing |
| monitor | `cells/sram_monitor.sp`, `cells/sram_moncmp.sp` | replica flip-test monitor (copies of the cell's half, 6:4 counts on both sides, the stored-0 pull-downs degenerated by access copies: eight on the mid-rail tap, two series pairs on the 3/4 tap), 4-unit res_high_po ladder with a mid-rail tap and a 4 x 4 um MIM, NMOS-input StrongARM comparator |
| search logic | `rtl/tacryn_cal.sv`, `cells/tacryn_cal_cosim.sp` | SAR for the smallest code that does not flip the replica, then one more WR0 so the replica rests in the tested state; d_cosim wrapper with kit buffers |
| top | `cells/tacryn.sp` (typed out by `cells/gen_top.py`) | the macro |

## Results

### Read SNM before and after calibration (1.4 V, every corner and temperature)

One die a sample, 200 fixed-seed samples a point: each die's own monitor searches at 0 and 85 C
(the RTL's SAR order on the monitor's transistors, `benches/cal_trial.inc` and `cal_sar.inc`),
and its cell is read at the smaller of the two codes ("calibrated") and at code 0, the full
wordline ("raw"). The SNM is one fixed lobe of the butterfly (DR-6), split at the metastable
crossing (R-7). Schematic transistors, mismatch. From CI run 6 (below), summed up by
`.venv/bin/python benches/monitor_mc.py build/signoff/tacryn@C_temp_T_vdd_1.4`; one point alone:
`signoff sim signoff/tacryn.toml snm_cal --corner C --at vdd=1.4 --at temp=T --samples 200`
(`make monitor_mc` runs all ten). The last column is the monitor's share of the SNM's sigma
(sigma at the code read against sigma at code 0; R-10: at most 15 %).

| Corner, temperature | Raw (code 0): mean / sigma / mean - 4 sigma, mV | Calibrated: mean / sigma / mean - 4 sigma, mV | Codes read (dies a code) | Cold search codes | Hot search codes | Monitor's share |
|---|---|---|---|---|---|---|
| tt 0 C | 243.6 / 29.12 / 127.1 | 243.6 / 29.12 / **127.1** | 200 at 0 | 200 at 0 | 200 at 0 | +0.0 % |
| tt 85 C | 240.2 / 30.18 / 119.5 | 240.2 / 30.18 / **119.5** | 200 at 0 | 200 at 0 | 200 at 0 | +0.0 % |
| ss 0 C | 258.5 / 29.07 / 142.2 | 258.5 / 29.07 / **142.2** | 200 at 0 | 200 at 0 | 200 at 0 | +0.0 % |
| ss 85 C | 258.8 / 29.83 / 139.4 | 258.8 / 29.83 / **139.4** | 200 at 0 | 200 at 0 | 200 at 0 | +0.0 % |
| ff 0 C | 212.0 / 28.91 / 96.4 | 218.4 / 30.80 / **95.2** | 132 at 0, 67 at 1, 1 at 2 | 115 at 0, 81 at 1, 4 at 2 | 131 at 0, 68 at 1, 1 at 2 | +6.5 % |
| ff 85 C | 204.6 / 30.29 / 83.4 | 211.0 / 32.06 / **82.8** | 132 at 0, 67 at 1, 1 at 2 | 115 at 0, 81 at 1, 4 at 2 | 131 at 0, 68 at 1, 1 at 2 | +5.9 % |
| sf 0 C | 173.1 / 28.00 / 61.1 | 205.8 / 31.86 / **78.4** | 11 at 0, 37 at 1, 97 at 2, 53 at 3, 2 at 4 | 9 at 0, 31 at 1, 92 at 2, 64 at 3, 4 at 4 | 2 at 0, 42 at 1, 99 at 2, 55 at 3, 2 at 4 | +13.8 % |
| sf 85 C | 168.6 / 29.19 / 51.9 | 198.8 / 32.34 / **69.4** | 11 at 0, 37 at 1, 97 at 2, 53 at 3, 2 at 4 | 9 at 0, 31 at 1, 92 at 2, 64 at 3, 4 at 4 | 2 at 0, 42 at 1, 99 at 2, 55 at 3, 2 at 4 | +10.8 % |
| fs 0 C | 305.7 / 29.41 / 188.1 | 305.7 / 29.41 / **188.1** | 200 at 0 | 200 at 0 | 200 at 0 | +0.0 % |
| fs 85 C | 302.5 / 30.50 / 180.5 | 302.5 / 30.50 / **180.5** | 200 at 0 | 200 at 0 | 200 at 0 | +0.0 % |

The assist cell (access = pull-down 0.55/0.15, 5.86 um2 drawn) sits at the 50 mV row with the
full wordline at sf 85 C, the weakest read: 51.9 mV over these 200 dies, 46.6 mV over CI run 4's
(the mismatch is drawn instance by instance, and the monitor's new devices come before the cell,
so the dies differ). There every die's monitor picks code 0-4 (mostly 2) and the calibrated margin
is 69.5 mV; at sf 0 C the calibration adds 17.5 mV. At tt, ss and fs the searches settle at code 0
(the full wordline clears the row there), at ff at code 0-2. The searches at 0 and 85 C now agree
within a step (R-18: the monitor's disturb is a degeneration of the replica's stored-0
pull-downs, in place of a disturb stack that was over-cautious cold); at sf 0 C the cold codes
have mean 2.12 and sigma 0.85 step, mean + 4 sigma 5.52 against 7 (`make monitor-mc`), where CI
run 4's reached code 7 in 5 of 200 dies. The calibrated margins fell where the cold searches had
been over-cautious: sf 85 C from 79.7 (CI run 4) to 69.4 mV, sf 0 C from 90.6 to 78.4 mV; the read
takes the smaller code, as before. Against CI run 5 one die of the 200 at sf moved: die 22's cold
code from 2 to 1 with the trial from rest (its trial at code 1 ends at the replica's threshold; the
new answer is a 0.02 ns reference's, `doc/benches_sampled.md`), so sf 0 C reads 78.4 mV (was 78.6)
and sf 85 C 69.4 mV (was 69.5).

### Every locked row

Each locked row with its limit and this cut's figure, on schematic transistors (junction areas;
the array typed as drawn, less the dummy cells whose every port is a rail, and no estimated wire
loads), except `read_access` and the transistor side of `model_access_error`, which simulate the
drawn array's extraction (checked in `signoff/array.toml`), cut to the accessed rows and the timed
columns (R-29). Mean - 4 sigma is the goal `ROW_m4s` of a mean
row and a sigma row of 200 fixed-seed samples.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| `function_typical` | 0 bits | 0 bits; code 1 | tt 1.8 V 27 C | met |
| `function_corners` | 0 bits | 0 bits at all 10 points; codes at 1.4 / 1.95 V: tt 0/1, ss 0/0, ff 0/3, sf 2/4, fs 0/0 | 5 corners x 1.4, 1.95 V | met |
| `read_access` | <= 8 ns | extracted array (cut: rows 5 and 10, columns 12-14 whole, bit 13 timed), test mode at code 7: 2.334 ns worst (ss); 1.734 tt, 1.346 ff, 1.611 sf, 1.853 fs (CI run 5 on the whole extraction: 2.332 worst) | 1.4 V, 5 corners | met |
| `read_current` | <= 450 uA | 158.8 uA, test mode at code 7 (every leg of the row on; a die at 1.8 V picks code 1), xtrtol 3 (158.6 at trtol 1) | tt 1.8 V 27 C | met |
| `search_code` | <= 1 step | 0 steps at all 10 points | 5 corners x 1.4, 1.95 V | met |
| `search_clocks` | <= 64 clocks | 23 clocks at all 10 points | 5 corners x 1.4, 1.95 V | met |
| `write_trip_tt_m4s` | >= 150 mV | 387.0 mV (mean 531.5, sigma 36.1) | tt 27 C 1.4 V | met |
| `write_trip_ss_m4s` | >= 150 mV | 346.2 mV (mean 489.2, sigma 35.8) | ss 0 C 1.4 V | met |
| `write_trip_ff_m4s` | >= 150 mV | 437.7 mV (mean 581.6, sigma 36.0) | ff 85 C 1.4 V | met |
| `write_trip_sf_m4s` | >= 150 mV | 505.3 mV (mean 643.9, sigma 34.6) | sf 85 C 1.4 V | met |
| `write_trip_fs_m4s` | >= 150 mV | 276.2 mV (mean 421.1, sigma 36.2) | fs 0 C 1.4 V | met |
| `snm_cal_*_m4s` (ten rows) | >= 50 mV | 69.4 mV worst (sf 85 C) to 188.1 mV: the table above | 5 corners x 0, 85 C, 1.4 V | met |
| `snm_aged_m4s` (stretch) | >= 30 mV, gates nothing | 81.5 mV (mean 198.7, sigma 29.3), at each die's own code | tt 27 C 1.4 V | measured |
| `model_access_error` | <= 15 % | 2.468 % worst (ss: model 2.276 / transistors 2.334 ns); tt 1.343 (1.711 / 1.734), ff 0.067 (1.345 / 1.346), sf 0.875 (1.597 / 1.611), fs 1.231 (1.830 / 1.853); both at code 7, transistors on the cut extracted array | 1.4 V, 5 corners | met |
| `logic_bench` | 0 failures | 0 failures in 277 cases (every flip threshold 0..8 and every test code, clean and with a reset after each clock) | RTL in Icarus | met |
| `logic_reset` | 0 outputs | 0 unknown of 6048 output bits checked (16 rounds, 6 of them released with TM high) | RTL in Icarus | met |
| `logic_routed` | 0 violations | 0 (184 instances, 1434 um2 of cells) | stock OpenROAD flow, sky130hd | met |
| `logic_setup_slack` | >= 0 ns | 8.833 ns (slow corner; `rst_n` now arrives from the control's falling-edge synchronizer, half a period plus 1 ns), 50 MHz, 5 % derate | flow corners slow, fast | met |
| `logic_hold_slack` | >= 0 ns | 0.153 ns (fast: ff -40 C 1.95 V) | flow corners slow, fast | met |

The project's own rows (`signoff/parts/`, `signoff/array.toml`):

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| `search_sequence_code` | = 0 steps | 0 at all 10 points | 5 corners x 1.4, 1.95 V | met |
| `moncmp_decision` (R-2) | 0 errors | 0 at all 10 points, both temperatures in each | 5 corners x 1.4, 1.95 V | met |
| `dr2_pullup_tracking` (R-3) | >= 0 steps | 0 steps (the cell loses 11.8 mV, under a step) | sf 85 C 1.4 V, no mismatch | met |
| `leg_step_min` (R-11) | >= 10 mV | 27.0 mV worst | 5 corners x 1.4, 1.95 V | met |
| `leg_step_max` (R-11) | <= 45 mV | 43.1 mV worst (ff) | 5 corners x 1.4 V | met |
| `aged_lobe_loss` (R-12) | >= 5 mV | 45.0 mV (247.5 -> 202.5 mV) | tt 1.4 V, no mismatch | met |
| `dr1_read_wl_headroom` | >= 0 mV | 10.61 mV (tt), 11.71 mV (sf 85 C); the row now stops at SAE, closer to its settled level | tt, sf 85 C, 1.4 V, code 7 | met |
| `dr1_write_wl_min` | >= 95 % | 99.936 % (fs 0 C, the weakest write, R-30), 99.968 % (sf 85 C), 99.964 % (tt) | tt, sf 85 C, fs 0 C, 1.4 V, code 7 | met |
| `ud_dummy_lag` | >= 0 ps | 1.92 ps (tt) to 3.34 ps: the control's dummy UD net falls after the slowest UD net (UD2) | tt, sf 85 C, fs 0 C, 1.4 V | met |
| `dr8_first_access` | 0 errors | 0 errors at all 10 points, measured in each march (CE held at a read through the search) | 5 corners x 1.4, 1.95 V | met |
| `r17_read_code7` (R-17) | 0 errors | 0 errors: all 16 words written and read at code 7 in test mode (slowest read 2.335 ns) | ss 0 C 1.4 V, extracted array (every cell but the isolated dummies) | met |
| `bl_split_floor` (R-16, R-21) | >= 150 mV | 181.2 mV (ss 0 C 1.4 V, code 0); at 1.4 V 181-283 mV, at 1.95 V 359-421 mV over the corners and codes 0 and 7 | 5 corners x 1.4, 1.95 V, reduced read path | met |
| `bl_split_ceiling` (R-21) | <= 450 mV | 420.6 mV (sf 85 C 1.95 V, code 0) | 5 corners x 1.4, 1.95 V, reduced read path | met |
| `read_path_errors` | 0 errors | 0 at all 10 points, codes 0 and 7 | 5 corners x 1.4, 1.95 V | met |
| `bl_split_floor_ss`, `_fs` with `sa_offset_*` (R-16) | floor >= 3 x (\|mean\| + 4 sigma) | floor 181.2 mV (ss), 228.9 mV (fs) against 3 x (\|mean\| + 4 sigma) of the amplifier's offset over 40 draws (0.22 / 8.69 mV at ss, 0.24 / 8.77 mV at fs): the four goals `split_over_sa_offset_*` 76.2-124.4 mV over their bound | ss 0 C, fs 0 C, 1.4 V | met |
| `recal_errors` (R-22) | 0 errors | 0: reads and writes cut by a reset 0.5 and 1 ns after their edge, a search after each, every word read back; codes 0 (fs) and 2 (sf) after each search | fs 0 C, sf 85 C, 1.4 V | met |
| `monitor_strobe_margin` (R-18) | >= 25 % of VDD | 49.94-50 % at every point: S0 rests at a rail at every strobe of the RTL's search and of the 0 and 85 C code sweeps (read 5 ns after the wordline's fall since the trial starts from rest; 50 % at 10 ns) | 5 corners x 1.4, 1.95 V, at 0 and 85 C | met |
| `monitor_cold_hot_code` (R-18) | -1 to 1 | -1 to 0: 0 at every corner at 1.4 V; -1 at ss, ff and sf at 1.95 V | 5 corners x 1.4, 1.95 V | met |
| `bl_cap` (array) | <= 20 fF | 16.40 fF worst (ss); 0 DRC errors in Magic and KLayout, LVS matched | tt, ss, ff, extracted array | met |

Planted faults, each a patch applied to a copy: `fault_circuit_1` (the UD1 and UD2 legs
swapped, caught by `leg_step_min`, -93 to -174 mV against 10), `fault_layout` (one RWL via left
out, caught by LVS), `fault_circuit_model` (the leg unit's NMOS drawn twice as wide in a copy of
`sram_wldrv`; it moves dV(code) and so the model's access; caught by `leg_step_max`, 57-170 mV
against 45 at every corner) and `fault_logic` (the search's final code taken from the answer
register one clock stale, so an odd answer keeps the last code that flipped the replica; caught
by `logic_bench` with 159 failures).

The logic rows' figures: `signoff sim signoff/tacryn.toml logic_bench` (likewise `logic_reset`,
`logic_flow`; the flow takes about a minute on two threads). The flow's routed netlist also runs
both Icarus benches with the kit's cell models (`gate_failures = 0`, `gate_unknown_outputs = 0`).

Runs that made these figures: **CI run 6**, `CI=true HOME= bash .ci/run` on a clean clone of
commit 35c03b4 on this 8-core machine: 86 pytest tests passed; `signoff run signoff/array.toml`:
SIGNOFF PASS; `signoff run signoff/tacryn.toml -j 6`: SIGNOFF PASS, every row met (50 of 50), 19
of 19 goals, 3 of 3 planted faults caught. **CI elapsed 4733 s, CI CPU time 25093 s** (printed
by `.ci/run`); the runs summed by bench are in `doc/budget.md`. Both are over the run's own
budgets (2400 s on eight cores, 12000 CPU-s in all): listed as `ci_time`. Every figure of these
tables and of the SNM table above is from CI run 6, except the logic rows' counts of cases,
bits and instances, which are CI run 5's (the RTL, its benches and the flow did not change, and
CI run 6 gave the same failures, unknowns, violations and slacks); the commits after 35c03b4
change the README, `doc/` and `signoff/pending`, `layout/array.py` by one function that both the
drawn and the cut half call (its three drawings have the same polygons, references and labels as
before, compared cell by cell; the tests pass), and the Makefile's `make dr7`, outside CI, which
now reads the marches' bit errors from their logs. After the review's mends (the schematic
fixture's include line, a comment, a test of `tools/timing_compare.py`, bench limits at twice CI
run 6's runs, two pending rows), **CI run 7**, `CI=true bash .ci/run` on a clean clone of commit
76ba1b2 beside `../shared`: 91 pytest tests passed, both configurations SIGNOFF PASS with the
same row figures, CI elapsed 4097 s, CI CPU time 21664 s (marches 8939 s of runs, longest 859 s).

Only `SIGNOFF PASS` from `signoff run` is signed off. Both configurations end `SIGNOFF PASS` in
CI run 6; the project's own open items (design-review tests that fail, budgets of the plan, a
crossing) stand in `signoff/pending`. `signoff run signoff/array.toml --release`: SIGNOFF PASS
(76 s, third cut; not rerun since). A release run of `signoff/tacryn.toml` runs every check (it
refuses `--only`), as long as CI; it was not run in this cut.

## Commands on a fresh machine

The project needs `signoff`, the sign-off command of this machine image (with ngspice 45,
Icarus Verilog, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`). Only its last line
`SIGNOFF PASS` means signed off. `make setup` makes a virtual environment in the checkout
(`.venv`, from the `python3` first on `PATH`) and installs there the Python packages that the
project imports (pytest, numpy, gdstk, matplotlib); every script of the project, the sign-off's
command benches included, runs with `.venv/bin/python`. This works where the distribution's
`python3` refuses a system-wide install (PEP 668); on Debian its `venv` module comes with the
package `python3-venv`, which `.ci/run` installs where it is missing.

The main job, the typical march (the whole macro searches for its code, then writes
checkerboard to all 16 words and reads each once, then the inverse, 50 MHz, 1.8 V, 27 C, on the
array typed as drawn less its isolated dummy cells). It prints a line as the reset is released,
as the search settles (its code and clock count) and as each of the four phases of the march
ends, then `bit_errors`, the chosen `code`, DR-8's first-access check and the smallest split at
SAE (about 13 minutes on one thread, 3.4 GB):

    make setup typical

The tests (the project's own pytest tests, then `signoff run` on `signoff/array.toml` and on
`signoff/tacryn.toml`, whole, with as many jobs as memory holds; this is what `.ci/run` calls,
and it prints its elapsed and CPU time at the end):

    make setup check

Other targets: `make rtl` (the search logic for d_cosim), `make netlists` (the generated array,
top and macro benches), `make layout` (the drawn array, `build/layout/sram_array.gds`; prints the
areas), `make layout-plots` (`doc/plots/*_layout.png`), `make datasheet-plots` (the datasheet's
SNM plots, `doc/plots/plot_datasheet.py`, about 10 minutes with its 200-die run), `make logic`
(the search logic's Icarus bench and reset test), `make flow` (the logic through the stock
OpenROAD flow), `make tables` (the sizing tables, about 10
minutes). Recorded runs outside CI: `make crossings` (doc/crossings.md), `make monitor_mc`
(200 dies of the monitor at each corner and temperature, DR-4, R-10, R-11), `make monitor-mc`
(R-18: the cold code at sf 0 C 1.4 V over 200 dies, fails above mean + 4 sigma 7), `make tracking`
(DR-3), `make snm_drift` (DR-5), `make dr7` (DR-7's planted deceptive read, the one-read march
against the two-read one), `make march-steps` (R-27: the march against a looser step control at
ss, sf and ff), `make timing-compare` (R-29: the timing decks on the cut arrays against the whole
extraction at ss 1.4 V and ff 1.95 V).
While designing, one bench at one corner:
`signoff sim signoff/tacryn.toml BENCH --corner ss --at vdd=1.4 [--samples N]`.
The run times of a sign-off run, summed by bench: `.venv/bin/python tools/run_times.py
build/signoff/tacryn` (the budget table, `doc/budget.md`).

## Files

- `cells/`: one block a file, hand-written SPICE (the arrays and tops are typed out by their
  generators beside them: `sram_array.sp` as drawn, for LVS; `sram_array_live.sp` without the
  isolated dummy cells, which the schematic top `tacryn.sp` simulates; `sram_array_pex.sp` and
  `tacryn_pex.sp`, the whole extraction's; `sram_array_trim_*.sp` and `tacryn_trim_*.sp`, the
  timing decks' cut arrays, `cells/array_trim.py`).
- `layout/array.py`: the drawn array (gdstk; `--trim NAME` draws a cut array, the cut cells'
  wire only); `layout/array_bl.sp`: the array configuration's
  bitline bench; `layout/plot.py`: the layout pictures.
- `rtl/tacryn_cal.sv`: the start-up search; `flow/tacryn_cal/`: its run through the stock
  OpenROAD flow (sky130hd, 50 MHz, slow and fast corners, 5 % derate).
- `model/`: the real-number SystemVerilog model of the macro and of its replica monitor.
- `benches/`: plain ngspice decks, one for each transistor row, and block benches (`blk_*`);
  `benches/gen_macro.py` types out the full-macro decks (march, one read a word; access and
  read_code7 on the cut extracted arrays in test mode at code 7; read_current; recal: resets
  cutting a read and a write, a search after each, the data read back; and the comparisons that
  no row uses: march_two_reads for DR-7, march_loose, access_whole, read_code7_whole,
  read_current_trtol1); `crossings.toml` is the corner crossings' configuration (`make
  crossings`); `read_path.sp` is the reduced read path (one
  row, two columns, the replica column and the control, with the extraction's wire) for the
  split at sense; `search.py`, `dr2_pullup.py`,
  `tracking.py`, `snm_drift.py` are command benches; `logic_bench.sv`, `logic_reset.sv`
  (with `logic_run.sh`) are the search logic's self-checking bench and reset test; `cal_trial.inc` and `cal_sar.inc` are the
  monitor trial and the SAR order shared by `snm_cal` and `search`; `monitor_mc.py` sums up the
  monitor's Monte Carlo.
- `tools/snm.py`: butterfly maximum-square SNM extractor; `tools/sizing/`: device tables
  (`ids.csv`, `sigma.csv`, generated by `build_tables.py`); `tools/run_times.py`: a sign-off
  run's times and peak memory summed by bench; `tools/timing_compare.py`: the cut timing decks
  against the whole.
- `signoff/`: `tacryn.limits.toml` (the locked rows, unchanged), `tacryn.toml` (includes it and
  `parts/*.toml`: cells, benches, the project's own rows and the planted circuit fault),
  `array.toml` (the drawn array: DRC, LVS, extraction, its bitline row and the planted layout
  fault), `pending` (open items).
- `tests/`: pytest tests of the extractor, the sizing tables, the generators, the layout's pins
  and instances, the project's files and the RTL (`tests/cases/` holds the inputs the project
  writes; `tests/faults/` the planted faults, each a patch applied to a copy).
- `doc/design_review.rst`: the review table (DR-1 to DR-10, P-1, P-2, R-1 to R-30);
  `doc/design.md`: the design argument of each block; `doc/logic_and_model.md`: the search
  logic, test mode, the macro benches and the model; `doc/benches_sampled.md`: the sampled
  benches and the monitor's trial; `doc/budget.md`: CI's run budget;
  `doc/failures.md`: every design failure, its cause and fix; `doc/crossings.md`: the corner
  crossings; `doc/datasheet.md`: the user's guide with every figure and its run; `doc/plots/`:
  the layout pictures (`make layout-plots`) and the datasheet's plots (`make datasheet-plots`).
