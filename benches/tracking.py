"""tracking: the replica's deciding wordline level against the cell's target level.

Printed figures and design argument: doc/benches_sampled.md, section tracking.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
SNM_TARGET = 0.185      # V: 65 mV + 4 x 30 mV
DV_MAX = 0.45           # V: the widest underdrive searched


def ngspice(folder, name, text):
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=1200)
    out = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(out)
    if done.returncode or re.search(r"^\s*Error", out, re.M | re.I):
        sys.exit(f"tracking: {name} failed; see {folder / (name + '.log')}")
    return out


def replica_netlist(netlist):
    text = Path(netlist).read_text()
    new, n = re.subn(r"^XWD SELB UD0 UD1 UD2 RWL VDD VSS sram_wldrv$",
                     "XWD SELB VSS VSS VSS RWL VWLR VSS sram_wldrv\nVWLR VWLR 0 pwl(0 1.4 1 1.4)",
                     text, flags=re.M)
    if n < 1:
        sys.exit("tracking: no replica row driver (XWD) in sram_monitor")
    return new


def replica_level(folder, header, netlist):
    """Bisection on the replica wordline level: the underdrive at which the trial stops flipping."""
    body = f"""tracking: replica trial at a forced wordline level
.include {header}
.include {netlist}
.csparam vddc = {{vdd}}
vdd vdd 0 {{vdd}}
vss vss 0 0
vmon vddm vdd 0
.include {ROOT / 'benches/cal_trial.inc'}
.control
set num_threads=1
* every vector is made before the first analysis, so that each trial's plot sees it
let lo = 0
let hi = {DV_MAX}
let k = 0
let lvl = 0
let mid = 0
let vc = 0
let cfull = 0
let cdeep = 0
let dvr = 0
let half = vddc / 2
* the level: full VDD through WR0 (to 2.2 ns), the trial level from 2.9 ns (TRIAL from 5 ns)
let lvl = vddc - lo
alter @v.xm.vwlr[pwl] = [ 0 $&vddc 2.4n $&vddc 2.9n $&lvl 100n $&lvl ]
tran 0.2n $trial_stop 0 $trial_max
meas tran v_c find v(cmp) at=$trial_take
let cfull = v_c
let lvl = vddc - hi
alter @v.xm.vwlr[pwl] = [ 0 $&vddc 2.4n $&vddc 2.9n $&lvl 100n $&lvl ]
tran 0.2n $trial_stop 0 $trial_max
meas tran v_c find v(cmp) at=$trial_take
let cdeep = v_c
while k < 12
  let mid = (lo + hi) / 2
  let lvl = vddc - mid
  alter @v.xm.vwlr[pwl] = [ 0 $&vddc 2.4n $&vddc 2.9n $&lvl 100n $&lvl ]
  tran 0.2n $trial_stop 0 $trial_max
  meas tran v_c find v(cmp) at=$trial_take
  let vc = v_c
  if vc gt half
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let dvr = 1000 * (lo + hi) / 2
echo "rep_full_cmp = $&cfull"
echo "rep_deep_cmp = $&cdeep"
echo "rep_dv_mv = $&dvr"
.endc
.end
"""
    out = ngspice(folder, "replica.sp", body)
    figs = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    vdd = None
    if "rep_dv_mv" not in figs:
        sys.exit("tracking: no replica level")
    return float(figs["rep_dv_mv"]), float(figs["rep_full_cmp"]), float(figs["rep_deep_cmp"])


def cell_curve(folder, header, netlist):
    """The cell's fixed-lobe SNM at underdrives 0..DV_MAX in 10 mV steps (butterfly files)."""
    n = int(round(DV_MAX / 0.01))
    body = f"""tracking: cell butterflies over the underdrive
.include {header}
.include {netlist}
.csparam vddc = {{vdd}}
vdd vdd 0 {{vdd}}
vwl wl 0 {{vdd}}
vu u 0 0
xa vdd wl qa u u vdd 0 sram_half6t
xb vdd wl qb u u vdd 0 sram_half6t
.save v(qa) v(qb)
.control
set num_threads=1
set appendwrite
let k = 0
let lvl = 0
while k le {n}
  let lvl = vddc - 0.01 * k
  alter vwl = $&lvl
  dc vu 0 $&vddc 2m
  wrdata bfly_all.txt v(qa) v(qb)
  let k = k + 1
end
.endc
.end
"""
    (folder / "bfly_all.txt").unlink(missing_ok=True)
    ngspice(folder, "cell.sp", body)
    rows = [line for line in (folder / "bfly_all.txt").read_text().splitlines() if line.strip()]
    chunks, cur, last = [], [], None
    for line in rows:
        u = float(line.split()[0])
        if last is not None and u < last:
            chunks.append(cur)
            cur = []
        cur.append(line)
        last = u
    chunks.append(cur)
    if len(chunks) != n + 1:
        sys.exit(f"tracking: {len(chunks)} butterflies in bfly_all.txt, expected {n + 1}")
    curve = []
    for k, chunk in enumerate(chunks):
        path = folder / f"bfly_{k}.txt"
        path.write_text("\n".join(chunk) + "\n")
        post = subprocess.run([sys.executable, str(ROOT / "tools/snm.py"), f"s={path}"],
                              capture_output=True, text=True)
        m = re.search(r"^s_mv = (\S+)$", post.stdout, re.M)
        if post.returncode or not m:
            sys.exit(f"tracking: snm.py failed on {path.name}: {post.stderr.strip()}")
        curve.append((0.01 * k, float(m.group(1)) / 1000))
    return curve


def leg_steps(folder, header, netlist):
    body = f"""tracking: dV(code) of the row driver
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
""" + "".join(f"xd{c} 0 {' '.join('vdd' if (c >> i) & 1 else '0' for i in range(3))} wl{c} vdd 0 sram_wldrv\n" for c in range(8)) + \
        ".control\nset num_threads=1\nop\n" + "".join(f'let d{c} = 1000 * (v(vdd) - v(wl{c}))\necho "dv_{c} = $&d{c}"\n' for c in range(8)) + ".endc\n.end\n"
    out = ngspice(folder, "legs.sp", body)
    figs = dict(re.findall(r"^(dv_\d) = (\S+)$", out, re.M))
    return [float(figs[f"dv_{c}"]) for c in range(8)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    rep_net = folder / "cells_replica.spice"
    rep_net.write_text(replica_netlist(netlist))
    dv_rep, c_full, c_deep = replica_level(folder, header, rep_net)
    curve = cell_curve(folder, header, netlist)
    dv_cell = None
    for (d0, s0), (d1, s1) in zip(curve, curve[1:]):
        if s0 < SNM_TARGET <= s1:
            dv_cell = d0 + (SNM_TARGET - s0) * (d1 - d0) / (s1 - s0)
            break
    if dv_cell is None:
        dv_cell = 0.0 if curve[0][1] >= SNM_TARGET else DV_MAX
    dv = leg_steps(folder, header, netlist)
    steps = [b - a for a, b in zip(dv, dv[1:])]
    # the step of the code interval that holds the replica's level (the last step beyond dV(7))
    k = next((i for i in range(7) if dv[i + 1] >= dv_rep), 6)
    step = steps[k]
    err = dv_rep - 1000 * dv_cell
    print(f"replica_flips_full = {int(c_full > 0.5)}")
    print(f"replica_flips_deepest = {int(c_deep > 0.5)}")
    print(f"dv_replica_mv = {dv_rep:.2f}")
    print(f"dv_cell_mv = {1000 * dv_cell:.2f}")
    print(f"track_error_mv = {err:.2f}")
    print(f"step_mv = {step:.2f}")
    print(f"track_error_steps = {err / step:.3f}")


if __name__ == "__main__":
    main()
