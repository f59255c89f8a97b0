#!/usr/bin/env python3
"""Run times of a sign-off run, summed by bench.

Usage: python3 tools/run_times.py FOLDER [FOLDER ...]   (a signoff out folder, e.g. build/signoff/tacryn)

Each run leaves its folder (spec/BENCH/POINT/) with run.log.cmd (a deck) or command.log.cmd (a
command bench), written as the run starts, and run.log or command.log, written until it ends; the
difference of their times is the run's wall time on one thread. A deck that ends with ngspice's
`rusage space` leaves its peak memory in its log ("Maximum ngspice program size = N MB"). Prints
one line a bench: runs, summed seconds, the longest run, the summed seconds over 8 and over 2
parallel slots, and the largest peak memory of its runs in GB ("-" where no run logs one). Fails
when a folder holds no run, or a run folder has no log (the run did not finish).
"""
import re
import sys
from collections import defaultdict
from pathlib import Path


def runs(folder):
    """{bench: [seconds, ...]} for every run folder under FOLDER/spec."""
    found = defaultdict(list)
    for cmd in [*Path(folder).glob("spec/*/*/run.log.cmd"), *Path(folder).glob("spec/*/*/command.log.cmd")]:
        log = cmd.with_name(cmd.name[:-len(".cmd")])
        if not log.exists():
            raise SystemExit(f"run_times: {cmd.parent} has no {log.name}: the run did not finish")
        found[cmd.parent.parent.name].append(max(0.0, log.stat().st_mtime - cmd.stat().st_mtime))
    return found


PEAK = re.compile(r"^Maximum ngspice program size =\s*([0-9.]+) MB", re.M)


def peaks(folder):
    """{bench: largest peak memory in MB} over the run logs that hold ngspice's rusage space."""
    found = {}
    for log in [*Path(folder).glob("spec/*/*/run.log"), *Path(folder).glob("spec/*/*/command.log")]:
        sizes = [float(size) for size in PEAK.findall(log.read_text(errors="replace"))]
        if sizes:
            bench = log.parent.parent.name
            found[bench] = max(found.get(bench, 0.0), *sizes)
    return found


def main(folders):
    if not folders:
        raise SystemExit(__doc__.split("\n\n")[1])
    for folder in folders:
        found, memory = runs(folder), peaks(folder)
        if not found:
            raise SystemExit(f"run_times: no run under {folder}/spec")
        total = sum(sum(t) for t in found.values())
        print(f"{folder}: {sum(len(t) for t in found.values())} runs, {total:.0f} s on one thread")
        print(f"{'bench':<18} {'runs':>5} {'sum s':>8} {'longest s':>10} {'/8 s':>7} {'/2 s':>7} {'peak GB':>8}")
        for bench, times in sorted(found.items(), key=lambda item: -sum(item[1])):
            s = sum(times)
            peak = f"{memory[bench] / 1000:.2f}" if bench in memory else "-"
            print(f"{bench:<18} {len(times):>5} {s:>8.0f} {max(times):>10.0f} {s / 8:>7.0f} {s / 2:>7.0f} {peak:>8}")


if __name__ == "__main__":
    main(sys.argv[1:])
