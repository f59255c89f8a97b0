"""model: the real-number model (model/tacryn_model.sv) against the transistor access time.

A command bench (signoff/parts/model.toml); what it simulates and prints: doc/logic_and_model.md.
MODEL_ONLY=1 skips the transistor access deck (make model-sweeps, never a row's run); ACCESS_WHOLE=1
runs it on the whole extracted array in place of its cut (make timing-compare, never a row's run).
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import gen_macro  # noqa: E402  (the transistor access deck)
import tracking   # noqa: E402  (the monitor's flip level)

N = 16
K_SOURCES = ["sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__buf_16"]
I_CBL = 5e-6            # A: the bitline capacitance run's current
T_PRE = 3e-9            # the row deck's precharge ends, WLEN rises
T_STOP = 6e-9           # the row deck's end
T_CBL = (3.5e-9, 5.5e-9)  # the capacitance run's window (precharge off at T_PRE)
SPLITS = (0.1, 1.0)     # V: the sense amplifier's two splits (a read's is 0.2-1.4 V at SAE)


def fail(text):
    sys.exit(f"model: {text}")


def ngspice(folder, name, text, need):
    """Run one deck in the run folder; its `name = value` lines as floats. Any ngspice error,
    failed measure or missing figure ends the bench."""
    (folder / name).write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=3600)
    except subprocess.TimeoutExpired:
        fail(f"{name} ran past an hour")
    out = done.stdout + done.stderr
    (folder / (name + ".log")).write_text(out)
    errors = [line for line in out.splitlines()
              if re.match(r"\s*error\b", line, re.I) or re.search(r"\bmeas\w*\b.*\bfailed\b", line, re.I)]
    if done.returncode or errors:
        fail(f"{name} failed: {errors[:3] or 'exit ' + str(done.returncode)}; see {folder / (name + '.log')}")
    figures = {}
    for key, value in re.findall(r"^(\w+) = (\S+)\s*$", done.stdout, re.M):
        try:
            figures[key] = float(value)
        except ValueError:
            fail(f"{name}: figure {key} = {value} is not a number")
    missing = sorted(set(need) - figures.keys())
    if missing:
        fail(f"{name}: no figure {missing[:5]}; see {folder / (name + '.log')}")
    return figures


def subckts(text):
    return {m.lower() for m in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


def with_models(deck_lines, header, netlist):
    """A deck of the project (title first, .include ../cells/...) on the bench's models and
    listed cells: its own cell includes dropped."""
    body = [line for line in deck_lines[1:] if not re.match(r"\s*\.include\s+\.\./cells/", line, re.I)]
    return "\n".join([deck_lines[0], f".include {header}", f".include {netlist}", *body]) + "\n"


# ---------------------------------------------------------------- (a) block decks
def legs(folder, header, netlist):
    lines = (ROOT / "benches/blk_wldrv_levels.sp").read_text().splitlines()
    need = [f"dv_c{c}_mv" for c in range(8)] + ["dv_step_min_mv", "dv_step_max_mv"]
    figs = ngspice(folder, "legs.sp", with_models(lines, header, netlist), need)
    return [figs[f"dv_c{c}_mv"] for c in range(8)]


def cell(folder, header, netlist, vdd, dv):
    lines = ["model: one cell's read current at each code's wordline level (Q = 0 on the BL side)",
             f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vwl wl 0 {vdd}",
             "* both bitlines held at VDD (precharged, the read's first instant)",
             "vbl bl 0 {vdd}", "vblb blb 0 {vdd}",
             "xc bl blb wl vdd 0 sram_cell6t",
             ".nodeset v(xc.q)=0 v(xc.qb)={vdd}",
             ".control", "set num_threads=1"]
    for c in range(8):
        lines += [f"alter vwl = {vdd - dv[c] / 1000:.6f}", "op",
                  f"let i{c} = -1e6 * i(vbl)", f"let q{c} = v(xc.q)",
                  f'echo "i_read_c{c}_ua = $&i{c}"', f'echo "q_read_c{c} = $&q{c}"']
    lines += [".endc", ".end"]
    figs = ngspice(folder, "cell.sp", "\n".join(lines) + "\n",
                   [f"i_read_c{c}_ua" for c in range(8)] + [f"q_read_c{c}" for c in range(8)])
    # a code whose wordline flips the cell (no read stability at this corner without mismatch)
    # keeps its measured current, which is then the flipped cell's (about none): its split is
    # too small and the model reads X there
    flipped = sum(figs[f"q_read_c{c}"] > vdd / 2 for c in range(8))
    return [figs[f"i_read_c{c}_ua"] for c in range(8)], flipped


def buffered(name, level, node, cell_name="sky130_fd_sc_hd__buf_4"):
    """A bench input: a source into a kit buffer (real driver and edge), on the bench supply."""
    return [f"vs_{name} s_{name} 0 {level}", f"xb_{name} s_{name} 0 0 vddb vddb {node} {cell_name}"]


def ctrl(folder, header, netlist):
    """sram_ctrl alone: CLK to WLEN and to RSEL_B on a read, TRIP to SAE when RBL falls."""
    t_read = 6e-9
    lines = ["model: control timing, CLK to WLEN and RSEL_B, TRIP to SAE (sram_ctrl; its next stages as loads)",
             f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vbuf vddb 0 {vdd}",
             "* clock: rises at 2 ns (CAL_DONE not yet taken: no access), falls at 4 ns (taken), the read at 6 ns"]
    lines += buffered("clk", "pwl(0 0 2n 0 2.2n {vdd} 4n {vdd} 4.2n 0 6n 0 6.2n {vdd} 9n {vdd} 9.2n 0)", "clk")
    lines += buffered("rst", "pwl(0 0 0.5n 0 0.7n {vdd})", "rst_n")
    lines += buffered("ce", "{vdd}", "ce") + buffered("we", "0", "we") + buffered("cd", "{vdd}", "cal_done")
    lines += ["* the replica bitline: precharged, then pulled down in 1 ns from 6.8 ns (a read's RBL",
              "* through the replica cells) through 1 kohm onto 15 fF",
              "vs_rbl s_rbl 0 pwl(0 {vdd} 6.8n {vdd} 7.8n 0)", "rrbl s_rbl rbl 1k", "crbl rbl 0 15f",
              "xctrl clk rst_n ce we 0 0 0 0 " + " ".join(["0"] * N) + " 0 0 0 cal_done rbl wlen ud0 ud1 ud2 wen pre_b sae rsel_b "
              + " ".join(f"al{i}" for i in range(4)) + " " + " ".join(f"dl{i}" for i in range(N)) + " rst_s vdd 0 sram_ctrl",
              "* the reset synchronizer starts released (RST_S = 1: each kit dfrtn_1's master latch node at 0),",
              "* the CAL_DONE register at 0 (master at VDD): it takes CAL_DONE at the fall at 4 ns",
              ".ic v(xctrl.xrs1.a_543_47#)=0 v(xctrl.xrs2.a_543_47#)=0 v(xctrl.xrcd.a_543_47#)={vdd}",
              "* WLEN: the decoder's 16 nand3_2 inputs (row 0 selected), each output on a driver's 11 fF;",
              "* RSEL_B: the replica row driver's gates (11 fF)",
              "crsb rsel_b 0 11f",
              ]
    for i in range(16):
        sel = "vdd" if i == 0 else "0"
        lines += [f"xlw{i} {sel} vdd wlen 0 0 vdd vdd sb{i} sky130_fd_sc_hd__nand3_2", f"csb{i} sb{i} 0 11f"]
    lines += ["* SAE: 16 sense amplifiers (bitlines 100 mV apart); PRE_B: 16 column slices",
              "vblb blbl 0 {vdd-0.1}"]
    for i in range(N):
        lines += [f"xsa{i} vdd blbl sae q{i} vdd 0 sram_sa", f"xco{i} vdd vdd pre_b wen dl{i} vdd 0 sram_colio"]
    lines += [".save v(clk) v(wlen) v(rsel_b) v(xctrl.trip) v(sae) v(rbl) v(vddb)",
              ".control", "set num_threads=1", "option klu",
              "tran 5p 9n 0 50p",
              "meas tran vsup find v(vddb) at=1n",
              "let half = vsup / 2",
              f"meas tran tclk when v(clk)=$&half rise=1 td={t_read - 2e-9:.4g}",
              "meas tran twlen when v(wlen)=$&half rise=1 td=$&tclk",
              "meas tran trsel when v(rsel_b)=$&half fall=1 td=$&tclk",
              "meas tran ttrip when v(xctrl.trip)=$&half rise=1 td=$&tclk",
              "meas tran tsae when v(sae)=$&half rise=1 td=$&tclk",
              "let t_clk_wlen_ns = 1e9 * (twlen - tclk)",
              "let t_clk_rsel_ns = 1e9 * (trsel - tclk)",
              "let t_trip_sae_ns = 1e9 * (tsae - ttrip)",
              'echo "t_clk_wlen_ns = $&t_clk_wlen_ns"',
              'echo "t_clk_rsel_ns = $&t_clk_rsel_ns"',
              'echo "t_trip_sae_ns = $&t_trip_sae_ns"',
              ".endc", ".end"]
    return ngspice(folder, "ctrl.sp", "\n".join(lines) + "\n", ["t_clk_wlen_ns", "t_clk_rsel_ns", "t_trip_sae_ns"])


SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_value(text):
    m = re.match(r"^([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not m:
        fail(f"can not read the value {text}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def array_caps(netlist_text):
    """The listed array cell's name, and the capacitance of its extraction on the ports that the
    row path uses (0 on the schematic array, which has no capacitors)."""
    names = subckts(netlist_text)
    array = next((n for n in ("sram_array_pex", "sram_array") if n in names), None)
    if array is None:
        fail("no sram_array (or sram_array_pex) in the listed cells")
    m = re.search(rf"^\s*\.subckt\s+{array}\s(.*?)^\s*\.ends", netlist_text, re.M | re.I | re.S)
    caps = {net: 0.0 for net in ("bl0", "blb0", "wl0", "rwl", "rbl")}
    for line in m.group(1).splitlines():
        parts = line.split()
        if len(parts) >= 4 and parts[0][0] in "cC":
            for node in parts[1:3]:
                if node.lower() in caps:
                    caps[node.lower()] += spice_value(parts[3])
    return array, caps


def row_deck(header, netlist, vdd, codes, caps, cbl=False, t_trip_sae=0.0):
    """The read path: WLEN through the decoder's NAND3 and row 0's driver, RSEL_B (the control's
    nand3_2) through the replica row's driver, as sram_rowdec has them, with the array's loads on
    WL0, RWL, BL0/BLB0 and RBL in cells."""
    lines = ["model: row path, WLEN to WL0, RSEL_B to RWL, RWL to TRIP (decoder gate, sram_wldrv, array loads)"
             if not cbl else "model: a read bitline's capacitance (no wordline, 5 uA for 2 ns)",
             f".include {header}", f".include {netlist}",
             "vdd vdd 0 {vdd}", "vbuf vddb 0 {vdd}"]
    wlr = f"pwl(0 {{vdd}} {T_PRE:.4g} {{vdd}} {T_PRE + 0.2e-9:.4g} 0)" if not cbl else "{vdd}"
    lines += ["* WLEN from a kit nand2_4 as in sram_ctrl (its other input, the write term, high)"]
    lines += buffered("wlr", wlr, "wlr_b") + ["xwlen wlr_b vdd 0 0 vdd vdd wlen sky130_fd_sc_hd__nand2_4"]
    lines += ["* RSEL_B from a kit nand3_2 as in sram_ctrl, here on WLEN (only its edge into the replica"]
    lines += ["* driver counts: t_rsel_rwl runs from RSEL_B)"]
    lines += ["xrws wlen vdd vdd 0 0 vdd vdd rsel_b sky130_fd_sc_hd__nand3_2"]
    lines += ["* PRE_B from a kit inv_8 as in sram_ctrl: precharge until T_PRE"]
    lines += buffered("pre", f"pwl(0 {{vdd}} {T_PRE:.4g} {{vdd}} {T_PRE + 0.2e-9:.4g} 0)", "pre_n")
    lines += ["xpri pre_n 0 0 vdd vdd pre_b sky130_fd_sc_hd__inv_8",
              "* UD0..2 from buffers sized as sram_ctrl's (buf_4, buf_8, buf_16); their inputs set the code"]
    for k in range(3):
        lines += buffered(f"u{k}", "0", f"ud{k}", K_SOURCES[k])
    lines += ["* sram_rowdec's row select: nand3_2 of two predecoded lines and WLEN, 16 on WLEN; row 0",
              "* selected (address 0), the other 15 with a predecoded line low",
              "xs0 vdd vdd wlen 0 0 vdd vdd sb0 sky130_fd_sc_hd__nand3_2"]
    lines += [f"xs{i} 0 vdd wlen 0 0 vdd vdd sbx{i} sky130_fd_sc_hd__nand3_2" for i in range(1, 16)]
    lines += ["xd0 sb0 ud0 ud1 ud2 wl0 vdd 0 sram_wldrv", "xdr rsel_b ud0 ud1 ud2 rwl vdd 0 sram_wldrv",
              "* RWL's load in sram_rowdec (NMOS gate W 2.0 L 1.0)",
              "xcrwl 0 rwl 0 0 sky130_fd_pr__nfet_01v8 w=2.0 l=1.0 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1",
              "* WL0's load: the 16 cells of row 0 (column 0 read, the others on precharged bitlines) and",
              "* the dummy column's cell; column 0's other 15 cells with their wordlines low"]
    cells = ["xc0 bl0 blb0 wl0 vdd 0 sram_cell6t"]
    cells += [f"xc{j} vdd vdd wl0 vdd 0 sram_cell6t" for j in range(1, N)] + ["xdl vdd vdd wl0 vdd 0 sram_cell6t"]
    cells += [f"xk{r} bl0 blb0 0 vdd 0 sram_cell6t" for r in range(1, N)]
    cells += ["* RWL's load and RBL: 4 replica halves on RWL (Q held at 0), 12 on VSS, 4 dummy cells on RWL"]
    cells += [f"xr{r} rbl {'rwl' if r < 4 else '0'} rq{r} vdd vdd vdd 0 sram_half6t" for r in range(N)]
    cells += [f"xdr{r} vdd vdd rwl vdd 0 sram_cell6t" for r in range(4)]
    lines += cells
    inst = [c.split()[0] for c in cells if c.split()[-1] == "sram_cell6t"]
    lines += ["* every cell starts with Q = 0 on its BL side", ".ic " + " ".join(f"v({x}.q)=0 v({x}.qb)={{vdd}}" for x in inst)]
    lines += ["* column 0's slice (write driver off) and sense amplifier (SAE low) as loads",
              "xcol0 bl0 blb0 pre_b 0 0 vdd 0 sram_colio", "xsa0 bl0 blb0 0 q0 vdd 0 sram_sa",
              "* the replica bitline's loads in sram_ctrl: its precharge PMOS (W 1.0 L 0.15), the trip",
              "* inv_2, the inv_1 and the SAE nand3_4 behind it, its load (NMOS gate W 0.42 L 1.0)",
              "xcrbl 0 rbl 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1",
              "xprbl rbl pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1",
              "xtr1 rbl 0 0 vdd vdd trip sky130_fd_sc_hd__inv_2",
              "xtr2 trip 0 0 vdd vdd tripb sky130_fd_sc_hd__inv_1",
              "xsan vdd vdd trip 0 0 vdd vdd sae_b sky130_fd_sc_hd__nand3_4"]
    if any(caps.values()):
        lines += ["* the extracted array's capacitance on these nets (its wires), to ground"]
        lines += [f"cw_{net} {net} 0 {value:.5g}" for net, value in caps.items() if value > 0]
    if cbl:
        lines += [f"icbl bl0 0 pwl(0 0 {T_CBL[0]:.4g} 0 {T_CBL[0] + 0.1e-9:.4g} {I_CBL:.4g} "
                  f"{T_CBL[1]:.4g} {I_CBL:.4g} {T_CBL[1] + 0.1e-9:.4g} 0)"]
    lines += [".save v(wlen) v(rsel_b) v(wl0) v(rwl) v(trip) v(rbl) v(bl0) v(blb0) v(vddb)",
              ".control", "set num_threads=1", "option klu"]
    if cbl:
        lines += [f"tran 10p {T_STOP:.4g} 0 50p",
                  f"meas tran v1 find v(bl0) at={T_CBL[0]:.4g}", f"meas tran v2 find v(bl0) at={T_CBL[1] + 0.1e-9:.4g}",
                  f"let c_bl_ff = 1e15 * {I_CBL * (T_CBL[1] - T_CBL[0] + 0.1e-9):.5g} / (v1 - v2)",
                  'echo "c_bl_ff = $&c_bl_ff"']
    for c in codes:
        td = f"td={T_PRE - 0.5e-9:.4g}"
        lines += [f"alter vs_u{k} = {vdd if c >> k & 1 else 0:.6g}" for k in range(3)]
        lines += [f"tran 5p {T_STOP:.4g} 0 20p",
                  "meas tran vsup find v(vddb) at=1n", "let half = vsup / 2",
                  f"meas tran vbl0 find v(bl0) at={T_PRE:.4g}", f"meas tran vrbl0 find v(rbl) at={T_PRE:.4g}",
                  f"meas tran twlen when v(wlen)=$&half rise=1 {td}",
                  f"meas tran twl when v(wl0)=$&half rise=1 {td}",
                  f"meas tran trsel when v(rsel_b)=$&half fall=1 {td}",
                  f"meas tran trwl when v(rwl)=$&half rise=1 {td}",
                  f"meas tran ttrip when v(trip)=$&half rise=1 {td}",
                  "meas tran vtrip find v(rbl) at=$&ttrip",
                  f"meas tran wlmax max v(wl0) from={T_PRE:.4g} to={T_STOP:.4g}",
                  "* the read column's split when SAE would rise (TRIP + the control's TRIP to SAE)",
                  f"let tsae = ttrip + {t_trip_sae * 1e-9:.5g}",
                  "meas tran vbl find v(bl0) at=$&tsae", "meas tran vblb find v(blb0) at=$&tsae",
                  f"let a{c} = 1e9 * (twl - twlen)", f"let b{c} = 1e9 * (trwl - trsel)",
                  f"let t{c} = 1e9 * (ttrip - trwl)", f"let v{c} = 1000 * vtrip",
                  f"let w{c} = 1000 * (vsup - wlmax)", f"let s{c} = 1000 * abs(vblb - vbl)",
                  f"let p{c} = 1000 * (vsup - min(vbl0, vrbl0))",
                  f'echo "t_wlen_wl_c{c}_ns = $&a{c}"', f'echo "t_rsel_rwl_c{c}_ns = $&b{c}"',
                  f'echo "t_rwl_trip_c{c}_ns = $&t{c}"', f'echo "v_trip_c{c}_mv = $&v{c}"',
                  f'echo "wl_under_c{c}_mv = $&w{c}"', f'echo "split_block_c{c}_mv = $&s{c}"',
                  f'echo "precharge_short_c{c}_mv = $&p{c}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def row(folder, header, netlist, vdd, t_trip_sae):
    array, caps = array_caps(Path(netlist).read_text())
    text = row_deck(header, netlist, vdd, range(8), caps, t_trip_sae=t_trip_sae)
    need = [f"{n}_c{c}_{u}" for c in range(8) for n, u in
            (("t_wlen_wl", "ns"), ("t_rsel_rwl", "ns"), ("t_rwl_trip", "ns"), ("v_trip", "mv"),
             ("split_block", "mv"), ("precharge_short", "mv"))]
    figs = ngspice(folder, "row.sp", text, need)
    for c in range(8):
        if figs[f"precharge_short_c{c}_mv"] > 5:
            fail(f"row.sp: a bitline {figs[f'precharge_short_c{c}_mv']:.1f} mV short of VDD when the read starts")
    cbl = ngspice(folder, "cbl.sp", row_deck(header, netlist, vdd, [], caps, cbl=True), ["c_bl_ff"])
    return figs, cbl["c_bl_ff"], array, caps


def sense(folder, header, netlist):
    lines = (ROOT / "benches/blk_sa.sp").read_text().splitlines()
    if not any(re.match(r"^\.param split=\S+", line) for line in lines):
        fail("benches/blk_sa.sp has no .param split line")
    out = []
    for split in SPLITS:
        deck = [re.sub(r"^\.param split=\S+", f".param split={split}", line) for line in lines]
        figs = ngspice(folder, f"sa_{int(split * 1000)}.sp", with_models(deck, header, netlist), ["sae_to_q_ns"])
        out.append(figs["sae_to_q_ns"])
    t_lo, t_hi = out       # at the small and at the large split
    tau = (t_lo - t_hi) / math.log(SPLITS[1] / SPLITS[0])
    return t_lo, tau, out


def monitor(folder, header, netlist, vdd):
    """The replica's flip level as an underdrive: it flips for any smaller one. The bisection
    ends near 0 when the replica holds even at the full wordline (then no code flips it: 0),
    and near its top when it flips at the deepest level searched (then every code flips it)."""
    rep_net = folder / "cells_replica.spice"
    rep_net.write_text(tracking.replica_netlist(netlist))
    dv_rep, cmp_full, cmp_deep = tracking.replica_level(folder, header, rep_net)
    if cmp_full < vdd / 2:
        dv_rep = 0.0
    elif cmp_deep > vdd / 2:
        dv_rep = 1e6
    return dv_rep, cmp_full > vdd / 2, cmp_deep > vdd / 2


# ---------------------------------------------------------------- (b) parameters
def table(name, unit, values):
    cases = " ".join(f"{c}: {name} = {v:.6g};" for c, v in enumerate(values[:7]))
    return (f"function automatic real {name}(input logic [2:0] c);  // {unit}\n"
            f"  case (c) {cases} default: {name} = {values[7]:.6g}; endcase\nendfunction\n")


def write_params(path, p):
    text = ["// Tacryn model parameters: block simulations at one corner (benches/model.py writes this file).",
            f"// corner {p['corner']}, {p['vdd']} V, {p['temp']} C; array cell {p['array']}",
            f"localparam real P_VDD = {p['vdd']:.6g};",
            f"localparam real T_CLK_WLEN_NS = {p['t_clk_wlen']:.6g};",
            f"localparam real T_CLK_RSEL_NS = {p['t_clk_rsel']:.6g};",
            f"localparam real T_TRIP_SAE_NS = {p['t_trip_sae']:.6g};",
            f"localparam real C_BL_FF = {p['c_bl']:.6g};",
            f"localparam real SA_LO_MV = {1000 * SPLITS[0]:.6g};",
            f"localparam real SA_HI_MV = {1000 * SPLITS[1]:.6g};",
            f"localparam real T_SA_LO_NS = {p['t_sa_lo']:.6g};",
            f"localparam real TAU_SA_NS = {p['tau_sa']:.6g};",
            f"localparam real DV_FLIP_MV = {p['dv_flip']:.6g};",
            table("dv_mv", "mV", p["dv"]), table("i_read_ua", "uA", p["i_read"]),
            table("t_wlen_wl_ns", "ns", p["t_wlen_wl"]), table("t_rsel_rwl_ns", "ns", p["t_rsel_rwl"]),
            table("t_rwl_trip_ns", "ns", p["t_rwl_trip"])]
    path.write_text("\n".join(text) + "\n")


# ---------------------------------------------------------------- (c) the model in Icarus
def run_model(folder):
    vvp = folder / "tacryn_model.vvp"
    sources = [ROOT / "model/tacryn_model_tb.sv", ROOT / "model/tacryn_model.sv",
               ROOT / "rtl/tacryn_cal.sv", ROOT / "model/tacryn_monitor_model.sv"]
    done = subprocess.run(["iverilog", "-g2012", "-I", str(folder), "-o", str(vvp), *map(str, sources)],
                          capture_output=True, text=True)
    if done.returncode:
        fail(f"iverilog failed: {done.stderr.strip()[:400]}")
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model_icarus.log").write_text(done.stdout + done.stderr)
    figs = {k: float(v) for k, v in re.findall(r"^(model_\w+) = (\S+)$", done.stdout, re.M)}
    need = {"model_access_ns", "model_code", "model_search_code", "model_cal_ok", "model_read_errors",
            "model_split_mv"}
    if done.returncode or need - figs.keys():
        fail(f"the model's run failed or printed no {sorted(need - figs.keys())}; see {folder / 'model_icarus.log'}")
    return figs


# ---------------------------------------------------------------- (d) the transistor access deck
def access_deck(folder, header, netlist):
    # ACCESS_WHOLE=1: the deck on the whole extracted array (make timing-compare), not its cut
    whole = os.environ.get("ACCESS_WHOLE", "") == "1"
    plan, lines = gen_macro.access(trim=None) if whole else gen_macro.access()
    listed = subckts(Path(netlist).read_text())
    top = None
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        m = re.match(r"\s*\.include\s+\.\./(\S+)", line, re.I)
        if m:
            path = ROOT / m.group(1)
            if not path.is_file():
                fail(f"the access deck includes {m.group(1)}, which is missing")
            defined = subckts(path.read_text())
            if defined and defined <= listed:
                continue                      # a listed cell: the bench's netlist has it
            if defined & listed:
                fail(f"{m.group(1)} is partly listed: {sorted(defined - listed)}")
            if not re.search(r"^\s*\.subckt\s+tacryn\S*\s", path.read_text(), re.M | re.I):
                fail(f"the access deck needs {m.group(1)} ({sorted(defined)}), which the bench does not list")
            top = path
            out.append(f".include {path}")
            continue
        # the search RTL: a link in the run folder (ngspice lowers the case of a sim_args path)
        out.append(line.replace("$ROOT/build/rtl/tacryn_cal.vvp", "./cal_rtl.vvp"))
    if top is None:
        fail("the access deck includes no top level")
    return "\n".join(out) + "\n", top


def transistor_access(folder, header, netlist):
    rtl = ROOT / "build/rtl/tacryn_cal.vvp"
    if not rtl.exists():
        fail(f"{rtl} is missing: make rtl")
    link = folder / "cal_rtl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(rtl)
    text, top = access_deck(folder, header, netlist)
    return ngspice(folder, "access.sp", text, ["t_access_ns", "read_errors", "read_code"]), top


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    model_only = os.environ.get("MODEL_ONLY", "") == "1"

    dv = legs(folder, header, netlist)
    i_read, cell_flips = cell(folder, header, netlist, vdd, dv)
    timing = ctrl(folder, header, netlist)
    rowf, c_bl, array, caps = row(folder, header, netlist, vdd, timing["t_trip_sae_ns"])
    t_sa_lo, tau_sa, t_sa = sense(folder, header, netlist)
    dv_flip, flips_full, flips_deep = monitor(folder, header, netlist, vdd)

    p = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd": vdd, "temp": os.environ.get("SIGNOFF_TEMP", "?"),
         "array": array, "t_clk_wlen": timing["t_clk_wlen_ns"],
         "t_clk_rsel": timing["t_clk_rsel_ns"], "t_trip_sae": timing["t_trip_sae_ns"],
         "c_bl": c_bl, "t_sa_lo": t_sa_lo, "tau_sa": tau_sa, "dv_flip": dv_flip, "dv": dv, "i_read": i_read,
         "t_wlen_wl": [rowf[f"t_wlen_wl_c{c}_ns"] for c in range(8)],
         "t_rsel_rwl": [rowf[f"t_rsel_rwl_c{c}_ns"] for c in range(8)],
         "t_rwl_trip": [rowf[f"t_rwl_trip_c{c}_ns"] for c in range(8)]}
    for key in ("t_clk_wlen", "t_clk_rsel", "t_trip_sae", "c_bl", "t_sa_lo"):
        if not p[key] > 0:
            fail(f"parameter {key} = {p[key]} is not positive")
    write_params(folder / "tacryn_model_params.svh", p)
    m = run_model(folder)
    code = int(m["model_code"])             # the code of the reads: the access deck's test code

    if not model_only:
        figs, top = transistor_access(folder, header, netlist)
        tran = figs["t_access_ns"]
        if not tran > 0:
            fail(f"t_access_ns = {tran}")
        if int(figs["read_code"]) != code:
            fail(f"the transistor deck read at code {int(figs['read_code'])}, the model at {code}")
        print(f"model_access_ns = {m['model_access_ns']:.4f}")
        print(f"tran_access_ns = {tran:.4f}")
        print(f"access_error_pct = {100 * abs(m['model_access_ns'] - tran) / tran:.3f}")
        print(f"tran_read_errors = {int(figs['read_errors'])}")
    else:
        print(f"model_access_ns = {m['model_access_ns']:.4f}")
    print(f"read_code = {code}")
    print(f"code = {int(m['model_search_code'])}")
    print(f"cal_ok = {int(m['model_cal_ok'])}")
    print(f"flip_t = {int(m['model_flip_t'])}")
    print(f"model_read_errors = {int(m['model_read_errors'])}")
    print(f"search_clocks = {int(m['model_cal_clocks'])}")
    print(f"dv_flip_mv = {dv_flip:.2f}")
    print(f"replica_flips_full = {int(flips_full)}")
    for c in range(8):
        print(f"dv_code{c}_mv = {dv[c]:.2f}")
    print(f"i_read_ua = {i_read[code]:.3f}")
    print(f"i_read_code0_ua = {i_read[0]:.3f}")
    print(f"cell_flips_codes = {cell_flips}")
    print(f"wl_high_mv = {1000 * m['model_wl_high_v']:.1f}")
    print(f"split_mv = {m['model_split_mv']:.1f}")
    print(f"c_bl_ff = {c_bl:.2f}")
    print(f"t_clk_wlen_ns = {timing['t_clk_wlen_ns']:.4f}")
    print(f"t_clk_rsel_ns = {timing['t_clk_rsel_ns']:.4f}")
    print(f"t_rsel_rwl_ns = {p['t_rsel_rwl'][code]:.4f}")
    print(f"t_rwl_trip_ns = {p['t_rwl_trip'][code]:.4f}")
    print(f"v_trip_mv = {rowf[f'v_trip_c{code}_mv']:.1f}")
    print(f"t_trip_sae_ns = {timing['t_trip_sae_ns']:.4f}")
    print(f"t_sae_ns = {m['model_t_sae_ns']:.4f}")
    print(f"t_sa_100mv_ns = {t_sa[0]:.4f}")
    print(f"t_sa_1000mv_ns = {t_sa[1]:.4f}")
    for net, value in caps.items():
        print(f"c_wire_{net}_ff = {1e15 * value:.3f}")


if __name__ == "__main__":
    main()
