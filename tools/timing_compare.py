#!/usr/bin/env python3
"""timing_compare: cut-array timing figures against the whole extraction.

Usage: .venv/bin/python tools/timing_compare.py build/timing   (after make timing-compare)
Reads each run folder build/timing/cut/NAME and build/timing/whole/NAME (signoff sim --out), prints
one line a figure with both values, the difference and both runs' CPU seconds where logged, and
exits non-zero when a timing or current differs by more than 1 % or a count of errors differs.
"""
import re
import sys
from pathlib import Path

TIMES = ("t_access_ns", "tran_access_ns", "model_access_ns", "i_read_ua")   # within 1 %
COUNTS = ("read_errors", "tran_read_errors", "read_code")                   # equal
SHOWN = ("access_error_pct", "slowest_bit")                                 # printed
LIMIT_PCT = 1.0


def figures(folder):
    """{name: value} printed by a run folder's bench (its run.log, or a command bench's log)."""
    out = {}
    for log in sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/command.log")):
        for m in re.finditer(r"^([a-z_0-9]+) = ([-+0-9.eE]+)\s*$", log.read_text(errors="replace"), re.M):
            out[m.group(1)] = float(m.group(2))
    return out


def cpu_seconds(folder):
    """User CPU seconds that the make target's timer wrote beside the run folder (NAME.time)."""
    t = folder.parent / f"{folder.name}.time"
    if t.is_file():
        m = re.search(r"User time \(seconds\): ([0-9.]+)", t.read_text())
        if m:
            return float(m.group(1))
    return None


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/timing")
    cut_runs = sorted(p for p in (root / "cut").glob("*") if p.is_dir())
    if not cut_runs:
        sys.exit(f"timing_compare: no run folder under {root / 'cut'}")
    bad = []
    for cut in cut_runs:
        whole = root / "whole" / cut.name
        a, b = figures(cut), figures(whole)
        if not a or not b:
            bad.append(f"{cut.name}: no figures (cut {len(a)}, whole {len(b)})")
            continue
        ta, tb = cpu_seconds(cut), cpu_seconds(whole)
        print(f"{cut.name}: CPU s cut {ta} whole {tb}")
        for name in TIMES + COUNTS + SHOWN:
            if name not in a and name not in b:
                continue
            if name not in a or name not in b:
                bad.append(f"{cut.name}: {name} only in one run")
                continue
            if name.endswith("_pct"):          # a percentage: its change in points
                print(f"  {name} = {a[name]:.6g} (cut) / {b[name]:.6g} (whole), {a[name] - b[name]:+.3f} points")
                continue
            diff = 100 * (a[name] - b[name]) / b[name] if b[name] else 0.0
            print(f"  {name} = {a[name]:.6g} (cut) / {b[name]:.6g} (whole), {diff:+.3f} %")
            if name in TIMES and abs(diff) > LIMIT_PCT:
                bad.append(f"{cut.name}: {name} {diff:+.3f} % past {LIMIT_PCT} %")
            if name in COUNTS and a[name] != b[name]:
                bad.append(f"{cut.name}: {name} {a[name]:g} against {b[name]:g}")
    for line in bad:
        print("FAIL:", line)
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
