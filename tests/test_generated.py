"""Generated netlists and decks equal what their generators type out now."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(*args):
    return subprocess.run([sys.executable, *args], cwd=ROOT, check=True, capture_output=True, text=True).stdout


def test_top_is_generated():
    assert run("cells/gen_top.py") == (ROOT / "cells/tacryn.sp").read_text()


def test_top_pex_is_generated():
    assert run("cells/gen_top.py", "--pex") == (ROOT / "cells/tacryn_pex.sp").read_text()


def test_array_is_generated():
    assert run("cells/gen_array.py") == (ROOT / "cells/sram_array.sp").read_text()


def test_array_pex_is_generated():
    assert run("cells/gen_array.py", "--name", "sram_array_pex") == (ROOT / "cells/sram_array_pex.sp").read_text()


def test_array_live_is_generated():
    assert run("cells/gen_array.py", "--name", "sram_array_live", "--live") == (ROOT / "cells/sram_array_live.sp").read_text()


def test_array_live_leaves_out_only_isolated_cells():
    """The simulated array keeps every instance with a port on a net that moves (all 256 cells, the
    replica column, the dummy cells on a wordline or RWL) and leaves out only those on rails."""
    def instances(path):
        return {line.split()[0]: line.split()[1:] for line in (ROOT / path).read_text().splitlines()
                if line.startswith("X")}
    whole, live = instances("cells/sram_array.sp"), instances("cells/sram_array_live.sp")
    assert set(live) <= set(whole)
    for name, ports in whole.items():
        moves = any(p not in ("VDD", "VSS") and not p.startswith("rqd") for p in ports[:-1])
        assert (name in live) == moves, name
    assert sum(1 for n in live if n[1:2].isdigit()) == 256
    assert len(whole) - len(live) == 88


def test_cut_arrays_and_their_tops_are_generated():
    sys.path.insert(0, str(ROOT / "cells"))
    import array_trim
    for trim in array_trim.TRIMS:
        assert run("cells/gen_array_trim.py", trim) == (ROOT / f"cells/sram_array_trim_{trim}.sp").read_text(), trim
        assert run("cells/gen_top.py", "--trim", trim) == (ROOT / f"cells/tacryn_trim_{trim}.sp").read_text(), trim


def test_macro_benches_are_generated(tmp_path):
    names = ["march", "march_two_reads", "march_loose", "access", "read_code7", "read_current", "recal",
             "access_whole", "read_code7_whole", "read_current_trtol1"]
    before = {name: (ROOT / f"benches/{name}.sp").read_text() for name in names}
    run("benches/gen_macro.py")
    for name in names:
        assert (ROOT / f"benches/{name}.sp").read_text() == before[name], name


def test_top_ports_follow_the_plan():
    text = (ROOT / "cells/tacryn.sp").read_text()
    line = next(line for line in text.splitlines() if line.startswith(".subckt tacryn "))
    ports = line.split()[2:]
    bus = lambda name, n: [f"{name}{i}" for i in range(n)]
    assert ports == ["VDD", "VSS", "CLK", "RST_N", "TM", "TC0", "TC1", "TC2", "CE", "WE", *bus("A", 4), *bus("D", 16), *bus("Q", 16),
                     "CAL_DONE", "CAL_OK", "CODE0", "CODE1", "CODE2"]


def test_no_multiplier_on_own_subcircuits():
    """ngspice can drop m= on a subcircuit: every copy is its own instance."""
    for path in sorted((ROOT / "cells").glob("*.sp")):
        for line in path.read_text().splitlines():
            words = [word for word in line.split() if "=" not in word]
            if line[:1].lower() == "x" and not words[-1].startswith("sky130_fd_pr__"):
                assert not any(word.lower().startswith("m=") for word in line.split()), f"{path.name}: {line}"


def test_recal_resets_cut_the_right_accesses():
    """R-22's deck: RST_N falls 0.5 and 1 ns after a read's and a write's clock edge, rises in a
    high phase (never near the falling edges that the synchronizer samples), and each case's word
    is read back on the first edge after its search."""
    sys.path.insert(0, str(ROOT / "benches"))
    import gen_macro as g
    plan, lines = g.recal()
    pwl = next(line for line in lines if line.startswith("Vs_rst")).split("pwl(")[1].rstrip(")").split()
    points = [(float(t), v) for t, v in zip(pwl[::2], pwl[1::2])]
    falls = [t for (t, v), (_, w) in zip(points, points[1:]) if v == "{vdd}" and w == "0"]
    rises = [t for (t, v), (_, w) in zip(points, points[1:]) if v == "0" and w == "{vdd}"]
    edges = dict(plan.edges())
    cases = []
    for t in falls:
        edge = round((t - 1.5e-9) / g.T)       # the clock edge just before (delays of 0.5 and 1 ns)
        cases.append((edges[edge][0], round((t - g.t_edge(edge)) * 1e10) / 10))
    assert cases == [("r", 0.5), ("r", 1.0), ("w", 0.5), ("w", 1.0)]
    for t in rises:                              # a quarter period into a high phase
        assert abs((t % g.T) - g.T / 4) < 1e-12
    for (kind, word, data, _), t in zip(g.RECAL_CASES, falls):
        edge = round((t - 1.5e-9) / g.T)
        back = edge + 1 + g.SYNC_EDGES + g.SEARCH_CLOCKS
        assert all(edges[e] is None for e in range(edge + 1, back)), "an access during the search"
        assert edges[back][:2] == ("r", word)
