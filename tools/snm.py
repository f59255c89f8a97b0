#!/usr/bin/env python3
"""snm: maximum-square static noise margin of a 6T butterfly.

Usage: python3 tools/snm.py NAME=FILE [NAME=FILE ...]
FILE: what ngspice `wrdata FILE v(a) v(b)` writes for a DC sweep of u from 0 to VDD, four
columns `u fA(u) u fB(u)` (fA: half A's output QB with u on Q; fB: half B's output Q with u on
QB); blank lines and lines starting with '#' are skipped. Prints, in mV, NAME_mv (the fixed
lobe: Q low, QB high), NAME_other_mv and NAME_min_mv (the smaller). Missing, empty, garbled or
non-monotonic input exits non-zero with a message on stderr and no figure.
The method, and why the lobes split at the metastable crossing: doc/design.md, SNM extractor.
"""
import sys

import numpy as np

GRID = 4001  # points on the 45-degree parameter c
PINCH = 1e-3  # V: curves closer than this between two crossings make them one crossing


class SnmError(Exception):
    pass


def read_butterfly(path):
    """Return (u, fA, fB) from a four-column wrdata file; raise SnmError if unusable."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as err:
        raise SnmError(f"{path}: cannot read ({err.strerror})")
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 4:
            raise SnmError(f"{path}:{n}: expected 4 columns (u fA u fB), found {len(parts)}")
        try:
            vals = [float(p) for p in parts]
        except ValueError:
            raise SnmError(f"{path}:{n}: not a number: {line.strip()[:60]}")
        rows.append(vals)
    if len(rows) < 3:
        raise SnmError(f"{path}: {len(rows)} data rows; a sweep needs at least 3")
    d = np.array(rows)
    if not np.all(np.isfinite(d)):
        raise SnmError(f"{path}: non-finite value in the sweep")
    u, fa, u2, fb = d[:, 0], d[:, 1], d[:, 2], d[:, 3]
    if np.max(np.abs(u - u2)) > 1e-9 * max(1.0, np.max(np.abs(u))):
        raise SnmError(f"{path}: the two sweep columns (1 and 3) differ")
    if not np.all(np.diff(u) > 0):
        raise SnmError(f"{path}: the sweep u is not strictly increasing")
    return u, fa, fb


def lobes(u, fa, fb):
    """Return (fixed, other) lobe SNM in volts for curves A (u, fa(u)) and B (fb(u), u).

    Along each 45-degree line Q - QB = c, s(c) = Q_A(c) - Q_B(c) is the side of the square whose
    diagonal joins the two curves; the fixed lobe is max s(c) before the metastable crossing,
    the other max -s(c) after it. A closed lobe reads minus the crossed curves' overlap."""
    ca = u - fa            # c along curve A; increasing while dfA/du < 1
    cb = fb - u            # c along curve B; decreasing while dfB/du < 1
    if not np.all(np.diff(ca) > 0) or not np.all(np.diff(cb) < 0):
        raise SnmError("a transfer curve rises with slope >= 1: not an inverter sweep")
    lo = max(ca[0], cb[-1])
    hi = min(ca[-1], cb[0])
    if not (lo < 0.0 < hi):
        raise SnmError("the curves do not both cross the Q = QB diagonal")
    c = np.linspace(lo, hi, GRID)
    qa = np.interp(c, ca, u)                  # Q where curve A meets the line
    vb = np.interp(c, cb[::-1], u[::-1])      # QB where curve B meets it
    s = qa - np.interp(vb, u, fb)
    meta, stable = crossings(u, fa, fb, c, s, qa, vb)
    if meta:
        # each state's lobe ends at the metastable crossing next to it; between two metastable
        # crossings lies a third, middle state (a read-loaded cell of low mid-rail gain), whose
        # small lobes belong to neither stored value
        return s[c < meta[0]].max(), (-s[c > meta[-1]]).max()
    # one state: its stable crossing tells which (c > 0: Q high holds, the fixed lobe is closed)
    if len(stable) > 1:
        raise SnmError("several stable crossings and no metastable one")
    q_high_holds = stable[0] > 0.0 if stable else s.max() <= 0.0
    if q_high_holds:
        inside = c < stable[0] if stable else np.ones_like(c, dtype=bool)
        k = int(np.argmin(np.where(inside, s, np.inf)))     # the open lobe's largest square
        return s[:k + 1].max(), -s[k]
    inside = c > stable[0] if stable else np.ones_like(c, dtype=bool)
    k = int(np.argmax(np.where(inside, s, -np.inf)))
    return s[k], (-s[k:]).max()


def crossings(u, fa, fb, c, s, qa, vb):
    """Split the curves' crossings (zeros of s inside the range) into metastable ones (loop gain
    fA'(Q) fB'(QB) above 1) and stable ones; return two lists of c.

    Where the curves run within PINCH of each other between neighbouring crossings (a soft,
    read-loaded cell whose transfer curves nearly coincide around its metastable point), those
    crossings are one: a group with a net change of sign counts once, as metastable when most
    of its members are, and a group with none (a touch) is dropped."""
    ga = np.gradient(fa, u)
    gb = np.gradient(fb, u)
    found = []                                   # (c, metastable), in order of c
    sign = np.sign(s)
    for i in range(1, len(s) - 1):
        if sign[i] == 0:
            cz = c[i]
        elif sign[i] * sign[i + 1] < 0:
            cz = c[i] - s[i] * (c[i + 1] - c[i]) / (s[i + 1] - s[i])
        else:
            continue
        loop = np.interp(np.interp(cz, c, qa), u, ga) * np.interp(np.interp(cz, c, vb), u, gb)
        found.append((cz, loop > 1.0))
    groups = []
    for cz, is_meta in found:
        if groups:
            between = np.abs(s[(c >= groups[-1][-1][0]) & (c <= cz)])
            if between.size == 0 or between.max() < PINCH:
                groups[-1].append((cz, is_meta))
                continue
        groups.append([(cz, is_meta)])
    meta, stable = [], []
    for g in groups:
        if len(g) % 2 == 0:
            continue
        centre = (g[0][0] + g[-1][0]) / 2
        n_meta = sum(1 for _, m in g if m)
        (meta if 2 * n_meta > len(g) else stable).append(centre)
    return meta, stable


def main(argv):
    if len(argv) < 1:
        print("usage: python3 tools/snm.py NAME=FILE [NAME=FILE ...]", file=sys.stderr)
        return 2
    out = []
    for arg in argv:
        name, sep, path = arg.partition("=")
        if not sep or not name or not path:
            print(f"snm.py: argument '{arg}' is not NAME=FILE", file=sys.stderr)
            return 2
        try:
            fixed, other = lobes(*read_butterfly(path))
        except SnmError as err:
            print(f"snm.py: {name}: {err}", file=sys.stderr)
            return 1
        out.append(f"{name}_mv = {1e3 * fixed:.3f}")
        out.append(f"{name}_other_mv = {1e3 * other:.3f}")
        out.append(f"{name}_min_mv = {1e3 * min(fixed, other):.3f}")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
