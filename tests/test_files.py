"""Tests of the project's own files: titles, no cited scratch runs, no m= on own subcircuits.

Each cell file opens with a title line naming its subcircuit; no tracked file names a scratch
run under build/ that is not in the repository (a command that anyone can run is named
instead); no instance of one of the project's own subcircuits carries m= (ngspice can drop it;
the instance is repeated instead).
"""
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRATCH = "build/" + "work"      # the design runs' scratch folder (spelt apart so this file passes)


def tracked(*patterns):
    out = subprocess.run(["git", "ls-files", *patterns], cwd=ROOT, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    files = [ROOT / f for f in out.stdout.split()]
    assert files, f"no tracked file matches {patterns}"
    return files


def own_subckts():
    names = set()
    for f in tracked("cells/*.sp"):
        names |= {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", f.read_text(), re.M | re.I)}
    return names


def test_cell_files_open_with_their_title():
    for f in tracked("cells/*.sp"):
        first = f.read_text().splitlines()[0]
        subckts = re.findall(r"^\.subckt\s+(\S+)", f.read_text(), re.M | re.I)
        assert subckts, f"{f.name}: no subcircuit"
        assert re.match(rf"^\* {re.escape(f.stem)}: \S", first), f"{f.name}: first line is not '* {f.stem}: title'"


def test_no_scratch_run_cited():
    for f in tracked("*.sp", "*.inc", "*.py", "*.sv", "*.md", "*.rst", "*.toml", "Makefile"):
        text = f.read_text(errors="replace")
        assert SCRATCH not in text, f"{f.relative_to(ROOT)} cites a scratch run under {SCRATCH}"


def test_no_multiplier_on_own_subcircuits():
    own = own_subckts()
    for f in tracked("cells/*.sp", "benches/*.sp", "benches/*.inc"):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            if not line[:1].lower() == "x":
                continue
            words = line.split()
            model = next((w for w in reversed(words) if "=" not in w), "").lower()
            if model in own:
                assert not re.search(r"\bm\s*=", line, re.I), f"{f.name}:{n}: m= on {model}"
