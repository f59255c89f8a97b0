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


def test_macro_benches_are_generated(tmp_path):
    names = ["march", "march_one_read", "access", "read_code7", "read_current"]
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
