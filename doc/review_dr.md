# Tacryn review table

Each finding of the design review held before design (DR-1 to DR-10), with the test or run that
shows it in this project, its result, and the run that made the result. Runs are
`signoff sim signoff/tacryn.toml BENCH ...` from the project's root unless named otherwise; the
design runs were made with working configurations that include the same `signoff/parts/`
fragments. "Not run" says why.

| Finding | Test or run | Result | Run that made it |
|---|---|---|---|
| DR-1 read legs switch after WL rises | `benches/wl_levels.sp`: a read right after a write, code 7; own rows `dr1_read_wl_headroom`, `dr1_write_wl_min` | met: read WL peak 21.3 mV below its settled level at sf 85 C (headroom 31.3 mV to the +10 mV bound), 11.4 mV below at tt; write WL min 98.1 % (sf), 98.3 % (tt) of VDD. At ss 0 C 1.4 V the read WL peaks 7.1 mV above its level (a kick when WLEN falls): inside the bound, thin | `wl_levels --corner tt,sf --at vdd=1.4`; ss from `wl_levels --corner ss --at vdd=1.4` |
| DR-2 bump test cannot see the pull-up | the monitor's trial is a flip test (`cells/sram_monitor.sp`, `benches/cal_trial.inc`); pull-up shift run | **open, fails**: with no mismatch at sf 85 C 1.4 V a +50 mV pull-up \|Vt\| shift in replica and cell keeps the codes (0 cold, 1 hot) while the cell loses 11.8 mV of SNM; +100 mV lowers the hot code to 0. The replica's stored-1 pull-up is fed from a ladder tap and conducts backwards in a trial (docs/failures.md). Listed as `dr2_pullup_tracking` in signoff/pending | scratch gate-series copies of the half-cell and monitor, `--corner sf --at vdd=1.4 --at temp=85 --at dvpu=0,0.05` (not kept) |
| DR-3 width-skewed devices leave the bin | replica from repeated `sram_half6t` instances (6 access against 4 on the stored-0 side), legs from 1, 2, 4 identical `sram_wlleg` units, replica row driver an identical `sram_wldrv` | built as the fix says; the ten-point tracking run (replica's deciding WL level against the array half-cell's target within 1/4 step) **not run** yet | — |
| DR-4 monitor mismatch moves the code | comparator inputs W 4 L 1 (4 um2); 6 pF MIM on the reference tap; `monitor_mc` | kick 1.7-2.7 mV at 1.95 V, 0.3-0.9 mV at 1.4 V (budget 3 mV). `monitor_mc` (200-sample code histogram) **not built**, listed in signoff/pending | `search --corner tt,ss,ff,sf,fs --at vdd=1.4,1.95` (kick_mv) |
| DR-5 calibrated once, read across 0-85 C | `snm_cal`: each sample searches at 0 and 85 C and reads at the smaller code; prints code_cold and code_hot | built: e.g. sf 1.4 V codes 0 cold, 1 hot, read at 0; `snm_drift` (1.95 V calibration read at 1.4 V) **not built**, listed | CI run A (README): snm_cal at every corner and temperature, 200 samples |
| DR-6 minimum-of-lobes SNM | `snm_mv` is one fixed lobe (Q low); `snm_min_mv` printed beside it; `tests/test_snm.py` (unequal lobes in both orders) | built; tests pass. In 200-sample cell runs the lobes correlate at -0.29 to -0.62 and the smaller lobe's mean - 4 sigma lies 1.5-5 mV above the fixed lobe's. The extractor test on a synthetic half-normal set is **not written** | `snm_cell --at wl_dv=0,0.1,0.2,0.3 --samples 200` at each corner and temperature |
| DR-7 a march that reads once | `march` writes, then reads all 16 words twice, for checkerboard and inverse | built; 0 bit errors at tt 1.8 V and at all five corners at 1.4 and 1.95 V. The planted pull-up shift that a one-read march would pass is **not run** yet | CI run A (README) |
| DR-8 CAL_DONE, CODE and the first access | `benches/first_access.sp`; own row `dr8_first_access` | met: 0 errors at tt, ss, ff; no WL before CAL_DONE (at most 17.7 mV, ff), the first WL crosses VDD/2 0.46 ns (tt), 1.09 ns (ss), 0.37 ns (ff) after the first clock edge after CAL_DONE; CODE moves less than 0.1 mV around it | CI run A (README); the design run `first_access --corner tt,ss,ff` gave the same within 0.6 mV |
| DR-9 CI time | `snm_cal` and `snm_aged` run the monitor's trials in `.control` (no d_cosim); `.ci/run` prints its elapsed time | snm_cal 1.93-1.97 s a sample; a full-macro march 21-25 minutes on one thread (budget 4); the whole CI 3289 s on 8 cores, over its 30-minute aim and within its 120-minute limit, listed as `ci_time` | `bash .ci/run` on a clean clone of commit a6b0b56 (CI run A in README); snm_cal time from ngspice alone on one sample's deck, sf 85 C 1.4 V |
| DR-10 minimum-size cell | cell sized from `tools/sizing/sigma.csv`; `benches/write_trip.sp` and `benches/snm_cell.sp`, 200 samples | met: a minimum cell gave write trip mean - 4 sigma 95 mV at fs 0 C and SNM sigma 30-33 mV (50 samples); the sized cell gives write trip mean - 4 sigma 423 mV at fs 0 C (461.5 mean, 9.61 sigma) and SNM sigma 8.6-8.7 mV | `write_trip --corner C --at vdd=1.4 --samples 200`, `snm_cell --samples 200` |
