# Tacryn: the search logic, its test mode, the macro benches and the model

The design argument of each file named below, one section a file; the files themselves open
with a title line. Figures name the run that made them.

## rtl/tacryn_cal.sv: the start-up search and the test mode

After reset the search finds the **smallest code that does not flip** the replica monitor
(`sram_monitor`). flip(c) is monotone: true for c below a threshold t, false from t on, with
t = 0..8 (t = 8: even code 7 flips).

SAR, one answer bit a trial, MSB first. The answer a = min(t, 7); its bit b is 1 exactly when
flip(code) for code = (bits of a above b) with bit b = 0 and every bit below b = 1:
trial 1: code 3; trial 2: code 1 or 5; trial 3: code 0, 2, 4 or 6. Only when all three flipped
(a = 7, so t is 7 or 8) a fourth trial checks code 7 itself: if it flips too, CAL_OK = 0 and
CODE = 7. The trial never tests "the last flipping code", so the answer is never one step too
weak.

A trial is six clocks (the monitor's flip test, DR-2):

| State | What happens |
|---|---|
| WR0 | full wordline, replica rewritten to S0 = 0 (the code is set at the start of WR0; the monitor holds its legs off while WR0 is high) |
| GAP | wordline off, legs settle to the trial code |
| TRIAL | wordline at the trial code, both replica bitlines at VDD |
| SETTLE | wordline off, the replica settles (flipped or held) |
| STROBE | the comparator fires; CMP is sampled at the end of this clock |
| DECIDE | the answer bit is taken; the next trial's code is set at the end of this clock |

Two clocks (PRE) with EN high come first, for the monitor's ladder taps to settle. After the
last trial one more WR0 (REST) rewrites the replica to S0 = 0, the state that the trials test,
so that it rests and ages in that state while the monitor is off (R-13). Clocks from reset
release to CAL_DONE: 2 + 3 x 6 + 3 = 23, or 29 with the check of code 7. CODE is final from the
REST clock on, two clocks before CAL_DONE (DR-8); EN drops one clock before CAL_DONE, which then
stays high until the next reset. Every output is a register reset to a known value.

**Reset.** The RTL's reset `rst_n` is asynchronous. In the macro it is not the pin RST_N but the
control's RST_S: RST_N taken by two falling-edge flip-flops (`cells/sram_ctrl.sp`, R-22), so it
falls and rises only just after CLK's fall, half a period before the next rising edge (the
recovery time is met by the same margin), and a reset never lands in the high phase, where the
accesses run. Its section below ("Reset and re-calibration") gives the latencies.

**Test mode (R-17).** Inputs TM and TC[2:0] are read in one state only, the first clock after
reset release (S_RESET). TM high there skips the search: CODE = TC and CAL_OK = 1 at the end of
that clock, then the search's own last two states, REST (WR0 and EN already low) and FINAL, so
CAL_DONE comes from its register three clocks after release, with CODE final two clocks before
it, as after a search (DR-8). EN, WR0, TRIAL and STROBE stay low throughout: the monitor is never
enabled. Since nothing else reads TM or TC, a change after that clock has no effect until the
next reset; no extra register holds them (CODE and the state do). TM low: the search exactly as
before, same outputs and clock count. The test mode lets the benches read at any code, code 7
above all (the deepest code a die may pick, the slowest read), and on silicon gives SNM against
code.

## cells/tacryn_cal_cosim.sp: the d_cosim wrapper

Icarus runs the compiled RTL (`build/rtl/tacryn_cal.vvp`, built by `make rtl`:
`iverilog -g2012 -o build/rtl/tacryn_cal.vvp rtl/tacryn_cal.sv`) through the d_cosim model
`tacryn_cal_rtl`, which the **deck** defines, since signoff puts the project's root in for `$ROOT`
in a deck but not in a cell's file (a card in the cell reaches ngspice as "$root/..." and wins):

    .model tacryn_cal_rtl d_cosim(simulation="ivlng"
    + sim_args=["$ROOT/build/rtl/tacryn_cal.vvp"] delay=1n)

delay 1 ns: the logic's clock to output, its registers and output buffers at the slow corner
(DR-8 names 0.3-1 ns), and longer than the whole-macro decks' 0.9 ns step ceiling. d_cosim cannot
run Icarus backwards: when Icarus's output lies more than `delay` before the end of an analog
step, d_cosim cuts the step back to it, and a cut step that the truncation test then rejects
lands before Icarus's time ("time reversal", which voids a run; `doc/failures.md`). With every
step shorter than the delay no step is cut, whatever the step control; the march runs at
`set xtrtol=3`, the timing decks at the XSPICE default trtol 1 (`benches/gen_macro.py`). One
input vector
`[clk rst_n cmp tm tc[2] tc[1] tc[0]]` and one output vector `[en wr0 trial strobe code[2]
code[1] code[0] cal_done cal_ok]`, in the module's port order, a bus left index first (Verilator's
vlnggen reorders ports; one vector each way keeps the order).

Inputs: adc bridges with one threshold, VDD/2, 50 ps delay (the XSPICE default of 1 ns is not a
gate). One threshold, no unknown band: with 0.3 / 0.7 VDD a clock edge that a time step caught in
the band reached Icarus as 0 -> X -> 1, two rising edges, and the search ran at twice the clock
(bench search, ff 1.4 V: 11 clocks, no WR0). Outputs: dac bridges with 100 ps edges into kit
`sky130_fd_sc_hd__buf_2` cells, so every analog pin sees a real driver, its edge and its supply
current. The bridges are referenced to ground: VSS is 0 V in every bench.

Ports: `CLK RST_S CMP TM TC0 TC1 TC2 EN WR0 TRIAL STROBE CODE0 CODE1 CODE2 CAL_DONE CAL_OK VDD
VSS`; RST_S, the reset into the RTL's `rst_n`, is the control's synchronized reset in the macro. Every deck that instantiates it drives TM and TC through a kit buffer: the macro's pins
(below), and `benches/search.py`, which ties them low (one buf_4 from a 0 V source).

## cells/gen_top.py: the top level, cells/tacryn.sp and cells/tacryn_pex.sp

One instance of each block, and the 16 column slices (precharge/write driver and sense amplifier)
repeated, one line each. `--pex` types the same top, named `tacryn_pex`, on `sram_array_pex`:
the cell whose Magic extraction the access benches simulate. Pins: supplies; CLK; RST_N (low:
idle and search reset; its rising edge starts the search, or the test mode; the control takes it
on CLK's fall and hands it on as RST_S, the search logic's reset); TM and TC0..TC2
(test mode, taken on the first clock after RST_S's release); CE, WE, A, D sampled at CLK rise once
CAL_DONE is high; Q held until the next read; CAL_DONE, CAL_OK, CODE from the search or the test
mode. Order: `VDD VSS CLK RST_N TM TC0 TC1 TC2 CE WE A0..A3 D0..D15 Q0..Q15 CAL_DONE CAL_OK
CODE0 CODE1 CODE2`.

## benches/gen_macro.py: the full-macro benches (fixture, march, access)

Each deck is a plain ngspice deck from one fixture: the top cell, its inputs (CLK, RST_N, TM,
TC0..2, CE, WE, A, D) through `sky130_fd_sc_hd__buf_4` cells driven by PWL sources with 200 ps
edges, each output loaded by a `sky130_fd_sc_hd__buf_2` input and 10 fF, a 50 MHz clock, RST_N
low through the first two falling edges (the power-up rule) and released a quarter period after
the third rising edge (`RESET_EDGE`), in the high phase, away from the falling edges on which the
control takes it; RST_S rises on the second fall after that, and the search (d_cosim RTL) or the
test mode starts on edge 5 (`SEARCH_START`), then the accesses of the bench. The start state
holds the synchronizer's two flip-flops in reset (an `.ic` on each kit dfrtn_1's master latch
node), as two falling edges with RST_N low leave them. TM and TC are low (the search) in the march; the
access, read_code7 and read_current decks run in test mode at code 7. The whole-macro decks take
`cells/tacryn.sp` on `sram_array_live`, the typed array without the 88 drawn dummy instances
whose every port is a rail (they load no net that moves; 516 kit devices, about 0.4 GB of a run),
and end with ngspice's `rusage space`, whose peak memory `tools/run_times.py` sums by bench.

**march** (`benches/march.sp`; rows `function_typical`, `function_corners`, `dr8_first_access`):
checkerboard written to all 16 words and each word read once, then the inverse. The second read
of every word (a quarter of the two-read march's time) is in `benches/march_two_reads.sp`, which
no row uses: `make dr7` runs it against the deceptive read-destructive fault that it is meant to
catch, and so far that fault does not flip within the read pulse (`dr7_deceptive_read`). The
march holds CE high with WE low through the search (DR-8's first access, `first_access_errors`)
and echoes a line when the reset is released, as the search settles and as each of its four
phases ends, each followed by ngspice's analysis time and transient iterations so far (its
profile: at tt 1.8 V the reset 29 s, the search and its wait 161 s, each block of 16 writes about
142 s and each block of 16 reads about 117 s; `signoff sim signoff/tacryn.toml march --corner tt
--at vdd=1.8`, seven other runs on the eight cores). `bl_split_min_mv`: the smallest split at
SAE over every read and column (the stored 1's bitline minus the other's at SAE's rise through
VDD/2), the margin on which a step control is judged: the march runs at xtrtol 3, and
`benches/march_loose.sp` (xtrtol 7, reltol 2e-3, no row) reads the same bits and codes with a
margin 62-182 % off at ss and sf 1.4 V (`make march-steps`; `doc/failures.md`). Its `search_clocks` counts rising edges
from the first after RST_S's rise to CAL_DONE's, both counted (the RTL's own count, as the row
`search_clocks` takes it from `benches/search.py`): 23; `release_clocks` counts them from RST_N's
release at the pin: 24 in this fixture (24 or 25 by where in the cycle RST_N rises). The march
keeps its wait: the first access on edge 35, 30 edges after the search's first (29 at most, with
the check of code 7).

**access** (`benches/access.sp`; row `read_access`, and the model bench's transistor deck):
test mode at code 7, the deepest code a die may pick and the slowest read, on the drawn array's
extraction cut as a characteriser cuts it (`tacryn_trim_access` on `sram_array_trim_access`,
below; the row names the extracted array). TM and TC = 7 stand from t = 0;
CAL_DONE comes on the third clock edge after RST_S's release (edge 7), and the accesses start on
the next one, `TM_FIRST` = 8 (the search's 460 ns are skipped; the synchronizer adds two clocks): words 5 and 10 written (AAAA, 5555), then read 5, 10, 5.
`t_access_ns`: clock 50 % to the last timed Q bit 50 % (on the cut array, bit 13, whose column
and both neighbours are whole; every bit's time is printed as `t_qN_ns`, and `slowest_bit`),
worst over the reads that flip every Q bit (the second and third). `read_errors`: Q bits read wrong, each read judged 1 ns before the next
clock edge (Q holds until then); a run whose CODE is not 7 through the reads counts every read
bit as an error. `read_code`: CODE during the reads. Then every wordline against CLK's fall
(R-22: the control takes the reset on that edge, so every pulse must end before it), on a uniform
grid after the measures above: `wl_end_read_ns` and `wl_end_write_ns`, the latest time after a
clock edge (at the source) with an array wordline above VDD/2 on a read and on a write (the
write's pulse ends at the write-done delay line, the read's at TRIP); `clk_fall_ns`, CLK's fall at
the macro pin, timed the same way; `wl_fall_margin_ns`, the smaller gap; `wl_clk_low_ns`, the time
with a wordline up while CLK is low. read_code7 prints the same.

**read_code7** (`benches/read_code7.sp`; row `r17_read_code7`, R-17): the same fixture and
figures with all 16 words written checkerboard (even words 5555, odd words AAAA), then all 16
read in order; the worst access over the 15 reads that flip every bit. Every row and bit is read,
so it runs on the cut that keeps every cell but the isolated dummy cells (`sram_array_trim_live`),
at trtol 1 (xtrtol 3 and xtrtol 2 moved its slowest read by -0.10 and +1.54 %, +1.34 and +0.87 %
at ss and ff: not taken).

**read_current** (`benches/read_current.sp`; row `read_current`): test mode at code 7 (every
leg of the selected row on, the legs' largest crowbar), two words written, then a read every
clock with every output toggling; the supply current averaged over ten reads. The schematic top
(the row says transistors; every bitline swings on each read), at xtrtol 3: a charge over ten
clocks, within 0.7 % of trtol 1 (+0.14 % at tt 1.8 V, +0.19 % at ss, +0.69 % at ff;
`benches/read_current_trtol1.sp`, no row). Ten reads kept: four differed by 0.93 %.

**The cut arrays** (`cells/array_trim.py`, R-29). A cut array is the drawn array with some cells'
devices left out and every wire kept, under its own cell name, simulated as its extraction:
`layout/array.py --trim NAME` draws it (a cut cell keeps its li stubs, contacts, met1 and met2 lines
and n-well; no diffusion, tap, poly, licon or implant), `cells/gen_array_trim.py` types the
schematic it is matched against, and `cells/gen_top.py --trim` types the top on it. For timing
only: the whole array is checked in `signoff/array.toml`, and the function rows run on the whole.
`access`: rows 5 and 10 whole with their dummy cells (the wordline's whole load), columns 12-14
whole, the replica column and RWL's dummy cells kept (3015 kit devices in the macro against 4707,
2.50 GB against 3.86 GB); `live`: every cell but the isolated dummies. On the whole extraction the
odd interior bits are the slowest, within 0.1 ps of each other, bit 13 the slowest at ss 1.4 V and
ff 1.95 V; the even bits are 0.2 % faster, bits 0 and 15 faster still. A column whose other cells
are cut reads 1.2-1.3 % slower (its neighbours' swing couples into a lighter bitline), so a cut
deck times only bits whose column and both neighbours are whole, and reads the others for errors.
Against the whole extraction the access is +0.09 % at ss 1.4 V and +0.19 % at ff 1.95 V
(`benches/access_whole.sp`, `benches/read_code7_whole.sp`, `ACCESS_WHOLE=1` for the model bench,
no rows; `make timing-compare` repeats the comparison).

## benches/model.py: the model bench

A command bench (signoff: `command = ".venv/bin/python benches/model.py"`). At the corner it is run at
(SIGNOFF_CORNER, SIGNOFF_VDD, SIGNOFF_TEMP) it writes its decks from `$SIGNOFF_HEADER` (models,
corner) and `$SIGNOFF_NETLIST` (the listed cells), runs them one after the other in
`$SIGNOFF_DIR` on one ngspice thread each, and

1. simulates the blocks of the read path:
   - legs: dV(code) for codes 0..7 (the deck of `benches/blk_wldrv_levels.sp`);
   - cell: one `sram_cell6t`'s read current at each code's wordline VDD - dV(code);
   - ctrl: `sram_ctrl`: CLK to WLEN, CLK to RSEL_B (the replica row's select), and TRIP (replica
     bitline inverter) to SAE; WLEN loaded by 16 NAND3 inputs (the decoder's), RSEL_B by the
     replica driver's gates, SAE by 16 sense amplifiers, PRE_B by 16 column slices;
   - row: the read path at each code: WLEN (from a kit nand2_4, as in `sram_ctrl`) through
     `sram_rowdec`'s row-select nand3_2 and `sram_wldrv` to WL0; RSEL_B (a kit nand3_2, as in
     `sram_ctrl`) through the replica row's `sram_wldrv` and its load to RWL; RWL to TRIP,
     the 4 replica halves pulling RBL into the control's precharge device and trip inverters
     (copied as loads). The array's loads are its cells (row 0's 16 and its dummy, column 0's
     16, the replica column's 16 halves, RWL's 4 dummies), column 0's `sram_colio` and `sram_sa`,
     and, when the listed array is extracted, its capacitors on BL0, BLB0, WL0, RWL and RBL.
     These cells carry the loads of the whole array (whose 2,000 devices would hold about 3.7 GB
     a run) with the same delays within 3 % at tt 1.4 V;
   - cbl: the same row deck with no wordline: 5 uA for 2 ns out of a precharged bitline gives its
     capacitance;
   - sa: the deck of `benches/blk_sa.sp` at 100 and 1000 mV of split: SAE to Q;
   - monitor: the replica's flip level (the bisection of `benches/tracking.py`);
2. writes the parameters (`tacryn_model_params.svh` in `$SIGNOFF_DIR`);
3. runs the model in Icarus (`model/tacryn_model_tb.sv`): the search with TM low (the code this
   corner's die picks), then the access deck's sequence in test mode at code 7, and takes its
   access time;
4. runs the transistor access deck that `benches/gen_macro.py` types (its `access()`, test mode at
   code 7; the listed cells come from `$SIGNOFF_NETLIST`, the top level from its own file) and
   takes `t_access_ns`; it fails if the deck's read code is not the model's, so that
   `model_access_error` compares like with like;
5. prints `model_access_ns`, `tran_access_ns`, `access_error_pct` = 100 |model - tran| / tran,
   `tran_read_errors`, `read_code` (7), `code` (the search's), and the main parameters at the
   read code (`dv_codeN_mv`, `flip_t`, `i_read_ua`, ...).

No cache: every run makes its own simulations. `MODEL_ONLY=1` in the environment skips step 4 and
the comparison (the supply and corner sweeps of `make model-sweeps`; never a row's run). It exits
non-zero when a simulation fails or a figure is missing.

## benches/model_sweeps.py: the model's sweep tables

Reads the logs of `MODEL_ONLY=1 signoff sim signoff/tacryn.toml model ...` (one line a point:
"model CORNER vdd=V: name=value, ...") and writes a CSV and a markdown table of the model's access
time (at the read code, 7), the read code, the searched code and the main parameters, one row a
point. It exits non-zero when a log holds no point or a point lacks the model's access time.

## model/tacryn_model.sv: the real-number model

Ports as `cells/tacryn.sp` (VDD and VSS are the supply pins; the supply's value is the parameter
P_VDD of the parameter file). Every number comes from block simulations at one corner, which the
bench (`benches/model.py`) writes into `tacryn_model_params.svh`:

| Parameter | What it is |
|---|---|
| dv_mv(c) | wordline underdrive of code c (legs against the driver, blk_wldrv_levels) |
| i_read_ua(c) | read current of one cell at the wordline VDD - dV(c), bitline at VDD |
| t_wlen_wl_ns(c) | WLEN to the accessed wordline at 50 % (row decoder and driver, code c) |
| t_rsel_rwl_ns(c) | RSEL_B (the control's replica row select, falling) to the replica wordline RWL at 50 % |
| t_rwl_trip_ns(c) | RWL at 50 % to the replica bitline's trip inverter output at 50 % (4 replica cells pull RBL; same legs, so it tracks the code) |
| T_CLK_WLEN_NS, T_CLK_RSEL_NS, T_TRIP_SAE_NS | CLK to WLEN, CLK to RSEL_B, TRIP to SAE (control) |
| C_BL_FF | a read bitline with its 16 cells, column slice and sense amplifier |
| T_SA_LO_NS, TAU_SA_NS | sense amplifier SAE to Q at the split SA_LO_MV, and its time constant (the blk_sa deck at SA_LO_MV and SA_HI_MV) |
| DV_FLIP_MV | the monitor's flip level: its replica flips for any underdrive below it |

Equations of a read (CLK rise, CE = 1, WE = 0, after CAL_DONE):

    WL high  = VDD - dV(code)
    t_WL     = T_CLK_WLEN + t_wlen_wl(code)
    t_SAE    = T_CLK_RSEL + t_rsel_rwl(code) + t_rwl_trip(code) + T_TRIP_SAE
    split    = min(I_read(code) (t_SAE - t_WL) / C_BL, VDD)        (uA ns / fF = V)
    t_SA     = T_SA_LO - TAU_SA ln(min(split, SA_HI) / SA_LO)       (held beyond SA_HI)
    t_access = t_SAE + t_SA     (CLK edge to the last Q bit; every bit sees the same path)

A split below SA_MIN_MV is a read that the sense amplifier can not trust: Q goes to X. A write
(WE = 1) runs at the full wordline (the legs are off) and always lands in the model; its margin
is the write_trip rows' business. Q holds between reads. Start-up: `rtl/tacryn_cal.sv` itself,
TM and TC included, against `tacryn_monitor_model`, whose flip threshold FLIP_T = the smallest
code c with dV(c) >= DV_FLIP_MV, 8 when none (VDD - dV(c) <= V_FLIP, the replica's flip level),
so the model's searched code is the RTL's SAR on it, and in test mode its code is TC. Reset: as
the control, RST_N passes two registers on CLK's falling edges (`rs1`, `rst_s`, both starting in
reset) and `rst_s` resets the RTL and the CAL_DONE register and gates the accesses, so an access
whose edge came before the reset was taken lands whole.

## model/tacryn_model_tb.sv: the model's bench

50 MHz clock (rising edges at k x 20 ns), RST_N released a quarter period after edge 3 (as the
decks), the search with TM low (its code and CAL_OK, `model_search_code` and `model_cal_ok`; its
clocks to CAL_DONE from RST_S's release, `model_cal_clocks`, and from RST_N's,
`model_release_clocks`). Then RST_N low a quarter period after an edge, through one falling edge,
with TM high and TC = 7, and `benches/access.sp`'s sequence from the fourth edge after RST_S's
release (CAL_DONE on the third): words 0..15 written checkerboard, then read 0..15, one access an edge,
inputs changed at the falling edge before their clock edge. Each read is judged 1 ns before the
next edge; the access time is the largest CLK edge to last Q change over the reads that flip every
Q bit, as the transistor deck times it. Prints `model_access_ns`, `model_code` (7, the read code),
`model_read_errors` (reads against the written words, and 16 if CAL_DONE or the code is wrong) and
the last read's wordline level, split and SAE time at code 7. Then a re-calibration (R-22): word 3
written 0F0F with RST_N low 0.5 ns after that write's edge and TM low, released a quarter period
after the next edge; the search reruns and every word is read back (`model_recal_code`,
`model_recal_errors`: the words read wrong).

## model/tacryn_monitor_model.sv: the monitor's model

The replica cell is rewritten to S0 = 0 by WR0 at the full wordline. During TRIAL its wordline
stands at VDD - dV(code) with both replica bitlines at VDD; it flips when that level is above the
replica's flip level V_FLIP, that is for every code below the flip threshold FLIP_T = the
smallest code c with VDD - dV(c) <= V_FLIP (8 when even code 7 flips). The parent
(`tacryn_model`) computes FLIP_T from the legs' dV table and the replica's flip level, both taken
from block simulations at the corner. The comparator fires on STROBE and holds its decision
(1 = flipped) until the next STROBE; with EN low it rests at 0.

## benches/logic_bench.sv: the search logic's self-checking bench

One search engine drives nine replica monitor models (`benches/logic_monitors.sv`), one for each
flip threshold FLIP_T = 0..8; the case under test picks whose CMP the search reads. Each monitor
sees every WR0, TRIAL and STROBE, so each keeps its own replica state as the real one would.

For every threshold t it checks a clean search, searches reset after each of their clocks (the
last one after CAL_DONE) then run from the start, and a search with TM raised (TC at the
complement of the answer) after the first clock:

- the answer: CODE = min(t, 7), CAL_OK = 0 only at t = 8;
- the trials: the codes of a reference SAR (3; 1 or 5; 0, 2, 4 or 6; 7 when all three flipped),
  and the monitor's answer at each strobe (flipped exactly when the code is below t);
- the protocol: each trial is WR0, GAP, TRIAL, SETTLE, STROBE, DECIDE, one clock each, with the
  code steady from WR0 to STROBE, WR0 before every TRIAL, STROBE after SETTLE, no two of WR0,
  TRIAL and STROBE at once, none of them with EN low;
- the end: CAL_DONE 23 clocks after reset release, 29 with the check of code 7; one more WR0 at
  the final code two clocks before CAL_DONE; EN low one clock before CAL_DONE; CODE, CAL_OK,
  CAL_DONE steady and EN, WR0, TRIAL, STROBE low after;
- a reset in mid-search: every output at its reset value while reset is held, and the search
  restarts from its first trial and finishes as a clean one does.

Then the test mode at every code k = 0..7: TM high and TC = k from before release, clean; with
TM falling and TC turning to ~k after the first clock; and reset after each of its clocks, then
run again. Each checks: no output unknown, EN, WR0, TRIAL and STROBE low at every clock; CAL_DONE
three clocks after release (within the search's 23); CODE = k and CAL_OK = 1 from one clock before
CAL_DONE on; all steady, the monitor off, four clocks after. Prints one line a threshold and one
a test code, then `cases = N` and `failures = N`. The routed netlist runs the same bench
(`flow/tacryn_cal/run.sh`, `SAMPLE_NS` = 9 with the kit's unit-delay cell models).

## benches/logic_reset.sv: the reset test

Sixteen rounds from a fixed seed. Each round first drives the inputs unknown and then at random:
CLK, RST_N, CMP, TM and TC at X, then at Z, then random values (0, 1, X, Z) and random clock edges
for a random number of steps, so that the search's registers start unknown (round 1, as at
power-up) or anywhere in a search (later rounds). Then RST_N falls, with the clock stopped and
CMP, TM and TC at X, and every output bit is checked; again after five clocks with the clock
running in reset (CMP, TM, TC random, X or Z); then RST_N rises with TM and TC at random 0 or 1
(a pin's level: the state taken at release is what they set; an unknown TM at release leaves the
state unknown, as it should), CMP from the monitor's model (flip threshold from the round), and
every output bit is checked at each clock until CAL_DONE and four clocks after; after the first
clock TM and TC go random, X or Z again, which must leave no output unknown. An output bit that
is X or Z at a check counts once. Prints `test_mode_rounds` (rounds released with TM high),
`checks = N` (output bits checked) and `unknown_outputs = N`.

## flow/tacryn_cal/constraint.sdc: the flow's constraints

50 MHz, 0.2 ns setup and 0.05 ns hold uncertainty, 5 % early and late derate on every cell and
net. Inputs CMP (from the monitor's comparator latch, decided 0.5 ns after STROBE rises, a clock
before it is sampled), RST_N (the macro's power-on reset), TM and TC (the macro's pins, taken on
the first clock after reset release), each driven by a kit buf_4, with a fifth of the period
outside and 0.1 ns on the fast side. Outputs: 10 fF each, a fifth of the period outside, none on
the fast side.

## tests/cases/cal_tb.sv and tests/test_cal_rtl.py: the search logic's pytest

For every flip threshold t = 0..8 (flip(c) = c < t, t = 8: code 7 flips too) the bench checks:
the final code is the smallest code that does not flip (7 when none), CAL_OK = (t <= 7); every
trial is WR0, then TRIAL, then STROBE, within 10 clocks, with CODE steady from WR0 to the strobe;
the trial codes are the SAR's; after the last strobe one more WR0 with EN high and the final code
(R-13); reset release to CAL_DONE <= 48 clocks; CODE final and EN low one clock before CAL_DONE;
no output unknown after reset (unknown: the XOR of the outputs is x; this Icarus returns 1 from
`$isunknown` of a known concatenation). Then the test mode at every code, with and without TM
and TC changed after the first clock (CODE = TC, CAL_OK = 1, the monitor never enabled, CAL_DONE
within 23 clocks, CODE final one clock before it), and a search with TM raised after release
(threshold 5: code 5 in 23 clocks). Prints one line a case, then `failures = N` and
`unknown_outputs = N`; `tests/test_cal_rtl.py` reads them.

## tests/test_model.py: the model's pytest

The model runs in Icarus on a hand-written parameter file whose access time is known by hand: the
search's code for four flip levels, then reads at the test code 7, whose access the test computes
from the equations above (and, with a code-dependent replica delay, differs from the searched
code's). The parameter and table code of `benches/model.py` reads known values and fails on
garbled ones; the access deck that the bench builds takes the listed cells, fails on an unlisted
block, and drives TM and TC0..2 high.

## Reads at code 7 (R-17): figures

Access deck in test mode at code 7 (every word written then read, extracted array), 1.4 V, each
corner's temperature: `signoff sim signoff/tacryn.toml access --corner C --at vdd=1.4`. Model:
`signoff sim signoff/tacryn.toml model --corner C --at vdd=1.4` (tt, ss); at ff, sf and fs the
model's figure is from `MODEL_ONLY=1 signoff sim signoff/tacryn.toml model --corner C --at
vdd=1.4` against the access deck's (the model bench runs that same deck).

| Corner | t_access at code 7, ns | read_errors | Model, ns | Model error, % |
|---|---|---|---|---|
| tt 27 C | 2.1592 (the model bench's run of the deck) | 0 | 2.063 | 4.455 |
| ss 0 C | **2.9167** (slowest) | 0 | 2.769 | 5.064 |
| ff 85 C | 1.6833 | 0 | 1.632 | 3.05 |
| sf 85 C | 2.0384 | 0 | 1.946 | 4.53 |
| fs 0 C | 2.2554 | 0 | 2.164 | 4.05 |

At ss the slowest of the 15 timed reads is word 1 (2.9167 ns); the 15 spread over 2.904-2.917
ns. The access grows by 0.07-0.17 ns against the reads at the searched code (ss 2.7435 ns at
code 2, ff 1.6053 at code 0, the same deck before the test mode).

With R-22's reset synchronizer (the accesses two clocks later, on edge 8) the same commands give
t_access 2.1623 ns at tt (the model bench's run; model 2.070 ns, 4.27 %), 2.930 at ss, 1.6887 at
ff, 2.0423 at sf and 2.2617 at fs, read_errors 0 at each: within 0.5 % of the table.

## Reset and re-calibration (R-22)

**Why.** RST_N used to feed the control's go terms and its CAL_DONE register's reset directly,
and the search logic's asynchronous reset. A reset in the high phase then cut the access under
way: WGO and RGO fell at once, so a write's WEN and wordline dropped part-way (a part-written
word), a read's SAE never fired (Q kept the last read's data), and the search logic's reset
dropped CODE, so UD fell to code 0 under a read's wordline (code 0 misses 50 mV of SNM at sf 85 C).

**The synchronizer.** `cells/sram_ctrl.sp` takes RST_N with two kit `dfrtn_1` flip-flops on CLK's
falling edge (XRS1, XRS2; their own reset tied off). Their output RST_S drives the go terms
(and4 XGR, XGW), the CAL_DONE register's reset (XRCD) and, through the top and the d_cosim
wrapper, the search logic's `rst_n`. RST_S moves only a clock-to-output after CLK's fall, when
every wordline is down and the next rising edge is half a period away: an access whose edge came
before the reset was taken runs whole, and the code cannot change under a read. The second
flip-flop gives a metastable sample of the first a whole period to settle.

**Every wordline ends before CLK's fall.** The read's wordline ends at TRIP, the write's at the
write-done delay line (three dlygate4sd3_1 after the UD wait); neither waits for CLK's fall, which
only ends the phase. The decks print the latest wordline time after a clock edge against CLK's fall
at the macro pin (`wl_timing` in `benches/gen_macro.py`; edges at the source, 0.1 ns grid in recal,
0.05 ns in access):

| Run | Read WL ends, ns | Write WL ends, ns | CLK falls, ns | Margin, ns | WL up with CLK low |
|---|---|---|---|---|---|
| `signoff sim signoff/tacryn.toml recal --corner fs --at vdd=1.4` (0 C) | 2.0 | 4.1 | 10.4 | 6.3 | 0 |
| `signoff sim signoff/tacryn.toml recal --corner sf --at vdd=1.4` (85 C) | 1.9 | 4.5 | 10.4 | 5.9 | 0 |
| `signoff sim signoff/tacryn.toml access --corner tt --at vdd=1.4` (27 C; the model bench's run) | 2.05 | 4.4 | 10.4 | 6.0 | 0 |
| `access --corner ss --at vdd=1.4` (0 C) | 2.8 | 3.9 | 10.5 | 6.6 | 0 |
| `access --corner ff --at vdd=1.4` (85 C) | 1.6 | 3.25 | 10.35 | 7.1 | 0 |
| `access --corner sf --at vdd=1.4` (85 C) | 1.95 | 4.4 | 10.4 | 6.0 | 0 |
| `access --corner fs --at vdd=1.4` (0 C) | 2.15 | 4.0 | 10.4 | 6.4 | 0 |

The access deck reads at code 7 (test mode), the recal deck at the searched code. The write's
pulse ends latest at sf 85 C (4.4-4.5 ns) and tt 27 C (4.4 ns); at ss 0 C it ends at 3.9 ns (the
slow corner's hot end, ss 85 C, is not run). A write's pulse thus ends 3-5 ns into a 10 ns high
phase at 1.4 V; it could outlast the high
phase only with a high phase shorter than about 5 ns (a clock above about 100 MHz at 50 % duty),
outside the specification's 50 MHz.

**Latencies (50 MHz, the pin's RST_N).** Assertion: RST_S falls on the second falling edge after
RST_N falls, 1 to 2 clocks later; the accesses on the one or two rising edges in between still run
whole (hold CE low from RST_N's fall if they are not wanted). A low level that spans one falling
edge (with the flip-flop's set-up and hold) is taken and holds RST_S low for one clock, which
resets the search and the CAL_DONE register. Release: RST_S rises on the second falling edge after
RST_N rises; the search's first clock (TM and TC taken) is the next rising edge, and CAL_DONE comes
23 clocks later counting that one (29 with the check of code 7): the 24th or 25th rising edge after
RST_N's rise (30th or 31st). The clock must run while RST_N is low: at power-up the two flip-flops
start unknown, so RST_N must be low across at least two falling edges before it rises; later, one
falling edge is enough. With the clock stopped no reset is taken.

**Re-calibration with the data kept.** A rising edge of RST_N after power-up reruns the search;
the array keeps its data, because the control's CAL_DONE register is held low from RST_S's fall
until the new CAL_DONE (no array wordline rises, whatever CE does) and the search writes only the
monitor's replica. `benches/recal.sp` (`recal()` in `benches/gen_macro.py`; row `recal_errors`,
fs and sf at 1.4 V) powers up in test mode at code 7 (no search), writes words 0 and 15 (5555,
AAAA; the other words hold 0 from the start state), then lowers TM and runs four cases: a read of
word 0 with RST_N low 0.5 ns after its edge, a read of word 15 with RST_N low 1 ns after, writes
of FFFF into words 1 and 2 (every bit flips) with RST_N low 0.5 and 1 ns after. RST_N stays low
across one falling edge and rises a quarter period into the next clock; the search reruns, and
the first access after CAL_DONE reads the case's word back; at the end every word is read. The
reads are judged 1 ns before the next edge; a read-back before CAL_DONE counts 16 errors. It
prints `bit_errors` (every read, the cut ones included), `cut_read_errors`, `code_after_N` (CODE
at each read-back), `wl_reset_ns` and `wl_search_ns` (time with an array wordline above VDD/2
while RST_S is low, and while the control's CAL_DONE register is low), the wordline timing above,
and a progress line as each search settles. 135 clocks: 598-662 s on one thread at fs and sf
(four runs, two at once, on a shared machine), 3.9 GB.

| Run | bit_errors | cut_read_errors | Codes after the four searches | wl_reset_ns | wl_search_ns |
|---|---|---|---|---|---|
| `recal --corner fs --at vdd=1.4` | **0** (0 in each case and in the last 16 reads) | 0 | 0, 0, 0, 0 | 0 | 0 |
| `recal --corner sf --at vdd=1.4` | **0** (0 in each case and in the last 16 reads) | 0 | 3, 3, 3, 3 | 0 | 0 |

**Before the fix.** The same deck on the control before it (XRCD, XGR and XGW on RST_N and the
search logic's reset on RST_N: those four lines of `cells/sram_ctrl.sp` and `cells/tacryn.sp`
turned back, on a copy): at fs 1.4 V, 56 errors, and an array wordline up for 1.6 ns with the
CAL_DONE register already reset. By case: the read 0.5 ns after its edge, 8 (its SAE never fired:
Q kept the last read's 0000 against 5555); the read 1 ns after, 16 (Q kept 5555 against AAAA); the
write 0.5 ns after, 16 in its read-back and 16 in the last reads (the FFFF never landed: word 1
read 0000); the write 1 ns after, 0 (its wordline ran on for 1.6 ns after the reset, long enough at
fs 0 C). At sf 1.4 V (the deck before its per-case lines), 40 errors: 8 in the cut reads and 32 in
the read-backs.

**The other benches after the change** (each command as named, 1.4 V unless said): `march --corner fs`
0 bit errors, code 0, DR-8's first access 0 errors, `search_clocks` 23 (from RST_S's release),
`release_clocks` 24 (from RST_N's), 899 s; `read_code7 --corner ss` 0 errors, slowest read 2.9345
ns (2.920 before), 589 s; `read_current --corner tt --at vdd=1.8` 166.06 uA (164.8 before: the two
flip-flops' clock inputs); `wl_levels --corner tt` and `--corner sf` (DR-1): read headroom 19.44
and 19.88 mV, write minimum 99.963 and 99.962 % (18.82 / 20.05 mV and 99.972 / 99.964 % before);
`model --corner tt` 4.27 % (model 2.070, transistors 2.1623 ns), search_clocks 23; `logic_bench`
0 failures in 277 cases, `logic_reset` 0 unknown of 6048 (the RTL is unchanged).
