"""The R-18 figures of benches/search.py and benches/monitor_mc.py read what they should

S0 at the strobes from a wrdata table, and the monitor's cold-code limit check.
"""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_s0_at_strobes(tmp_path):
    search = load("search")
    # time, strobe, time, s0 (wrdata's pairs): two rising edges at 10 and 30 ns, S0 1.4 then 0.1
    rows = [(0, 0, 0, 0.0), (9e-9, 0, 9e-9, 1.4), (11e-9, 1.4, 11e-9, 1.4), (20e-9, 0, 20e-9, 0.1),
            (29e-9, 0, 29e-9, 0.1), (31e-9, 1.4, 31e-9, 0.3)]
    path = tmp_path / "rtl_s0.txt"
    path.write_text("\n".join(" ".join(f"{x:g}" for x in r) for r in rows) + "\n")
    got = search.s0_at_strobes(path, 1.4)
    assert got == pytest.approx([1.4, 0.2])


def test_cold_limit_fails(tmp_path, monkeypatch):
    mc = load("monitor_mc")
    run = tmp_path / "spec" / "snm_cal"
    for k, cold in enumerate([2, 3, 6, 7, 1, 2], start=1):
        d = run / f"sf_temp_0.0_vdd_1.4_sample_{k}"
        d.mkdir(parents=True)
        d.joinpath("run.log").write_text(f"code_cold = {cold}\ncode_hot = 2\ncode_read = 2\nok_cold = 1\nok_hot = 1\n")
        d.joinpath("post.log").write_text(f"snm_mv = {200 + k}\nsnm_raw_mv = {180 + k}\n")
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit):
        mc.main(["--cold-limit", "7", str(tmp_path)])
    mc.main(["--cold-limit", "20", str(tmp_path)])
