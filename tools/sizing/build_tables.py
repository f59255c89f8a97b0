#!/usr/bin/env python3
"""build_tables: nfet and pfet tables for Tacryn's sizing (sky130A).

Usage: python3 tools/sizing/build_tables.py [--samples N] [--only ids|sigma]
Writes ids.csv (drain current, thresholds, gm/ID) and sigma.csv (one-device mismatch) beside
this script, at 1.4 V and 27 C, corners tt, sf and fs; columns: doc/design.md, sizing tables.
Runs ngspice in batch mode, one process of one thread at a time; takes a few minutes.
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.4
TEMP = 27
CORNERS = ("tt", "sf", "fs")
TYPES = ("nfet", "pfet")
# nominal table: the widths/lengths the cells use and the range periphery and monitor may ask
W_NOM = (0.42, 0.5, 0.64, 0.84, 1.0, 1.5, 2.0)
L_NOM = (0.15, 0.18, 0.25, 0.3, 0.5, 1.0)
# mismatch table: a 3 x 3 grid around the first cut's cell devices (nfet 1.0/0.3, pfet 0.42/0.3)
W_MM = (0.42, 1.0, 2.0)
L_MM = (0.15, 0.3, 1.0)
SEED = 1217
ICRIT_NA = 100.0          # constant-current threshold criterion, nA per square
VGS_STEP = 0.005


def lib():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("build_tables.py: PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        sys.exit(f"build_tables.py: no model library at {path}")
    return path


def device_line(name, typ, d, g, s, w, l):
    # junction areas: one contacted diffusion 0.29 um long on each side
    a = 0.29 * w
    p = 2 * w + 0.58
    return (f"{name} {d} {g} {s} 0 sky130_fd_pr__{typ}_01v8 w={w} l={l} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def run_deck(lines, work):
    deck = os.path.join(work, "deck.sp")
    with open(deck, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True, cwd=work)
    if r.returncode != 0 or "error" in r.stderr.lower():
        sys.stderr.write(r.stdout[-3000:] + r.stderr[-3000:])
        sys.exit("build_tables.py: ngspice failed")


def sweep_deck(section, typ, devs, work, seed=None):
    """devs: list of (w, l). Each device has drain d, gate g, its own 0 V source sense in
    series with its source. Sweeps |Vgs| 0..VDD at |Vds| = 0.05, 0.7 and VDD; returns
    vgs (V) and a dict vds -> array [points, devices] of |Id| (A)."""
    sgn = 1 if typ == "nfet" else -1
    L = [f"* Tacryn sizing table sweep: {typ} {section}", f".lib {lib()} {section}",
         f".temp {TEMP}", f".option temp={TEMP}"]
    if seed is not None:
        L.append(f".option seed={seed}")
    L += ["vg g 0 0", "vd d 0 0"]
    for i, (w, l) in enumerate(devs):
        L.append(device_line(f"X{i}", typ, "d", "g", f"s{i}", w, l))
        L.append(f"vs{i} s{i} 0 0")
    L += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    probes = " ".join(f"i(vs{i})" for i in range(len(devs)))
    vds_list = (0.05, 0.7, VDD)
    for k, vds in enumerate(vds_list):
        L += [f"alter vd dc = {sgn * vds}",
              f"dc vg 0 {sgn * VDD} {sgn * VGS_STEP}",
              f"wrdata {work}/sw{k}.txt {probes}"]
    L += [".endc", ".end"]
    run_deck(L, work)
    out = {}
    vgs = None
    for k, vds in enumerate(vds_list):
        a = np.loadtxt(f"{work}/sw{k}.txt", skiprows=1)
        vgs = np.abs(a[:, 0])
        out[vds] = np.abs(a[:, 1:]).reshape(len(vgs), len(devs))
    return vgs, out


def vth_cc(vgs, ids, w, l):
    """Constant-current threshold (V) of each column: |Vgs| where |Id| = ICRIT_NA * W/L."""
    icrit = ICRIT_NA * 1e-9 * w / l
    out = []
    for j in range(ids.shape[1]):
        y = np.log(np.maximum(ids[:, j], 1e-18))
        k = np.nonzero(y >= np.log(icrit))[0]
        if len(k) == 0 or k[0] == 0:
            sys.exit("build_tables.py: threshold criterion outside the sweep")
        i = k[0]
        out.append(np.interp(np.log(icrit), y[i - 1:i + 1], vgs[i - 1:i + 1]))
    return np.array(out)


def build_ids(work):
    rows = []
    devs = [(w, l) for w in W_NOM for l in L_NOM]
    for corner in CORNERS:
        for typ in TYPES:
            vgs, sw = sweep_deck(corner, typ, devs, work)
            ion = sw[VDD][-1, :]
            for j, (w, l) in enumerate(devs):
                vl = vth_cc(vgs, sw[0.05][:, j:j + 1], w, l)[0]
                vs = vth_cc(vgs, sw[VDD][:, j:j + 1], w, l)[0]
                i07 = sw[0.7][:, j]
                gm = np.gradient(i07, vgs)
                gmid = []
                for tenth in range(3, 15):
                    v = tenth / 10.0
                    gmid.append(np.interp(v, vgs, gm) / np.interp(v, vgs, i07))
                rows.append([corner, typ, w, l, f"{ion[j] * 1e6:.2f}", f"{vl * 1e3:.1f}",
                             f"{vs * 1e3:.1f}"] + [f"{g:.2f}" for g in gmid])
            print(f"ids: {corner} {typ} done", flush=True)
    head = ["corner", "type", "w_um", "l_um", "id_ua", "vth_lin_mv", "vth_sat_mv"] + \
           [f"gmid_{t:02d}" for t in range(3, 15)]
    write_csv("ids.csv", head, rows)


def build_sigma(work, samples):
    rows = []
    for corner in CORNERS:
        for typ in TYPES:
            for w in W_MM:
                for l in L_MM:
                    devs = [(w, l)] * samples
                    vgs, sw = sweep_deck(f"{corner}_mm", typ, devs, work, seed=SEED)
                    vl = vth_cc(vgs, sw[0.05], w, l)
                    vs = vth_cc(vgs, sw[VDD], w, l)
                    ion = sw[VDD][-1, :]
                    rows.append([corner, typ, w, l, samples, SEED,
                                 f"{np.std(vl, ddof=1) * 1e3:.2f}",
                                 f"{np.std(vs, ddof=1) * 1e3:.2f}",
                                 f"{100 * np.std(ion, ddof=1) / np.mean(ion):.2f}"])
                    print(f"sigma: {corner} {typ} {w}/{l} done", flush=True)
    head = ["corner", "type", "w_um", "l_um", "samples", "seed", "sigma_vth_lin_mv",
            "sigma_vth_sat_mv", "sigma_id_pct"]
    write_csv("sigma.csv", head, rows)


def write_csv(name, head, rows):
    path = os.path.join(HERE, name)
    with open(path, "w", newline="") as fh:
        fh.write(f"# generated by tools/sizing/build_tables.py; sky130A, {VDD} V, {TEMP} C\n")
        wr = csv.writer(fh)
        wr.writerow(head)
        wr.writerows(rows)
    print(f"wrote {path}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--samples", type=int, default=300)
    ap.add_argument("--only", choices=("ids", "sigma"))
    args = ap.parse_args()
    if not 20 <= args.samples <= 1000:
        sys.exit("build_tables.py: --samples must be 20..1000")
    with tempfile.TemporaryDirectory(prefix="tacryn_sizing_") as work:
        if args.only in (None, "ids"):
            build_ids(work)
        if args.only in (None, "sigma"):
            build_sigma(work, args.samples)


if __name__ == "__main__":
    main()
