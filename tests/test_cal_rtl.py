"""Icarus test of the search logic and its test mode

rtl/tacryn_cal.sv through tests/cases/cal_tb.sv.

A missing iverilog or vvp fails the test: it never passes silently.
"""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "tacryn_cal.sv"
BENCH = ROOT / "tests" / "cases" / "cal_tb.sv"


def run_bench(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the search logic cannot be tested"
    program = tmp_path / "cal_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(RTL), str(BENCH)],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.M)
    assert len(found) == 1, f"the bench printed no single '{name} = N'"
    return int(found[0])


def test_search_every_threshold(tmp_path):
    out = run_bench(tmp_path)
    assert figure(out, "failures") == 0, out
    assert figure(out, "unknown_outputs") == 0, out
    rows = re.findall(r"^t=(\d) code=(\d) cal_ok=(\d) clocks=(\d+) trials=(\d)", out, re.M)
    assert [int(r[0]) for r in rows] == list(range(9)), out
    for t, code, ok, clocks, trials in ((int(v) for v in r) for r in rows):
        assert code == min(t, 7), f"t={t}: code {code}"     # smallest code that does not flip
        assert ok == (1 if t <= 7 else 0), f"t={t}: cal_ok {ok}"
        assert clocks <= 48, f"t={t}: {clocks} clocks"
        assert trials == (4 if t >= 7 else 3), f"t={t}: {trials} trials"


def test_test_mode_every_code(tmp_path):
    out = run_bench(tmp_path)
    assert figure(out, "failures") == 0, out
    rows = re.findall(r"^tm=1 tc=(\d) late=(\d) code=(\d) cal_ok=(\d) clocks=(\d+) monitor=(\d)$", out, re.M)
    assert sorted((int(r[1]), int(r[0])) for r in rows) == [(late, k) for late in (0, 1) for k in range(8)], out
    for k, late, code, ok, clocks, monitor in ((int(v) for v in r) for r in rows):
        assert code == k, f"TM, TC={k} (late change {late}): code {code}"
        assert ok == 1 and monitor == 0, f"TM, TC={k}: cal_ok {ok}, monitor enabled {monitor}"
        assert clocks <= 23, f"TM, TC={k}: {clocks} clocks"
    late = re.findall(r"^tm late t=5 code=(\d) cal_ok=(\d) clocks=(\d+)$", out, re.M)
    assert late == [("5", "1", "23")], out
