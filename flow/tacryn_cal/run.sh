#!/usr/bin/env bash
# run.sh: the search logic through the stock OpenROAD flow
# $FLOW_HOME, sky130hd, 50 MHz, slow and fast corners, 5% derate; routed and finished. Prints
# violations, setup_slack_ns and hold_slack_ns, and the routed netlist's figures in the logic's own
# Icarus benches (gate_failures, gate_unknown_outputs).
# Usage: flow/tacryn_cal/run.sh [WORK]   (WORK defaults to $SIGNOFF_DIR, else build/flow)
# The flow's tree is only read; everything it writes goes under WORK/orfs. Exits non-zero when a step
# fails, a figure can't be read, or the routed netlist fails a bench.
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
root="$(cd "$here/../.." && pwd)"
work="${1:-${SIGNOFF_DIR:-$root/build/flow}}"
mkdir -p "$work"
work="$(cd "$work" && pwd)"
: "${FLOW_HOME:?FLOW_HOME is not set: the stock OpenROAD flow is needed}"
: "${PDK_ROOT:?PDK_ROOT is not set: the kit is needed}"

orfs="$work/orfs"
rm -rf "$orfs"
mkdir -p "$orfs"
start=$(date +%s)
# make runs in the work folder; the flow's Makefile, scripts and platform are read from FLOW_HOME
if ! (cd "$orfs" && make --no-print-directory -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" \
      WORK_HOME="$orfs" DESIGN_CONFIG="$here/config.mk" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "logic_flow: the flow failed (log: $work/flow.log)" >&2
  exit 1
fi
echo "flow_minutes = $(awk -v s=$(( $(date +%s) - start )) 'BEGIN { printf "%.1f", s / 60 }')"

logs="$orfs/logs/sky130hd/tacryn_cal/base"
reports="$orfs/reports/sky130hd/tacryn_cal/base"
results="$orfs/results/sky130hd/tacryn_cal/base"

# each corner alone, with the Liberty files that the flow's final report read
libs="$(sed -n 's/^read_liberty -corner \([a-z]*\) \(.*\)$/\1 \2/p' "$logs/6_report.log" | tr '\n' ' ')"
[ -n "$libs" ] || { echo "logic_flow: no corner's Liberty in $logs/6_report.log" >&2; exit 1; }
(cd "$results" && TACRYN_LIBS="$libs" openroad -no_init -threads 2 -exit "$here/slack.tcl") \
  > "$work/slack.log" 2>&1 || { cat "$work/slack.log"; echo "logic_flow: timing by corner failed" >&2; exit 1; }

# the routed netlist in the same two Icarus benches as the RTL (the kit's cell models, 1 ns a cell)
gate_figures=()
for b in "logic_bench failures" "logic_reset unknown_outputs"; do
  set -- $b
  out="$(SIGNOFF_DIR="$work/gate_$1" bash "$root/benches/logic_run.sh" "$1" "$2" "$results/6_final.v")" \
    || { echo "$out"; echo "logic_flow: the routed netlist's $1 failed to run" >&2; exit 1; }
  gate_figures+=("gate_$(grep -E "^$2 = [0-9]+$" <<< "$out")")
done

py="$root/.venv/bin/python"   # the project's environment (make setup)
[ -x "$py" ] || { echo "logic_flow: $py is missing (make setup)" >&2; exit 1; }
"$py" - "$logs" "$reports" "$work/slack.log" <<'PY'
import json, re, sys
from pathlib import Path
logs, reports, by_corner = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])

def metrics(name):
    path = logs / name
    if not path.is_file():
        sys.exit(f"logic_flow: {path} is missing")
    return json.loads(path.read_text())

def number(table, key, source):
    if key not in table:
        sys.exit(f"logic_flow: {source} has no {key}")
    value = float(table[key])
    if value != value or abs(value) > 1e6:
        sys.exit(f"logic_flow: {source} {key} = {table[key]} is no figure")
    return value

# DRC violations left by the detailed router (its own count and its report must agree)
route = metrics("5_2_route.json")
violations = int(number(route, "detailedroute__route__drc_errors", "5_2_route.json"))
drc = reports / "5_route_drc.rpt"
if drc.is_file():
    listed = len(re.findall(r"^\s*violation type", drc.read_text(), re.M | re.I))
    if listed != violations:
        sys.exit(f"logic_flow: the router counted {violations} violations, its report lists {listed}")

# worst slack over both corners after routing (the final report times every corner loaded)
final = metrics("6_report.json")
setup = number(final, "finish__timing__setup__ws", "6_report.json")
hold = number(final, "finish__timing__hold__ws", "6_report.json")

# the same, one corner at a time: both corners must be there, and their worst must be the flow's
worst = {}
section = None
for line in by_corner.read_text().splitlines():
    head = re.match(r"^corner (\S+) (max|min)$", line)
    if head:
        section = head.groups()
        worst.setdefault(section, [])
        continue
    row = re.match(r"^\S.*\s(-?\d+\.\d+)(\s+\(VIOLATED\))?$", line)
    if section and row:
        worst[section].append(float(row.group(1)))
corners = sorted({c for c, _ in worst}, key=lambda c: c != "slow")
if corners != ["slow", "fast"] or any(not worst[(c, s)] for c in corners for s in ("max", "min")):
    sys.exit(f"logic_flow: no slack for both corners in {by_corner}")
for c in corners:
    print(f"# corner {c}: setup slack {min(worst[(c, 'max')]):.3f} ns, hold slack {min(worst[(c, 'min')]):.3f} ns")
for side, flow in (("max", setup), ("min", hold)):
    alone = min(min(worst[(c, side)]) for c in corners)
    if abs(alone - flow) > 0.002:
        sys.exit(f"logic_flow: worst {side} slack {flow:.3f} ns in the flow's report, {alone:.3f} ns by corner")
print(f"violations = {violations}")
print(f"setup_slack_ns = {setup:.3f}")
print(f"hold_slack_ns = {hold:.3f}")
PY
# the routed netlist must do what the RTL does: a failure there voids the run
printf '%s\n' "${gate_figures[@]}"
for f in "${gate_figures[@]}"; do
  [ "${f##* = }" -eq 0 ] || { echo "logic_flow: the routed netlist fails its bench ($f)" >&2; exit 1; }
done
