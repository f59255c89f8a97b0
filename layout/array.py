#!/usr/bin/env python3
"""array: draws the Tacryn bitcell array (gdstk).

Usage: python3 layout/array.py [--out build/layout/sram_array.gds] [--name sram_array]
Prints the cell and array areas. Units are um; x runs along the wordline, y along the bitline.
"""
import argparse
import os
import sys

import gdstk

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells"))
import array_trim  # noqa: E402  (the cut arrays of the timing decks)

# GDS layers (sky130A, Magic's tech file): (layer, datatype)
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
NSDM, PSDM, NPC = (93, 44), (94, 20), (95, 20)
M1PIN, M2PIN = (68, 16), (69, 16)

ROWS, COLS, K_RWL = 16, 16, 4
W, H = 3.29, 1.78        # bitcell: width (along WL) x height (along BL)
WR = 2.85                # replica column (one half-cell) width
HS = 1.24                # strap row height (n taps)
CT = 0.17                # licon and mcon size
VIA = 0.15               # via1 size


# ------------------------------------------------------------------ shapes
def box(shapes, layer, x0, y0, x1, y1):
    shapes.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def cut(shapes, layer, x, y, size=CT):
    box(shapes, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def diff_contact(shapes, x, y, li_dx=0.08, li_dy=0.0):
    """licon on diffusion with its li pad (li.5: 0.08 in one direction)."""
    cut(shapes, LICON, x, y)
    box(shapes, LI, x - CT / 2 - li_dx, y - CT / 2 - li_dy, x + CT / 2 + li_dx, y + CT / 2 + li_dy)


def poly_contact(shapes, x, y, pdx, pdy, ldx, ldy):
    """licon on poly: poly pad (licon.8: 0.05 around, 0.08 one way), npc 0.10 around, li pad."""
    cut(shapes, LICON, x, y)
    h = CT / 2
    box(shapes, POLY, x - h - pdx, y - h - pdy, x + h + pdx, y + h + pdy)
    box(shapes, NPC, x - h - 0.10, y - h - 0.10, x + h + 0.10, y + h + 0.10)
    box(shapes, LI, x - h - ldx, y - h - ldy, x + h + ldx, y + h + ldy)


def stack(shapes, x_mcon, y, x_via, via=True):
    """mcon at x_mcon and via1 at x_via on one met1 pad (0.32 tall: mcon 0.075, via1 0.085),
    and a met2 pad 0.26 x 0.32 on the via1 (m2.4, m2.5)."""
    cut(shapes, MCON, x_mcon, y)
    box(shapes, MET1, min(x_mcon, x_via) - 0.16, y - 0.16, max(x_mcon, x_via) + 0.16, y + 0.16)
    if via:
        cut(shapes, VIA1, x_via, y, VIA)
        box(shapes, MET2, x_via - 0.13, y - 0.16, x_via + 0.13, y + 0.16)


def turned(shapes, w, h):
    """The same shapes turned by 180 degrees about the centre of a w x h box."""
    return [(l, w - x1, h - y1, w - x0, h - y0) for (l, x0, y0, x1, y1) in shapes]


# ------------------------------------------------------------------ the half-cell
# x of the n column, the p column and the met2 lines (half-cell coordinates, L_n side at x = 0)
XN0, XN1 = 0.28, 0.83            # n column: access and pull-down, W = 0.55
XP0, XP1 = 1.435, 1.855          # p column: pull-up, W = 0.42 (shared by both halves: W = 2 XPC)
XNC, XPC = 0.555, 1.645          # contact columns
Y_PD = (0.14, 0.29)              # pull-down gate, L = 0.15
Y_PU = (0.14, 0.44)              # pull-up gate, L = 0.30
Y_Q = 0.43                       # storage-node contact on the n column
Y_WL = (0.57, 0.72)              # access gate, L = 0.15
Y_BL = 0.86                      # bitline contact
Y_QP = 0.58                      # storage-node contact on the p column
Y_WLCT = 0.645                   # wordline poly contact (on the column edge, x = 0)
Y_RAIL = H / 2                   # wordline met1 rail centre
Y_BLV = 1.33                     # bitline mcon and via1 (between the wordline and VSS rails)
GX, GY = W - 1.11, H - 1.07      # this half's gate contact (the other half's Q li lands on it);
                                 # 0.24 from the p column (licon.9), 0.195 from the n column


def half(rep=False, tie=False):
    """One half of the bitcell: access + pull-down on the n column, pull-up on the p column.

    rep=False: the storage-node li reaches up to the other half's gate contact (full cell).
    rep=True: replica half-cell, its gate (pull-up and pull-down) tied to VDD, Q held at 0.
    tie=True: dummy-row cell: its bitline contact goes to the VSS rail, not to the met2 bitline
    (the column's bitline keeps only the 16 active cells' drains).
    """
    s = []
    # n column, from the shared VSS contact on the row edge (y = 0) to the bitline contact
    box(s, DIFF, XN0, -0.145, XN1, Y_BL + 0.145)
    diff_contact(s, XNC, 0.0)                       # VSS (shared with the row below)
    diff_contact(s, XNC, Y_Q)                       # Q
    diff_contact(s, XNC, Y_BL, li_dx=0.08)          # BL
    cut(s, MCON, XNC, 0.0)
    # p tap on the n column at the far row edge (y = H), on the VSS rail
    box(s, TAP, XN0, H - 0.145, XN1, H + 0.145)
    diff_contact(s, XNC, H)
    cut(s, MCON, XNC, H)
    # p column: pull-up, source on the shared VDD contact (y = 0), drain Q
    box(s, DIFF, XP0, -0.145, XP1, Y_QP + 0.145)
    cut(s, LICON, XPC, Y_QP)
    # VDD: the source contact carries mcon, met1 pad and via1 to the VDD met2 line above it
    diff_contact(s, XPC, 0.0, li_dx=0.0, li_dy=0.08)
    stack(s, XPC, 0.0, XPC)
    # gate poly: pull-down (L 0.15) across the n column, pull-up (L 0.30) across the p column,
    # then a leg up to this half's gate contact beside the other half's n column
    box(s, POLY, XN0 - 0.13, Y_PD[0], XP0 - 0.13, Y_PD[1])
    box(s, POLY, XP0 - 0.13, Y_PU[0], GX + 0.075, Y_PU[1])
    box(s, POLY, GX - 0.165, Y_PU[1], GX + 0.075, GY)    # as wide as the pad's left side: no notch
    poly_contact(s, GX, GY, 0.08, 0.05, 0.0, 0.08)
    # access gate (wordline poly) across the n column to its contact on the column edge
    box(s, POLY, 0.0, Y_WL[0], XN1 + 0.13, Y_WL[1])
    poly_contact(s, 0.0, Y_WLCT, 0.08, 0.05, 0.0, 0.08)
    box(s, LI, -0.085, Y_WLCT, 0.085, Y_RAIL + 0.085)         # li up to the wordline rail
    cut(s, MCON, 0.0, Y_RAIL)
    # Q: n-column contact and p-column contact
    box(s, LI, 0.39, Y_Q - 0.085, XPC + 0.165, Y_Q + 0.085)
    box(s, LI, XPC - 0.085, Y_Q - 0.085, XPC + 0.085, Y_QP + 0.165)
    if not rep:
        # up to the other half's gate contact at (W - GX, H - GY)
        box(s, LI, W - GX - 0.085, Y_Q - 0.085, W - GX + 0.085, H - GY + 0.165)
    gate_and_bitline(s, rep, tie)
    # well, implants
    box(s, NWELL, XPC - 0.42, -0.27, XPC + 0.42, H + 0.27)
    box(s, PSDM, XPC - 0.42, -0.27, XPC + 0.42, H + 0.27)
    box(s, NSDM, 0.0, -0.27, XPC - 0.42, H - 0.27)
    box(s, PSDM, 0.0, H - 0.27, XPC - 0.42, H + 0.27)
    return s


def half_wire(rep=False, tie=False):
    """A cut half-cell (cut arrays, cells/array_trim.py): its devices left out (no diffusion, tap,
    poly, licon or implant) and its wire kept: the li stubs and contacts under the VSS, VDD,
    wordline and bitline metal, and the n well (the column's well stays one piece to its strap
    tap). The storage-node li, which joins only the cell's own devices, goes with them."""
    s = []
    # VSS: li stubs and mcon on the row-edge contact and on the tap at the far row edge
    for y in (0.0, H):
        box(s, LI, XNC - CT / 2 - 0.08, y - CT / 2, XNC + CT / 2 + 0.08, y + CT / 2)
        cut(s, MCON, XNC, y)
    # VDD: li stub, mcon, met1 pad, via1 and met2 pad on the pull-up's source contact
    box(s, LI, XPC - CT / 2, -CT / 2 - 0.08, XPC + CT / 2, CT / 2 + 0.08)
    stack(s, XPC, 0.0, XPC)
    # wordline: li from the poly contact's place up to the rail's mcon
    box(s, LI, -0.085, Y_WLCT - CT / 2 - 0.08, 0.085, Y_RAIL + 0.085)
    cut(s, MCON, 0.0, Y_RAIL)
    gate_and_bitline(s, rep, tie)
    box(s, NWELL, XPC - 0.42, -0.27, XPC + 0.42, H + 0.27)
    return s


def gate_and_bitline(s, rep, tie):
    """A half's wire shared by the drawn and the cut half: a replica's gate li joined to the VDD
    li, and the bitline, li up from the drain contact, mcon, via1, met2 (tie: met1 down to the
    row edge in place of the via)."""
    if rep:
        box(s, LI, GX - 0.085, -0.085, GX + 0.085, GY + 0.165)
        box(s, LI, XPC, -0.085, GX + 0.085, 0.085)
    box(s, LI, XNC - 0.165, Y_BL - 0.085, XNC + 0.165, Y_BLV + 0.085)
    stack(s, XNC, Y_BLV, XNC, via=not tie)
    if tie:
        box(s, MET1, XNC - 0.16, Y_BLV, XNC + 0.16, H)


def rails(s, width, vdd_bottom=(), vdd_top=(), wl=True):
    """VSS met1 rails on both row edges (shared), stepping 0.44 into the row around each VDD pad
    (at x in vdd_bottom on y = 0, vdd_top on y = H); the wordline rail in the middle."""
    for y, xs, sgn in ((0.0, vdd_bottom, 1), (H, vdd_top, -1)):
        x = 0.0
        for xv in sorted(xs):
            box(s, MET1, x, y - 0.14, xv - 0.30, y + 0.14)
            box(s, MET1, xv - 0.44, y, xv - 0.30, y + sgn * 0.44)
            box(s, MET1, xv + 0.30, y, xv + 0.44, y + sgn * 0.44)
            box(s, MET1, xv - 0.44, y + sgn * 0.30, xv + 0.44, y + sgn * 0.44)
            x = xv + 0.30
        box(s, MET1, x, y - 0.14, width, y + 0.14)
    if wl:
        box(s, MET1, -0.145, Y_RAIL - 0.13, width + 0.145, Y_RAIL + 0.13)


def met2_lines(s, xs, h):
    """Minimum-width (0.14) met2 lines along the column, widened only at the via1 pads."""
    for x in xs:
        box(s, MET2, x - 0.07, 0.0, x + 0.07, h)


def bitcell_shapes(tie=False, wire=False):
    a = half_wire(tie=tie) if wire else half(tie=tie)
    s = a + turned(a, W, H)
    rails(s, W, vdd_bottom=[XPC], vdd_top=[W - XPC])
    met2_lines(s, [XNC, XPC, W - XNC], H)
    return s


def replica_shapes(tie=False, wire=False):
    """Replica half-cell, drawn with its n column on the right (x = WR - x of the half)."""
    a = half_wire(rep=True, tie=tie) if wire else half(rep=True, tie=tie)
    s = [(l, WR - x1, y0, WR - x0, y1) for (l, x0, y0, x1, y1) in a]
    rails(s, WR, vdd_bottom=[WR - XPC], wl=False)
    box(s, MET1, WR - 0.30, Y_RAIL - 0.13, WR + 0.145, Y_RAIL + 0.13)    # pad on the access mcon
    met2_lines(s, [WR - XNC, WR - XPC], H)
    return s


def strap_shapes(width, xs_p, xs_m2):
    """Strap row: one n tap in each n well, on VDD met2 above it; wells and met2 lines go on."""
    s = []
    for xp in xs_p:
        box(s, NWELL, xp - 0.42, 0.0, xp + 0.42, HS)
        box(s, TAP, xp - 0.21, HS / 2 - 0.205, xp + 0.21, HS / 2 + 0.205)
        diff_contact(s, xp, HS / 2, li_dx=0.0, li_dy=0.08)
        stack(s, xp, HS / 2, xp)
    # n implant between the 0.27 um that the rows on either side draw into the strap
    box(s, NSDM, 0.0, 0.27, width, HS - 0.27)
    met2_lines(s, xs_m2, HS)
    return s


def to_cell(name, shapes):
    c = gdstk.Cell(name)
    for (l, x0, y0, x1, y1) in shapes:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l[0], datatype=l[1]))
    return c


# ------------------------------------------------------------------ the array
def build(name="sram_array", trim=None):
    """The array; trim: a cut of cells/array_trim.py (the cut cells drawn as their wire only)."""
    lib = gdstk.Library("tacryn", unit=1e-6, precision=5e-9)
    cell = to_cell("tacryn_bitcell", bitcell_shapes())
    rep = to_cell("tacryn_replica", replica_shapes())
    cell_d = to_cell("tacryn_bitcell_dummy", bitcell_shapes(tie=True))
    rep_d = to_cell("tacryn_replica_dummy", replica_shapes(tie=True))
    strap_c = to_cell("tacryn_strap", strap_shapes(W, [XPC], [XNC, XPC, W - XNC]))
    strap_r = to_cell("tacryn_strap_rep", strap_shapes(WR, [WR - XPC], [WR - XNC, WR - XPC]))
    top = gdstk.Cell(name)
    for c in (cell, rep, cell_d, rep_d, strap_c, strap_r, top):
        lib.add(c)
    if trim is None:
        keep = None
    else:
        # the cut cells' wire-only copies; keep(row kind, column index) says which cell stays
        cell_w = to_cell("tacryn_bitcell_wire", bitcell_shapes(wire=True))
        rep_w = to_cell("tacryn_replica_wire", replica_shapes(wire=True))
        cell_dw = to_cell("tacryn_bitcell_dummy_wire", bitcell_shapes(tie=True, wire=True))
        rep_dw = to_cell("tacryn_replica_dummy_wire", replica_shapes(tie=True, wire=True))
        for c in (cell_w, rep_w, cell_dw, rep_dw):
            lib.add(c)
        kept_cell, kept_dl, kept_dr, kept_rep = array_trim.keeps(trim)

        def keep(rk, j):
            if rk == "D":
                return False                        # dummy rows: isolated
            if j == 0:
                return kept_dl(rk)
            if j == COLS + 1:
                return kept_rep(rk)
            if j == COLS + 2:
                return kept_dr(rk)
            return kept_cell(rk, j - 1)

    # columns: D_L, 0..15, replica, D_R; x of each column's left edge and mirror flag
    cols = []                                       # (kind, x0, mirrored)
    x = 0.0
    for j in range(COLS + 1):
        cols.append(("cell", x, j % 2 == 1))
        x += W
    x_rep = x
    cols.append(("rep", x, True))
    x += WR
    x_dr = x
    cols.append(("cell", x, False))
    x += W
    x_end = x

    # rows: strap, dummy, 0..7, dummy, strap, dummy, 8..15, dummy, strap
    seq = ["S", "D"] + list(range(8)) + ["D", "S", "D"] + list(range(8, 16)) + ["D", "S"]
    rows = []                                       # (kind, y0, mirrored)
    y = 0.0
    k = 0
    for r in seq:
        if r == "S":
            rows.append(("S", y, False))
            y += HS
            k = 0
        else:
            rows.append((r, y, k % 2 == 1))
            y += H
            k += 1
    y_top = y

    def place(c, x0, y0, w, h, mx, my):
        if mx and my:
            top.add(gdstk.Reference(c, (x0 + w, y0 + h), rotation=3.141592653589793))
        elif mx:
            top.add(gdstk.Reference(c, (x0 + w, y0), rotation=3.141592653589793, x_reflection=True))
        elif my:
            top.add(gdstk.Reference(c, (x0, y0 + h), x_reflection=True))
        else:
            top.add(gdstk.Reference(c, (x0, y0)))

    ext = []                                        # array-level shapes
    rail_ys = set()
    x_bus = x_end + 0.50
    for (rk, y0, my) in rows:
        for j, (ck, x0, mx) in enumerate(cols):
            if rk == "S":
                if ck == "rep":
                    place(strap_r, x0, y0, WR, HS, False, False)
                else:
                    place(strap_c, x0, y0, W, HS, mx, False)
                continue
            whole = keep is None or keep(rk, j)
            if ck == "rep":
                c = (rep_d if whole else rep_dw) if rk == "D" else (rep if whole else rep_w)
                place(c, x0, y0, WR, H, False, my)
            else:
                c = (cell_d if whole else cell_dw) if rk == "D" else (cell if whole else cell_w)
                place(c, x0, y0, W, H, mx, my)
        if rk == "S":
            continue
        rail_ys.update([round(y0, 4), round(y0 + H, 4)])
        yw = y0 + (H - Y_RAIL if my else Y_RAIL)
        if rk == "D":
            # dummy row: its wordline is VSS: bridge the replica column, run to the VSS bus
            box(ext, MET1, x_rep, yw - 0.13, x_dr, yw + 0.13)
            box(ext, MET1, x_end, yw - 0.13, x_bus, yw + 0.13)
        elif rk < K_RWL:
            # replica rows on RWL: via1 from the replica's wordline rail up to the RWL met2 line
            cut(ext, VIA1, x_dr, yw, VIA)
        else:
            box(ext, MET1, x_end, yw - 0.13, x_bus, yw + 0.13)
    for yr in sorted(rail_ys):
        box(ext, MET1, x_end, yr - 0.14, x_bus, yr + 0.14)
    # VSS bus (met1, right side)
    box(ext, MET1, x_bus, 0.0, x_bus + 1.0, y_top)
    # RWL met2 line on the replica / D_R edge, from the bottom to replica row K-1
    yrwl = [r for r in rows if r[0] == K_RWL - 1][0]
    y_rwl_end = yrwl[1] + (H - Y_RAIL if yrwl[2] else Y_RAIL) + 0.2
    box(ext, MET2, x_dr - 0.13, 0.0, x_dr + 0.13, y_rwl_end)
    # VDD bus (met2, top): VDD lines and the dummy columns' bitlines run into it
    yb = y_top + 0.30
    box(ext, MET2, 0.0, yb, x_end, yb + 0.60)
    vdd_x = []
    for (ck, x0, mx) in cols:
        if ck == "rep":
            vdd_x.append(x0 + WR - XPC)
        else:
            vdd_x.append(x0 + XPC)
    for x0 in (cols[0][1], x_dr):                   # dummy columns: BL and BLB on VDD
        vdd_x += [x0 + XNC, x0 + W - XNC]
    for xv in vdd_x:
        box(ext, MET2, xv - 0.13, y_top - 0.01, xv + 0.13, yb + 0.01)
    for (l, x0, y0, x1, y1) in ext:
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=l[0], datatype=l[1]))

    # pins: bitlines, RBL, RWL at the bottom edge (met2); wordlines at the left (met1)
    def pin(name, layer, x0, y0, x1, y1):
        top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer[0],
                            texttype=layer[1]))
    for c in range(COLS):
        ck, x0, mx = cols[c + 1]
        xb, xbb = (x0 + W - XNC, x0 + XNC) if mx else (x0 + XNC, x0 + W - XNC)
        pin(f"BL{c}", M2PIN, xb - 0.07, 0.0, xb + 0.07, 0.3)
        pin(f"BLB{c}", M2PIN, xbb - 0.07, 0.0, xbb + 0.07, 0.3)
    for (rk, y0, my) in rows:
        if isinstance(rk, int):
            yw = y0 + (H - Y_RAIL if my else Y_RAIL)
            pin(f"WL{rk}", M1PIN, -0.145, yw - 0.13, 0.3, yw + 0.13)
    pin("RWL", M2PIN, x_dr - 0.13, 0.0, x_dr + 0.13, 0.3)
    pin("RBL", M2PIN, x_rep + WR - XNC - 0.07, 0.0, x_rep + WR - XNC + 0.07, 0.3)
    pin("VDD", M2PIN, 1.0, yb, 2.0, yb + 0.6)
    pin("VSS", M1PIN, x_bus, 1.0, x_bus + 1.0, 2.0)
    return lib, x_end + 1.5, yb + 0.6


def main():
    ap = argparse.ArgumentParser(description="draw the Tacryn bitcell array")
    ap.add_argument("--out", default="build/layout/sram_array.gds")
    ap.add_argument("--name", default="sram_array",
                    help="top cell's name (sram_array_pex: the copy whose extraction the access benches simulate)")
    ap.add_argument("--trim", default=None,
                    help="a cut of cells/array_trim.py (the timing decks' cut arrays; top cell sram_array_trim_NAME)")
    args = ap.parse_args()
    name = array_trim.name(args.trim) if args.trim else args.name
    lib, w, h = build(name, args.trim)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    lib.write_gds(args.out)
    print(f"bitcell {W:.2f} x {H:.2f} um = {W * H:.2f} um2")
    print(f"array (16 x 16, replica column, dummy ring, straps, buses) "
          f"{w:.2f} x {h:.2f} um = {w * h:.0f} um2")


if __name__ == "__main__":
    main()
