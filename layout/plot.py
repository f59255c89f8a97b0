#!/usr/bin/env python3
"""plot: the drawn bitcell and array as small PNGs.

Usage: python3 layout/plot.py [--gds build/layout/sram_array.gds]   (after make layout)
Writes doc/plots/cell_layout.png and doc/plots/array_layout.png.
"""
import argparse
import importlib.util
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt                     # noqa: E402
from matplotlib.collections import PolyCollection   # noqa: E402
from matplotlib.patches import Patch, Rectangle     # noqa: E402

_spec = importlib.util.spec_from_file_location("tacryn_array", Path(__file__).with_name("array.py"))
_arr = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(_arr)
COLS, H, HS, W, WR = _arr.COLS, _arr.H, _arr.HS, _arr.W, _arr.WR

# (layer, datatype): name, colour, alpha; drawn bottom to top
LAYERS = [
    ((64, 20), "nwell", "#c8c8f0", 0.5),
    ((65, 20), "diff", "#3cb043", 0.6),
    ((65, 44), "tap", "#0b6623", 0.7),
    ((66, 20), "poly", "#d62828", 0.6),
    ((66, 44), "licon", "#000000", 0.9),
    ((67, 20), "li", "#9b5de5", 0.35),
    ((68, 20), "met1", "#1f77b4", 0.35),
    ((69, 20), "met2", "#ff9f1c", 0.35),
    ((68, 44), "via1", "#7f4f00", 0.9),
]


def draw(ax, cell, layers):
    by_layer = {}
    for p in cell.get_polygons():
        by_layer.setdefault((p.layer, p.datatype), []).append(p.points)
    for key, name, colour, alpha in layers:
        if key in by_layer:
            ax.add_collection(PolyCollection(by_layer[key], facecolors=colour, edgecolors="none",
                                             alpha=alpha))
    bb = cell.bounding_box()
    ax.set_xlim(bb[0][0], bb[1][0])
    ax.set_ylim(bb[0][1], bb[1][1])
    ax.set_aspect("equal")
    ax.set_xlabel("x (um), along the wordline")
    ax.set_ylabel("y (um), along the bitline")
    ax.legend(handles=[Patch(color=c, alpha=min(1, a + 0.2), label=n) for _, n, c, a in layers],
              loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)


def main():
    ap = argparse.ArgumentParser(description="plot the drawn bitcell and array")
    ap.add_argument("--gds", default="build/layout/sram_array.gds")
    args = ap.parse_args()
    lib = gdstk.read_gds(args.gds)
    cells = {c.name: c for c in lib.cells}

    fig, ax = plt.subplots(figsize=(6.0, 4.4))
    draw(ax, cells["tacryn_bitcell"], LAYERS)
    ax.set_title(f"Tacryn 6T bitcell, {W:.2f} x {H:.2f} um = {W * H:.2f} um2 (sky130A, logic rules)",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/plots/cell_layout.png", dpi=130)

    fig, ax = plt.subplots(figsize=(7.5, 5.6))
    top = cells["sram_array"].copy("flat").flatten()
    draw(ax, top, [l for l in LAYERS if l[1] in ("nwell", "diff", "tap", "poly", "met1", "met2")])
    # outlines: the two active halves, the replica column, the strap rows
    x_rep = (COLS + 1) * W
    for y0 in (HS + H, 2 * HS + 11 * H):
        ax.add_patch(Rectangle((W, y0), COLS * W, 8 * H, fill=False, ec="k", lw=1.2))
    ax.add_patch(Rectangle((x_rep, HS + H), WR, 18 * H + HS, fill=False, ec="m", lw=1.2))
    ax.text(x_rep + WR / 2, -1.5, "replica", color="m", ha="center", va="top", fontsize=8)
    for y0 in (0, HS + 10 * H, 2 * HS + 20 * H):
        ax.text(-0.8, y0 + HS / 2, "strap", ha="right", va="center", fontsize=7)
    ax.text(W + COLS * W / 2, HS + H + 4 * H, "rows 0..7", ha="center", fontsize=9,
            bbox=dict(fc="w", alpha=0.8))
    ax.text(W + COLS * W / 2, 2 * HS + 11 * H + 4 * H, "rows 8..15", ha="center", fontsize=9,
            bbox=dict(fc="w", alpha=0.8))
    ax.set_xlim(-4, ax.get_xlim()[1])
    ax.set_ylim(-3, ax.get_ylim()[1])
    ax.set_title("sram_array: 16 x 16 cells (black), replica column, dummy ring, n-tap straps",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig("doc/plots/array_layout.png", dpi=90)


if __name__ == "__main__":
    main()
