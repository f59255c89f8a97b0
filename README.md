# Tacryn: 16 x 16 6T SRAM macro with read-assist self-calibration (SKY130)

Tacryn is a 16-word by 16-bit 6T SRAM macro on SKY130 (sky130A, nfet_01v8 / pfet_01v8) for the
packet buffer of a low-power radio's baseband. Its main figure is a read static noise margin of
at least 50 mV at mean minus four sigma down to a 1.4 V supply. At every power-up a successive-
approximation search picks a 3-bit wordline-underdrive code against a replica read-disturb
monitor, so each die reads with as much wordline drive as its own cells tolerate; underdrive
applies on reads only, writes use the full wordline. Supply 1.4 to 1.95 V, 0 to 85 C, corners
tt ss ff sf fs.

This is the second cut. The cell is a dense beta-1 assist cell whose full-wordline read margin
falls short at the weakest read corner (sf 85 C, 1.4 V), so the calibration carries the margin
there; every analog block is hand-written transistor SPICE; the search logic is SystemVerilog run
inside ngspice through d_cosim; the 16 x 16 array with its replica column and dummy ring is drawn
(gdstk), clean in Magic's and KLayout's DRC, matched in netgen, and the macro's benches simulate
its extraction. Two faults are planted (a circuit slip, a layout slip). The real-number model,
the logic's own bench and flow, and the datasheet are not built yet; they stand in
`signoff/pending` with every other open item.

## Block diagram

```
            CLK RST_N CE WE A[3:0] D[15:0]                      Q[15:0]  CAL_DONE CAL_OK CODE[2:0]
              |    |   |  |   |      |                            ^          ^
        +-----v----v---v--v---v------v------+   SAE, PRE_B, WEN   |          |
        | sram_ctrl: input latches, clocking, |--------------------+---+      |
        | self-timing (WLEN at CLK rise,      |                        |      |
        | off at SAE or write done)           |<--- RBL (replica BL)   |      |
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
  | over CODE -> rest WR0 -> CAL_DONE  | EN,  | disturb stack, a sram_wldrv copy,     |
  +------------------------------------+ WR0, | res_high_po mid-rail tap, sram_moncmp |
                                        TRIAL,| NMOS StrongARM; all off after search  |
                                        STROBE+--------------------------------------+
```

| Block | File | What it is |
|---|---|---|
| bitcell | `cells/sram_half6t.sp`, `cells/sram_cell6t.sp` | beta-1 assist cell: access = pull-down nfet 0.55/0.15, pull-up pfet 0.42/0.30; the read margin comes from the underdrive code, the write from the full wordline |
| array | `cells/sram_array.sp` (typed out by `cells/gen_array.py`), `layout/array.py` | 256 cells, replica column of 16 half-cells (k = 4 on RWL), ring of dummy cells; drawn with gdstk under the logic rules (cell 3.29 x 1.78 um = 5.86 um2, array 63.57 x 40.22 um), simulated as Magic's capacitance extraction |
| wordline driver | `cells/sram_wldrv.sp` | inverter driver, underdrive legs of 1, 2 and 4 identical `sram_wlleg` units (NMOS 0.42/1.5 and PMOS 0.42/0.2 in parallel), local gate inverters |
| row decoder | `cells/sram_rowdec.sp` | NOR2 predecode, NAND3 per row gated by WLEN, 16 row drivers and the replica row's |
| column I/O | `cells/sram_colio.sp` | precharge-equalize, two-NMOS write stacks |
| sense amplifier | `cells/sram_sa.sp` | NMOS-input StrongARM, NOR set-reset output latch |
| control | `cells/sram_ctrl.sp` | kit sky130_fd_sc_hd cells: input latches, CAL_DONE register, replica-timed SAE, UD gating and write timing |
| monitor | `cells/sram_monitor.sp`, `cells/sram_moncmp.sp` | replica flip-test monitor (copies of the cell's half, 6:4 counts on both sides, a disturb stack of 12 access copies, 3 clamp pairs), 4-unit res_high_po ladder with a mid-rail tap and a 4 x 4 um MIM, NMOS-input StrongARM comparator |
| search logic | `rtl/tacryn_cal.sv`, `cells/tacryn_cal_cosim.sp` | SAR for the smallest code that does not flip the replica, then one more WR0 so the replica rests in the tested state; d_cosim wrapper with kit buffers |
| top | `cells/tacryn.sp` (typed out by `cells/gen_top.py`) | the macro |

## Results

Every locked row with its limit and this cut's figure. All figures are from the schematic
(transistors, junction areas, estimated wire loads); no layout is drawn yet. Mean - 4 sigma is
the goal `ROW_m4s` of a mean row and a sigma row of 200 fixed-seed samples; the SNM figure is one
fixed lobe of the butterfly (DR-6), at the code that each die's own monitor chose at 0 and 85 C
(the smaller of the two).

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| `function_typical` | 0 bits | 0 bits; code 3 | tt 1.8 V 27 C | schematic | met |
| `function_corners` | 0 bits | 0 bits at all 10 points; codes 0/3 tt, 0/3 ss, 1/4 ff, 1/5 sf, 0/2 fs at 1.4/1.95 V | 5 corners x 1.4, 1.95 V | schematic | met |
| `read_access` | <= 8 ns | 2.60 ns worst (ss); 1.96 tt, 1.57 ff, 1.90 sf, 1.99 fs | 1.4 V, 5 corners | schematic (row asks extracted array) | met on the schematic array; the drawn, extracted array is pending (`array_layout`) |
| `read_current` | <= 450 uA | 166.8 uA | tt 1.8 V 27 C | schematic | met |
| `search_code` | <= 1 step | 0 steps at all 10 points | 5 corners x 1.4, 1.95 V | schematic | met |
| `search_clocks` | <= 64 clocks | 22 clocks at all 10 points | 5 corners x 1.4, 1.95 V | schematic | met |
| `write_trip_tt_m4s` | >= 150 mV (mean row >= 150) | 489.2 mV (mean 527.8, sigma 9.66) | tt 27 C, 1.4 V, 200 samples | schematic | met |
| `write_trip_ss_m4s` | >= 150 mV (mean row >= 150) | 466.4 mV (mean 504.9, sigma 9.60) | ss 0 C, 1.4 V, 200 samples | schematic | met |
| `write_trip_ff_m4s` | >= 150 mV (mean row >= 150) | 512.2 mV (mean 551.0, sigma 9.70) | ff 85 C, 1.4 V, 200 samples | schematic | met |
| `write_trip_sf_m4s` | >= 150 mV (mean row >= 150) | 560.1 mV (mean 598.8, sigma 9.68) | sf 85 C, 1.4 V, 200 samples | schematic | met |
| `write_trip_fs_m4s` | >= 150 mV (mean row >= 150) | 423.0 mV (mean 461.5, sigma 9.61) | fs 0 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_tt_0C_m4s` | >= 50 mV (mean row >= 50) | 221.6 mV (mean 257.9, sigma 9.06) | tt 0 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_tt_85C_m4s` | >= 50 mV (mean row >= 50) | 219.0 mV (mean 255.0, sigma 8.99) | tt 85 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_ss_0C_m4s` | >= 50 mV (mean row >= 50) | 227.8 mV (mean 264.3, sigma 9.11) | ss 0 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_ss_85C_m4s` | >= 50 mV (mean row >= 50) | 226.9 mV (mean 263.1, sigma 9.05) | ss 85 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_ff_0C_m4s` | >= 50 mV (mean row >= 50) | 215.1 mV (mean 251.1, sigma 8.99) | ff 0 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_ff_85C_m4s` | >= 50 mV (mean row >= 50) | 210.3 mV (mean 246.1, sigma 8.95) | ff 85 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_sf_0C_m4s` | >= 50 mV (mean row >= 50) | 171.2 mV (mean 207.1, sigma 8.98) | sf 0 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_sf_85C_m4s` | >= 50 mV (mean row >= 50) | 170.3 mV (mean 206.1, sigma 8.94) | sf 85 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_fs_0C_m4s` | >= 50 mV (mean row >= 50) | 265.9 mV (mean 302.4, sigma 9.12) | fs 0 C, 1.4 V, 200 samples | schematic | met |
| `snm_cal_fs_85C_m4s` | >= 50 mV (mean row >= 50) | 261.2 mV (mean 297.4, sigma 9.07) | fs 85 C, 1.4 V, 200 samples | schematic | met |
| `snm_aged_m4s (stretch)` | >= 30 mV, gates nothing | 183.1 mV (mean 217.6, sigma 8.61) | tt 27 C, 1.4 V, 200 samples | schematic | measured |
| `model_access_error` | <= 15 % | not measured | 1.4 V, 5 corners | model | pending: no model yet |
| `logic_bench` | 0 failures | not measured | no corner (RTL / flow) | logic | pending: bench or flow not built |
| `logic_reset` | 0 outputs | not measured | no corner (RTL / flow) | logic | pending: bench or flow not built |
| `logic_routed` | 0 violations | not measured | no corner (RTL / flow) | logic | pending: bench or flow not built |
| `logic_setup_slack` | >= 0 ns | not measured | no corner (RTL / flow) | logic | pending: bench or flow not built |
| `logic_hold_slack` | >= 0 ns | not measured | no corner (RTL / flow) | logic | pending: bench or flow not built |

The project's own rows (`signoff/parts/`):

| Row | Limit | Figure | Where | Source | Status |
|---|---|---|---|---|---|
| `search_sequence_code` | = 0 steps | 0 at all 10 points | 5 corners x 1.4, 1.95 V | schematic | met |
| `dr1_read_wl_headroom` | >= 0 mV | 21.4 mV (tt), 31.3 mV (sf) | tt, sf 85 C, 1.4 V, code 7 | schematic | met |
| `dr1_write_wl_min` | >= 95 % | 98.1 % (sf), 98.3 % (tt) | tt, sf 85 C, 1.4 V, code 7 | schematic | met |
| `dr8_first_access` | 0 errors | 0 at tt, ss, ff | tt 1.8 V, ss 1.4 V 0 C, ff 1.95 V 85 C | schematic | met |

Run that made every figure above (CI run A): `bash .ci/run` (which runs `make check`: the pytest
tests, then `signoff run signoff/tacryn.toml`, whole) on a clean clone of commit a6b0b56, on an
8-core machine: 31 tests passed, `SIGNOFF OPEN` (25 of 31 spec items met, the 6 open ones on the
pending list; 15 of 15 goals met), 3289 s.

With this cell the full-wordline read SNM already clears the target at 1.4 V (mean - 4 sigma
170 mV at sf 85 C), so the search settles at codes 0-1 there, and every die of the 200-sample
`snm_cal` runs reads at code 0 at 1.4 V (the smaller of its cold and hot codes): the SNM rows
above are the full-wordline margin. The search picks codes 2-5 at 1.95 V, where
its ladder-tap margin grows with the supply. The code range and step (about 37-70 mV of
wordline a step, 16-28 mV of SNM) are wider than this cell needs: see `signoff/pending`.

Only `SIGNOFF PASS` from `signoff run` is signed off; this cut ends `SIGNOFF OPEN`, with the open
items in `signoff/pending`.

## Commands on a fresh machine

The project needs `signoff`, the sign-off command of this machine image (with ngspice 45,
Icarus Verilog, Magic, netgen, KLayout and the sky130A kit under `$PDK_ROOT`). Only its last line
`SIGNOFF PASS` means signed off. `make setup` installs the Python packages that the project
imports (pytest, numpy, gdstk, matplotlib).

The main job, the typical march (the whole macro searches for its code, then writes and reads
checkerboard and inverse, every word read twice, 50 MHz, 1.8 V, 27 C, on the extracted array);
it prints `bit_errors` and the chosen `code` (about 25 minutes on one thread, 3.9 GB):

    make setup typical

The tests (the project's own pytest tests, then `signoff run` on `signoff/array.toml` and on
`signoff/tacryn.toml`, whole, with as many jobs as memory holds; this is what `.ci/run` calls):

    make setup check

Other targets: `make rtl` (the search logic for d_cosim), `make netlists` (the generated array,
top and macro benches), `make layout` (the drawn array, `build/layout/sram_array.gds`; prints the
areas), `make layout-plots` (`doc/plots/*.png`), `make tables` (the sizing tables, about 10
minutes). Recorded runs outside CI: `make crossings` (doc/crossings.md), `make monitor_mc`
(200 dies of the monitor at each corner and temperature, DR-4, R-10, R-11), `make tracking`
(DR-3), `make snm_drift` (DR-5), `make dr7` (DR-7's planted deceptive read).
While designing, one bench at one corner:
`signoff sim signoff/tacryn.toml BENCH --corner ss --at vdd=1.4 [--samples N]`.

## Files

- `cells/`: one block a file, hand-written SPICE (the array and top are typed out by their
  generators beside them).
- `layout/array.py`: the drawn array (gdstk); `layout/array_bl.sp`: the array configuration's
  bitline bench; `layout/plot.py`: the layout pictures.
- `rtl/tacryn_cal.sv`: the start-up search.
- `benches/`: plain ngspice decks, one for each transistor row, and block benches (`blk_*`);
  `benches/gen_macro.py` types out the full-macro decks; `search.py`, `dr2_pullup.py`,
  `tracking.py`, `snm_drift.py` are command benches; `cal_trial.inc` and `cal_sar.inc` are the
  monitor trial and the SAR order shared by `snm_cal` and `search`; `monitor_mc.py` sums up the
  monitor's Monte Carlo.
- `tools/snm.py`: butterfly maximum-square SNM extractor; `tools/sizing/`: device tables
  (`ids.csv`, `sigma.csv`, generated by `build_tables.py`).
- `signoff/`: `tacryn.limits.toml` (the locked rows, unchanged), `tacryn.toml` (includes it and
  `parts/*.toml`: cells, benches, the project's own rows and the planted circuit fault),
  `array.toml` (the drawn array: DRC, LVS, extraction, its bitline row and the planted layout
  fault), `crossings.toml` (the corner crossings), `pending` (open items).
- `tests/`: pytest tests of the extractor, the sizing tables, the generators, the layout's pins
  and instances, the project's files and the RTL (`tests/cases/` holds the inputs the project
  writes; `tests/faults/` the planted faults, each a patch applied to a copy).
- `doc/design_review.rst`: the review table (DR-1 to DR-10, P-1, P-2, R-1 to R-14);
  `doc/failures.md`: every design failure, its cause and fix; `doc/crossings.md`: the corner
  crossings; `doc/plots/`: the layout pictures (made by `make layout-plots`).
