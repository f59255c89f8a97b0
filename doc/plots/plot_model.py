#!/usr/bin/env python3
"""plot_model: the model's access time against supply (datasheet plot).

Reads build/model_sweeps/supply.csv, which `make model-sweeps` writes (the bench model with
MODEL_ONLY=1 at tt 27 C, one point a supply: block runs, then the model in Icarus), and writes
doc/plots/model_access_supply.png (generated; run `make model-sweeps model-plots` to remake it).
The model reads at the access deck's test-mode code (read_code, 7); the plot names it. It exits
non-zero when the table is missing, a point lacks its access time or read code, or the points
read at different codes.
"""
import csv
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "build/model_sweeps/supply.csv"
OUT = ROOT / "doc/plots/model_access_supply.png"


def main():
    if not TABLE.is_file():
        sys.exit(f"plot_model: {TABLE} is missing: run make model-sweeps")
    vdd, t_access, code = [], [], []
    for row in csv.DictReader(TABLE.open()):
        m = re.search(r"vdd=([\d.]+)", row["conditions"])
        if not m or not row["model_access_ns"] or not row.get("read_code"):
            sys.exit(f"plot_model: a point of {TABLE} lacks its supply, access time or read code: {row}")
        vdd.append(float(m.group(1)))
        t_access.append(float(row["model_access_ns"]))
        code.append(int(float(row["read_code"])))
    if len(vdd) < 2:
        sys.exit(f"plot_model: {TABLE} holds {len(vdd)} point(s)")
    if len(set(code)) != 1:
        sys.exit(f"plot_model: the points of {TABLE} read at different codes: {code}")
    order = sorted(range(len(vdd)), key=vdd.__getitem__)
    vdd = [vdd[i] for i in order]
    t_access = [t_access[i] for i in order]
    code = [code[i] for i in order]

    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot(vdd, t_access, "o-", color="tab:blue")
    for v, t in zip(vdd, t_access):
        ax.annotate(f"{t:.2f}", (v, t), textcoords="offset points", xytext=(4, 6), fontsize=8)
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("read access (ns)")
    ax.set_title(f"Read access at code {code[0]} (test mode) against supply, tt 27 C, model", fontsize=10)
    ax.set_ylim(0, max(t_access) * 1.2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}: " + ", ".join(f"{v} V {t:.3f} ns" for v, t in zip(vdd, t_access)))


if __name__ == "__main__":
    main()
