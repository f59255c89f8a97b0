#!/usr/bin/env python3
"""Run times of a sign-off run, summed by bench.

Usage: python3 tools/run_times.py FOLDER [FOLDER ...]   (a signoff out folder, e.g. build/signoff/tacryn)

Each run leaves its folder (spec/BENCH/POINT/) with run.log.cmd (a deck) or command.log.cmd (a
command bench), written as the run starts, and run.log or command.log, written until it ends; the
difference of their times is the run's wall time on one thread. Prints one line a bench: runs,
summed seconds, the longest run, and the summed seconds over 8 and over 2 parallel slots. Fails
when a folder holds no run, or a run folder has no log (the run did not finish).
"""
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


def main(folders):
    if not folders:
        raise SystemExit(__doc__.split("\n\n")[1])
    for folder in folders:
        found = runs(folder)
        if not found:
            raise SystemExit(f"run_times: no run under {folder}/spec")
        total = sum(sum(t) for t in found.values())
        print(f"{folder}: {sum(len(t) for t in found.values())} runs, {total:.0f} s on one thread")
        print(f"{'bench':<18} {'runs':>5} {'sum s':>8} {'longest s':>10} {'/8 s':>7} {'/2 s':>7}")
        for bench, times in sorted(found.items(), key=lambda item: -sum(item[1])):
            s = sum(times)
            print(f"{bench:<18} {len(times):>5} {s:>8.0f} {max(times):>10.0f} {s / 8:>7.0f} {s / 2:>7.0f}")


if __name__ == "__main__":
    main(sys.argv[1:])
