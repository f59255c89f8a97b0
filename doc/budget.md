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

## CI run 5 (commit f894da2, clean clone, this 8-core 24 GB machine)

`.ci/run` printed **CI elapsed: 5379 s** and **CI CPU time: 25342 s**. `signoff run
signoff/tacryn.toml` ran with `-j 5` (a whole-macro run holds 3.8-3.9 GB; `make check` runs as
many jobs as memory holds). Nothing else ran on the machine.

| Bench | Runs | Seconds, one thread | Longest run (s) | Over 8 slots (s) | Over 2 slots (s) |
|---|---|---|---|---|---|
| march | 11 | 11114 | 1062 | 1389 | 5557 |
| snm_cal | 2000 | 7236 | 6 | 905 | 3618 |
| recal (new, R-22) | 2 | 1302 | 661 | 163 | 651 |
| access | 5 | 995 | 218 | 124 | 498 |
| model | 5 | 989 | 225 | 124 | 494 |
| snm_aged | 201 | 758 | 6 | 95 | 379 |
| read_code7 | 1 | 571 | 571 | 71 | 286 |
| read_path (new, R-16, R-21) | 10 | 433 | 48 | 54 | 217 |
| write_trip | 1000 | 328 | 0.3 | 41 | 164 |
| wl_levels | 2 | 252 | 142 | 32 | 126 |
| read_current | 1 | 242 | 242 | 30 | 121 |
| search | 10 | 217 | 29 | 27 | 109 |
| blk_sa_offset (new, R-16) | 80 | 107 | 2 | 13 | 53 |
| logic_flow (two threads) | 1 | 81 | 81 | 10 | 41 |
| blk_wldrv_levels | 10 | 44 | 5 | 5 | 22 |
| blk_moncmp | 10 | 15 | 2 | 2 | 7 |
| dr2_pullup | 1 | 9 | 9 | 1 | 5 |
| logic_bench, logic_reset | 2 | under 1 | | | |
| **signoff/tacryn.toml** | 3352 | **24694** | | **3087** | **12347** |
| array_bl (signoff/array.toml) | 3 | 76 | 26 | 10 | 38 |

Made by `.venv/bin/python tools/run_times.py build/signoff/tacryn build/signoff/array` in the CI
clone. The two sums against `.ci/run`'s printed times: 24770 s of runs against 25342
CPU-seconds in all; the 572 s between them are the planted faults' reruns (35 s), the array's
DRC, LVS and extraction, the flow's second thread, the tests (6 s), the build and the setup. Against CI run 4 (commit 8b4a305: 4715 s, 21435 CPU-s, 20862 s of runs): the new rows
add 1842 s (recal 1302, read_path 433, the amplifier's offset 107); the marches grew from 9368
to 11114 s (838-897 s to about 970-1062 s a run) and the test-mode decks with them (access
from 707 to 995 s); the cause is not profiled yet:
the decks start two clocks later for the reset synchronizer (under 2 % of a march's simulated
time), and the rest (the changed read path, or the step control around its closer edges) is not
told apart; `snm_cal` fell from 7655 to 7236 s (the monitor has 44 devices fewer). On
eight slots the runs alone need 3097 s, over the 2400 s budget; on two cores about 12400 s,
over CI's 7200 s.

## Where it goes, and what is left to cut

- The marches: 11 of the 24 whole-macro runs, 45 % of the CPU. A march is about 970-1062 s at xtrtol 3
  with bypass in CI run 5 (838-897 s in CI run 4; 1351 s at trtol 1, 1494 s before the fourth cut). The locked rows fix their number
  (tt 1.8 V and five corners at 1.4 and 1.95 V) and their content (the search in the run).
- `snm_cal`: 2000 dies of 3.3-3.9 s, 29 %: 0.9 s of reading the kit's models and expanding the
  netlist, then 6-8 monitor trials of about 0.4 s at a converged step and two butterflies.
- Memory: 5057 kit devices a whole-macro run, about 0.77 MB each in ngspice, so five runs at once;
  eight need about 1300 devices fewer (the row drivers' leg-gate inverters, the control's dummy
  drivers, the dummy ring's isolated rows are candidates; each changes a netlist).
- Listed as `ci_time` and `macro_run` in `signoff/pending`; the attempts so far are in
  `doc/failures.md` (fourth cut, whole-macro benches and CI time).

