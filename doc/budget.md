# CI's run budget

What `.ci/run` spends, bench by bench, and what it would take on eight and on two parallel slots.
Kept with `.ci/run`; a row that adds a run updates it before it lands. The aim: `.ci/run` within
2400 s on an idle 8-core, 24 GB machine and within 12000 CPU-seconds in all (a CI machine may
have two cores, and CI's limit is 7200 s). Each `minutes` limit in `signoff/` sits at about twice
its bench's idle run.

## How the table is made

`.venv/bin/python tools/run_times.py build/signoff/tacryn build/signoff/array` after `make check`
sums each run's wall time on one thread (from its run folder's files) by bench. With one ngspice
thread a run and no more runs than cores, a run's wall time is its CPU time. The planted faults'
reruns (`build/signoff/*/faults/`) and the flow's two threads are not in the table; `.ci/run`'s
own CPU time (the shell's `times` over every finished child) counts them.

## CI run 4 (commit 8b4a305, clean clone, this 8-core 24 GB machine)

`.ci/run` printed **CI elapsed: 4715 s** and **CI CPU time: 21435 s**. `signoff run
signoff/tacryn.toml` ran with `-j 5` (a whole-macro run holds 3.8 GB; `make check` runs as many
jobs as memory holds).

| Bench | Runs | Seconds, one thread | Longest run (s) | Over 8 slots (s) | Over 2 slots (s) |
|---|---|---|---|---|---|
| march | 11 | 9368 | 897 | 1171 | 4684 |
| snm_cal | 2000 | 7655 | 6 | 957 | 3827 |
| model | 5 | 860 | 181 | 108 | 430 |
| snm_aged | 201 | 764 | 6 | 95 | 382 |
| access | 5 | 707 | 146 | 88 | 354 |
| read_code7 | 1 | 512 | 512 | 64 | 256 |
| write_trip | 1000 | 245 | 0.3 | 31 | 123 |
| wl_levels | 2 | 224 | 114 | 28 | 112 |
| read_current | 1 | 196 | 196 | 24 | 98 |
| search | 10 | 196 | 21 | 24 | 98 |
| logic_flow (two threads) | 1 | 71 | 71 | 9 | 36 |
| blk_wldrv_levels | 10 | 34 | 4 | 4 | 17 |
| blk_moncmp | 10 | 21 | 3 | 3 | 10 |
| dr2_pullup | 1 | 9 | 9 | 1 | 5 |
| logic_bench, logic_reset | 2 | under 1 | | | |
| **signoff/tacryn.toml** | 3260 | **20862** | | **2608** | **10431** |
| array_bl (signoff/array.toml) | 3 | 73 | 25 | 9 | 36 |

The two sums against `.ci/run`'s printed times: 20935 s of runs against 21435 CPU-seconds in
all; the 500 s between them are the planted faults' reruns (34 s), the array's DRC, LVS and
extraction, the flow's second thread, the tests (7 s), the build and the setup. On eight slots
the runs alone need 2617 s, already over the 2400 s budget; with five jobs at once (memory) they
need about 4190 s, and the run took 4715 s (the marches come first and hold all five slots for
about 2700 s). On two cores the runs need about 10470 s, over CI's 7200 s.

## Where it goes, and what is left to cut

- The marches: 11 of the 22 whole-macro runs, 45 % of the CPU. A march is 838-897 s at xtrtol 3
  with bypass (1351 s at trtol 1, 1494 s before this cut). The locked rows fix their number
  (tt 1.8 V and five corners at 1.4 and 1.95 V) and their content (the search in the run).
- `snm_cal`: 2000 dies of 3.5-3.9 s, 37 %: 0.9 s of reading the kit's models and expanding the
  netlist, then 6-8 monitor trials of about 0.4 s at a converged step and two butterflies.
- Memory: 5057 kit devices a whole-macro run, about 0.77 MB each in ngspice, so five runs at once;
  eight need about 1300 devices fewer (the row drivers' leg-gate inverters, the control's dummy
  drivers, the dummy ring's isolated rows are candidates; each changes a netlist).
- Listed as `ci_time` and `macro_run` in `signoff/pending`; the attempts so far are in
  `doc/failures.md` (fourth cut, whole-macro benches and CI time).

