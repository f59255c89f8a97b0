"""Tests of tools/run_times.py

Known run times, both kinds of run, an empty folder fails.
"""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import run_times  # noqa: E402


def make_run(folder, bench, point, seconds, kind="run"):
    run = folder / "spec" / bench / point
    run.mkdir(parents=True)
    cmd, log = run / f"{kind}.log.cmd", run / f"{kind}.log"
    cmd.write_text("cd x && ngspice -b run.sp\n")
    log.write_text("done\n")
    os.utime(cmd, (1000, 1000))
    os.utime(log, (1000 + seconds, 1000 + seconds))


def test_known_times(tmp_path):
    make_run(tmp_path, "march", "tt_vdd_1.8", 600)
    make_run(tmp_path, "march", "ss_vdd_1.4", 900)
    make_run(tmp_path, "model", "ss_vdd_1.4", 180, kind="command")
    found = run_times.runs(tmp_path)
    assert sorted(found["march"]) == [600, 900]
    assert found["model"] == [180]


def test_longer_run_first(tmp_path):
    make_run(tmp_path, "a_short", "tt", 10)
    make_run(tmp_path, "b_long", "tt", 700)
    out = subprocess.run([sys.executable, str(ROOT / "tools/run_times.py"), str(tmp_path)],
                         capture_output=True, text=True, check=True).stdout.splitlines()
    assert out[0].endswith("2 runs, 710 s on one thread")
    assert out[2].split()[:3] == ["b_long", "1", "700"]
    assert out[3].split()[:3] == ["a_short", "1", "10"]


def test_a_run_without_its_log_fails(tmp_path):
    make_run(tmp_path, "march", "tt", 600)
    (tmp_path / "spec/march/tt/run.log").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "tools/run_times.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "did not finish" in done.stderr


def test_an_empty_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "tools/run_times.py"), str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no run" in done.stderr


def test_peak_memory_is_the_largest_of_a_benchs_runs(tmp_path):
    """Unequal peaks in both orders; a bench whose logs hold no rusage prints '-'."""
    make_run(tmp_path, "march", "tt", 600)
    make_run(tmp_path, "march", "ss", 600)
    make_run(tmp_path, "recal", "sf", 600)
    make_run(tmp_path, "recal", "fs", 600)
    make_run(tmp_path, "snm_cal", "sf", 3)
    line = "Maximum ngspice program size = {} MB.\nCurrent ngspice program size = 9.0 MB.\n"
    (tmp_path / "spec/march/tt/run.log").write_text(line.format("3350.5"))
    (tmp_path / "spec/march/ss/run.log").write_text(line.format("2810.0"))
    (tmp_path / "spec/recal/sf/run.log").write_text(line.format("2900.0"))
    (tmp_path / "spec/recal/fs/run.log").write_text(line.format("3400.0"))
    assert run_times.peaks(tmp_path) == {"march": 3350.5, "recal": 3400.0}
    out = subprocess.run([sys.executable, str(ROOT / "tools/run_times.py"), str(tmp_path)],
                         capture_output=True, text=True, check=True).stdout.splitlines()
    rows = {line.split()[0]: line.split() for line in out[2:]}
    assert rows["march"][-1] == "3.35" and rows["recal"][-1] == "3.40" and rows["snm_cal"][-1] == "-"
