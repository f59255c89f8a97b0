"""Tests of tools/snm.py, the butterfly maximum-square SNM extractor.

Analytic butterflies: near-ideal inverters (gain 1000) with switching threshold t and output
low level b (the read bump). For half A (QB = fA(Q)) with (tA, bA) and half B (Q = fB(QB)) with
(tB, bB), the lobes are rectangles and the largest squares are, by hand:
  fixed lobe (Q low, QB high):  Q in [bB, tA], QB in [tB, VDD] -> side min(tA - bB, VDD - tB)
  other lobe (Q high, QB low):  Q in [tA, VDD], QB in [bA, tB] -> side min(VDD - tA, tB - bA)
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import snm  # noqa: E402

VDD = 1.4
CASES = os.path.join(ROOT, "tests", "cases")


def inverter(u, t, b, gain=1000.0):
    """Near-ideal inverter: VDD below t, b above, a linear edge of slope -gain around t."""
    return np.clip(VDD - gain * (u - t) + (VDD - b) / 2.0, b, VDD)


def write_bfly(path, ta, ba, tb, bb, n=1401):
    u = np.linspace(0.0, VDD, n)
    fa = inverter(u, ta, ba)
    fb = inverter(u, tb, bb)
    np.savetxt(path, np.column_stack([u, fa, u, fb]), fmt="%.9e")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "snm.py"), *args],
                          capture_output=True, text=True)


def figures(stdout):
    out = {}
    for line in stdout.splitlines():
        k, _, v = line.partition(" = ")
        out[k] = float(v)
    return out


def hand(ta, ba, tb, bb):
    return min(ta - bb, VDD - tb), min(VDD - ta, tb - ba)


@pytest.mark.parametrize("ta,ba,tb,bb", [
    (0.70, 0.20, 0.70, 0.20),   # symmetric: both lobes 0.5
    (0.90, 0.10, 0.60, 0.30),   # fixed lobe min(0.6, 0.8) = 0.6, other min(0.5, 0.5) = 0.5
    (0.55, 0.25, 0.85, 0.05),   # fixed min(0.5, 0.55) = 0.5, other min(0.85, 0.6) = 0.6
])
def test_known_square(tmp_path, ta, ba, tb, bb):
    p = write_bfly(tmp_path / "b.txt", ta, ba, tb, bb)
    r = run_cli(f"x={p}")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    fx, ot = hand(ta, ba, tb, bb)
    # the edge of slope 1000 costs about VDD/1000 of the side
    assert f["x_mv"] == pytest.approx(1e3 * fx, abs=3.0)
    assert f["x_other_mv"] == pytest.approx(1e3 * ot, abs=3.0)
    assert f["x_min_mv"] == pytest.approx(1e3 * min(fx, ot), abs=3.0)


def test_fixed_lobe_follows_q_low_not_the_bigger(tmp_path):
    # A bigger fixed lobe, then a bigger other lobe: the fixed figure must follow Q-low
    big_fixed = write_bfly(tmp_path / "a.txt", 0.95, 0.05, 0.45, 0.05)   # fixed 0.90, other 0.40
    big_other = write_bfly(tmp_path / "b.txt", 0.45, 0.05, 0.95, 0.05)   # fixed 0.40, other 0.90
    r = run_cli(f"a={big_fixed}", f"b={big_other}")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["a_mv"] == pytest.approx(900, abs=3)
    assert f["a_other_mv"] == pytest.approx(400, abs=3)
    assert f["b_mv"] == pytest.approx(400, abs=3)
    assert f["b_other_mv"] == pytest.approx(900, abs=3)
    assert f["a_min_mv"] == pytest.approx(400, abs=3)
    assert f["b_min_mv"] == pytest.approx(400, abs=3)


def test_swapped_axes_change_the_answer(tmp_path):
    # Swapping the halves (reading fA as fB) moves the figure: a swapped-axes bug is caught
    p = write_bfly(tmp_path / "a.txt", 0.90, 0.10, 0.60, 0.30)
    u, fa, fb = snm.read_butterfly(str(p))
    fixed, other = snm.lobes(u, fa, fb)
    sfixed, sother = snm.lobes(u, fb, fa)
    assert fixed == pytest.approx(0.6, abs=0.003)
    assert sfixed == pytest.approx(min(0.6 - 0.1, VDD - 0.9), abs=0.003)   # 0.5
    assert abs(fixed - sfixed) > 0.05


def test_closed_lobe_reads_negative(tmp_path):
    # Half A trips below half B's bump: the Q-low state cannot hold (a flipping cell).
    # tA = 0.25 < bB = 0.40: on the fixed side the crossed curves come closest between half A's
    # edge (Q = 0.25) and half B's low level (Q = 0.40) for QB above tB = 0.70: an overlap of
    # 0.15 V, so the fixed figure is -150 mV.
    p = write_bfly(tmp_path / "c.txt", 0.25, 0.05, 0.70, 0.40)
    r = run_cli(f"c={p}")
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["c_mv"] <= 0.0
    assert f["c_mv"] == pytest.approx(-150, abs=5)
    assert f["c_other_mv"] == pytest.approx(1e3 * min(VDD - 0.25, 0.70 - 0.05), abs=3)
    assert f["c_min_mv"] == f["c_mv"]


def test_mirror_closed_other_lobe(tmp_path):
    # The mirror image: the other lobe closes, the fixed one stays open
    p = write_bfly(tmp_path / "d.txt", 0.70, 0.40, 0.25, 0.05)
    f = figures(run_cli(f"d={p}").stdout)
    assert f["d_other_mv"] == pytest.approx(-150, abs=5)
    assert f["d_mv"] == pytest.approx(1e3 * min(0.70 - 0.05, VDD - 0.25), abs=3)


def test_case_file_symmetric():
    # committed case: gain-1000 inverters, t = 0.7 V, b = 0.2 V on both halves: 500 mV both lobes
    r = run_cli("s=" + os.path.join(CASES, "snm_symmetric.txt"))
    assert r.returncode == 0, r.stderr
    f = figures(r.stdout)
    assert f["s_mv"] == pytest.approx(500, abs=3)
    assert f["s_other_mv"] == pytest.approx(500, abs=3)


@pytest.mark.parametrize("name", ["snm_missing.txt", "snm_empty.txt", "snm_garbled.txt",
                                  "snm_three_columns.txt", "snm_nonmonotonic.txt"])
def test_bad_input_fails_without_figures(name):
    r = run_cli("bad=" + os.path.join(CASES, name))
    assert r.returncode != 0
    assert r.stdout.strip() == ""
    assert "snm.py" in r.stderr


def test_bad_argument_fails():
    r = run_cli("no_equals_sign")
    assert r.returncode != 0 and r.stdout.strip() == ""
    r = run_cli()
    assert r.returncode != 0 and r.stdout.strip() == ""


def test_one_bad_file_voids_all(tmp_path):
    good = write_bfly(tmp_path / "g.txt", 0.7, 0.2, 0.7, 0.2)
    r = run_cli(f"g={good}", "bad=" + os.path.join(CASES, "snm_garbled.txt"))
    assert r.returncode != 0 and r.stdout.strip() == ""


# ---- lobes split at the metastable crossing, not at Q = QB ---------------------------

def soft_inverter(u, t, b, gain):
    """A smooth inverter from VDD to its low level b, switching at t with a tanh edge."""
    return b + (VDD - b) * (1.0 - np.tanh(gain * (u - t))) / 2.0


def fixed_lobe_by_search(u, fa, fb):
    """Largest square in the Q-low lobe by a direct search, independent of the extractor: the
    lobe lies between the curves from the Q-low stable crossing X1 to the metastable crossing
    Xm; a square [q, q + d] x [p, p + d] fits where q >= fB(p) and p + d <= fA(q + d)."""
    h = np.interp(fa, u, fb) - u                    # fB(fA(Q)) - Q: zero at every crossing
    k = np.where(np.diff(np.sign(h)) != 0)[0]
    assert len(k) == 3, "the case must be a two-state butterfly"
    (q1, qm), (p1, pm) = u[k[:2]], fa[k[:2]]        # X1 and Xm
    best = 0.0
    for p in np.linspace(pm, p1, 2001):
        q = max(np.interp(p, u, fb), q1)
        lo, hi = 0.0, min(qm - q, p1 - p)
        if hi <= 0.0 or np.interp(q, u, fa) < p:
            continue
        for _ in range(50):
            d = (lo + hi) / 2
            lo, hi = (d, hi) if np.interp(q + d, u, fa) >= p + d else (lo, d)
        best = max(best, lo)
    return best


def extract(tmp_path, u, fa, fb, name):
    """Write the butterfly (u, fA, fB) and return the extractor's figures for it."""
    p = tmp_path / f"{name}.txt"
    np.savetxt(p, np.column_stack([u, fa, u, fb]), fmt="%.9e")
    r = run_cli(f"{name}={p}")
    assert r.returncode == 0, r.stderr
    return figures(r.stdout)


def square_along(u, fa, fb, c):
    """s(c), the side of the square whose diagonal on Q - QB = c joins curve A to curve B."""
    return np.interp(c, u - fa, u) - np.interp(np.interp(c, (fb - u)[::-1], u[::-1]), u, fb)


def test_skewed_lobe_across_the_diagonal(tmp_path):
    # A skewed two-state cell: half A a soft inverter switching at 0.6 V, half B a sharp one at
    # 0.2 V with a 0.6 V read bump. Its metastable point sits at Q - QB of about +0.6 V, and
    # the Q-low lobe's largest square lies across the Q = QB line.
    u = np.linspace(0.0, VDD, 1401)
    fa = soft_inverter(u, 0.6, 0.0, 3.0)
    fb = soft_inverter(u, 0.2, 0.6, 10.0)
    f = extract(tmp_path, u, fa, fb, "k")
    answer = fixed_lobe_by_search(u, fa, fb)
    assert answer > 0.08                                   # an open lobe, about 92 mV
    assert f["k_mv"] == pytest.approx(1e3 * answer, abs=1.0)
    # the case is one where the split matters: the part of s(c) left of Q = QB holds at most
    # about 32 mV, so a split on the diagonal would read the lobe some 60 mV low
    c_lo = max(u[0] - fa[0], fb[-1] - u[-1])
    s_left = square_along(u, fa, fb, np.linspace(c_lo, 0.0, 2001))
    assert 1e3 * answer - 1e3 * s_left.max() > 30.0


def test_skewed_mirror_reads_the_other_lobe(tmp_path):
    # The same cell with its halves exchanged: the skewed lobe is now the other one
    u = np.linspace(0.0, VDD, 1401)
    fa = soft_inverter(u, 0.2, 0.6, 10.0)
    fb = soft_inverter(u, 0.6, 0.0, 3.0)
    f = extract(tmp_path, u, fa, fb, "m")
    answer = fixed_lobe_by_search(u, fb, fa)               # the mirror's other lobe
    assert f["m_other_mv"] == pytest.approx(1e3 * answer, abs=1.0)


# ---- DR-6: the fixed lobe, not the minimum of the lobes, carries mean - 4 sigma ------------

def test_half_normal_minimum_overstates_mean_minus_4_sigma(tmp_path):
    # 200 synthetic cells whose lobes move against each other, as mismatch moves them: fixed
    # lobe 0.40 + x, other lobe 0.40 - x, x normal with sigma 30 mV (fixed seed). The extractor
    # must return each lobe (hand formula of the gain-1000 inverters above), so that the fixed
    # lobe's mean - 4 sigma is that of a normal quantity, about 280 mV, while the minimum of the
    # lobes, 0.40 - |x|, is half-normal: its mean - 4 sigma lies about 0.8 sigma higher.
    rng = np.random.default_rng(6)
    x = rng.normal(0.0, 0.030, 200)
    fixed, low = [], []
    for xi in x:
        # fixed = min(tA - bB, VDD - tB) = 0.40 + x with tA = 0.60 + x, bB = 0.20, tB = 0.50 - x
        # other = min(VDD - tA, tB - bA) = 0.40 - x with bA = 0.10
        p = write_bfly(tmp_path / "h.txt", 0.60 + xi, 0.10, 0.50 - xi, 0.20)
        a, b = snm.lobes(*snm.read_butterfly(str(p)))
        assert 1e3 * a == pytest.approx(1e3 * (0.40 + xi), abs=3.0)
        assert 1e3 * b == pytest.approx(1e3 * (0.40 - xi), abs=3.0)
        fixed.append(1e3 * a)
        low.append(1e3 * min(a, b))
    fixed, low = np.array(fixed), np.array(low)
    m4s_fixed = fixed.mean() - 4 * fixed.std(ddof=1)
    m4s_low = low.mean() - 4 * low.std(ddof=1)
    true_m4s = 1e3 * (0.40 - 4 * 0.030)
    assert m4s_fixed == pytest.approx(true_m4s, abs=15.0)
    # half-normal: mean 0.40 - 0.80 sigma, sigma 0.60 sigma: mean - 4 sigma = 0.40 - 3.21 sigma
    assert m4s_low - m4s_fixed > 0.4 * 30.0


def test_soft_cell_whose_curves_nearly_coincide_mid_rail(tmp_path):
    # A read-loaded symmetric cell of gain near 1 mid-rail (slope -0.985 there, steepening
    # away from it): its curves run within 0.5 mV of each other around the metastable point and
    # cross three times there (stable, mid-rail, between two metastable crossings). That pinch
    # is one metastable crossing; the cell is symmetric, so its lobes are equal and the split
    # falls on Q = QB.
    u = np.linspace(0.0, VDD, 1401)
    f = np.clip(0.65 - 0.985 * (u - 0.65) - 2.0 * (u - 0.65) ** 3, 0.12, VDD)
    fig = extract(tmp_path, u, f, f, "p")
    s = square_along(u, f, f, np.linspace(max((u - f)[0], (f - u)[-1]), 0.0, 4001))  # Q-low half
    assert fig["p_mv"] == pytest.approx(1e3 * s.max(), abs=0.5)
    assert fig["p_mv"] == pytest.approx(fig["p_other_mv"], abs=0.5)
    assert fig["p_mv"] > 100.0


def staircase(u, t1, t2, h, b, gain=1000.0):
    """A three-level inverter: VDD below t1, h between t1 and t2, b above t2 (edges of slope
    -gain), as a read-loaded half whose gain falls under 1 mid-rail."""
    upper = np.clip(VDD - gain * (u - t1) + (VDD - h) / 2.0, h, VDD)
    lower = np.clip(h - gain * (u - t2) + (h - b) / 2.0, b, h)
    return np.where(u < (t1 + t2) / 2.0, upper, lower)


def test_three_state_cell_reads_its_outer_lobes(tmp_path):
    # Both halves VDD below 0.5 V, 0.7 V between 0.5 and 0.9 V, 0.1 V above: a middle state at
    # (0.7, 0.7) between two metastable crossings. The stored values' lobes, by hand:
    #   fixed (Q low): Q in [0.1, 0.5], QB in [0.9, 1.4] -> min(0.4, 0.5) = 0.4 V; other likewise
    # (the middle state's own lobes, 0.2 V, count for neither). Then the same with half B's upper
    # step moved to 0.6 V: the fixed lobe becomes min(0.5 - 0.1, 1.4 - 0.9) = 0.4 V still, and
    # the other lobe Q in [0.9, 1.4], QB in [0.1, 0.6] -> 0.5 V.
    u = np.linspace(0.0, VDD, 2801)
    for t1b, other in ((0.5, 0.4), (0.6, 0.5)):
        fa = staircase(u, 0.5, 0.9, 0.7, 0.1)
        fb = staircase(u, t1b, 0.9, 0.7, 0.1)
        fig = extract(tmp_path, u, fa, fb, "t")
        assert fig["t_mv"] == pytest.approx(400, abs=4)
        assert fig["t_other_mv"] == pytest.approx(1e3 * other, abs=4)
