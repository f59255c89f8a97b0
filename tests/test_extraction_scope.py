"""Extractions reach only the rows that name them (R-25).

A `layout` key applies to a cell wherever it is used, so each extraction has a cell name of its own
(sram_array_pex beside sram_array). The locked rows that the specification defines on schematic
transistors must simulate no extracted cell; read_access and model_access_error, which name the
extracted array, may simulate the drawn array's extraction, whole or cut, and no other.
"""
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC_ROWS = {"function_typical", "function_corners", "read_current", "search_code", "search_clocks", "recal_errors",
                  "write_trip_tt_mean", "snm_cal_sf_85C_mean", "snm_aged_mean"}
EXTRACTED_ROWS = {"read_access", "model_access_error"}


def config():
    """(cells with a layout key, {bench: entry}, {row: bench}) of signoff/tacryn.toml and its parts."""
    top = tomllib.loads((ROOT / "signoff/tacryn.toml").read_text())
    cells, benches, rows = set(), {}, {}
    for name in top["include"]:
        part = tomllib.loads((ROOT / name).read_text())
        cells |= {cell["name"] for cell in part.get("cell", []) if cell.get("layout")}
        benches |= {bench["name"]: bench for bench in part.get("bench", [])}
        rows |= {row["name"]: row["figure"].split(".")[0] for row in part.get("spec", [])}
    return cells, benches, rows


def named_cells(bench, extracted):
    """The extracted cells that a bench simulates: its cell list (a command) or its deck's includes."""
    if "deck" in bench:
        text = (ROOT / bench["deck"]).read_text()
        included = set(re.findall(r"^\.include\s+\S*?cells/(\w+)\.sp", text, re.M | re.I))
        for name in list(included):      # a top level that the deck includes instantiates its blocks
            path = ROOT / "cells" / f"{name}.sp"
            words = {line.split()[-1] for line in path.read_text().splitlines() if line[:1] and line[0] in "xX"}
            included |= words
        return included & extracted
    return set(bench.get("cell", [])) & extracted


def test_some_cell_is_extracted():
    extracted, _, _ = config()
    assert "sram_array_pex" in extracted


def test_schematic_rows_simulate_no_extraction():
    extracted, benches, rows = config()
    for row in SCHEMATIC_ROWS:
        assert row in rows, f"no row {row}"
        assert not named_cells(benches[rows[row]], extracted), f"{row} simulates an extraction"


def test_extracted_rows_simulate_the_array_alone():
    extracted, benches, rows = config()
    arrays = {"sram_array_pex"} | {name for name in extracted if name.startswith("sram_array_trim_")}
    for row in EXTRACTED_ROWS:
        cells = named_cells(benches[rows[row]], extracted)
        assert cells and cells <= arrays, (row, cells)


def test_access_reads_its_own_cut():
    """read_access's deck simulates the cut that keeps its rows and its slowest bits' columns."""
    extracted, benches, rows = config()
    assert named_cells(benches[rows["read_access"]], extracted) == {"sram_array_trim_access"}


def test_a_missing_deck_fails(tmp_path):
    try:
        named_cells({"deck": str(tmp_path / "none.sp")}, {"sram_array_pex"})
    except FileNotFoundError:
        return
    raise AssertionError("a missing deck was read as empty")
