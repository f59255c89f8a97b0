"""array_trim: the timing decks' cut arrays, and which cells each keeps.

Drawn by layout/array.py --trim NAME, typed by cells/gen_array_trim.py NAME, topped by
cells/gen_top.py --trim NAME; timing only, never for LVS (doc/logic_and_model.md).
"""

ROWS, COLS, K_RWL = 16, 16, 4

# Kept: every cell on a kept row (all 16 columns and its dummy-column cell: the wordline's whole
# load), every cell of a kept column (its bitlines' whole load), the replica column whole (RBL's
# 16 halves) and the right dummy column's cells on RWL (the replica wordline's load). Cut (drawn as
# their wire only): every other cell, and always the isolated dummy cells (the dummy rows, their
# replica halves, the right dummy column below RWL: every terminal on a rail).
# name: (kept rows, kept columns, timed bits)
TRIMS = {
    # benches/access.sp (read_access; the model bench's transistor deck): words 5 and 10 written
    # and read, the access the slowest of the 16 Q bits. On the whole extracted macro the odd
    # interior bits are the slowest at ss 1.4 V and ff 1.95 V, within 0.1 ps of each other, bit 13
    # the slowest of them at both; the even ones 0.2 % faster, bits 0 and 15 faster still. The cut
    # times bit 13, kept whole with both neighbours (its bitlines' coupling as in the whole). A
    # column whose other cells are cut reads 1.2-1.3 % slower, not faster (its neighbours' swing
    # couples into a lighter bitline): its bit is read for errors, never timed.
    "access": ((5, 10), (12, 13, 14), (13,)),
    # every live cell: the array without its isolated dummy cells, for a deck whose figure is over
    # every word (read_code7's read_errors); every bit timed
    "live": (tuple(range(ROWS)), tuple(range(COLS)), tuple(range(COLS))),
}


def timed(trim):
    """The Q bits whose access a deck on this cut times (their columns and both neighbours whole)."""
    rows, cols, bits = TRIMS[trim]
    return bits


def name(trim):
    """The cut array's cell name."""
    return f"sram_array_trim_{trim}"


def top_name(trim):
    """The top level's name on the cut array."""
    return f"tacryn_trim_{trim}"


def keeps(trim):
    """(kept(row, col), kept_dl(row), kept_dr(row), kept_replica(row)) for a cut: array cell,
    left dummy column, right dummy column and replica half of each row; dummy rows are cut."""
    rows, cols, _ = TRIMS[trim]
    return (lambda r, c: r in rows or c in cols,
            lambda r: r in rows,
            lambda r: r < K_RWL,
            lambda r: True)
