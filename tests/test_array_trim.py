"""Cut arrays keep what their decks read, and are drawn as typed."""

import re
import subprocess
import sys
import tomllib
from collections import Counter
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "benches"))
import array_trim  # noqa: E402
import gen_macro  # noqa: E402


def instances(path):
    """{instance name: its line} of a typed array."""
    return {line.split()[0]: line for line in (ROOT / path).read_text().splitlines() if line[:1] in "xX"}


def accessed_rows(plan):
    return {word for _, access in plan.edges() if access for word in [access[1]]}


@pytest.mark.parametrize("make, trim", [(gen_macro.access, "access"), (gen_macro.read_code7, "live")])
def test_cut_keeps_every_row_its_deck_reads(make, trim):
    plan, lines = make()
    rows, _, _ = array_trim.TRIMS[trim]
    assert accessed_rows(plan) <= set(rows)
    top = array_trim.top_name(trim)
    assert f".include ../cells/{array_trim.name(trim)}.sp" in lines
    assert any(line.startswith("Xdut ") and line.endswith(f" {top}") for line in lines)


def test_timed_bits_have_their_columns_and_neighbours_whole():
    for trim, (_, cols, bits) in array_trim.TRIMS.items():
        assert bits, trim
        for bit in bits:
            assert {c for c in (bit - 1, bit, bit + 1) if 0 <= c < 16} <= set(cols), (trim, bit)


def test_cut_deck_times_only_its_timed_bits():
    text = (ROOT / "benches/access.sp").read_text()
    worst = set(int(b) for b in re.findall(r"^let worst = max\(worst, tb(\d+)\)$", text, re.M))
    assert worst == set(array_trim.timed("access"))
    whole = (ROOT / "benches/access_whole.sp").read_text()
    assert set(int(b) for b in re.findall(r"^let worst = max\(worst, tb(\d+)\)$", whole, re.M)) == set(range(16))


def test_cut_instances_are_the_whole_arrays():
    """Each kept instance is the whole array's, unchanged; every cell on a kept row or column,
    the replica column and RWL's dummies are kept; nothing else."""
    whole = instances("cells/sram_array_pex.sp")
    for trim, (rows, cols, _) in array_trim.TRIMS.items():
        cut = instances(f"cells/sram_array_trim_{trim}.sp")
        for name, line in cut.items():
            assert whole[name].split()[1:] == line.split()[1:], (trim, name)
        want = {f"X{r}_{c}" for r in range(16) for c in range(16) if r in rows or c in cols}
        want |= {f"XR{r}" for r in range(16)} | {f"XDL{r}" for r in rows} | {f"XDR{r}" for r in range(4)}
        assert set(cut) == want, trim


def test_cut_is_drawn_as_typed(tmp_path):
    """The drawn cut places a whole cell where the typed cut has one, a wire-only cell elsewhere,
    and is otherwise the whole drawing (same placements, same top-level shapes)."""
    whole_gds, cut_gds = tmp_path / "whole.gds", tmp_path / "cut.gds"
    for out, extra in ((whole_gds, []), (cut_gds, ["--trim", "access"])):
        subprocess.run([sys.executable, "layout/array.py", "--out", str(out), *extra], cwd=ROOT, check=True,
                       capture_output=True)
    whole = {c.name: c for c in gdstk.read_gds(str(whole_gds)).cells}["sram_array"]
    cut = {c.name: c for c in gdstk.read_gds(str(cut_gds)).cells}["sram_array_trim_access"]
    refs = Counter(r.cell.name for r in cut.references)
    kinds = Counter(line.split()[-1] for line in instances("cells/sram_array_trim_access.sp").values())
    assert refs["tacryn_bitcell"] == kinds["sram_cell6t"]
    assert refs["tacryn_replica"] == kinds["sram_half6t"]
    assert "tacryn_bitcell_dummy" not in refs and "tacryn_replica_dummy" not in refs
    place = lambda cell: sorted((tuple(r.origin), r.rotation, r.x_reflection) for r in cell.references)  # noqa: E731
    assert place(cut) == place(whole)
    assert len(cut.polygons) == len(whole.polygons)
    assert sorted(l.text for l in cut.labels) == sorted(l.text for l in whole.labels)


def test_wire_cells_hold_no_device():
    """A cut cell keeps no diffusion, tap or poly: no device is extracted from it."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("array_layout", ROOT / "layout/array.py")
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    for shapes in (layout.bitcell_shapes(wire=True), layout.replica_shapes(wire=True),
                   layout.bitcell_shapes(tie=True, wire=True)):
        layers = {s[0] for s in shapes}
        assert not layers & {layout.DIFF, layout.TAP, layout.POLY, layout.LICON}


def test_cut_and_whole_decks_differ_only_in_the_array():
    """Apart from the array, its top, which bits are timed and the step control, a cut deck is its
    whole deck."""
    def body(name, pattern):
        lines = (ROOT / f"benches/{name}.sp").read_text().splitlines()[1:]
        keep = [l for l in lines if not l.startswith("*") and not re.match(r"let (worst|slowest_bit) = max", l)
                and not l.startswith("set xtrtol=")]
        return [re.sub(pattern, "", l) for l in keep]
    for cut, whole in (("access", "access_whole"), ("read_code7", "read_code7_whole")):
        assert body(cut, r"tacryn_trim_\w+|sram_array_trim_\w+") == body(whole, r"tacryn_pex|sram_array_pex"), cut


def test_timing_decks_keep_trtol_1():
    """The access time is a timing: its decks keep the XSPICE devices' trtol 1 (no xtrtol)."""
    for name in ("access", "access_whole", "read_code7_whole", "read_current_trtol1"):
        assert "xtrtol" not in (ROOT / f"benches/{name}.sp").read_text(), name


def test_function_decks_and_their_comparisons_differ_only_in_step_control():
    """read_current (a charge over ten clocks) takes xtrtol 3 on the same schematic macro as its
    trtol-1 comparison; nothing else differs."""
    a = (ROOT / "benches/read_current.sp").read_text().splitlines()[1:]
    b = (ROOT / "benches/read_current_trtol1.sp").read_text().splitlines()[1:]
    assert [l for l in a if l != "set xtrtol=3"] == b
    assert "set xtrtol=3" in a


def test_no_cut_array_is_checked_as_the_drawn_array():
    """signoff/array.toml (DRC, LVS of the drawn array) names the whole array, never a cut."""
    config = tomllib.loads((ROOT / "signoff/array.toml").read_text())
    assert not [c["name"] for c in config.get("cell", []) if "trim" in c["name"]]
