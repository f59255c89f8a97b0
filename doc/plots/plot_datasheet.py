#!/usr/bin/env python3
"""plot_datasheet: Tacryn datasheet plots from signoff sim runs.

Usage: python3 doc/plots/plot_datasheet.py [--runs build/hs] [--samples 200] [--no-sim] [-j 2]
(`make datasheet-plots`; needs `make rtl` for the monitor's search in snm_cal).
Runs blk_wldrv_levels and snm_cell (sf 85 C, tt 27 C) and snm_cal (sf 85 C, nominal and
--samples dies) at 1.4 V through `signoff sim`, each into its own folder under --runs, and
writes doc/plots/snm_butterfly.png, snm_vs_code.png and snm_spread_sf85.png (600 x 400 px).
A missing run, file or figure, or a failed command, exits non-zero with no plot from it.
"""
import argparse
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                 # noqa: E402
from matplotlib.patches import Rectangle        # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "doc" / "plots"
CONFIG = "signoff/tacryn.toml"
VDD = 1.4
CODES = range(8)
SIZE = (6.0, 4.0)                               # inches at 100 dpi: 600 x 400 px
DPI = 100

_spec = importlib.util.spec_from_file_location("tacryn_snm", ROOT / "tools" / "snm.py")
snm = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(snm)


class PlotError(Exception):
    pass


def sim(runs, name, bench, corner, extra, jobs):
    """One `signoff sim` run into RUNS/NAME; raise PlotError when it fails."""
    out = runs / name
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--at", f"vdd={VDD}", *extra,
           "-j", str(jobs), "--out", str(out)]
    print("running:", " ".join(cmd), flush=True)
    res = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    (runs / f"{name}.log").write_text(res.stdout + res.stderr)
    if res.returncode != 0:
        raise PlotError(f"{' '.join(cmd)} exited {res.returncode} (log: {runs / name}.log)")


def points(runs, name, bench):
    """The run folders of one bench in RUNS/NAME; raise PlotError when there are none."""
    base = runs / name / "spec" / bench
    dirs = sorted(p for p in base.glob("*") if p.is_dir()) if base.is_dir() else []
    if not dirs:
        raise PlotError(f"{base}: no run folder (run without --no-sim first)")
    return dirs


def figures(path):
    """Every `name = number` line of a run's log, as a dict; raise PlotError if unreadable."""
    try:
        text = path.read_text()
    except OSError as err:
        raise PlotError(f"{path}: cannot read ({err.strerror})")
    found = {}
    for m in re.finditer(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            raise PlotError(f"{path}: '{m.group(0).strip()}' is not a number")
    return found


def need(found, key, where):
    if key not in found:
        raise PlotError(f"{where}: no figure {key}")
    return found[key]


def wl_levels(runs, name):
    """dv(code) in mV, codes 0..7, from one blk_wldrv_levels run."""
    (d,) = points(runs, name, "blk_wldrv_levels")
    f = figures(d / "run.log")
    dv = np.array([need(f, f"dv_c{c}_mv", d / "run.log") for c in CODES])
    if not np.all(np.diff(dv) > 0):
        raise PlotError(f"{d}: the wordline does not fall with every code: {dv}")
    return dv


def snm_at_levels(runs, name, dv_mv):
    """Read SNM (fixed lobe, mV) at each code, matching the snm_cell runs' wl_dv to dv(code)."""
    got = {}
    for d in points(runs, name, "snm_cell"):
        m = re.search(r"_wl_dv_([-0-9.eE+]+)$", d.name)
        if not m:
            raise PlotError(f"{d}: folder name carries no wl_dv")
        got[float(m.group(1))] = need(figures(d / "post.log"), "snm_mv", d / "post.log")
    out = []
    for c, dv in zip(CODES, dv_mv):
        key = min(got, key=lambda k: abs(k - dv / 1e3)) if got else None
        if key is None or abs(key - dv / 1e3) > 2e-5:
            raise PlotError(f"{runs / name}: no snm_cell run at wl_dv = {dv / 1e3:.6f} V (code {c})")
        out.append(got[key])
    return np.array(out)


def fixed_square(u, fa, fb):
    """The fixed lobe's largest square as (x0, y0, side) in V, found as tools/snm.py finds it
    (the 45-degree line Q - QB = c, the lobe ending at the metastable crossing)."""
    ca, cb = u - fa, fb - u
    c = np.linspace(max(ca[0], cb[-1]), min(ca[-1], cb[0]), snm.GRID)
    qa = np.interp(c, ca, u)
    vb = np.interp(c, cb[::-1], u[::-1])
    qb = np.interp(vb, u, fb)
    s = qa - qb
    meta, _ = snm.crossings(u, fa, fb, c, s, qa, vb)
    inside = c < meta[0] if meta else s > 0
    if not np.any(inside):
        raise PlotError("the fixed lobe is closed")
    k = int(np.argmax(np.where(inside, s, -np.inf)))
    return qb[k], qb[k] - c[k], s[k]


def plot_butterflies(runs):
    (d,) = points(runs, "cal_sf_nom", "snm_cal")
    f = figures(d / "run.log")
    code = int(need(f, "code_read", d / "run.log"))
    post = figures(d / "post.log")
    fig, ax = plt.subplots(figsize=(5.0, 4.5), dpi=DPI)
    for fname, key, label, colour in (
            ("snm_raw.txt", "snm_raw_mv", "code 0 (full wordline)", "tab:red"),
            ("snm_code.txt", "snm_mv", f"code {code} (the die's search)", "tab:blue")):
        try:
            u, fa, fb = snm.read_butterfly(d / fname)
            x0, y0, side = fixed_square(u, fa, fb)
        except snm.SnmError as err:
            raise PlotError(f"{d / fname}: {err}")
        value = need(post, key, d / "post.log")
        if abs(1e3 * side - value) > 1.0:
            raise PlotError(f"{d / fname}: square {1e3 * side:.1f} mV against {key} = {value}")
        ax.plot(u, fa, color=colour, lw=1.4, label=f"{label}: SNM {value:.1f} mV")
        ax.plot(fb, u, color=colour, lw=1.4)
        ax.add_patch(Rectangle((x0, y0), side, side, fill=False, ec=colour, lw=1.0, ls="--"))
    ax.set_xlim(0, VDD)
    ax.set_ylim(0, VDD)
    ax.set_aspect("equal")
    ax.set_xlabel("Q (V)")
    ax.set_ylabel("QB (V)")
    ax.set_title("Read butterfly, sf 85 C, 1.4 V, no mismatch", fontsize=10)
    ax.legend(loc="lower left", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "snm_butterfly.png", dpi=DPI)
    plt.close(fig)


def plot_vs_code(runs):
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(6.0, 4.6), dpi=DPI, sharex=True)
    for corner, label, colour in (("sf", "sf 85 C", "tab:red"), ("tt", "tt 27 C", "tab:blue")):
        dv = wl_levels(runs, f"wl_{corner}")
        s = snm_at_levels(runs, f"snm_{corner}", dv)
        ax1.plot(CODES, s, "o-", color=colour, ms=4, label=label)
        ax2.plot(CODES, VDD - dv / 1e3, "o-", color=colour, ms=4, label=label)
    ax1.set_ylabel("read SNM (mV)")
    ax1.set_title("Read SNM and wordline high against code, 1.4 V, no mismatch", fontsize=10)
    ax1.legend(fontsize=8)
    ax1.grid(alpha=0.3)
    ax2.set_ylabel("WL high (V)")
    ax2.set_xlabel("underdrive code (0 = full wordline)")
    ax2.legend(fontsize=8)
    ax2.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "snm_vs_code.png", dpi=DPI)
    plt.close(fig)


def plot_spread(runs):
    raw, cal, codes = [], [], []
    for d in points(runs, "cal_sf_mc", "snm_cal"):
        post = figures(d / "post.log")
        raw.append(need(post, "snm_raw_mv", d / "post.log"))
        cal.append(need(post, "snm_mv", d / "post.log"))
        codes.append(int(need(figures(d / "run.log"), "code_read", d / "run.log")))
    raw, cal = np.array(raw), np.array(cal)
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    bins = np.arange(np.floor(min(raw.min(), cal.min()) / 10) * 10,
                     np.ceil(max(raw.max(), cal.max()) / 10) * 10 + 10, 10)
    for x, label, colour in ((raw, "code 0 (full wordline)", "tab:red"),
                             (cal, "calibrated (the die's code)", "tab:blue")):
        m, sd = x.mean(), x.std(ddof=1)
        ax.hist(x, bins=bins, color=colour, alpha=0.45,
                label=f"{label}: {m:.1f} / {sd:.1f} / {m - 4 * sd:.1f} mV")
        ax.axvline(m - 4 * sd, color=colour, ls="--", lw=1.2)
    ax.axvline(50, color="k", lw=1.2, label="limit 50 mV (mean - 4 sigma)")
    hist = np.bincount(codes, minlength=8)
    ax.set_title(f"Read SNM of {len(raw)} dies, sf 85 C, 1.4 V; dies at codes 0..7: "
                 + " ".join(str(n) for n in hist), fontsize=9)
    ax.set_xlabel("read SNM, fixed lobe (mV); dashed: mean - 4 sigma")
    ax.set_ylabel("dies")
    ax.legend(fontsize=7, title="mean / sigma / mean - 4 sigma", title_fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(OUT / "snm_spread_sf85.png", dpi=DPI)
    plt.close(fig)


def main(argv):
    ap = argparse.ArgumentParser(description="Tacryn datasheet plots")
    ap.add_argument("--runs", default="build/hs", help="folder for the signoff sim runs")
    ap.add_argument("--samples", type=int, default=200,
                    help="dies of the sf 85 C spread plot (0: no spread plot)")
    ap.add_argument("--no-sim", action="store_true", help="read earlier runs, run nothing")
    ap.add_argument("-j", "--jobs", type=int, default=2)
    args = ap.parse_args(argv)
    runs = (ROOT / args.runs).resolve()
    runs.mkdir(parents=True, exist_ok=True)
    try:
        if not args.no_sim:
            for corner in ("sf", "tt"):
                # wl_sf, wl_tt: signoff sim signoff/tacryn.toml blk_wldrv_levels --corner C
                # --at vdd=1.4 (sf at 85 C, tt at 27 C): settled WL high of a loaded row, codes 0..7
                sim(runs, f"wl_{corner}", "blk_wldrv_levels", corner, [], args.jobs)
                dv = wl_levels(runs, f"wl_{corner}")
                levels = ",".join(f"{x / 1e3:.6f}" for x in dv)
                # snm_sf, snm_tt: signoff sim signoff/tacryn.toml snm_cell --corner C --at vdd=1.4
                # --at wl_dv=DV0,..,DV7 (the eight levels just measured): read SNM at each code
                sim(runs, f"snm_{corner}", "snm_cell", corner, ["--at", f"wl_dv={levels}"],
                    args.jobs)
            # cal_sf_nom: signoff sim signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4
            # --at temp=85 --samples 0: the nominal die's search, its butterflies at code 0 and
            # at the code it reads with
            sim(runs, "cal_sf_nom", "snm_cal", "sf", ["--at", "temp=85", "--samples", "0"],
                args.jobs)
            # cal_sf_mc: the same with --samples N (200 dies, about 5 minutes on 2 cores): read
            # SNM at code 0 and calibrated, die by die
            if args.samples > 0:
                sim(runs, "cal_sf_mc", "snm_cal", "sf",
                    ["--at", "temp=85", "--samples", str(args.samples)], args.jobs)
        plot_butterflies(runs)
        plot_vs_code(runs)
        if args.samples > 0:
            plot_spread(runs)
    except PlotError as err:
        print(f"plot_datasheet.py: {err}", file=sys.stderr)
        return 1
    for name in ("snm_butterfly.png", "snm_vs_code.png", "snm_spread_sf85.png"):
        p = OUT / name
        if p.exists():
            print(f"{p.relative_to(ROOT)}: {p.stat().st_size / 1e3:.0f} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
