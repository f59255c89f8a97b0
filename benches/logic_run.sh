#!/usr/bin/env bash
# logic_run.sh: runs a search-logic bench in Icarus
# Compiles benches/BENCH.sv with rtl/tacryn_cal.sv (or a gate-level netlist of it) and the monitor's
# model, runs it and passes on its figure line.
# Usage: benches/logic_run.sh BENCH FIGURE [NETLIST]   (benches/BENCH.sv; prints "FIGURE = N")
# With NETLIST (sky130_fd_sc_hd cells, e.g. the flow's routed 6_final.v) the RTL is replaced by it and by
# the kit's functional cell models at 1 ns a cell; the bench then reads outputs 9 ns after an edge.
# Works in $SIGNOFF_DIR (else build/logic/BENCH). Exits non-zero when the compile or the run fails,
# when the bench finds no $finish, or when it prints no single "FIGURE = N".
set -euo pipefail
bench="${1:?usage: benches/logic_run.sh BENCH FIGURE [NETLIST]}"
figure="${2:?usage: benches/logic_run.sh BENCH FIGURE [NETLIST]}"
netlist="${3:-}"
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic/$bench}"
mkdir -p "$work"
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "$bench: $tool is not installed" >&2; exit 1; }
done
if [ -z "$netlist" ]; then
  design=("$root/rtl/tacryn_cal.sv")
else
  cells="${PDK_ROOT:?PDK_ROOT is not set: the cell models of the kit are needed}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
  [ -f "$netlist" ] || { echo "$bench: no netlist $netlist" >&2; exit 1; }
  design=(-DFUNCTIONAL -DUNIT_DELAY=#1 "-P$bench.SAMPLE_NS=9" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist")
fi
iverilog -g2012 -o "$work/$bench.vvp" "${design[@]}" "$root/model/tacryn_monitor_model.sv" \
  "$root/benches/logic_monitors.sv" "$root/benches/$bench.sv" > "$work/compile.log" 2>&1 \
  || { cat "$work/compile.log" >&2; echo "$bench: compile failed" >&2; exit 1; }
vvp -n "$work/$bench.vvp" > "$work/$bench.log" 2>&1 \
  || { cat "$work/$bench.log"; echo "$bench: vvp failed" >&2; exit 1; }
cat "$work/$bench.log"
grep -q '\$finish called' "$work/$bench.log" || { echo "$bench: the bench did not finish" >&2; exit 1; }
[ "$(grep -cE "^$figure = [0-9]+$" "$work/$bench.log")" -eq 1 ] \
  || { echo "$bench: no single '$figure = N' line" >&2; exit 1; }
