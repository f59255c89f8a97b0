"""snm_drift: calibrated at 1.95 V, read at 1.4 V (DR-5)

A command bench (signoff: command = "python3 benches/snm_drift.py", cell = the blocks of
snm_cal), run at vdd = 1.4 with samples for a mismatch record (make snm_drift). For one die
(the sample's seed) it runs the die of benches/snm_cal.sp twice on the same netlist and seed:
  1. with the supply at 1.95 V: the monitor's search at 0 and 85 C, the smaller code (code_195);
  2. at 1.4 V: the die's own search (code_14) and its cell read at code_14 (snm_own_mv), and
     the same cell read at code_195 (snm_drift_mv), at the row's temperature.
Prints code_195, code_14, snm_own_mv, snm_drift_mv and drift_loss_mv = snm_own_mv -
snm_drift_mv. It exits non-zero when a simulation fails or prints no figure.
"""
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dr2_pullup import run  # noqa: E402  (snm_cal's die, read at a second code)

VCAL = 1.95


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, temp = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_TEMP"]
    text = Path(header).read_text()
    cal, n = re.subn(r"^\.param vdd=\S+$", f".param vdd={VCAL}", text, flags=re.M)
    if n != 1:
        sys.exit("snm_drift: the header has no single .param vdd line")
    cal_header = folder / "header_cal.spice"
    cal_header.write_text(cal)
    high = run(folder / "cal_195", str(cal_header), netlist, "0 85", 0)
    code_195 = int(high["code_read"])
    low = run(folder / "read_14", header, netlist, "0 85", code_195)
    print(f"code_195 = {code_195}")
    print(f"code_14 = {int(low['code_read'])}")
    print(f"snm_own_mv = {low['at_code_mv']:.3f}")
    print(f"snm_drift_mv = {low['at_other_mv']:.3f}")
    print(f"drift_loss_mv = {low['at_code_mv'] - low['at_other_mv']:.3f}")


if __name__ == "__main__":
    main()
