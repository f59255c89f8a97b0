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

@TABLE@
