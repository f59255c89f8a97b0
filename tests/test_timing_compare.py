"""Tests of tools/timing_compare.py

A cut run against its whole run: figures within 1 % pass, a timing 1.5 % off fails in both orders,
a count that differs fails, a run folder with no figures and an empty folder fail.
"""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools/timing_compare.py"


def make_run(root, side, name, figures):
    log = root / side / name / "spec" / "access" / "ss_vdd_1.4" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def compare(root):
    return subprocess.run([sys.executable, str(TOOL), str(root)], capture_output=True, text=True)


def test_within_one_percent_passes(tmp_path):
    make_run(tmp_path, "cut", "access_ss", {"t_access_ns": 2.3337, "read_errors": 0, "slowest_bit": 13})
    make_run(tmp_path, "whole", "access_ss", {"t_access_ns": 2.3316, "read_errors": 0, "slowest_bit": 13})
    done = compare(tmp_path)
    assert done.returncode == 0, done.stdout
    assert "t_access_ns = 2.3337 (cut) / 2.3316 (whole), +0.090 %" in done.stdout


def test_a_timing_past_one_percent_fails_either_way(tmp_path):
    for n, (cut, whole) in enumerate([(2.3666, 2.3316), (2.3316, 2.3666)]):
        root = tmp_path / str(n)
        make_run(root, "cut", "access_ss", {"t_access_ns": cut})
        make_run(root, "whole", "access_ss", {"t_access_ns": whole})
        done = compare(root)
        assert done.returncode != 0 and "past 1.0 %" in done.stdout, done.stdout


def test_a_count_that_differs_fails(tmp_path):
    make_run(tmp_path, "cut", "read_code7_ss", {"t_access_ns": 2.3347, "read_errors": 1})
    make_run(tmp_path, "whole", "read_code7_ss", {"t_access_ns": 2.3347, "read_errors": 0})
    done = compare(tmp_path)
    assert done.returncode != 0 and "read_errors 1 against 0" in done.stdout


def test_a_run_without_figures_fails(tmp_path):
    make_run(tmp_path, "cut", "access_ss", {"t_access_ns": 2.3337})
    log = tmp_path / "whole" / "access_ss" / "spec" / "access" / "ss_vdd_1.4" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Error: no such vector\n")
    done = compare(tmp_path)
    assert done.returncode != 0 and "no figures" in done.stdout


def test_an_empty_folder_fails(tmp_path):
    done = compare(tmp_path)
    assert done.returncode != 0 and "no run folder" in done.stderr
