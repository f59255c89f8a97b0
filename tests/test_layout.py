"""The drawn array (layout/array.py) and its typed schematic (cells/sram_array.sp) agree."""

import subprocess
import sys
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout") / "sram_array.gds"
    text = subprocess.run([sys.executable, "layout/array.py", "--out", str(out)], cwd=ROOT,
                          check=True, capture_output=True, text=True).stdout
    lib = gdstk.read_gds(str(out))
    return {c.name: c for c in lib.cells}, text


def schematic():
    lines = (ROOT / "cells/sram_array.sp").read_text().splitlines()
    ports = next(l for l in lines if l.startswith(".subckt sram_array")).split()[2:]
    kinds = Counter(l.split()[-1] for l in lines if l[:1] in "xX")
    return ports, kinds


def test_every_port_is_labelled_once_on_metal(drawn):
    cells, _ = drawn
    ports, _ = schematic()
    labels = cells["sram_array"].labels
    assert sorted(l.text for l in labels) == sorted(ports)
    for label in labels:
        assert (label.layer, label.texttype) in ((68, 16), (69, 16)), label.text
        pins = [p for p in cells["sram_array"].polygons
                if (p.layer, p.datatype) == (label.layer, label.texttype)]
        assert any(p.contain(label.origin) for p in pins), label.text


def test_drawn_cells_are_the_typed_instances(drawn):
    cells, _ = drawn
    _, kinds = schematic()
    refs = Counter(r.cell.name for r in cells["sram_array"].references)
    assert refs["tacryn_bitcell"] + refs["tacryn_bitcell_dummy"] == kinds["sram_cell6t"]
    assert refs["tacryn_replica"] + refs["tacryn_replica_dummy"] == kinds["sram_half6t"]
    assert refs["tacryn_bitcell"] == 16 * 16 + 2 * 16       # active cells and dummy columns
    assert refs["tacryn_replica"] == 16


def test_areas_are_printed(drawn):
    _, text = drawn
    assert "bitcell" in text and "um2" in text
