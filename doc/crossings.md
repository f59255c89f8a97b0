# Tacryn corner crossings

Each block's shortest bench, once, at every process corner (tt ss ff sf fs) x 0 and 85 C x 1.4
and 1.95 V, and the passives against the transistors: ss with low resistor and capacitor values
(`ss_lowrc`) and ff with high ones (`ff_highrc`), both at 0 and 85 C and 1.4 and 1.95 V: 28
points a bench. Outside CI; the corners are in `signoff/crossings.toml`.

Run: `make crossings` (all benches below), or `make crossings CROSS_BENCHES="blk_sa blk_colio"`;
each bench's figures land in `build/crossings/BENCH.txt`. The figures below are from that
target on the commit that carries this file's first version (schematic blocks; the cell, legs,
monitor and periphery as committed there).

| Block | Bench | Figure over the 28 points | Budget | Result |
|---|---|---|---|---|
| wordline driver | `blk_wldrv_levels` | step 24.1-43.1 mV at 1.4 V (dV(7) 205-270 mV); 40.3-73.9 mV at 1.95 V (dV(7) 344-435 mV) | rows `leg_step_min` >= 10 mV (every point), `leg_step_max` <= 45 mV at 1.4 V | met at 1.4 V; the 1.95 V steps are over 45 mV, where no row asks for it (the SNM rows bind at 1.4 V) |
| row decoder | `blk_rowdec` | WLEN to WL 0.28-0.45 ns (code 0), 0.31-0.62 ns (code 7) at 1.4 V; off 0.21-0.40 ns; unselected rows under 0.55 mV | CLK to WL <= 2.0 ns with the control | met |
| column I/O | `blk_colio` | write pulls BL low in 0.12-0.30 ns; precharge 0.42-0.97 ns | 1 ns, 2 ns | met |
| sense amplifier | `blk_sa` | SAE to Q 0.28-0.83 ns; hold glitch under 0.47 mV | 1.0 ns | met |
| bitcell | `write_trip` (nominal) | 418 mV (fs 0 C) to 643 mV at 1.4 V; 808-1037 mV at 1.95 V | mean - 4 sigma >= 150 mV with mismatch | met (nominal; mismatch in the rows) |
| bitcell | `snm_cell` (full wordline, nominal) | fixed lobe 173 mV (sf 85 C) to 309 mV at 1.4 V; 157-332 mV at 1.95 V | - | recorded |
| monitor comparator | `blk_moncmp` | 0 wrong decisions of a held and a flipped replica, 0 and 85 C | row `moncmp_decision` = 0 | met at all 28 points |
| monitor and search | `search` | RTL code = sweep code = sequence code at 27 of 28 points; monitor average current 51-101 uA at 1.4 V, 133-217 uA at 1.95 V; peak 0.55-0.96 / 1.34-2.18 mA; off up to 164 nA (ff_highrc 85 C 1.95 V) | rows `search_code` <= 1, `search_sequence_code` = 0; budgets 100 uA, 1 mA, 100 nA | **one miss** in that run: sf 0 C 1.4 V, RTL 3, sweep 4, sequence 6 (`search_sequence_code` -3), which the trial's 1 ns step ceiling made; with the converged trial (0.25 ns, `benches/cal_trial.inc`) RTL, sweep and sequence all read 3 there (`signoff sim signoff/tacryn.toml search --corner sf --at vdd=1.4 --at temp=0`; the other crossings not rerun). Currents over budget at 1.95 V: listed as `monitor_current` |
| control | `wl_levels` | - | rows `dr1_*` | **not run** at the crossings: a deck with the whole array, about 3.9 GB and 2-4 minutes a point; its rows run in CI at tt and sf 85 C 1.4 V, and the design run at ss 0 C 1.4 V is in the review table |

The passives' crossings move only the blocks with kit resistors and capacitors: the monitor's
res_high_po ladder and its MIM. There the codes stay put (ss 0 C 1.4 V: code 2 with high and
with low values; ff 85 C 1.95 V: code 1 with low and with high values) and the search's
average current moves by about 10 % (65.4 against 73.6 uA at ss 0 C 1.4 V; 196.7 against
186.0 uA at ff 85 C 1.95 V). The blocks built of transistors and kit cells alone read the same
with either set.
