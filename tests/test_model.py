"""Tests of the real-number model and of benches/model.py's own code.

The model runs in Icarus on a hand-written parameter file whose access time is known by hand
(the search's code, then reads at the test code 7); benches/model.py's parameter and table code
reads known values and fails on garbled ones. A missing iverilog or vvp fails the test.
"""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model as bench          # noqa: E402
import model_sweeps            # noqa: E402

DV = [0.0, 40.0, 76.0, 110.0, 142.0, 172.0, 201.0, 229.0]


def params(dv_flip, i_read=60.0, t_rwl_trip=(0.2,) * 8):
    p = {"corner": "tt", "vdd": 1.4, "temp": 27, "array": "sram_array", "t_clk_wlen": 0.4, "t_clk_rsel": 0.15,
         "t_trip_sae": 0.3, "c_bl": 12.0, "t_sa_lo": 0.7, "tau_sa": 0.03, "dv_flip": dv_flip,
         "dv": DV, "i_read": [i_read - 2 * c for c in range(8)], "t_wlen_wl": [0.3] * 8,
         "t_rsel_rwl": [0.25 + 0.01 * c for c in range(8)], "t_rwl_trip": list(t_rwl_trip)}
    return p


def run_model(tmp_path, p):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed: the model cannot be tested"
    bench.write_params(tmp_path / "tacryn_model_params.svh", p)
    return bench.run_model(tmp_path)


def expected_access(p, code):
    t_wl = p["t_clk_wlen"] + p["t_wlen_wl"][code]
    t_sae = p["t_clk_rsel"] + p["t_rsel_rwl"][code] + p["t_rwl_trip"][code] + p["t_trip_sae"]
    split = min(1000 * p["i_read"][code] * (t_sae - t_wl) / p["c_bl"], 1400.0)
    return t_sae + p["t_sa_lo"] - p["tau_sa"] * math.log(min(split, 1000.0) / 100.0), split


READ_CODE = 7    # the access deck's test code (benches/gen_macro.py access())


@pytest.mark.parametrize("dv_flip, code", [(0.0, 0), (60.0, 2), (150.0, 5), (300.0, 7)])
def test_model_code_and_access(tmp_path, dv_flip, code):
    p = params(dv_flip)
    m = run_model(tmp_path, p)
    assert int(m["model_search_code"]) == code
    assert int(m["model_cal_ok"]) == (0 if dv_flip > DV[7] else 1)
    assert int(m["model_cal_clocks"]) == (29 if dv_flip > DV[6] else 23)
    # from RST_N's release at the pin, a quarter period after an edge: the synchronizer's two
    # falling edges put the search's first clock two edges later (one edge more than the search's own)
    assert int(m["model_release_clocks"]) == int(m["model_cal_clocks"]) + 1
    # a reset 0.5 ns after a write's edge: the write lands, the search reruns, every word reads back
    assert int(m["model_recal_errors"]) == 0
    assert int(m["model_recal_code"]) == code
    # the reads in test mode at code 7, whatever the search picked
    assert int(m["model_code"]) == READ_CODE
    assert int(m["model_read_errors"]) == 0
    want, _ = expected_access(p, READ_CODE)
    assert m["model_access_ns"] == pytest.approx(want, abs=2e-3)
    assert m["model_wl_high_v"] == pytest.approx(1.4 - DV[READ_CODE] / 1000, abs=1e-4)


def test_model_reads_at_the_test_code(tmp_path):
    # a code-dependent access: the model's figure is code 7's, not the searched code's
    p = params(60.0, t_rwl_trip=[0.2 + 0.05 * c for c in range(8)])
    m = run_model(tmp_path, p)
    assert int(m["model_search_code"]) == 2
    assert m["model_access_ns"] == pytest.approx(expected_access(p, READ_CODE)[0], abs=2e-3)
    assert abs(m["model_access_ns"] - expected_access(p, 2)[0]) > 0.2


def test_model_small_split_reads_x(tmp_path):
    # 1 uA for a short bitline time: a split far below the sense amplifier's 50 mV
    p = params(60.0, i_read=20.0, t_rwl_trip=(0.01,) * 8)
    p["i_read"] = [0.5] * 8
    m = run_model(tmp_path, p)
    assert m["model_split_mv"] < 50
    assert int(m["model_read_errors"]) > 0


def test_model_garbled_params_fail(tmp_path):
    (tmp_path / "tacryn_model_params.svh").write_text("localparam real P_VDD = ;\n")
    with pytest.raises(SystemExit):
        bench.run_model(tmp_path)


def test_spice_values():
    assert bench.spice_value("1.5f") == pytest.approx(1.5e-15)
    assert bench.spice_value("2meg") == pytest.approx(2e6)
    assert bench.spice_value("3e-15") == pytest.approx(3e-15)
    assert bench.spice_value("4m") == pytest.approx(4e-3)
    with pytest.raises(SystemExit):
        bench.spice_value("fast")


def test_array_caps_sums_both_ends():
    text = """.subckt sram_array_pex BL0 BLB0 WL0 RWL RBL VDD VSS
C1 BL0 VSS 1f
C2 VSS bl0 0.5f
C3 RBL WL0 2f
X1 BL0 BLB0 WL0 VDD VSS sram_cell6t
.ends
.subckt other BL0 VSS
C9 BL0 VSS 100f
.ends
"""
    name, caps = bench.array_caps(text)
    assert name == "sram_array_pex"
    assert caps["bl0"] == pytest.approx(1.5e-15)
    assert caps["rbl"] == pytest.approx(2e-15) and caps["wl0"] == pytest.approx(2e-15)
    assert caps["blb0"] == 0
    with pytest.raises(SystemExit):
        bench.array_caps(".subckt nothing A\n.ends\n")


def test_sweep_table(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("model tt vdd=1.4: model_access_ns=1.87, read_code=7, code=1, cal_ok=1\n"
                   "model tt vdd=1.5: model_access_ns=1.62, read_code=7, code=2, cal_ok=1\n")
    stem = tmp_path / "out" / "supply"
    sys.argv = ["model_sweeps.py", str(stem), str(log)]
    model_sweeps.main()
    rows = stem.with_suffix(".csv").read_text().splitlines()
    assert rows[1].startswith("tt,vdd=1.4,1.87,7,1,1") and rows[2].startswith("tt,vdd=1.5,1.62,7,2,1")
    bad = tmp_path / "b.log"
    bad.write_text("model ss vdd=1.4: the command of bench model exited with 1: model: row.sp failed\n")
    sys.argv = ["model_sweeps.py", str(stem), str(bad)]
    with pytest.raises(SystemExit):
        model_sweeps.main()
    empty = tmp_path / "c.log"
    empty.write_text("nothing here\n")
    sys.argv = ["model_sweeps.py", str(stem), str(empty)]
    with pytest.raises(SystemExit):
        model_sweeps.main()


def test_access_deck_takes_listed_cells(tmp_path, monkeypatch):
    listed = ["sram_ctrl", "sram_rowdec", "sram_wlleg", "sram_wldrv", "sram_array_pex", "sram_array_trim_access",
              "sram_cell6t", "sram_half6t", "sram_colio", "sram_sa", "sram_monitor", "sram_moncmp", "tacryn_cal_cosim"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {n} A\n.ends {n}\n" for n in listed))
    # the transistor deck reads the access deck's cut array; ACCESS_WHOLE=1 the whole extraction
    for whole, top_file in (("", "tacryn_trim_access.sp"), ("1", "tacryn_pex.sp")):
        monkeypatch.setenv("ACCESS_WHOLE", whole)
        text, top = bench.access_deck(tmp_path, "header.spice", str(netlist))
        includes = re.findall(r"^\.include (\S+)", text, re.M)
        assert includes == ["header.spice", str(netlist), str(ROOT / "cells" / top_file)]
        assert top == ROOT / "cells" / top_file
    assert "./cal_rtl.vvp" in text and "$ROOT" not in text
    assert "t_access_ns" in text and "read_errors" in text
    # test mode at code 7: TM and TC0..2 high from t = 0, no search before the accesses
    for pin in ("tm", "tc0", "tc1", "tc2"):
        assert f"Vs_{pin} s_{pin} 0 pwl(0 {{vdd}})" in text
    # a block of the access deck that the bench does not list must fail, not run as a schematic
    netlist.write_text("".join(f".subckt {n} A\n.ends {n}\n" for n in listed if n != "sram_sa"))
    with pytest.raises(SystemExit):
        bench.access_deck(tmp_path, "header.spice", str(netlist))
