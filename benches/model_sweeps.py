"""model_sweeps: tables of the model's sweeps

From the `signoff sim` logs of bench model.

Usage: python3 benches/model_sweeps.py OUT_STEM LOG [LOG ...]   (writes OUT_STEM.csv, OUT_STEM.md;
the logs of `make model-sweeps`; doc/logic_and_model.md)
"""
import re
import sys
from pathlib import Path

COLUMNS = ["model_access_ns", "read_code", "code", "cal_ok", "flip_t", "wl_high_mv", "dv_flip_mv", "i_read_ua",
           "t_clk_wlen_ns", "t_clk_rsel_ns", "t_rsel_rwl_ns", "t_rwl_trip_ns", "t_trip_sae_ns", "t_sae_ns", "split_mv"]


def points(text):
    """(corner, conditions, {figure: value}) for each point line of a signoff sim log."""
    out = []
    for corner, cond, body in re.findall(r"^model (\S+) ([^:]*): (.*)$", text, re.M):
        figs = dict(re.findall(r"(\w+)=([-+\d.eE]+)", body))
        out.append((corner, cond.strip(), figs))
    return out


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    stem, logs = Path(sys.argv[1]), sys.argv[2:]
    rows = []
    for log in logs:
        found = points(Path(log).read_text())
        if not found:
            sys.exit(f"model_sweeps: no point in {log}")
        rows += found
    for corner, cond, figs in rows:
        if "model_access_ns" not in figs:
            sys.exit(f"model_sweeps: {corner} {cond}: no model_access_ns")
    head = ["corner", "conditions"] + COLUMNS
    csv = [",".join(head)] + [",".join([c, k] + [f.get(n, "") for n in COLUMNS]) for c, k, f in rows]
    md = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    md += ["| " + " | ".join([c, k] + [f.get(n, "-") for n in COLUMNS]) + " |" for c, k, f in rows]
    stem.parent.mkdir(parents=True, exist_ok=True)
    stem.with_suffix(".csv").write_text("\n".join(csv) + "\n")
    stem.with_suffix(".md").write_text("\n".join(md) + "\n")
    print("\n".join(md))


if __name__ == "__main__":
    main()
