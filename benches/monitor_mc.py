"""monitor_mc: the monitor's Monte Carlo record (DR-4, R-10, R-11), from snm_cal runs.

Usage: python3 benches/monitor_mc.py [--cold-limit N] DIR [DIR ...]
DIR: a `signoff sim ... snm_cal ... --out DIR` folder (`make monitor_mc`), or DIR@POINT, one
point of a whole `signoff run`'s folder (build/signoff/tacryn@sf_temp_85.0_vdd_1.4). Prints the
code histograms, the share at code 7 and at CAL_OK = 0, the SNM statistics at the code read and
at code 0, the monitor's share of the SNM sigma and its area (doc/benches_sampled.md). A missing,
empty or unreadable run exits non-zero; so does, with --cold-limit N (R-18: 7), a cold code whose
mean + 4 sigma exceeds N.
"""
import re
import statistics
import sys
from pathlib import Path

FIGURES = ("code_cold", "code_hot", "code_read", "ok_cold", "ok_hot", "snm_mv", "snm_raw_mv")
# drawn-area ESTIMATE of a device, um2: a MOSFET (W + 0.3) x (L + 0.85) (contacted source and
# drain, 0.29 um each, and spacing); a res_high_po unit 0.35 um wide with 2 um heads and a
# 1.2 um pitch; a MIM (w + 1) x (l + 1); kit cells from their LEF size
KIT_UM2 = {"inv_1": 1.38, "and2_1": 2.30, "and3b_1": 3.22, "buf_2": 1.84, "nand2_1": 1.38,
           "o21ai_1": 1.84, "or2_1": 2.30}


def samples(folder):
    folder, _, point = folder.partition("@")
    runs = sorted(Path(folder).glob(f"spec/snm_cal/{point}*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not runs:
        sys.exit(f"monitor_mc: no snm_cal samples under {folder} {point}")
    out = []
    for run in runs:
        text = "".join((run / f).read_text() for f in ("run.log", "post.log") if (run / f).exists())
        figs = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
        missing = [k for k in FIGURES if k not in figs]
        if missing:
            sys.exit(f"monitor_mc: {run} has no {missing}")
        out.append(figs)
    return out


def stats(xs):
    m, s = statistics.mean(xs), statistics.stdev(xs)
    return m, s, m - 4 * s


def report(folder):
    d = samples(folder)
    n = len(d)
    print(f"== {folder}: {n} dies")
    for key in ("code_read", "code_cold", "code_hot"):
        hist = [sum(1 for x in d if int(x[key]) == c) for c in range(8)]
        print(f"{key} histogram 0..7: {' '.join(map(str, hist))}  (mean {statistics.mean(x[key] for x in d):.2f},"
              f" sigma {statistics.stdev(x[key] for x in d):.2f} step)")
    cold = [x["code_cold"] for x in d]
    cold_m4 = statistics.mean(cold) + 4 * statistics.stdev(cold)
    print(f"code_cold mean + 4 sigma: {cold_m4:.2f}")
    at7 = sum(1 for x in d if x["code_cold"] == 7 or x["code_hot"] == 7)
    nok = sum(1 for x in d if x["ok_cold"] < 1 or x["ok_hot"] < 1)
    print(f"dies with a search at code 7: {at7} of {n} ({100 * at7 / n:.1f} %)")
    print(f"dies with CAL_OK = 0 at 0 or 85 C: {nok} of {n} ({100 * nok / n:.1f} %)")
    m, s, m4 = stats([x["snm_mv"] for x in d])
    mr, sr, m4r = stats([x["snm_raw_mv"] for x in d])
    print(f"snm at the code read: mean {m:.1f} sigma {s:.2f} mean-4sigma {m4:.1f} mV")
    print(f"snm at code 0 (fixed code): mean {mr:.1f} sigma {sr:.2f} mean-4sigma {m4r:.1f} mV")
    excess = (s * s - sr * sr) ** 0.5 if s > sr else 0.0
    print(f"monitor's share of the SNM sigma: sigma ratio {s / sr:.3f} ({100 * (s / sr - 1):+.1f} %),"
          f" excess in quadrature {excess:.2f} mV")
    return cold_m4


def mos_area(text):
    total = 0.0
    for w, l in re.findall(r"sky130_fd_pr__[np]fet_01v8\s+w=([\d.]+)\s+l=([\d.]+)", text):
        total += (float(w) + 0.3) * (float(l) + 0.85)
    return total


def subckt(text, name):
    m = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S)
    if not m:
        sys.exit(f"monitor_mc: no subcircuit {name}")
    return m.group(0)


def area():
    cells = {p.stem: p.read_text() for p in Path("cells").glob("sram_*.sp")}
    half = mos_area(subckt(cells["sram_half6t"], "sram_half6t"))
    wldrv_text = cells["sram_wldrv"]
    leg = mos_area(subckt(wldrv_text, "sram_wlleg"))
    wldrv = mos_area(subckt(wldrv_text, "sram_wldrv")) + 7 * leg
    cmp_text = subckt(cells["sram_moncmp"], "sram_moncmp")
    mon_text = subckt(cells["sram_monitor"], "sram_monitor")

    def kit(text):
        return sum(KIT_UM2[c] * 2.72 for c in re.findall(r"sky130_fd_sc_hd__(\w+)", text))
    halves = len(re.findall(r"sram_half6t\s*$", mon_text, re.M))
    devices = mos_area(mon_text) + halves * half + wldrv + mos_area(cmp_text) + kit(mon_text) + kit(cmp_text)
    ladder = sum((2 * 2.0 + float(l)) * 1.2 for l in re.findall(r"res_high_po_0p35\s+l=([\d.]+)", mon_text))
    mim = sum((float(w) + 1) * (float(l) + 1) for w, l in re.findall(r"cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", mon_text))
    array = (16 * 16 * 2 + 16) * half
    print(f"monitor area ESTIMATE (device footprints, not a layout): devices {devices:.0f} um2, "
          f"MIM {mim:.0f} um2, ladder {ladder:.0f} um2, total {devices + mim + ladder:.0f} um2; "
          f"array (16 x 16 cells + 16 replica halves, same estimate) {array:.0f} um2, "
          f"a quarter {array / 4:.0f} um2")


def main(argv):
    limit = None
    if argv[:1] == ["--cold-limit"]:
        limit, argv = float(argv[1]), argv[2:]
    if not argv:
        sys.exit("usage: python3 benches/monitor_mc.py [--cold-limit N] DIR [DIR ...]")
    worst = max(report(folder) for folder in argv)
    area()
    if limit is not None:
        verdict = "met" if worst <= limit else "MISSED"
        print(f"R-18: cold code mean + 4 sigma {worst:.2f} against {limit:g}: {verdict}")
        if worst > limit:
            sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
