# Tacryn corner crossings

Each block's shortest bench, once, at every process corner (tt ss ff sf fs) x 0 and 85 C x 1.4
and 1.95 V, and the passives against the transistors: ss with low resistor and capacitor values
(`ss_lowrc`) and ff with high ones (`ff_highrc`), both at 0 and 85 C and 1.4 and 1.95 V: 28
points a bench. Outside CI; the corners are in `benches/crossings.toml`.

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
| monitor and search | `search` | with the R-18 monitor (`signoff sim benches/crossings.toml search --corner tt,ss,ff,sf,fs,ss_lowrc,ff_highrc --at vdd=1.4,1.95 --at temp=0,85 -j 2`, rerun on its own): RTL code = sweep code = sequence code at all 28 points; codes 0 to 2 at 1.4 V, 0 to 4 at 1.95 V; cold minus hot code -1 to 0; S0 at a rail at every strobe (`s0_strobe_margin_pct` 50); monitor average current 37.9-62.7 uA at 1.4 V, 90.9-173 uA at 1.95 V; peak 0.37-0.80 / 1.04-1.91 mA; off up to 164 nA (ff 85 C 1.95 V); kick 11.6-38.2 mV | rows `search_sequence_code` = 0, `monitor_strobe_margin` >= 25 %, `monitor_cold_hot_code` within 1 step; budgets 100 uA, 1 mA, 100 nA | met at all 28 points (the first cut's monitor missed `search_sequence_code` at sf 0 C 1.4 V with the 1 ns trial, `doc/failures.md`). Currents over budget at 1.95 V: listed as `monitor_current` |
| read path (self-timing) | `read_path` (`signoff sim benches/crossings.toml read_path --corner tt,ss,ff,sf,fs,ss_lowrc,ff_highrc --at vdd=1.4,1.95 --at temp=0,85 -j 1`, on the sixth cut) | split at SAE, codes 0 and 7: 139.3 mV (sf 0 C 1.4 V, code 0; 213.3 mV at code 7) to 422.7 mV (ss 85 C 1.95 V); the next lowest 177.0 mV (ff 0 C 1.4 V, code 0); 0 read errors at all 28 points; access at code 7 up to 1.97 ns (sf 0 C 1.4 V) | rows `bl_split_floor` >= 150 mV, `bl_split_ceiling` <= 450 mV, `read_path_errors` = 0 | **missed** at sf 0 C 1.4 V, code 0: 139.3 mV against the 150 mV floor (still above 3 x the amplifier's \|mean\| + 4 sigma offset at ss and fs 0 C, 105 mV); listed as `crossing_sf_0C_split`. Met at the other 27 points; the ceiling met at all 28 |
| control | `wl_levels` | - | rows `dr1_*` | **not run** at the crossings: a deck with the whole array, 2-5 minutes a point; its rows run in CI at tt, sf 85 C and fs 0 C 1.4 V (3.2 GB a point on the array without its isolated dummy cells), and the design run at ss 0 C 1.4 V is in the review table |

The passives' crossings move only the blocks with kit resistors and capacitors: the monitor's
res_high_po ladder and its MIM. There the codes stay put (first cut: ss 0 C 1.4 V code 2 with
high and with low values, ff 85 C 1.95 V code 1 with low and with high values; R-18 monitor: ss
85 C 1.95 V code 1 with high values and 0 with low, the ss boundary lying there within a code's
reach of the resistors' spread; the other ss points code 0 with either set; ff 85 C 1.95 V code
3 with either set) and the search's
average current moves by about 10 % (first cut: 65.4 against 73.6 uA at ss 0 C 1.4 V; 196.7
against 186.0 uA at ff 85 C 1.95 V). The blocks built of transistors and kit cells alone read the same
with either set.
