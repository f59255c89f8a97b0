"""dr2_pullup: DR-2's pull-up test on the monitor and the cell.

Printed figures and design argument: doc/benches_sampled.md, section dr2_pullup.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

DVT_PU = 0.05        # V: +50 mV of pull-up |Vt|
ROOT = Path.cwd()
DECK = ROOT / "benches/snm_cal.sp"


def shifted(netlist, dvt):
    """The netlist with a gate-series source on every replica and cell pull-up (dvt > 0: weaker PMOS)."""
    text = Path(netlist).read_text()
    new, n = re.subn(r"^(XPU\s+Q\s+)GP(\s+VDD\s+VDD\s+sky130_fd_pr__pfet_01v8.*)$",
                     rf"VDVT GPS GP {dvt}\n\1GPS\2", text, flags=re.M | re.I)
    if n < 1:
        sys.exit("dr2_pullup: no sram_half6t pull-up in the netlist")
    # the monitor's stored-0 halves are device copies (their pull-downs' sources on PS): the same
    # shift on their pull-ups, one source on the shared gate net S1
    new, m = re.subn(r"^(XR0[A-D]PU\s+S0\s+)S1(\s+VDD\s+VDD\s+sky130_fd_pr__pfet_01v8.*)$",
                     r"\1S1PU\2", new, flags=re.M | re.I)
    if m != 4:
        sys.exit(f"dr2_pullup: {m} of the monitor's four stored-0 pull-ups found")
    new = re.sub(r"^(XR0APU\s)", rf"VDVTM S1PU S1 {dvt}\n\1", new, count=1, flags=re.M | re.I)
    return new


def deck(header, netlist, temp, read_code):
    """snm_cal's deck; temp is one search temperature or two ("0 85"); its second sweep reads
    the cell at read_code in place of code 0."""
    body = DECK.read_text().splitlines()[1:]
    body = [line for line in body if not line.startswith(".include ../cells/")]
    text = "\n".join(body).replace("$ROOT", str(ROOT))
    if "set cal_temps = ( 0 85 )" not in text:
        sys.exit("dr2_pullup: benches/snm_cal.sp no longer sets its search temperatures")
    text = text.replace("set cal_temps = ( 0 85 )", f"set cal_temps = ( {temp} )")
    bits = [(1 - (read_code >> i) % 2) for i in range(3)]
    sweep2 = ("alter vc0 = $&vddc\nalter vc1 = $&vddc\nalter vc2 = $&vddc\n"
              "tran 10n $&t_ramp 0 50n\nlet u_in = v(u)\nsetscale u_in\nwrdata snm_raw.txt")
    if sweep2 not in text:
        sys.exit("dr2_pullup: benches/snm_cal.sp no longer has its code-0 sweep")
    mine = "".join(f"let c_x{i} = {b} * vddc\nalter vc{i} = $&c_x{i}\n" for i, b in enumerate(bits))
    text = text.replace(sweep2, mine + "tran 10n $&t_ramp 0 50n\nlet u_in = v(u)\nsetscale u_in\nwrdata snm_raw.txt")
    return f"dr2_pullup: snm_cal's die at {temp} C\n.include {header}\n.include {netlist}\n{text}\n"


def run(folder, header, netlist, temp, read_code):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(header, netlist, temp, read_code))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=1200)
    out = done.stdout + done.stderr
    (folder / "run.log").write_text(out)
    if done.returncode or re.search(r"^\s*Error", out, re.M | re.I):
        sys.exit(f"dr2_pullup: {folder} failed; see {folder / 'run.log'}")
    post = subprocess.run([sys.executable, str(ROOT / "tools/snm.py"), f"at_code={folder / 'snm_code.txt'}",
                           f"at_other={folder / 'snm_raw.txt'}"], capture_output=True, text=True)
    if post.returncode:
        sys.exit(f"dr2_pullup: snm.py failed in {folder}: {post.stderr.strip()}")
    figs = {k: float(v) for k, v in re.findall(r"^(\w+) = (\S+)$", done.stdout + post.stdout, re.M)}
    if "code_read" not in figs or "at_code_mv" not in figs:
        sys.exit(f"dr2_pullup: no code or SNM in {folder}")
    return figs


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, temp = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_TEMP"]
    shift_net = folder / "cells_shift.spice"
    shift_net.write_text(shifted(netlist, DVT_PU))
    base = run(folder / "base", header, netlist, temp, 0)
    code_base = int(base["code_read"])
    shift = run(folder / "shift", header, str(shift_net), temp, code_base)
    code_shift = int(shift["code_read"])
    base2 = run(folder / "base_at_shift", header, netlist, temp, code_shift)
    print(f"code_base = {code_base}")
    print(f"code_shift = {code_shift}")
    print(f"dr2_code_diff = {code_shift - code_base}")
    print(f"snm_base_mv = {base['at_code_mv']:.3f}")
    print(f"snm_base_at_shift_mv = {base2['at_other_mv']:.3f}")
    print(f"snm_shift_mv = {shift['at_code_mv']:.3f}")
    print(f"snm_shift_at_base_mv = {shift['at_other_mv']:.3f}")


if __name__ == "__main__":
    main()
