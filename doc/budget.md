# CI's run budget

What `.ci/run` spends, bench by bench, and what it would take on eight and on two parallel slots.
Kept with `.ci/run`; a row that adds a run updates it before it lands. The aim: `.ci/run` within
2400 s on an idle 8-core, 24 GB machine and within 12000 CPU-seconds in all (a CI machine may
have two cores, and CI's limit is 7200 s). Each `minutes` limit in `signoff/` sits at about twice
its bench's idle run.

## How the table is made

`.venv/bin/python tools/run_times.py build/signoff/tacryn build/signoff/array` after `make check`
sums each run's wall time on one thread (from its run folder's files) by bench, and the largest
peak memory of its runs where the deck logs one (the whole-macro decks end with `rusage space`).
With one ngspice thread a run and no more runs than cores, a run's wall time is its CPU time. The
planted faults' reruns (`build/signoff/*/faults/`) and the flow's two threads are not in the
table; `.ci/run`'s own CPU time (the shell's `times` over every finished child) counts them.

## CI run 6 (commit 35c03b4, clean clone, this 8-core 24 GB machine)

`.ci/run` printed **CI elapsed: 4733 s** and **CI CPU time: 25093 s** (`CI=true HOME= bash
.ci/run` in a clean clone beside `../shared`, nothing else running). `signoff run
signoff/tacryn.toml` ran with `-j 6`: a whole-macro run holds 3.4 GB, and `make check` runs as
many jobs as memory holds at 3.6 GB a slot. Both configurations ended SIGNOFF PASS.

| Bench | Runs | Seconds, one thread | Longest run (s) | Peak memory (GB) | Over 6 slots (s) | Over 2 slots (s) |
|---|---|---|---|---|---|---|
| march (one read a word) | 11 | 10615 | 1048 | 3.39 | 1769 | 5307 |
| snm_cal | 2000 | 6171 | 5 | | 1029 | 3085 |
| recal | 2 | 2010 | 1029 | 3.40 | 335 | 1005 |
| model | 5 | 984 | 239 | | 164 | 492 |
| read_code7 (cut array, every cell but the isolated ones) | 1 | 835 | 835 | 3.40 | 139 | 417 |
| read_path | 10 | 693 | 76 | | 116 | 347 |
| access (cut array) | 5 | 630 | 146 | 2.47 | 105 | 315 |
| snm_aged | 201 | 615 | 4 | | 103 | 308 |
| wl_levels (now also at fs) | 3 | 571 | 212 | | 95 | 286 |
| write_trip | 1000 | 357 | 0.4 | | 60 | 178 |
| read_current (schematic, xtrtol 3) | 1 | 229 | 229 | 3.38 | 38 | 114 |
| search | 10 | 225 | 26 | | 38 | 112 |
| blk_sa_offset | 80 | 154 | 3 | | 26 | 77 |
| logic_flow (two threads) | 1 | 105 | 105 | | 18 | 52 |
| blk_wldrv_levels | 10 | 51 | 6 | | 9 | 26 |
| blk_moncmp | 10 | 22 | 3 | | 4 | 11 |
| dr2_pullup | 1 | 8 | 8 | | 1 | 4 |
| logic_bench, logic_reset | 2 | under 1 | | | | |
| **signoff/tacryn.toml** | 3353 | **24275** | | | **4046** | **12138** |
| array_bl (signoff/array.toml) | 3 | 112 | 39 | | 19 | 56 |

Made by `.venv/bin/python tools/run_times.py build/signoff/tacryn build/signoff/array` in the CI
clone. The two sums against `.ci/run`'s printed times: 24387 s of runs against 25093
CPU-seconds in all; the 706 s between them are the planted faults' reruns (26 s), the array's
DRC, LVS and extraction, the flow's second thread, the tests (10 s), the build and the setup.

**Against CI run 5** (commit f894da2: 5379 s, 25342 CPU-s, 24770 s of runs): elapsed 646 s
less, CPU 249 s less. The march's simulated work fell by a quarter (one read a word) and the
timing decks' and the monitor trial's by a third to a half, but a run's CPU time grew with the
number of whole-macro runs beside it: the same march deck at tt 1.8 V took 750 s with one other
whole-macro run on the machine (`signoff sim signoff/tacryn.toml march --corner tt --at vdd=1.8`,
its profile lines: 725 s of analysis) and 1048 s in CI run 6 with six at once (1017 s of
analysis); recal 819 s alone at fs (with three others) and 1005 s a run here; snm_cal 2.65 s a
die beside its old deck, 3.1 s here. The runs share the memory bus: 6 x 3.4 GB of model copies
and instance data, whose evaluation streams through it at every Newton iteration. Six at once is
still the fastest elapsed time on this machine that memory allows; on a two-core machine two run
at once, each nearer its alone time, and the runs sum to about 12100 s over two slots on this
table (less with the lower contention; not measured on such a machine): past CI's 7200 s limit
there either way.

**CI run 7** (commit 76ba1b2, the same command on a clean clone after the review's mends, which
change no simulated netlist): CI elapsed 4097 s, CI CPU time 21664 s; 20933 s of runs (march 11
runs 8939 s, longest 859 s; snm_cal 5114 s; recal 1739 s; model 936 s; read_code7 746 s;
read_path 648 s): the same decks ran 14 % faster than in CI run 6 on the same machine, the run's
spread from one clean run to the next.

## Levers of this cut (R-27 to R-30), each with its gain and its check

| Lever | Measured gain | The check that it changed no answer | Taken |
|---|---|---|---|
| One read a word in the march (R-27) | the second reads were a quarter of the two-read march (the review's profile); the one-read march's profile at tt 1.8 V: reset 29 s, search and wait 161 s, each 16 writes about 142 s, each 16 reads about 117 s | the same reads of every word; the two-read march stays `make dr7`'s (`benches/march_two_reads.sp`), which does not yet catch its planted fault either (`dr7_deceptive_read`) | yes |
| xtrtol 7 and reltol 2e-3 in the march (R-27) | 637-712 s against 943-988 s at ss 1.4 V, sf 85 C 1.4 V and ff 1.95 V (nine other runs on the cores) | bits, codes and clocks equal; the smallest split at SAE +182 %, +62 %, -14 % off (`make march-steps`) | no |
| xtrtol 3 and reltol 2e-3; xtrtol 5; xtrtol 7 with forced points through the reads | 830, 874 and over 1010 CPU-s at ss (the forced points cost more than they saved) | margin +21 %, +5.5 %, not finished | no (`doc/failures.md`) |
| The isolated dummy cells out of the simulated array (R-27) | 516 kit devices, about 0.38 GB a whole-macro run; no time | they touch only rails (`tests/test_generated.py`: every instance with a port on a moving net kept) | yes |
| The control's five dummy drivers replaced by 20 inverters on UD2's path | 66 kit devices; with the above 3.85 to 3.37 GB (5113 to 4531 devices) | `ud_dummy_lag` 1.9-3.3 ps (was -19 ps); DR-1's rows met at tt, sf and fs | yes |
| The monitor trial from rest, bypass in the trials, the ramp coarse below 0.2 VDD (R-28) | 0.67 of a die's time side by side (2.65 against 3.94 s), 12.5 G against 19.5 G instructions | 399 of 400 dies' codes equal at sf 0 and 85 C (die 22's cold code to the fine-step reference's); SNM within 0.003 mV on the others; the search rows at 10 points | yes |
| access and the model's access on the cut array (R-29) | 0.47 and 0.64 of their CPU (one run each at ss and ff); 2.5 GB against 3.86 | t_access +0.09 % (ss 1.4 V), +0.19 % (ff 1.95 V) against the whole extraction (`make timing-compare`) | yes |
| read_code7 on the cut without the isolated cells; a looser step for it (R-29) | memory only (3.45 against 3.86 GB); xtrtol 3 and 2 moved its slowest read up to 1.54 % | slowest read +0.08 % (ss), 0.00 % (ff) | the cut yes, the step no |
| read_current at xtrtol 3 (R-29) | 0.67 of its CPU | +0.14 % at tt 1.8 V, +0.19 % (ss), +0.69 % (ff) against trtol 1 | yes |
| Six runs at once (`make check`) | five before (3.8 GB) | - | yes; eight need 2.8 GB a run (`macro_run`) |

## Where it goes, and what is left to cut

- The marches: 11 of the 24 whole-macro runs, 44 % of the CPU: 879-1048 s a run at xtrtol 3 with
  six at once. The locked rows fix their number and content (the search in the run). What is
  left: a step control that holds the margin (none found: `doc/failures.md`), fewer devices that
  move (every device left carries a net that moves), and the contention between runs.
- `snm_cal`: 2000 dies, 25 %: 0.8-1.1 s of start-up (the kit's models, about 250 kit devices)
  and 6-8 trials of a 20 ns hold at a 0.25 ns ceiling.
- Memory: 4531 kit devices a whole-macro run, about 0.74 MB each (each instance of the kit's
  continuous models carries its own copy of the 48 model bins), so six runs at once; eight need
  about 780 devices fewer.
- Listed as `ci_time` and `macro_run` in `signoff/pending`; the attempts are in
  `doc/failures.md` (fourth and sixth cuts).
