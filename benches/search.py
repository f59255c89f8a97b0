"""search: the start-up search against a sweep of the eight codes

Printed figures and design argument: doc/benches_sampled.md, section search.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

PERIOD = 20e-9          # 50 MHz
EDGE = 200e-12          # bench input edges
RELEASE = 40e-9         # reset release, on a falling clock edge
FIRST_EDGE = 50e-9      # the first rising edge after it
MAX_CLOCKS = 48         # the search must end by then; the run is a little longer
RTL = Path("build/rtl/tacryn_cal.vvp")
TRIAL_INC = Path("benches/cal_trial.inc")   # one trial: monitor, drivers, written state
SAR_INC = Path("benches/cal_sar.inc")       # snm_cal's SAR sequence

# the trial's run, CMP's reading and STROBE's rise are cal_trial.inc's $trial_stop, $trial_max,
# $trial_take and $trial_strobe


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.3f}n {v}" for t, v in points) + ")"


def clock_pwl(stop):
    points, t = [(0, 0)], PERIOD / 2
    while t < stop:
        points += [(t, 0), (t + EDGE, "{vdd}"), (t + PERIOD / 2, "{vdd}"), (t + PERIOD / 2 + EDGE, 0)]
        t += PERIOD
    return pwl(points)


def buffer(name, source, node):
    return [f"v{name} {name}_a 0 {source}", f"xb{name} {name}_a vss vss vdd vdd {node} sky130_fd_sc_hd__buf_4"]


COMMON = """.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
.csparam vddc = {{vdd}}
* the monitor's own supply, to read its current
vmon vddm vdd 0
"""
# the written replica (S0 = 0 alone picks the state; see cal_trial.inc) and an idle comparator latch
IC = ".ic v(xm.s0)=0 v(xm.xc.qf)=0 v(xm.xc.qn)={vdd}"


def search_deck(header, netlist, folder):
    stop = FIRST_EDGE + (MAX_CLOCKS + 1) * PERIOD
    lines = ["search: the RTL through d_cosim, the monitor's transistors in the loop",
             COMMON.format(header=header, netlist=netlist),
             # the run folder gets a link to the compiled RTL (ngspice lowers a sim_args path's case)
             '.model tacryn_cal_rtl d_cosim(simulation="ivlng" sim_args=["./cal_rtl.vvp"] delay=100p)']
    lines += buffer("clk", clock_pwl(stop), "clk")
    lines += buffer("rst", pwl([(0, 0), (RELEASE, 0), (RELEASE + EDGE, "{vdd}")]), "rst_n")
    lines += buffer("tlo", "0", "tlo")   # TM and TC low: the search
    lines += ["xc clk rst_n cmp tlo tlo tlo tlo en wr0 trial strobe code0 code1 code2 cal_done cal_ok vdd vss tacryn_cal_cosim",
              "xm en wr0 trial code0 code1 code2 strobe cmp vddm vss sram_monitor",
              "* CAL_DONE, CAL_OK, CODE each drive a kit gate input as in the macro",
              "xl0 code0 vss vss vdd vdd nc0 sky130_fd_sc_hd__inv_1",
              "xl1 code1 vss vss vdd vdd nc1 sky130_fd_sc_hd__inv_1",
              "xl2 code2 vss vss vdd vdd nc2 sky130_fd_sc_hd__inv_1",
              "xl3 cal_done vss vss vdd vdd ncd sky130_fd_sc_hd__inv_1",
              "xl4 cal_ok vss vss vdd vdd nco sky130_fd_sc_hd__inv_1",
              IC,
              ".save v(cal_done) v(cal_ok) v(code0) v(code1) v(code2) v(en) i(vmon) v(strobe) v(xm.s0)",
              ".control", "set num_threads=1",
              "let half = vddc / 2",
              "let t_end = 0",
              "* the run ends 10 ns after CAL_DONE (its horizon stays MAX_CLOCKS clocks)",
              "stop when v(cal_done) > $&half",
              f"tran 0.1n {stop:.4g}",
              "let t_end = time[length(time) - 1] + 10n",
              "delete all",
              "stop when time = $&t_end",
              "resume",
              "meas tran t_done when v(cal_done)=$&half rise=1",
              "let at = t_done + 5n",
              "meas tran v_c0 find v(code0) at=$&at",
              "meas tran v_c1 find v(code1) at=$&at",
              "meas tran v_c2 find v(code2) at=$&at",
              "meas tran v_ok find v(cal_ok) at=$&at",
              f"meas tran i_srch min i(vmon) from={RELEASE:.4g} to=$&t_done",
              f"meas tran i_avg avg i(vmon) from={RELEASE:.4g} to=$&t_done",
              f"let clocks = floor((t_done - {FIRST_EDGE:.4g}) / {PERIOD:.4g} + 0.5) + 1",
              "let i_srch_ua = 1e6 * abs(i_srch)",
              "let i_avg_ua = 1e6 * abs(i_avg)",
              'echo "rtl_v_code0 = $&v_c0"',
              'echo "rtl_v_code1 = $&v_c1"',
              'echo "rtl_v_code2 = $&v_c2"',
              'echo "rtl_v_ok = $&v_ok"',
              'echo "rtl_vdd = $&vddc"',
              'echo "rtl_clocks = $&clocks"',
              'echo "rtl_i_peak_ua = $&i_srch_ua"',
              'echo "rtl_i_avg_ua = $&i_avg_ua"',
              "* S0 at each strobe of the search (R-18), read by search.py",
              "wrdata rtl_s0.txt v(strobe) v(xm.s0)",
              ".endc", ".end"]
    path = folder / "search.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_deck(header, netlist, folder, temps):
    """Codes 0..7 through cal_trial.inc at each temperature of temps (the row's first): the code
    that holds, and S0 at each strobe (R-18)."""
    lines = ["search: codes 0..7 through the trial of benches/cal_trial.inc on the same monitor",
             COMMON.format(header=header, netlist=netlist),
             f".include {TRIAL_INC.resolve()}",
             ".save i(vmon) v(xm.vref) v(xm.s0)",
             ".control", "set num_threads=1",
             "let code_sweep = -1", "let held = 0", "let nonmono = 0", "let ipk = 0", "let kick = 0",
             "let cc = 0", "let b0 = 0", "let b1 = 0", "let b2 = 0", "let kt = 0", "let s0m = vddc",
             "let s0d = 0",
             "* the reference tap 1 ns before the strobe, where the kick is measured from",
             "let t_pre = $trial_strobe - 1n",
             f"foreach tc {' '.join(str(t) for t in temps)}",
             "  let cc = 0", "  let code_sweep = -1", "  let held = 0", "  let nonmono = 0",
             "  while cc < 8",
             "    * the sources are the complements of the code's bits (inverter drivers)",
             "    let b0 = (1 - cc % 2) * vddc", "    let b1 = (1 - floor(cc / 2) % 2) * vddc",
             "    let b2 = (1 - floor(cc / 4)) * vddc",
             "    alter vc0 = $&b0", "    alter vc1 = $&b1", "    alter vc2 = $&b2",
             "    option temp = $tc",
             "    tran 0.2n $trial_stop 0 $trial_max",
             "    meas tran v_cmp find v(cmp) at=$trial_take",
             "    meas tran s0_st find v(xm.s0) at=$trial_strobe",
             "    meas tran i_min min i(vmon) from=0 to=$trial_take",
             "    meas tran vref0 find v(xm.vref) at=$&t_pre",
             "    meas tran vref_hi max v(xm.vref) from=$trial_strobe to=$trial_take",
             "    meas tran vref_lo min v(xm.vref) from=$trial_strobe to=$trial_take",
             "    if vref_hi - vref0 gt kick",
             "      let kick = vref_hi - vref0",
             "    end",
             "    if vref0 - vref_lo gt kick",
             "      let kick = vref0 - vref_lo",
             "    end",
             "    let s0d = abs(s0_st - vddc / 2)",
             "    if s0d lt s0m",
             "      let s0m = s0d",
             "    end",
             "    let flip = 0",
             "    if v_cmp gt vddc / 2",
             "      let flip = 1",
             "    end",
             "    if abs(i_min) gt ipk",
             "      let ipk = abs(i_min)",
             "    end",
             "    if flip eq 0",
             "      if code_sweep lt 0",
             "        let code_sweep = cc",
             "      end",
             "      let held = 1",
             "    else",
             "      if held eq 1",
             "        let nonmono = nonmono + 1",
             "      end",
             "    end",
             '    echo "sweep temp $tc code $&cc flip $&flip s0_strobe $&s0_st"',
             "    let cc = cc + 1",
             "  end",
             "  if code_sweep lt 0",
             "    let code_sweep = 7",
             "  end",
             '  echo "sweep_result $tc $&code_sweep $&nonmono"',
             "  let kt = kt + 1",
             "end",
             "let i_peak_ua = 1e6 * ipk",
             "let kick_mv = 1000 * kick",
             "let s0m_v = s0m",
             'echo "sweep_kick_mv = $&kick_mv"',
             'echo "sweep_s0_margin_v = $&s0m_v"',
             'echo "sweep_i_peak_ua = $&i_peak_ua"',
             ".endc", ".end"]
    path = folder / "sweep.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def sequence_deck(header, netlist, folder, temp):
    """snm_cal's own sequence (cal_trial.inc, cal_sar.inc) at the row's temperature."""
    lines = ["search: snm_cal's SAR sequence on the same monitor, no mismatch",
             COMMON.format(header=header, netlist=netlist),
             ".control", "set num_threads=1", f"set cal_temps = ( {temp} )",
             "let s_b0 = 0", "let s_b1 = 0", "let s_b2 = 0", "let i_off_ua = 0", ".endc",
             f".include {TRIAL_INC.resolve()}",
             f".include {SAR_INC.resolve()}",
             ".save i(vmon)",
             ".control",
             'echo "seq_code = $&code_a"',
             'echo "seq_ok = $&ok_a"',
             "* the monitor off after the search (EN low, WR0 TRIAL STROBE low, CODE = the code",
             "* found, at the row's temperature): its static leakage from the operating point.",
             "option temp = $trow_s",
             "let s_b0 = (1 - code_a % 2) * vddc",
             "let s_b1 = (1 - floor(code_a / 2) % 2) * vddc",
             "let s_b2 = (1 - floor(code_a / 4)) * vddc",
             "alter vc0 = $&s_b0", "alter vc1 = $&s_b1", "alter vc2 = $&s_b2",
             "alter ven = $&vddc",
             "alter @vwr[pwl] = [ 0 $&vddc 1 $&vddc ]",
             "alter @vtr[pwl] = [ 0 $&vddc 1 $&vddc ]",
             "alter @vst[pwl] = [ 0 $&vddc 1 $&vddc ]",
             "tran 1n 100n 0 5n",
             "meas tran i_off avg i(vmon) from=0 to=100n",
             "let i_off_ua = 1e6 * abs(i_off)",
             'echo "seq_i_off_ua = $&i_off_ua"',
             ".endc", ".end"]
    path = folder / "sequence.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def s0_at_strobes(path, vdd):
    """S0 at each rising edge of STROBE (VDD/2) in the RTL deck's wrdata (time, strobe, time, s0)."""
    rows = [[float(x) for x in line.split()] for line in path.read_text().splitlines() if line.strip()]
    out = []
    for a, b in zip(rows, rows[1:]):
        if a[1] < vdd / 2 <= b[1]:
            f = (vdd / 2 - a[1]) / (b[1] - a[1])
            out.append(a[3] + f * (b[3] - a[3]))
    return out


def run(deck, folder, raw=False):
    """Run one deck; its figures as a dict (its output with raw). Any ngspice error ends the bench."""
    log = deck.with_suffix(".log")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    log.write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines()
              if re.match(r"\s*(Error|.*\berror\b)", line, re.I) or "failed" in line.lower() and "meas" in line.lower()]
    if done.returncode or errors:
        sys.exit(f"search: {deck.name} failed: {errors[:3] or done.returncode}; see {log}")
    if raw:
        return done.stdout
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not RTL.exists():
        sys.exit(f"search: {RTL} is missing: build it with iverilog -g2012 -o {RTL} rtl/tacryn_cal.sv")
    link = folder / "cal_rtl.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(RTL.resolve())
    rtl = run(search_deck(header, netlist, folder), folder)
    row_temp = float(os.environ["SIGNOFF_TEMP"])
    temps = [row_temp] + [t for t in (0.0, 85.0) if t != row_temp]
    sweep_log = run(sweep_deck(header, netlist, folder, [f"{t:g}" for t in temps]), folder, raw=True)
    sweep = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", sweep_log, re.M)}
    results = {float(t): (int(float(c)), int(float(n)))
               for t, c, n in re.findall(r"^sweep_result (\S+) (\S+) (\S+)$", sweep_log, re.M)}
    sequence = run(sequence_deck(header, netlist, folder, os.environ["SIGNOFF_TEMP"]), folder)
    need = ({"rtl_v_code0", "rtl_v_code1", "rtl_v_code2", "rtl_v_ok", "rtl_vdd", "rtl_clocks", "rtl_i_peak_ua", "rtl_i_avg_ua"} - rtl.keys()
            | {"sweep_i_peak_ua", "sweep_kick_mv", "sweep_s0_margin_v"} - sweep.keys()
            | {f"sweep_result at {t:g} C" for t in temps if t not in results}
            | {"seq_code", "seq_ok", "seq_i_off_ua"} - sequence.keys())
    if need:
        sys.exit(f"search: no figure {sorted(need)}")
    vdd = rtl["rtl_vdd"]
    strobes = s0_at_strobes(folder / "rtl_s0.txt", vdd)
    if len(strobes) < 3:
        sys.exit(f"search: {len(strobes)} strobes in the RTL's search (at least 3)")
    high = {name: rtl[f"rtl_v_{name}"] > vdd / 2 for name in ("code0", "code1", "code2", "ok")}
    code, (code_sweep, nonmono) = high["code0"] + 2 * high["code1"] + 4 * high["code2"], results[row_temp]
    print(f"code = {code}")
    print(f"code_sweep = {code_sweep}")
    code_sequence = int(sequence["seq_code"])
    print(f"code_sequence = {code_sequence}")
    print(f"code_error_steps = {abs(code - code_sweep)}")
    print(f"sequence_error_steps = {code - code_sequence}")
    print(f"search_clocks = {int(rtl['rtl_clocks'])}")
    print(f"cal_ok = {int(high['ok'])}")
    print(f"sweep_nonmonotone = {nonmono}")
    # the mismatch-free monitor's code at both temperature ends, and how clearly the
    # replica rests flipped or held at the strobe: |S0 - VDD/2| over every sweep trial (eight
    # codes at each temperature) and every trial of the RTL's own search, in % of VDD
    print(f"code_cold = {results[0.0][0]}")
    print(f"code_hot = {results[85.0][0]}")
    print(f"code_cold_minus_hot = {results[0.0][0] - results[85.0][0]}")
    rtl_margin = min(abs(v - vdd / 2) for v in strobes)
    print(f"s0_strobe_rtl_pct = {100 * rtl_margin / vdd:.2f}")
    print(f"s0_strobe_margin_pct = {100 * min(rtl_margin, sweep['sweep_s0_margin_v']) / vdd:.2f}")
    print(f"i_off_ua = {sequence['seq_i_off_ua']:.4g}")
    print(f"i_peak_ua = {max(sweep['sweep_i_peak_ua'], rtl['rtl_i_peak_ua']):.4g}")
    print(f"i_avg_ua = {rtl['rtl_i_avg_ua']:.4g}")
    print(f"kick_mv = {sweep['sweep_kick_mv']:.4g}")


if __name__ == "__main__":
    main()
