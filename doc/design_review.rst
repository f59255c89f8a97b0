Tacryn design review table
==========================

Every finding of the design reviews in one table: the review held before design (DR-1 to
DR-10), the second review of the plan (cases P-1 and P-2), and the review of the first cut and
of the revised plan (R-1 to R-14), the review of the built specification and of the plan
beyond it (R-15 to R-26), and the review of the fifth cut and of CI's cost (R-27 to R-30). Each row gives the failing case, its severity, the fix that
the design carries, the test or run that covers it, and its result with the run that made it.

Severity: **high**, a binding row or the function can fail, or pass while the macro does not
work; **medium**, a margin, budget or figure is misjudged; **low**, the files or the flow.

Runs: ``signoff sim signoff/tacryn.toml BENCH --corner C --at vdd=V`` from the project's root
(add ``--samples N`` for mismatch) unless named otherwise; "CI" is ``bash .ci/run`` on a clean
clone, whose run and commit the README names. A result marked **open** is listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 18 5 20 18 25

   * - Finding
     - Failing case
     - Severity
     - Fix in the design
     - Test or run
     - Result (run)
   * - DR-1 read legs switch after the wordline rises
     - read right after a write at sf 85 C 1.4 V, code >= 3: the legs settle after the cell has
       seen the code-0 disturb
     - high
     - UD = CODE whenever no write is under way; a write turns UD off and WLEN waits for a
       loaded copy of the UD net (``cells/sram_ctrl.sp``)
     - ``benches/wl_levels.sp``, code 7; own rows ``dr1_read_wl_headroom`` (>= 0 mV) at tt and
       sf 1.4 V, ``dr1_write_wl_min`` (>= 95 %) at tt, sf and fs 1.4 V (fs from the sixth cut,
       R-30)
     - met in design runs: read headroom 25.1 mV and write minimum 99.96 % at sf 85 C with the
       present legs (``wl_levels --corner sf --at vdd=1.4``); 8.0 mV and 99.97 % at tt with the
       first leg design. CI run 2 (README) runs both points
   * - DR-2 a bump test cannot see the pull-up
     - snm_cal at sf 1.4 V: strobing the bump measures access against pull-down only
     - high
     - every trial is a flip test (hold, release, strobe); the replica's skew by devices on VDD
       and VSS only (R-3)
     - own row ``dr2_pullup_tracking`` (``benches/dr2_pullup.py``, sf 85 C 1.4 V, no mismatch):
       code with a +50 mV pull-up \|Vt\| shift in replica and cell minus the code without >= 0
     - met: code 3 -> 5 with the shift (+2 steps); the cell's nominal SNM 216.9 mV at code 3,
       242.1 mV at code 5; shifted cell 205.2 and 230.0 mV (``dr2_pullup --corner sf --at
       vdd=1.4 --at temp=85``)
   * - DR-3 width-skewed devices leave the array's model bin
     - snm_cal at sf and fs: a replica of other widths shifts differently per bin
     - medium
     - replica of exact ``sram_half6t`` instances, skew by count; legs of 1, 2, 4 identical
       ``sram_wlleg`` units; the replica's row driver an identical ``sram_wldrv``
     - ``make tracking`` (``benches/tracking.py``): ten points, no mismatch, the replica's
       deciding wordline level against the cell's level at its target (65 mV + 4 x 30 mV)
     - **open, fails** at sf only: within 0.002 step at tt, ss, ff and fs, 0 and 85 C; +0.93
       step at sf 0 C and +0.62 at sf 85 C (``make tracking``, was +1.2 to +5.3 cold with the
       disturb stack). With the R-18 monitor the forced level and the code trial agree. Listed as
       ``dr3_tracking``
   * - DR-4 the monitor's own mismatch moves each die's code
     - snm_cal at sf 85 C: replica mismatch and comparator offset spread the code
     - medium
     - budget in the total SNM sigma (R-10); comparator inputs 1.5 um2 each in a NMOS StrongARM
       against a mid-rail tap (decision margin about VDD/2); each snm_cal sample carries its own
       monitor and cell
     - ``make monitor_mc`` (``benches/monitor_mc.py`` over 200-sample snm_cal runs)
     - met: with the R-18 monitor the monitor's share of the SNM sigma is 13.7 % at sf 0 C,
       10.8 % at sf 85 C, 5.9-6.5 % at ff, 0 at tt, ss and fs, where every die reads at code 0
       (200 dies a point, ``snm_cal`` summed by ``benches/monitor_mc.py``; code histograms in
       ``doc/benches_sampled.md``)
   * - DR-5 calibrated once, read across 0-85 C
     - power-up at 0 C, reads at 85 C (tt, sf, 1.4 V)
     - medium
     - each snm_cal die searches at 0 and 85 C and is read at the smaller code; supply taken as
       regulated
     - snm_cal prints ``code_cold``, ``code_hot``; ``make snm_drift`` (a die calibrated at
       1.95 V and read at 1.4 V)
     - built; snm_drift at sf 85 C, 50 dies: calibrated at 1.95 V the code is 2.0 on average
       against 3.1 at 1.4 V; read at 1.4 V, mean - 4 sigma 89.4 mV against 105.7 mV, a mean
       loss of 14.5 mV (largest 29 mV). The datasheet's operating conditions say that a supply
       change needs a new search
   * - DR-6 the minimum of the two lobes overstates mean - 4 sigma
     - every snm_cal goal: the lobes are anti-correlated, their minimum half-normal
     - high
     - ``snm_mv`` is one fixed lobe (Q low); ``snm_min_mv`` printed beside it only
     - ``tests/test_snm.py::test_half_normal_minimum_overstates_mean_minus_4_sigma``: 200
       synthetic cells with lobes 0.40 +- x, sigma 30 mV
     - met: the fixed lobe's mean - 4 sigma is within 15 mV of the true 280 mV and the
       minimum's lies more than 12 mV higher (pytest, in CI)
   * - DR-7 a march that reads once passes a deceptive read
     - a read flips a cell after its sense amplifier latched; the next write hides it
     - medium
     - write, read, read for each pattern (``benches/march.sp``)
     - ``make dr7``: a planted pull-up shift on one cell (``tests/faults/``), a one-read and
       the two-read march on it
     - **open, fails**: a 0.8 V shift takes the cell's static SNM below zero at the chosen
       code, but in the read the cell does not flip within its 0.5 ns wordline pulse, so both
       marches pass it (a read-twice run of the patched cell at sf 1.4 V); listed as
       ``dr7_deceptive_read``. The march itself reads every word twice (CI)
   * - DR-8 CAL_DONE, the last code bit and the first access share one edge
     - CE = 1, WE = 0 held through the search, ff 1.95 V 85 C and ss 1.4 V 0 C
     - high
     - CODE final two clocks before CAL_DONE (R-13 added the rest WR0); ``sram_ctrl`` takes
       CAL_DONE by its own register
     - the march holds CE = 1, WE = 0 through the search and checks the first access
       (``benches/march.sp``, ``first_access_errors``); own row ``dr8_first_access`` at every
       corner, 1.4 and 1.95 V (ff 1.95 V 85 C and ss 1.4 V 0 C among them)
     - met: 0 errors at all 10 points (CI run 4)
   * - DR-9 CI time
     - a whole ``signoff run`` on 8 cores
     - medium
     - snm_cal and snm_aged run the monitor's trials in ``.control`` (no d_cosim); start state
       from the array's ports; every bench's limit at least twice its measured time (R-8)
     - ``.ci/run`` prints its elapsed time
     - **open**: a march takes about 28 minutes with five at once and a whole-macro run holds
       3.9 GB, so five run at once; CI about 100 minutes on 8 cores, over its 30-minute aim
       (listed as ``ci_time``)
   * - DR-10 a minimum-size cell cannot meet the 4-sigma rows
     - snm_cal at sf 85 C and write trip at fs 0 C with minimum devices
     - high
     - revised by R-1: access = pull-down nfet 0.55/0.15, pull-up pfet 0.42/0.30; the read
       margin comes from the code, the write from the full wordline
     - the 200-sample rows ``write_trip_*`` and ``snm_cal_*``
     - met (CI): see the README's table
   * - P-1 a replica with both access sides upsized cannot flip
     - the plan named no side for the access upsizing
     - high
     - six access copies on the stored-0 side against four pull-downs (and six pull-downs
       against four pull-ups on the stored-1 side, with the disturb stack: R-3)
     - ``search``: the code sweep flips at the low codes and holds above
     - met: the sweep's code equals the RTL's at every row point (``search --corner
       tt,ss,ff,sf,fs --at vdd=1.4,1.95``, ``make crossings``)
   * - P-2 the SNM rows use a scripted search that may differ from the RTL
     - an RTL keeping the last flipping code passes search_code while reading a step weaker
     - high
     - the RTL returns the smallest code that holds; snm_cal and search share one trial and one
       SAR file (``benches/cal_trial.inc``, ``cal_sar.inc``)
     - ``tests/test_cal_rtl.py`` (every flip threshold 0..8); own row ``search_sequence_code``
       (RTL code minus the sequence's code = 0) at every corner, 1.4 and 1.95 V
     - met at the ten row points (CI); at the crossing sf 0 C 1.4 V (not a row point) the
       sequence read 6 where the RTL read 3 until the trial converged (a 0.25 ns ceiling with time
       points through the wordline's fall); now the sequence, the sweep and the RTL all read 3
       there (``search --corner sf --at vdd=1.4 --at temp=0``)
   * - R-1 the calibration carries nothing at 1.4 V
     - snm_cal at every corner: a 9.6 um2 cell meets the margin at code 0
     - high
     - the beta-1 assist cell of DR-10, 5.86 um2 drawn; the cell's full-wordline SNM misses 50 mV
       at sf 85 C and the calibration lifts it
     - snm_cal prints ``snm_raw_mv`` (code 0) beside ``snm_mv`` (the die's code); the README
       shows both at every corner and temperature
     - met at sf 85 C (code 0: 46.6 mV, calibrated 88.7 mV, 200 samples, ``snm_cal --corner sf
       --at vdd=1.4 --at temp=85 --samples 200``); at the other nine points the full wordline
       already clears 50 mV (56.3 mV at sf 0 C, where the calibration reads 101.6 mV), so the
       calibration carries the margin where the specification binds hardest; at tt, ss and fs
       every die reads at code 0. The cell is over its 5 um2 target: **open**, listed as
       ``cell_area``
   * - R-2 the monitor's comparator cannot fire at 1.4 V cold
     - a flipped replica strobed at tt, ss, ff or sf, 0 C, 1.4 V: CMP stays 0
     - high
     - ``cells/sram_moncmp.sp``: NMOS-input StrongARM against the ladder's mid-rail tap
     - ``benches/blk_moncmp.sp``, own row ``moncmp_decision`` (0 wrong decisions of a held and a
       flipped replica at 0 and 85 C) at every corner, 1.4 and 1.95 V
     - met: 0 errors at all 28 crossings too (``make crossings``)
   * - R-3 the replica's pull-up runs backwards
     - sf 85 C 1.4 V: a weaker pull-up leaves or lowers the code
     - high
     - no ladder-fed supply; every replica device on VDD, VSS or a replica node. Counts of four
       to six alone moved the replica's flip by about 65 mV of cell SNM (about 185 mV needed),
       so a disturb stack of twelve access copies in series pulls the stored-1 node down in the
       trial, against the pull-ups, and three clamp pairs gated by the row select hold it cold.
       These are access copies in new places, not only more copies on the cell's own paths
     - own row ``dr2_pullup_tracking`` (DR-2)
     - met (+2 steps, DR-2); the stack over-weights the pull-up and the cold decision (DR-3)
   * - R-4 a 6 pF reference capacitor larger than the array
     - the tap's MIM, 3025 um2, sized for a bump test
     - medium
     - 4 x 4 um MIM on a mid-rail tap; kick 9-44 mV against a decision margin of about VDD/2
     - ``search`` prints ``kick_mv``; ``make monitor_mc`` prints the monitor's area estimate
     - met: area estimate 324 um2 against a quarter of the array, 334 um2 (both from one rough
       footprint estimate; the drawn array is 2557 um2)
   * - R-5 the monitor's average current is twice its budget and unprinted
     - the whole search at 1.95 V
     - medium
     - printed (``search.i_avg_ua``); the ladder cut to 4 units of res_high_po
     - ``search`` at every corner, 1.4 and 1.95 V
     - **open**: average 51-101 uA at 1.4 V but 133-217 uA at 1.95 V (budget 100), peak
       0.55-0.96 mA at 1.4 V and 1.34-2.18 mA at 1.95 V (budget 1 mA), off up to 164 nA at ff
       1.95 V 85 C (budget 100 nA) (``make crossings``, search). Listed as ``monitor_current``
   * - R-6 read_access counted met on a figure its row does not name
     - the row names the extracted array
     - medium
     - the access deck alone instantiates ``tacryn_pex`` (``cells/gen_top.py --pex``) on the
       cell ``sram_array_pex``: the same drawing with its top cell renamed (``make layout``),
       whose layout key makes signoff simulate Magic's capacitance extraction; the marches keep
       the array typed as drawn (with the extraction a march took about 1.6 times as long)
     - ``access`` at every corner, 1.4 V (``signoff/parts/macro.toml``)
     - met: 2.74 ns worst (ss), 2.04 tt, 1.61 ff, 1.97 sf, 2.08 fs on the extraction (CI run 3,
       README); the model bench compares the model with the same extracted deck (5.19 % worst)
   * - R-7 the SNM extractor under-reads a skewed lobe
     - a butterfly whose metastable crossing lies off Q = QB
     - medium
     - ``tools/snm.py`` splits the lobes at the metastable crossing (loop gain above 1); a
       pinch of nearly coincident curves is one crossing; a middle third state belongs to
       neither lobe
     - ``tests/test_snm.py``: skewed known answer from an independent square search, its mirror,
       a soft cell, a three-state cell
     - met (pytest, in CI); the Q = QB split reads the skewed case 60 mV low
   * - R-8 CI 55 minutes
     - eleven marches at 2117 CPU-s each; 544 ``.ic`` nodes
     - medium
     - the port-only start state (no ``.ic`` inside the array); wl_levels with KLU and a 50 ps
       ceiling (540 to 115 s); ``xtrtol=7`` tried and dropped (d_cosim time-reversal errors at
       fs 1.4 V); bench limits over twice their measured times; as many sign-off jobs as memory
       holds (a whole-macro run holds 3.9 GB)
     - ``.ci/run`` prints its elapsed time
     - superseded by R-15: the time-reversal cause is mended (``doc/failures.md``), the march runs
       at ``xtrtol=3``, the timing decks at trtol 1
   * - R-9 files that read as a lab notebook
     - cell files with long essays and citations of scratch runs
     - low
     - a title line, reasons beside devices, history in ``doc/failures.md``, one review table
       here, commands anyone can run
     - ``tests/test_files.py``: every cell file opens with its title; no tracked file cites the
       scratch folder; no ``m=`` on the project's own subcircuits
     - met (pytest, in CI)
   * - R-10 the monitor's spread budget conflicts with its current budget
     - holding the code spread to 0.3 step needs 12-70 copies
     - medium
     - the spread is budgeted in the total SNM sigma (the monitor adds <= 15 %); six and four
       copies
     - ``make monitor_mc``
     - met: under 15 % at every point, 13.7 % at sf 0 C with the R-18 monitor (DR-4)
   * - R-11 the code range runs out at sf 85 C 1.4 V
     - raw 18 mV needs about seven 10 mV steps
     - high
     - leg unit = NMOS 0.42/1.5 and PMOS 0.42/0.2 in parallel: steps 24-43 mV of wordline at
       1.4 V at every corner and temperature (about 14 mV of SNM a step at sf); own rows
       ``leg_step_min`` (>= 10 mV) and ``leg_step_max`` (<= 45 mV at 1.4 V)
     - ``blk_wldrv_levels`` rows; ``make monitor_mc`` at sf: share of dies at code 7 and at
       CAL_OK = 0
     - met: with the R-18 monitor the cold codes at sf 0 C 1.4 V have mean 2.12 and sigma 0.85
       step over 200 dies (mean + 4 sigma 5.51 against 7; hot 2.06 and 0.75), none at code 7 and
       none at CAL_OK = 0 (``make monitor-mc``). Steps are 16-19 mV of SNM at ff's low codes
       (listed as ``step_snm_ff``)
   * - R-12 the aged SNM reads the wrong lobe
     - the 10 % shift lowers one state's lobe and raises the other's
     - low
     - ``benches/snm_aged.sp`` reads the stressed state's lobe (Q low) at the die's own code,
       fresh and aged
     - own row ``aged_lobe_loss`` (fresh minus aged lobe > 0 at tt 1.4 V)
     - met: the stressed lobe falls from 247.4 to 202.7 mV on the nominal die while the other
       rises to 275.9 mV (``snm_aged --corner tt --at vdd=1.4``)
   * - R-13 the replica rests in the wrong state
     - a search whose last trial flipped leaves S0 = 1 to age
     - medium
     - ``rtl/tacryn_cal.sv`` ends with one more WR0 at the final code, then EN drops
     - ``tests/test_cal_rtl.py`` through ``tests/cases/cal_tb.sv``: WR0 after the last strobe,
       at the final code, two clocks before CAL_DONE, for every threshold
     - met (pytest, in CI); search_clocks 23 (29 with the check of code 7)
   * - R-14 the dummy ring fails LVS
     - dummy cells drawn but not typed
     - medium
     - ``cells/gen_array.py`` types the ring as ``layout/array.py`` draws it
     - ``signoff run signoff/array.toml``: DRC in Magic and KLayout, LVS in netgen
     - met: SIGNOFF PASS, 2220 devices and 52 ports matched (CI)
   * - R-15 CI uses 92 % of its limit
     - CI run 3: 6642 s of CI's 7200 s; a clean clone later took 8565 s
     - high
     - device bypass in every whole-macro deck; the d_cosim delay (1 ns, the logic's slow
       clock-to-output) above the 0.9 ns step ceiling, so d_cosim never cuts a step and the
       march can loosen its step control (``xtrtol=3``, 838 against 1351 s at tt 1.8 V); DR-8's
       first access measured in every march (three runs fewer); access, read current and the
       model's access in test mode (no search); bench limits at about twice their runs
     - ``.ci/run`` prints its elapsed and CPU time; ``doc/budget.md`` sums the runs
     - **open**, listed as ``ci_time``: CI run 4 took 4715 s (from 8565 s on a clean clone),
       inside CI's 7200 s but over the 2400 s budget; SIGNOFF PASS on both configurations
   * - R-16 the self-timing waits for a full swing
     - ``bl_split``: 1360 and 1420 mV at SAE in ``wl_levels`` at tt and sf 1.4 V (RBL crossed
       VDD/2 67 ps after the row, then 0.50 ns of gates to SAE)
     - medium
     - the replica technique: the replica row is selected one gate from CLK (``RSEL_B``), two
       NAND stages ahead of the rows, so the gates from the trip to SAE run while the row rises;
       RWL and RBL loaded like a row and a bitline; the read's row stops on SAE
       (``doc/design.md``, self-timing)
     - ``benches/read_path.sp`` (reduced read path, wire from the extraction): rows
       ``bl_split_floor``, ``bl_split_ceiling``, ``read_path_errors``, ``bl_split_floor_ss`` and
       ``_fs`` against the amplifier's offset rows ``sa_offset_*`` (40 draws) in four goals
     - met (CI run 5): 181-283 mV at 1.4 V and 359-421 mV at 1.95 V over the five corners and
       codes 0 and 7; the floor 5.2x the offset's |mean| + 4 sigma at ss (mean 0.22, sigma
       8.69 mV) and 6.5x at fs; access at ss 2.332 ns, was 2.921 (CI run 4); the goals
       ``split_over_sa_offset_*`` 76.2 to 124.4 mV over their bound
   * - R-17 no read has run at the deepest code a die may pick
     - read_access, the marches and the model at the mismatch-free die's code
     - high
     - test mode: pins TM and TC[2:0], taken once at RST_N's release; TM high skips the search
       and holds CODE = TC (``rtl/tacryn_cal.sv``); the access, model and read-current decks run
       at code 7
     - ``read_access`` and ``model_access_error`` at code 7 at every corner; own row
       ``r17_read_code7`` (every word written and read at code 7, ss 0 C 1.4 V, extracted array);
       ``logic_bench`` and ``logic_reset`` cover TM; ``tests/test_cal_rtl.py``
     - met (CI run 4): access at code 7 2.921 ns worst (ss), model error 5.22 % worst; every word
       read at code 7 at ss 0 C 1.4 V with 0 errors; ``logic_bench`` 0 failures in 277 cases,
       ``logic_reset`` 0 unknown outputs
   * - R-18 the monitor is marginal and over-cautious cold
     - sf 0 C 1.4 V: the search's answer moved with the time step; cold codes 1.2-5.3 steps
       above the cell's need
     - high
     - the trial at a 0.25 ns ceiling (fourth cut); then the disturb stack and clamps replaced by
       a degeneration of the replica's stored-0 pull-downs (eight access copies on the mid-rail
       tap, two series pairs on the 3/4 tap, whose temperature slopes cancel), a ratio of nfets
       like the cell's read ratio (``doc/design.md``, monitor)
     - rows ``monitor_strobe_margin`` (S0 at every STROBE of the search at least VDD/4 from
       VDD/2) and ``monitor_cold_hot_code`` (-1 to 1), from ``search`` at 0 and 85 C in each run;
       ``make monitor-mc`` (sf 0 C 1.4 V, 200 dies); ``make tracking``
     - met: S0 50 % of VDD from mid-rail at every strobe of the 28 crossing points
       (``signoff sim benches/crossings.toml search``); cold minus hot -1 to 0 steps at every
       corner, 1.4 and 1.95 V; cold code mean + 4 sigma 5.51 (``make monitor-mc``); the
       over-caution at sf (+0.93 step cold) stays open as ``dr3_tracking``
   * - R-19 standby current is unmeasured
     - one row driver off: 160 nA at ff 85 C 1.95 V, about 2.7 uA for seventeen
     - medium
     - later work: standby rows and the driver's leakage fix, on the schematic first
     - own standby rows (not built yet)
     - **open**, listed as ``standby_rows`` (later work)
   * - R-20 only the array is drawn
     - the row drivers, column slices and monitor are schematics
     - medium
     - later work: the drawn periphery at the array's pitch, each with its own configuration
     - one row a drawn block (not built yet)
     - **open**, listed as ``drawn_periphery`` (later work)
   * - R-21 a 150-300 mV split cannot hold at both ends
     - the split spreads about 2x from ss 0 C code 7 to ff 85 C 1.95 V code 0
     - medium
     - the floor (>= 150 mV and 3x the amplifier's |mean| + 4 sigma offset) is the row, the
       ceiling 450 mV; gate delays cancelled by the early replica row (R-16), so the split follows
       the replica's discharge; a high-threshold trip was tried and dropped (ss 34 mV,
       ``doc/failures.md``)
     - rows ``bl_split_floor`` and ``bl_split_ceiling`` at every corner, 1.4 and 1.95 V, codes 0
       and 7 (``read_path``)
     - met (CI run 5): floor 181.2 mV (ss 0 C 1.4 V, code 0), ceiling 420.6 mV (sf 85 C 1.95 V,
       code 0), 29 mV of room
   * - R-22 an asynchronous RST_N cuts an access
     - RST_N falls while a write's wordline is up at fs 0 C 1.4 V
     - high
     - two falling-edge kit flip-flops in ``sram_ctrl`` (XRS1, XRS2) take RST_N; their RST_S
       drives the go terms, the CAL_DONE register and the search logic's reset; every wordline
       ends at least 5.9 ns before CLK's fall at 1.4 V (``access`` at the five corners)
     - ``benches/recal.sp``, row ``recal_errors`` (fs and sf, 1.4 V): reads and writes cut 0.5
       and 1 ns after their edge, a search after each, read-backs, then every word read
     - met (CI run 5): 0 errors at fs 0 C and sf 85 C 1.4 V, codes 0 and 2 after each search, no array
       wordline up in reset or during the search (``recal --corner fs --at vdd=1.4``, and sf);
       the same deck on the old control gave 56 errors at fs and 40 at sf
   * - R-23 the standby fix moves every code step
     - the driver's W 5 PMOS sets every step against the legs
     - medium
     - later work: the fix chosen on the schematic in every copy of the driver, with
       ``blk_wldrv_levels`` at the crossings, before the driver is drawn
     - standby rows and ``leg_step_min``/``leg_step_max`` after the fix
     - **open**, listed as ``standby_rows`` (later work)
   * - R-24 the CI budget does not add up
     - 27 whole-macro transients and 2000 snm_cal dies in about 2000 s on eight slots
     - high
     - a budget table (``doc/budget.md``: runs x unit time, over 8 and over 2 slots, each
       configuration) confirmed by ``.ci/run``'s printed times; first access in the march;
       access, read current and the model's access on short test-mode decks. The device count
       is not cut: a whole-macro run still holds 3.8 GB (5057 kit devices), so five run at once
     - ``.ci/run``'s printed times against ``doc/budget.md``'s sums
     - the table adds up to ``.ci/run``'s figures (20935 s of runs against 21435 CPU-s, CI run
       4); **open** as ``ci_time`` and ``macro_run`` (3.8 GB a whole-macro run)
   * - R-25 a layout key reaches every bench
     - an extraction keyed under a block's own name reaches every bench that uses the block
     - medium
     - each extraction has a cell name of its own (``sram_array_pex``), instantiated only by the
       decks whose rows name the extracted array
     - ``tests/test_extraction_scope.py``: the schematic rows' benches simulate no extraction;
       read_access and model_access_error simulate the drawn array's extraction alone, cut
       (``sram_array_trim_access``, R-29) or whole
     - met (pytest, in CI)
   * - R-26 CI cannot pass on two cores
     - about 41000 single-thread seconds, six hours on two cores
     - high
     - as R-15 and R-24; a CPU budget of 12000 s beside the 2400 s on eight cores
     - ``.ci/run`` prints its CPU time (the shell's ``times``)
     - **open**, listed as ``ci_time``: 25093 CPU-s (CI run 6; 21435 in CI run 4) against 12000;
       on two cores the runs alone need about 12100 s over two slots (R-27 to R-29)
   * - R-27 the march is half of CI
     - 11 marches of 1077-1330 s (two reads a word, xtrtol 3) are 13224 of 26836 CPU-s; 3.8 GB a
       run, so five at once
     - high
     - one read a word (the two-read march, ``benches/march_two_reads.sp``, is ``make dr7``'s);
       the march prints its margin, the smallest split at SAE (``bl_split_min_mv``), and a
       profile line at each phase; the isolated dummy cells (``cells/sram_array_live.sp``) and
       the control's five dummy drivers left out (3.85 to 3.37 GB, 5113 to 4531 kit devices).
       A looser step control is not taken: xtrtol 7 and reltol 2e-3 read the same bits and codes
       but put the margin 182 % (ss 1.4 V), 62 % (sf 85 C) and 14 % (ff 1.95 V) off the march's
     - ``make march-steps`` (the march and ``benches/march_loose.sp`` at ss, sf, ff);
       ``.ci/run``'s printed times and ``doc/budget.md``; the failures' record in
       ``doc/failures.md`` (sixth cut)
     - one-read march at xtrtol 3: 750 s and 3.39 GB at tt 1.8 V (``signoff sim
       signoff/tacryn.toml march --corner tt --at vdd=1.8``, seven other runs on the cores);
       CI run 6: 11 marches of 879-1048 s with six at once, 0 bit errors, margin 212.8-512.6 mV (``bl_split_min_mv``), 3.39 GB; CI 4733 s and 25093 CPU-s. **Open** as ``ci_time`` and ``macro_run``: the 450 s and 2.8 GB
       need a step control that the margin refuses and about 780 fewer devices
   * - R-28 the monitor trial is a quarter of CI
     - 2201 dies of 3.3 s: 0.9 s start-up, 6-8 trials of 43 ns at a 0.25 ns ceiling, two
       butterflies
     - medium
     - the trial from the written replica at rest (no WR0 and gap simulated), the strobe and
       CMP's read at their settling, device bypass in the trials (not in the butterflies), the
       butterfly's ramp coarse below 0.2 VDD; the 0.25 ns ceiling kept through the hold and fall
     - 200 dies at sf 0 C and at sf 85 C 1.4 V before and after (``signoff sim
       signoff/tacryn.toml snm_cal --corner sf --at vdd=1.4 --at temp=T --samples 200``); the
       search rows at 10 points
     - 0.67 of the time a die (2.65 against 3.94 s side by side; about 2.2 s on CI run 5's
       scale); 399 of 400 searches give the same codes, die 22's cold code 2 to 1, the fine-step
       reference's; calibrated SNM mean - 4 sigma 78.41 (was 78.56) and 69.42 (69.54) mV. CI run
       6: every ``snm_cal`` row met, the least sf 85 C at 69.4 mV; 3.1 s a die with six runs at once. **Open** as ``ci_time``: 2.0 s a die not reached (the start-up and the
       hold stay)
   * - R-29 the timing decks simulate the whole macro
     - access, read_code7, the model's access and read_current, 3112 CPU-s, each a few reads of
       the whole extracted macro at trtol 1
     - medium
     - ``access`` and the model's access deck on ``sram_array_trim_access``, drawn from the
       array with the cut cells' devices left out and their wire kept (rows 5 and 10 and columns
       12-14 whole, the replica path kept; bit 13, the slowest, timed, whose column and
       neighbours are whole); ``read_code7`` on ``sram_array_trim_live`` (every row read; only
       the isolated cells cut; trtol 1 kept: xtrtol 3 and 2 moved its slowest read up to 1.5 %);
       ``read_current`` on the schematic at xtrtol 3
     - the whole decks kept as benches of no row (``access_whole``, ``read_code7_whole``,
       ``read_current_trtol1``; ``make timing-compare``); ``tests/test_array_trim.py``
     - within 1 % of the whole at ss 1.4 V and ff 1.95 V: access +0.09 % and +0.19 %,
       read_code7's slowest read +0.08 % and 0.00 %, read current +0.19 % (ss), +0.69 % (ff),
       +0.14 % (tt 1.8 V); 0 read errors; access and model runs at 2.5 GB, about half the CPU.
       CI run 6: read_access 2.3336 ns worst (ss), model_access_error 2.468 % worst, r17 0 errors (slowest read 2.3346 ns), read_current 158.8 uA
   * - R-30 three gaps in what is run
     - (a) ``signoff/crossings.toml`` a configuration in ``signoff/`` that CI does not run;
       (b) ``read_path`` not in ``make crossings``; (c) ``dr1_write_wl_min`` not at fs 0 C 1.4 V
     - low
     - (a) the configuration moved to ``benches/crossings.toml``, beside ``make crossings``;
       (b) ``read_path`` in ``CROSS_BENCHES``; (c) fs added to the row's corners
     - (b) ``signoff sim benches/crossings.toml read_path --corner
       tt,ss,ff,sf,fs,ss_lowrc,ff_highrc --at vdd=1.4,1.95 --at temp=0,85``; (c)
       ``signoff sim signoff/tacryn.toml wl_levels --corner fs --at vdd=1.4`` and CI
     - (a) done; (b) 0 read errors at all 28 points, the ceiling met (422.7 mV at most), the
       floor **missed** at sf 0 C 1.4 V code 0: 139.3 mV against 150 (listed as
       ``crossing_sf_0C_split``; above 3 x the amplifier's offset); (c) 99.936 % at fs (design
       run), CI run 6: 99.936 % at fs, 99.968 % at sf, all met
   * - ``ud_dummy_load`` (a find of the fourth cut, listed until now) the control's dummy UD net
       falls before the slowest UD net
     - the dummy (and2 and buf_4 on five idle driver copies; in this cut's first attempt a buf_2
       on 20 inverters) fell 3.6-27.9 ps before the latest UD net at tt, sf and fs 1.4 V: UD2,
       whose and2 drives buf_16's input, is the slowest, not UD0
     - medium
     - the dummy takes UD2's path (and2, buf_16) with 20 leg-gate inverters, 17 as a UD net and
       three more (``cells/sram_ctrl.sp``)
     - own row ``ud_dummy_lag`` >= 0 ps (``wl_levels`` prints each UD net's fall) at tt, sf and
       fs 1.4 V
     - met: 1.9-3.3 ps (``signoff sim signoff/tacryn.toml wl_levels --corner tt,sf,fs --at
       vdd=1.4``); CI run 6: 1.92-3.34 ps, met
