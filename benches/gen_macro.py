#!/usr/bin/env python3
"""Types out Tacryn's full-macro benches from one fixture.

Run: python3 benches/gen_macro.py   (writes benches/march.sp, march_two_reads.sp, march_loose.sp,
access.sp, read_code7.sp, read_current.sp and recal.sp, and the timing decks as they stood for
comparison, access_whole.sp, read_code7_whole.sp and read_current_trtol1.sp; the fixture and each deck:
doc/logic_and_model.md)
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "cells"))
import array_trim  # noqa: E402  (the timing decks' cut arrays)

T = 20e-9            # 50 MHz clock period
EDGE = 200e-12       # input edge, 0-100 %
# RST_N rises a quarter period after this clock edge, in the high phase, away from the falling edges
# on which the control's synchronizer takes it; it is low through the two falling edges before (the
# power-up rule: the synchronizer's two flip-flops take the reset)
RESET_EDGE = 3
SYNC_EDGES = 2       # RST_S rises on the second falling edge after RST_N's release
SEARCH_START = RESET_EDGE + SYNC_EDGES   # the search's first clock (TM and TC taken): first rising edge after RST_S's rise
SEARCH_CLOCKS = 23   # the search's clocks from SEARCH_START to CAL_DONE, both counted (29 with the check of code 7)
SEARCH_EDGES = 30    # clock edges allowed for the search from SEARCH_START (23, or 29 with the check of code 7; limit 64)
FIRST = SEARCH_START + SEARCH_EDGES   # first access edge
TM_EDGES = 3         # test mode: CODE = TC on the search's first clock, CAL_DONE on the third
TM_FIRST = SEARCH_START + TM_EDGES   # first access edge in test mode
N = 16
HERE = Path(__file__).resolve().parent
# Solver: KLU and device bypass (a device whose terminal voltages have not moved is not evaluated
# again; most of the macro is idle at any step). The XSPICE devices hold trtol at 1. The timing decks
# (access, read_code7) keep it (read_current, a charge over ten clocks, takes xtrtol 3: within 0.7 %
# of trtol 1 at tt, ss and ff; read_current_trtol1.sp): at ss 1.4 V code 7 the access reads 2.906 ns with a
# 0.1 ns ceiling and no bypass, 2.921 ns with these settings, 2.959 ns with xtrtol 3 and 3.56 ns (and
# 0.5 ns of scatter from read to read) with xtrtol 7, ngspice's default: the step control must hold
# the sense path's edges. The march and recal are functional benches (bit errors, codes) and take
# xtrtol 3 (about a fifth less CPU than trtol 1). A looser step control reads the same bits and
# codes but moves the march's smallest split at SAE far past 10 % of this one's (xtrtol 7 and reltol
# 2e-3: 565 against 200 mV at ss 1.4 V), so it stays a recorded comparison, MARCH_LOOSE in
# march_loose.sp (make march-steps; doc/failures.md).
SOLVER = ["option klu", "option bypass=1"]
MARCH_SOLVER = SOLVER + ["set xtrtol=3"]
MARCH_LOOSE = SOLVER + ["set xtrtol=7", "option reltol=2e-3"]
# Step ceiling 0.9 ns, below the search logic's clock-to-output (CAL_DELAY): d_cosim cannot run
# Icarus backwards, and with a step longer than its output delay it cuts the step back to Icarus's
# output; a cut step that the truncation test then rejects lands before Icarus's time ("time
# reversal", which voids the run). With every step shorter than the delay, the logic's output
# always lies ahead of the analog time, whatever the step control.
TMAX = 0.9e-9
# the run's peak memory in its log ("Maximum ngspice program size"), which tools/run_times.py sums
# into the budget table (doc/budget.md): every whole-macro deck ends with it
MEMORY = ["* the run's peak memory, for the budget table (tools/run_times.py)", "rusage space"]
# at each progress stop: the analysis time and the transient's Newton iterations so far, so that
# the log shows where a run's time goes phase by phase (doc/budget.md)
PROFILE = ["rusage time", "rusage traniter"]
# the search logic's clock to output, its registers and output buffers at the slow corner (DR-8:
# 0.3-1 ns); longer than TMAX
CAL_DELAY = "1n"


def t_edge(k):
    """Time of rising clock edge k (k >= 1) at the source."""
    return k * T


RELEASE = t_edge(RESET_EDGE) + T / 4   # RST_N's rise at power-up


def pwl(changes, end):
    """PWL text for a 0/1 signal given as [(time, level)], starting at level changes[0][1]."""
    points, level = [], changes[0][1]
    points.append(f"0 {'{vdd}' if level else 0}")
    for time, new in changes[1:]:
        if new == level:
            continue
        points.append(f"{time:.7g} {'{vdd}' if level else 0}")
        points.append(f"{time + EDGE:.7g} {'{vdd}' if new else 0}")
        level = new
    return "pwl(" + " ".join(points) + ")"


class Plan:
    """Accesses, one per clock edge from `first` (default FIRST) on: ('w', word, data),
    ('r', word, expected) or None."""

    def __init__(self, name, title, accesses, ce_always=False, first=FIRST):
        self.name, self.title, self.accesses, self.ce_always = name, title, accesses, ce_always
        self.first = first

    def edges(self):
        return [(self.first + i, access) for i, access in enumerate(self.accesses)]

    @property
    def stop(self):
        return t_edge(self.first + len(self.accesses) + 1)

    def inputs(self):
        """Level lists of CE, WE, A[3:0], D[15:0]: each access's inputs stand from the falling edge
        before its clock edge to the falling edge after it."""
        signals = {"CE": [(0, 1 if self.ce_always else 0)], "WE": [(0, 0)]}
        signals |= {f"A{i}": [(0, 0)] for i in range(4)} | {f"D{i}": [(0, 0)] for i in range(N)}
        for edge, access in self.edges():
            start = t_edge(edge) - T / 2
            if access is None:
                if not self.ce_always:
                    signals["CE"].append((start, 0))
                continue
            kind, word, data = access
            signals["CE"].append((start, 1))
            signals["WE"].append((start, 1 if kind == "w" else 0))
            for i in range(4):
                signals[f"A{i}"].append((start, word >> i & 1))
            if kind == "w":
                for i in range(N):
                    signals[f"D{i}"].append((start, data >> i & 1))
        end = t_edge(self.first + len(self.accesses)) + T / 2
        if not self.ce_always:
            signals["CE"].append((end, 0))
        signals["WE"].append((end, 0))
        return signals


def fixture(plan, supply_note, pex=False, test_code=None, rst=None, tm_low=None):
    """The macro, its drivers, loads and start state. pex: the top tacryn_pex on sram_array_pex
    (the extraction that the read_access row names). test_code: TM high and TC = that code
    from t = 0 (no search); None: TM and TC low (the search). rst: RST_N's levels [(time, level)]
    (default: low from t = 0, high from RELEASE). tm_low: TM and TC low from this time on."""
    top = "tacryn_pex" if pex else "tacryn"
    tm = 0 if test_code is None else 1
    tc = 0 if test_code is None else test_code
    rst = rst or [(0, 0), (RELEASE, 1)]
    lines = [
        f"{plan.title}",
        "* Generated by benches/gen_macro.py; edit the generator, not this deck.",
        f".include ../cells/{top}.sp",
        ".include ../cells/sram_ctrl.sp",
        ".include ../cells/sram_rowdec.sp",
        ".include ../cells/sram_wldrv.sp",
        f".include ../cells/{'sram_array_pex' if pex else 'sram_array_live'}.sp",
        ".include ../cells/sram_cell6t.sp",
        ".include ../cells/sram_half6t.sp",
        ".include ../cells/sram_colio.sp",
        ".include ../cells/sram_sa.sp",
        ".include ../cells/sram_monitor.sp",
        ".include ../cells/sram_moncmp.sp",
        ".include ../cells/tacryn_cal_cosim.sp",
        "* the start-up search's RTL, compiled by `make rtl`, run by Icarus through d_cosim",
        '.model tacryn_cal_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/tacryn_cal.vvp"] delay=' + CAL_DELAY + ')',
        f"* {supply_note}",
        "Vdd vdd 0 {vdd}",
        "* the bench's drivers and loads have their own supply, so the macro's current is its own",
        "Vbuf vddb 0 {vdd}",
        "Xdut vdd 0 clk rst_n tm tc0 tc1 tc2 ce we " + " ".join(f"a{i}" for i in range(4)) + " "
        + " ".join(f"d{i}" for i in range(N)) + " " + " ".join(f"q{i}" for i in range(N))
        + f" cal_done cal_ok code0 code1 code2 {top}",
        "* clock: 50 MHz, 50 % duty, through a buf_4",
        f"Vs_clk s_clk 0 pulse(0 {{vdd}} {T:.7g} {EDGE:.7g} {EDGE:.7g} {T / 2 - EDGE:.7g} {T:.7g})",
        "Xb_clk s_clk 0 0 vddb vddb clk sky130_fd_sc_hd__buf_4",
        f"Vs_rst s_rst_n 0 {pwl(rst, plan.stop)}",
        "Xb_rst s_rst_n 0 0 vddb vddb rst_n sky130_fd_sc_hd__buf_4",
    ]
    signals = {"TM": [(0, tm)]} | {f"TC{i}": [(0, tc >> i & 1)] for i in range(3)}
    if tm_low is not None:
        signals = {name: changes + [(tm_low, 0)] for name, changes in signals.items()}
    signals |= plan.inputs()
    for name, changes in signals.items():
        lines.append(f"Vs_{name.lower()} s_{name.lower()} 0 {pwl(changes, plan.stop)}")
        lines.append(f"Xb_{name.lower()} s_{name.lower()} 0 0 vddb vddb {name.lower()} sky130_fd_sc_hd__buf_4")
    lines += start_state("xdut.")
    lines.append("* outputs: each drives a buf_2 input and 10 fF")
    for name in [f"q{i}" for i in range(N)] + ["cal_done", "cal_ok", "code0", "code1", "code2"]:
        lines.append(f"Xo_{name} {name} 0 0 vddb vddb o_{name} sky130_fd_sc_hd__buf_2")
        lines.append(f"Co_{name} {name} 0 10f")
    return lines


def checkerboard(word, inverse):
    value = 0x5555 if word % 2 == 0 else 0xAAAA
    return value ^ 0xFFFF if inverse else value


def march(reads=1, solver=None, name=None):
    """The march (rows function_typical, function_corners, dr8_first_access): every word written
    checkerboard and read once, then the inverse. reads=2 types the two-read march,
    march_two_reads.sp, which no row uses: a read that flips a cell after its sense amplifier has
    latched shows on the second read (DR-7; `make dr7`). solver: the step control (default
    MARCH_SOLVER); name: the deck's name (march_loose.sp: the looser step control, MARCH_LOOSE, for
    `make march-steps`). CE is held high with WE low from the start, so the march also holds
    DR-8's first access: the first wordline pulse comes on the first clock edge after CAL_DONE, none
    before it, and CODE is steady around it (first_access_errors). bl_split_min_mv, the margin that
    a looser step control is judged on: the smallest split at SAE over every read and column, the
    bitline of the stored 1 minus the other (negative: the split went the wrong way). The deck
    echoes a progress line when the search has settled and as each phase of the march ends."""
    solver = solver or MARCH_SOLVER
    accesses, phases = [], []
    for inverse in (False, True):
        phase = "inverse" if inverse else "checkerboard"
        accesses += [("w", w, checkerboard(w, inverse)) for w in range(N)]
        phases.append((f"write {phase}", len(accesses)))
        for n in range(reads):
            accesses += [("r", w, checkerboard(w, inverse)) for w in range(N)]
            phases.append((f"read {n + 1} of {phase}" if reads > 1 else f"read {phase}", len(accesses)))
    if reads == 2:
        plan = Plan(name or "march_two_reads", "Tacryn two-read march (DR-7 test only): checkerboard and inverse, "
                    "all 16 words, write then read twice, 50 MHz", accesses, ce_always=True)
    else:
        plan = Plan(name or "march", "Tacryn march: checkerboard and inverse, all 16 words, write then read, 50 MHz"
                    + (" (looser step control: a comparison, no row)" if solver == MARCH_LOOSE else ""),
                    accesses, ce_always=True)
    lines = fixture(plan, "the macro's supply")
    settled = t_edge(FIRST) - T / 4
    released = t_edge(SEARCH_START) - T / 4
    stops = [released, settled] + [t_edge(FIRST + end) - T / 4 for _, end in phases]
    bls = " ".join(f"v(xdut.bl{c}) v(xdut.blb{c})" for c in range(N))
    lines += [".control", "set num_threads=1", *solver,
              "save v(vdd) v(clk) v(cal_done) v(cal_ok) v(code0) v(code1) v(code2) v(xdut.wl0) v(xdut.rst_s) "
              + " ".join(f"v(q{i})" for i in range(N)) + f" v(xdut.sae) {bls}",
              "* progress: the run stops at each of these times, echoes a line and resumes",
              *[f"stop when time = {t:.7g}" for t in stops],
              f"tran {T / 200:.7g} {plan.stop:.7g} 0 {TMAX:.7g}",
              f'echo "march: reset released, the search starts ({released * 1e6:.3f} us)"', *PROFILE, "resume",
              "meas tran vsup avg v(vdd) from=0 to=1e-09",
              "let half = vsup / 2",
              "meas tran t_done when v(cal_done)=$&half rise=1",
              "meas tran t_rs when v(xdut.rst_s)=$&half rise=1",
              "* the search's clocks: rising edges from the first after RST_S's rise to CAL_DONE's, both",
              "* counted (the RTL's own count, as the search row's); and from RST_N's release at the pin",
              f"let clocks = floor(t_done / {T:.7g}) - floor(t_rs / {T:.7g})",
              f"let release_clocks = floor(t_done / {T:.7g}) - {RESET_EDGE}",
              "let last = length(v(code0)) - 1",
              "let code_now = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)",
              'echo "march: search settled: code $&code_now, CAL_DONE $&clocks clocks after the release of RST_S, $&release_clocks after RST_N"',
              *PROFILE, "resume"]
    for (phase, end), t in zip(phases, stops[2:]):
        lines += [f'echo "march: {phase} done ({end} of {len(accesses)} accesses, {t * 1e6:.3f} us)"', *PROFILE, "resume"]
    lines += ["* the margin: each read's split at SAE's rise (VDD/2), every column, the stored 1's bitline",
              "* minus the other's, in mV; the smallest over the march",
              "let split_min = 1e6"]
    for edge, (kind, word, data) in plan.edges():
        if kind != "r":
            continue
        lines.append(f"meas tran tsae{edge} when v(xdut.sae)=$&half rise=1 td={t_edge(edge):.7g}")
        for bit in range(N):
            one, zero = (f"bl{bit}", f"blb{bit}") if data >> bit & 1 else (f"blb{bit}", f"bl{bit}")
            lines += [f"meas tran s1 find v(xdut.{one}) at=$&tsae{edge}",
                      f"meas tran s0 find v(xdut.{zero}) at=$&tsae{edge}",
                      "let split_min = min(split_min, 1000 * (s1 - s0))"]
    lines += ["* DR-8: no wordline before CAL_DONE (looked for from half a period on: the start state holds",
              "* every wordline at VDD in the operating point; the row drivers pull them low within 1 ns); the",
              "* first wordline (word 0, CE high and WE low through the search) on the first clock edge after",
              "* CAL_DONE, within half a period of it; CODE steady from a period before that edge to half after",
              "meas tran t_first when v(clk)=$&half rise=1 td=$&t_done",
              f"meas tran wl_before max v(xdut.wl0) from={T / 2:.7g} to=$&t_done",
              "meas tran t_wl when v(xdut.wl0)=$&half rise=1 td=$&t_done",
              "let fa_errors = (wl_before gt half)",
              f"let fa_errors = fa_errors + ((t_wl - t_first) gt {T / 2:.7g}) + ((t_wl - t_first) lt 0)",
              f"let t_a = t_first - {T:.7g}",
              f"let t_b = t_first + {T / 2:.7g}",
              "meas tran c0_pp pp v(code0) from=$&t_a to=$&t_b",
              "meas tran c1_pp pp v(code1) from=$&t_a to=$&t_b",
              "meas tran c2_pp pp v(code2) from=$&t_a to=$&t_b",
              "let fa_errors = fa_errors + (c0_pp gt half / 5) + (c1_pp gt half / 5) + (c2_pp gt half / 5)",
              'echo "search_clocks = $&clocks"',
              'echo "release_clocks = $&release_clocks"',
              'echo "first_access_errors = $&fa_errors"',
              'echo "bl_split_min_mv = $&split_min"',
              "* a uniform time grid, so that a sample is an index; every vector below lives in its plot",
              "linearize v(vdd) " + " ".join(f"v(q{i})" for i in range(N)) + " v(cal_done) v(cal_ok) v(code0) v(code1) v(code2)",
              "let half = v(vdd)[1] / 2",
              "let errors = 0",
              "* each read is judged just before the next clock edge (Q is held until the next read)"]
    for edge, (kind, word, data) in plan.edges():
        if kind != "r":
            continue
        index = round((t_edge(edge) + T - 1e-9) / (T / 200))
        for bit in range(N):
            want = data >> bit & 1
            compare = "lt" if want else "gt"
            lines.append(f"let errors = errors + (v(q{bit})[{index}] {compare} half)")
    end = round((plan.stop - 1e-9) / (T / 200))
    lines += [f"let code = (v(code0)[{end}] gt half) + 2 * (v(code1)[{end}] gt half) + 4 * (v(code2)[{end}] gt half)",
              f"let done = v(cal_done)[{round(settled / (T / 200))}] gt half",
              f"let cal_ok = v(cal_ok)[{end}] gt half",
              'echo "bit_errors = $&errors"',
              'echo "code = $&code"',
              'echo "cal_done_before_first_access = $&done"',
              'echo "cal_ok = $&cal_ok"',
              *MEMORY, ".endc", ".end"]
    return plan, lines


def access(code=7, trim="access"):
    """The read access (row read_access, and the model bench's transistor deck): test mode at
    `code` (7: the deepest code a die may pick, the slowest read), two words written, then three
    reads, the last two flipping every Q bit. t_access_ns: clock 50 % to the last Q bit 50 %, worst
    over the reads that flip every Q bit; read_errors: Q bits wrong just before the next edge.
    trim: the cut array it reads (cells/array_trim.py "access": rows 5 and 10 and the slowest bits'
    columns whole); None: the whole extracted array (access_whole.sp, the comparison)."""
    accesses = [("w", 5, 0xAAAA), ("w", 10, 0x5555), ("r", 5, 0xAAAA), ("r", 10, 0x5555), ("r", 5, 0xAAAA)]
    if trim is None:
        return test_mode_reads("access_whole", f"Tacryn read access at code {code} (test mode, whole extracted "
                               "array: the comparison for the cut one)", accesses, code)
    return test_mode_reads("access", f"Tacryn read access at code {code} (test mode, extracted array cut "
                           f"for timing: {trim_note(trim)})", accesses, code, trim=trim)


def read_code7(code=7, trim="live", xtrtol=None):
    """Every word read at the deepest code (row r17_read_code7, R-17): test mode at `code`, all 16
    words written checkerboard, then all 16 read; the same figures as access(). Every row and every
    bit is read, so its cut (cells/array_trim.py "live") keeps every cell but the isolated dummies.
    Step control: trtol 1 (xtrtol None), as the XSPICE devices set it. Looser steps kept the errors
    but moved the slowest read past the 1 % that a cut is held to: xtrtol 3 by -0.1 % at ss 1.4 V
    and +1.5 % at ff 1.95 V, xtrtol 2 by +1.3 % and +0.9 % (doc/logic_and_model.md). trim None:
    the whole extracted array (read_code7_whole.sp, the comparison)."""
    words = [checkerboard(w, False) for w in range(N)]
    accesses = [("w", w, words[w]) for w in range(N)] + [("r", w, words[w]) for w in range(N)]
    if trim is None:
        return test_mode_reads("read_code7_whole", f"Tacryn every word read at code {code} (test mode, whole "
                               "extracted array: the comparison for the cut one)", accesses, code)
    step = "" if xtrtol is None else f"; xtrtol {xtrtol}"
    return test_mode_reads("read_code7", f"Tacryn every word read at code {code} (test mode, extracted array "
                           f"cut for timing: {trim_note(trim)}{step})", accesses, code, trim=trim, xtrtol=xtrtol)


def trim_note(trim):
    """A deck title's words for a cut array."""
    rows, cols, bits = array_trim.TRIMS[trim]
    if len(rows) == N and len(cols) == N:
        return "every cell but the isolated dummies"
    return (f"rows {' '.join(map(str, rows))} and columns {' '.join(map(str, cols))} whole, "
            f"the replica column whole, the other cells' wire only; bit {' '.join(map(str, bits))} timed")


def on_trim(lines, trim):
    """A fixture's lines moved onto a cut array: the top level tacryn_trim_NAME on
    sram_array_trim_NAME (cells/array_trim.py; its own cell names, as a layout key applies to a cell
    wherever it is used) in place of tacryn_pex on sram_array_pex. Cut arrays are for the timing
    decks; the function benches read the whole array."""
    top, array = array_trim.top_name(trim), array_trim.name(trim)
    swap = {".include ../cells/tacryn_pex.sp": f".include ../cells/{top}.sp",
            ".include ../cells/sram_array_pex.sp": f".include ../cells/{array}.sp"}
    out = []
    for line in lines:
        line = swap.get(line, line)
        if line.startswith("Xdut "):
            line = line.rsplit(" ", 1)[0] + f" {top}"
        out.append(line)
    if not any(line == f".include ../cells/{array}.sp" for line in out) or not any(
            line.startswith("Xdut ") and line.endswith(f" {top}") for line in out):
        raise SystemExit(f"gen_macro.py: the fixture's top or array include not found for the cut {trim}")
    return out


def test_mode_reads(name, title, accesses, code, trim=None, xtrtol=None):
    """A deck in test mode at `code` on the extracted array (tacryn_pex), or on the cut array
    `trim` (on_trim): the accesses from the first clock edge after CAL_DONE (TM_FIRST), then the
    access time, each bit's access and the slowest bit, the read errors and the wordlines against
    CLK's fall (wl_timing)."""
    plan = Plan(name, title, accesses, first=TM_FIRST)
    lines = fixture(plan, "the macro's supply", pex=True, test_code=code)
    timed = range(N)
    if trim is not None:
        lines = on_trim(lines, trim)
        timed = array_trim.timed(trim)
    reads = [(edge, data) for edge, (kind, _, data) in plan.edges() if kind == "r"]
    solver = SOLVER if xtrtol is None else SOLVER + [f"set xtrtol={xtrtol}"]
    lines += [".control", "set num_threads=1", *solver,
              "save v(vdd) v(clk) v(cal_done) v(code0) v(code1) v(code2) " + " ".join(f"v(q{i})" for i in range(N))
              + " " + WL_SAVE,
              f"tran {T / 400:.7g} {plan.stop:.7g} 0 {TMAX:.7g}",
              "meas tran vsup avg v(vdd) from=0 to=1e-09",
              "let half = vsup / 2",
              "let worst = 0",
              *(f"let tb{bit} = 0" for bit in range(N)),
              "* access: every read whose data is the complement of the read before it (Q starts at 0);",
              "* tbN: bit N's own worst; the access is the worst of the timed bits (" + (
                  "all 16)" if len(timed) == N else f"bit {' '.join(map(str, timed))})"),
              ]
    if len(timed) < N:
        lines += ["* the cut keeps the timed bits' columns and their neighbours whole; the other bits' columns",
                  "* are cut (lighter bitlines, slower by their larger share of coupling): read for errors, not timed"]
    for n in range(1, len(reads)):
        edge, data = reads[n]
        if data ^ reads[n - 1][1] != 0xFFFF:
            continue
        lines.append(f"meas tran tclk{n} when v(clk)=$&half rise=1 td={t_edge(edge) - T / 4:.7g}")
        for bit in range(N):
            lines.append(f"meas tran tq{n}_{bit} when v(q{bit})=$&half cross=1 td=$&tclk{n}")
            lines.append(f"let tb{bit} = max(tb{bit}, tq{n}_{bit} - tclk{n})")
            if bit in timed:
                lines.append(f"let worst = max(worst, tb{bit})")
    lines += ["* read errors: each read's Q judged 1 ns before the next clock edge (Q holds until then)",
              "let errors = 0"]
    for n, (edge, data) in enumerate(reads):
        at = t_edge(edge) + T - 1e-9
        for bit in range(N):
            lines.append(f"meas tran r{n}_{bit} find v(q{bit}) at={at:.7g}")
            lines.append(f"let errors = errors + (r{n}_{bit} {'lt' if data >> bit & 1 else 'gt'} half)")
    start = t_edge(reads[0][0]) - T / 2
    lines += [f"* CODE through the reads (from half a period before the first): each bit's lowest and highest",
              "* level; a read at another code counts every read bit as an error"]
    for k in range(3):
        lines += [f"meas tran c{k}_lo min v(code{k}) from={start:.7g} to={plan.stop:.7g}",
                  f"meas tran c{k}_hi max v(code{k}) from={start:.7g} to={plan.stop:.7g}"]
    steady = " * ".join(f"((c{k}_lo gt half) eq (c{k}_hi gt half))" for k in range(3))
    value = " + ".join(f"{1 << k} * (c{k}_lo gt half)" for k in range(3))
    lines += [f"let read_code = {value}",
              f"let errors = errors + {len(reads) * N} * (1 - {steady} * (read_code eq {code}))",
              "let t_access_ns = worst * 1e9",
              'echo "t_access_ns = $&t_access_ns"',
              "* each bit's access, and the slowest timed bit (the highest index among equals)",
              "let slowest_bit = -1"]
    for bit in range(N):
        lines += [f"let t_q{bit}_ns = tb{bit} * 1e9",
                  f'echo "t_q{bit}_ns = $&t_q{bit}_ns"']
        if bit in timed:
            lines.append(f"let slowest_bit = max(slowest_bit, (tb{bit} ge worst) * {bit + 1} - 1)")
    lines += ['echo "slowest_bit = $&slowest_bit"',
              'echo "read_errors = $&errors"',
              'echo "read_code = $&read_code"',
              "* after every measure above: the uniform grid of linearize would coarsen them",
              f"linearize v(vdd) v(clk) {WL_SAVE}",
              *wl_timing(T / 400), *MEMORY, ".endc", ".end"]
    return plan, lines


# every array wordline and the control's latched WE (high through a write's high phase)
WL_SAVE = " ".join(f"v(xdut.wl{r})" for r in range(N)) + " v(xdut.xctrl.we_l)"


def wl_timing(step):
    """Lines, on a linearized plot of step `step` holding v(vdd), v(clk) and WL_SAVE: each
    wordline pulse against CLK's fall, on whose edges the control takes RST_N (R-22: a reset taken
    there cuts no wordline). Phases are times after the latest rising edge at the source (k T),
    from the first edge on (the start state holds every wordline at VDD in the operating point).
    wl_end_read_ns, wl_end_write_ns: the latest phase with a wordline above VDD/2 on a read and on a
    write (the write's pulse ends at the write-done delay line); clk_fall_ns: CLK's fall at the
    macro pin; wl_fall_margin_ns: the smaller gap; wl_clk_low_ns: time with a wordline up while CLK
    is low (0: every pulse ends inside the high phase)."""
    wls = " + ".join(f"v(xdut.wl{r})" for r in range(N))
    return [
        "let half = v(vdd)[1] / 2",
        f"let late = time gt {T:.7g}",
        f"let phase = time - {T:.7g} * floor(time / {T:.7g})",
        f"let wlup = (({wls}) gt half) * late",
        "let wewr = v(xdut.xctrl.we_l) gt half",
        "let wl_end_read_ns = vecmax(wlup * (1 - wewr) * phase) * 1e9",
        "let wl_end_write_ns = vecmax(wlup * wewr * phase) * 1e9",
        f"let clkfall = (v(clk) lt half) * late * (phase gt {T / 4:.7g})",
        f"let clk_fall_ns = vecmin(clkfall * phase + (1 - clkfall) * {T:.7g}) * 1e9",
        "let wl_fall_margin_ns = clk_fall_ns - max(wl_end_read_ns, wl_end_write_ns)",
        f"let wl_clk_low_ns = mean(wlup * (v(clk) lt half)) * length(time) * {step:.7g} * 1e9",
        'echo "wl_end_read_ns = $&wl_end_read_ns"',
        'echo "wl_end_write_ns = $&wl_end_write_ns"',
        'echo "clk_fall_ns = $&clk_fall_ns"',
        'echo "wl_fall_margin_ns = $&wl_fall_margin_ns"',
        'echo "wl_clk_low_ns = $&wl_clk_low_ns"',
    ]


def read_current(code=7, xtrtol=3):
    """Continuous read current at 50 MHz (row read_current): test mode at `code` (7: every leg of the
    selected row on, so the legs' crowbar is the largest; a die at 1.8 V picks code 0), two words
    written, then a read every clock with every output toggling; the macro's supply current
    averaged over ten reads, from the third read on. Schematic array, whole: the row names
    transistors (R-25), and every bitline swings on each read, so no cell but the isolated dummies
    could go. Its figure is a charge over ten clocks, not a timing: xtrtol 3, the march's step
    control, reads within 0.2 % of trtol 1 (doc/logic_and_model.md); xtrtol None: trtol 1, as
    the XSPICE devices set it (read_current_trtol1.sp, the comparison)."""
    accesses = [("w", 0, 0x5555), ("w", 1, 0xAAAA)] + [("r", i % 2, 0x5555 if i % 2 == 0 else 0xAAAA) for i in range(12)]
    plan = Plan("read_current" if xtrtol is not None else "read_current_trtol1",
                f"Tacryn continuous read current at 50 MHz, code {code} (test mode): reads every clock, "
                "outputs toggling" + (f"; xtrtol {xtrtol}" if xtrtol is not None else "; trtol 1: the comparison"),
                accesses, first=TM_FIRST)
    lines = fixture(plan, "the macro's supply; its current is the figure", test_code=code)
    solver = SOLVER if xtrtol is None else SOLVER + [f"set xtrtol={xtrtol}"]
    start, stop = t_edge(plan.first + 4), t_edge(plan.first + 14)
    lines += [".control", "set num_threads=1", *solver, "save i(vdd) v(clk)",
              f"tran {T / 200:.7g} {plan.stop:.7g} 0 {TMAX:.7g}",
              f"meas tran i_avg avg i(vdd) from={start:.7g} to={stop:.7g}",
              "let i_read_ua = -i_avg * 1e6",
              'echo "i_read_ua = $&i_read_ua"', *MEMORY, ".endc", ".end"]
    return plan, lines


# R-22's cases: (kind, word, data for a write, RST_N's fall after the access's clock edge)
RECAL_CASES = [("r", 0, None, 0.5e-9), ("r", 15, None, 1e-9), ("w", 1, 0xFFFF, 0.5e-9), ("w", 2, 0xFFFF, 1e-9)]


def recal():
    """Re-calibration with the data kept (R-22; row recal_errors): power-up in test mode at code 7
    (no search), words 0 and 15 written (5555, AAAA; the others hold 0 from the start state), TM low
    from then on. Four cases, each an access whose clock edge is followed 0.5 or 1 ns later by RST_N
    low (RECAL_CASES: reads of words 0 and 15, writes of FFFF into words 1 and 2, each bit flipping),
    RST_N high again a quarter period into the next clock, so the synchronizer sees one falling edge
    low; the search reruns (SEARCH_CLOCKS) and the first access after it reads the case's word back.
    At the end every word is read. bit_errors: Q bits read wrong over every read (the cut reads, whose
    access completes, included; a read before CAL_DONE counts 16); cut_read_errors: the cut reads'
    share; case_errors_N: case N's share (its cut read, its read-back); final_errors: the last 16
    reads' share; code_after_N: CODE at each read-back; wl_reset_ns, wl_search_ns: time with an array
    wordline above VDD/2 while RST_S is low and while the control's CAL_DONE register is low; and
    wl_timing's figures. Echoes a line as each search settles."""
    mem = {w: 0 for w in range(N)}
    accesses = []

    def access(kind, word, data=None):
        if kind == "w":
            mem[word] = data
        accesses.append((kind, word, data if kind == "w" else mem[word]))

    access("w", 0, 0x5555)
    access("w", 15, 0xAAAA)
    rst, cut, checks = [(0, 0), (RELEASE, 1)], [], []
    for kind, word, data, delay in RECAL_CASES:
        edge = TM_FIRST + len(accesses)
        access(kind, word, data)
        cut.append(edge)
        rst += [(t_edge(edge) + delay, 0), (t_edge(edge + 1) + T / 4, 1)]
        # RST_S low on the fall after edge + 1, high on the next; the search from edge + 3
        check = edge + 1 + SYNC_EDGES + SEARCH_CLOCKS
        accesses += [None] * (check - edge - 1)
        checks.append(check)
        access("r", word)
    for word in range(N):
        access("r", word)
    plan = Plan("recal", "Tacryn re-calibration: a reset 0.5 and 1 ns after a read's and a write's clock edge, "
                "the search rerun, the data kept", accesses, first=TM_FIRST)
    lines = fixture(plan, "the macro's supply", test_code=7, rst=rst, tm_low=t_edge(TM_FIRST) - T / 2)
    step = T / 200
    stops = [t_edge(c) - T / 4 for c in checks] + [plan.stop - T / 4]
    names = [f"{'read' if k == 'r' else 'write'} of word {w}, RST_N low {d * 1e9:g} ns after its edge"
             for k, w, _, d in RECAL_CASES]
    lines += [".control", "set num_threads=1", *MARCH_SOLVER,
              "save v(vdd) v(clk) v(cal_done) v(code0) v(code1) v(code2) v(xdut.rst_s) v(xdut.xctrl.cald) "
              + " ".join(f"v(q{i})" for i in range(N)) + " " + WL_SAVE,
              "* progress: the run stops at each of these times, echoes a line and resumes",
              *[f"stop when time = {t:.7g}" for t in stops],
              f"tran {step:.7g} {plan.stop:.7g} 0 {TMAX:.7g}"]
    for n, (name, t) in enumerate(zip(names, stops)):
        lines += ["let half = v(vdd)[1] / 2",
                  "let last = length(v(code0)) - 1",
                  "let code_now = (v(code0)[last] gt half) + 2 * (v(code1)[last] gt half) + 4 * (v(code2)[last] gt half)",
                  "let done_now = v(cal_done)[last] gt half",
                  f'echo "recal: case {n + 1} ({name}): search rerun, code $&code_now, CAL_DONE $&done_now ({t * 1e6:.3f} us)"',
                  *PROFILE, "resume"]
    lines += ['echo "recal: every word read back"', "resume",
              "* a uniform time grid, so that a sample is an index",
              "linearize v(vdd) v(clk) v(cal_done) v(code0) v(code1) v(code2) v(xdut.rst_s) v(xdut.xctrl.cald) "
              + " ".join(f"v(q{i})" for i in range(N)) + " " + WL_SAVE,
              "let half = v(vdd)[1] / 2",
              "let errors = 0",
              "let cut_errors = 0",
              "let final_errors = 0",
              *[f"let case_errors_{n + 1} = 0" for n in range(len(checks))],
              "* each read judged 1 ns before the next clock edge (Q holds until the next read); CAL_DONE",
              "* low just before a read-back edge counts the read as 16 errors"]
    for edge, access_ in plan.edges():
        if access_ is None or access_[0] != "r":
            continue
        _, word, data = access_
        index = round((t_edge(edge) + T - 1e-9) / step)
        total = " + ".join(f"(v(q{bit})[{index}] {'lt' if data >> bit & 1 else 'gt'} half)" for bit in range(N))
        lines.append(f"let errors = errors + {total}")
        if edge in cut:
            lines.append(f"let cut_errors = cut_errors + {total}")
            lines.append(f"let case_errors_{cut.index(edge) + 1} = case_errors_{cut.index(edge) + 1} + {total}")
        if edge in checks:
            early = f"16 * (v(cal_done)[{round((t_edge(edge) - 1e-9) / step)}] lt half)"
            lines.append(f"let errors = errors + {early}")
            lines.append(f"let case_errors_{checks.index(edge) + 1} = case_errors_{checks.index(edge) + 1} + {total} + {early}")
        if edge > checks[-1]:
            lines.append(f"let final_errors = final_errors + {total}")
    for n, edge in enumerate(checks):
        i = round((t_edge(edge) - 1e-9) / step)
        lines += [f"let code_after_{n + 1} = (v(code0)[{i}] gt half) + 2 * (v(code1)[{i}] gt half) + 4 * (v(code2)[{i}] gt half)",
                  f'echo "code_after_{n + 1} = $&code_after_{n + 1}"']
    wls = " + ".join(f"v(xdut.wl{r})" for r in range(N))
    lines += ["* array wordlines while the macro is in reset or searching (from the first clock edge on: the",
              "* start state holds every wordline at VDD in the operating point)",
              f"let wlon = (({wls}) gt half) * (time gt {T:.7g})",
              f"let wl_reset_ns = mean(wlon * (v(xdut.rst_s) lt half)) * length(time) * {step:.7g} * 1e9",
              f"let wl_search_ns = mean(wlon * (v(xdut.xctrl.cald) lt half)) * length(time) * {step:.7g} * 1e9",
              'echo "bit_errors = $&errors"',
              'echo "cut_read_errors = $&cut_errors"',
              *[f'echo "case_errors_{n + 1} = $&case_errors_{n + 1}"' for n in range(len(checks))],
              'echo "final_errors = $&final_errors"',
              'echo "wl_reset_ns = $&wl_reset_ns"',
              'echo "wl_search_ns = $&wl_search_ns"',
              *wl_timing(step), *MEMORY, ".endc", ".end"]
    return plan, lines


def start_state(prefix):
    """.ic lines for a defined start (no cell or latch left at a metastable operating point).
    The operating point is solved with every wordline held at VDD, every BL at 0 and every BLB
    at VDD, so each bitcell starts with Q = 0 (BL side); from t = 0 the row drivers pull the
    wordlines low and the precharge lifts the bitlines. Only the array's ports are named, never
    a net inside it (those names change once the array is extracted), and one node a sense
    amplifier: its output latch's QI = 0 picks Q = 0. `prefix` is the macro's instance path."""
    return [
        "* defined start: operating point with every wordline at VDD, BL at 0, BLB at VDD (every",
        "* cell Q = 0 on its BL side; array ports only), every sense amplifier latch at Q = 0",
        ".ic " + " ".join(f"v({prefix}wl{r})={{vdd}}" for r in range(N)),
        ".ic " + " ".join(f"v({prefix}bl{c})=0 v({prefix}blb{c})={{vdd}}" for c in range(N)),
        ".ic " + " ".join(f"v({prefix}xsa{i}.qi)=0" for i in range(N)),
        "* the reset synchronizer's two flip-flops in reset (RST_S = 0), as after two falling edges with",
        "* RST_N low: the master latch node of each kit dfrtn_1 at VDD (its Q at 0)",
        f".ic v({prefix}xctrl.xrs1.a_543_47#)={{vdd}} v({prefix}xctrl.xrs2.a_543_47#)={{vdd}}",
    ]


# the timing decks as they stood, on the whole extracted array at trtol 1 (read_current: schematic,
# trtol 1), for the comparison with their cut arrays and step control (benches of no row: make
# timing-compare)
WHOLE = (lambda: access(trim=None), lambda: read_code7(trim=None), lambda: read_current(xtrtol=None))


def main():
    for make in (march, lambda: march(reads=2), lambda: march(solver=MARCH_LOOSE, name="march_loose"),
                 access, read_code7, read_current, recal, *WHOLE):
        plan, lines = make()
        (HERE / f"{plan.name}.sp").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
