# Tacryn: build, test and sign-off entry points. `make check` is the test command that CI runs.
SHELL := /bin/bash
# The project's Python packages live in a virtual environment inside the checkout (.venv), made from
# whichever python3 is first on PATH, so that a distribution's python3 that refuses a system-wide
# pip install (PEP 668) works as well; every script runs with it.
VENV := .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/tacryn.toml

.PHONY: all setup rtl netlists layout layout-plots datasheet-plots tables test signoff signoff-array check march typical crossings logic flow clean

all: rtl netlists layout

# Python packages the project imports or runs, by name from the registry, into .venv. ngspice,
# Icarus (iverilog, vvp) and signoff come with the machine image; CI stops where one is missing.
setup:
	[ -x $(VENV)/bin/python ] || python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check pytest numpy gdstk matplotlib

# The start-up search, compiled for ngspice's d_cosim (Icarus, ivlng).
rtl: build/rtl/tacryn_cal.vvp
build/rtl/tacryn_cal.vvp: rtl/tacryn_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# The timing decks' cut arrays (cells/array_trim.py): drawn, typed and topped under their own names.
TRIMS := access live

# Generated netlists and decks, typed out by the scripts beside them (committed; tests compare).
netlists:
	$(PYTHON) cells/gen_array.py > cells/sram_array.sp
	$(PYTHON) cells/gen_array.py --name sram_array_pex > cells/sram_array_pex.sp
	$(PYTHON) cells/gen_array.py --name sram_array_live --live > cells/sram_array_live.sp
	$(PYTHON) cells/gen_top.py > cells/tacryn.sp
	$(PYTHON) cells/gen_top.py --pex > cells/tacryn_pex.sp
	for t in $(TRIMS); do $(PYTHON) cells/gen_array_trim.py $$t > cells/sram_array_trim_$$t.sp; \
	  $(PYTHON) cells/gen_top.py --trim $$t > cells/tacryn_trim_$$t.sp; done
	$(PYTHON) benches/gen_macro.py

# The drawn array (gdstk): bitcell, 16 x 16 array, replica column, dummy ring; prints the areas.
# Checked by its own configuration: signoff run signoff/array.toml. The same drawing with the
# top cell named sram_array_pex is the one whose extraction the whole-macro timing decks simulate;
# the cut arrays (sram_array_trim_*: the cut cells' devices left out, their wire kept) are the
# timing decks' (cells/array_trim.py).
layout:
	$(PYTHON) layout/array.py --out build/layout/sram_array.gds
	$(PYTHON) layout/array.py --out build/layout/sram_array_pex.gds --name sram_array_pex
	for t in $(TRIMS); do $(PYTHON) layout/array.py --out build/layout/sram_array_trim_$$t.gds --trim $$t; done

# Layout pictures doc/plots/cell_layout.png and array_layout.png (matplotlib).
layout-plots: layout
	$(PYTHON) layout/plot.py

# Datasheet plots doc/plots/snm_butterfly.png, snm_vs_code.png, snm_spread_sf85.png: the script
# runs its cell and block benches through signoff sim (sf 85 C and tt 27 C, 1.4 V; 200 dies of
# snm_cal at sf 85 C, about 5 minutes on 2 cores) into build/hs/ and plots what they wrote.
# DS_SAMPLES=0 leaves the 200-die plot out.
DS_SAMPLES ?= 200
datasheet-plots: rtl
	$(PYTHON) doc/plots/plot_datasheet.py --runs build/hs --samples $(DS_SAMPLES) -j 2

# Device tables for sizing (ngspice sweeps; minutes). Not part of CI.
tables:
	$(PYTHON) tools/sizing/build_tables.py

# The project's own tests: measurement code, generators, the search RTL in Icarus.
test: rtl
	$(PYTHON) -m pytest tests -q

# The sign-off: every row of the specification at its corners (long: start it in the background).
signoff: rtl layout
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# The drawn array's own configuration: DRC, LVS, extraction, its row and its planted fault.
signoff-array: layout
	$(SIGNOFF) run signoff/array.toml -j $(JOBS)

# CI's test command: the tests, then both sign-off configurations; each runs even when one before
# it failed, and the target fails if any did.
# A whole-macro run holds about 3.4 GB (4531 kit devices; the kit's transistor models take about
# 0.74 MB an instance in ngspice), so the sign-off runs as many at once as memory holds with room
# to spare (3.6 GB a slot: six on 24 GB), at most one a core.
JOBS ?= $(shell $(PYTHON) -c "import os; m = [int(l.split()[1]) for l in open('/proc/meminfo') if l.startswith('MemAvailable')][0]; print(max(1, min(os.cpu_count(), int(m / 3.6e6))))")
check: rtl layout
	status=0; $(PYTHON) -m pytest tests -q || status=1; \
	$(SIGNOFF) run signoff/array.toml -j $(JOBS) || status=1; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; exit $$status

# The main job at typical: the whole macro writes and reads checkerboard and inverse after its
# start-up search, at 1.8 V 27 C; prints a progress line as the search settles and as each phase
# of the march ends (from the run's log, build/typical/spec/march/tt_vdd_1.8/run.log), then bit
# errors, the chosen code and DR-8's first-access check.
march typical: rtl
	rm -rf build/typical
	@$(SIGNOFF) sim $(CONFIG) march --corner tt --at vdd=1.8 --out build/typical & pid=$$!; \
	  tail -n +1 -F --pid=$$pid build/typical/spec/march/tt_vdd_1.8/run.log 2>/dev/null | grep --line-buffered '^march: '; \
	  wait $$pid

# The march's step control (outside CI): the march (xtrtol 3) and the same deck at xtrtol 7 and
# reltol 2e-3 (benches/march_loose.sp) at ss 1.4 V, sf 85 C 1.4 V and ff 85 C 1.95 V; prints each
# run's bit errors, code and smallest split at SAE (bl_split_min_mv), on which a looser step control
# is judged (within 10 %). Six whole-macro runs, 3.4 GB each; about 35 minutes with three at once.
STEPS_JOBS ?= 3
.PHONY: march-steps
march-steps: rtl
	mkdir -p build/march-steps
	@for b in march march_loose; do for p in "ss 1.4" "sf 1.4" "ff 1.95"; do set -- $$p; \
	  echo "$(SIGNOFF) sim $(CONFIG) $$b --corner $$1 --at vdd=$$2 -j 1 --out build/march-steps/$${b}_$$1 > build/march-steps/$${b}_$$1.log 2>&1"; \
	  done; done | xargs -P $(STEPS_JOBS) -I{} sh -c '{}'; \
	for b in march march_loose; do for c in ss sf ff; do \
	  printf '%s %s: ' $$b $$c; grep -hE '^(bit_errors|code|bl_split_min_mv) = ' build/march-steps/$${b}_$$c/spec/$$b/*/run.log | tr '\n' ' '; echo; \
	done; done

# The corner crossings (outside CI): each block's shortest bench at every process corner, 0 and
# 85 C, 1.4 and 1.95 V, and the passives against the transistors (benches/crossings.toml:
# ss_lowrc, ff_highrc). build/crossings/BENCH.txt keeps each bench's figures; a row missed at a
# crossing (or a failed run) makes the target fail after every bench has run.
CROSS_BENCHES ?= blk_wldrv_levels blk_rowdec blk_colio blk_sa write_trip snm_cell blk_moncmp search read_path
CROSS_CORNERS ?= tt,ss,ff,sf,fs,ss_lowrc,ff_highrc
CROSS_JOBS ?= 4
crossings: rtl layout
	mkdir -p build/crossings
	@status=0; for b in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim benches/crossings.toml $$b --corner $(CROSS_CORNERS) --at vdd=1.4,1.95 \
	    --at temp=0,85 -j $(CROSS_JOBS) --out build/crossings/$$b > build/crossings/$$b.txt 2>&1; \
	  rc=$$?; echo "crossings: $$b: signoff sim exit $$rc (build/crossings/$$b.txt)"; \
	  [ $$rc -eq 0 ] || status=1; done; exit $$status

# The search logic in Icarus: its self-checking bench around the monitor's model (every flip
# threshold, a reset in each clock of the search) and its reset test (no output X or Z after reset);
# logs in build/logic/. The target fails when a bench fails to run or its figure is not 0.
logic:
	@status=0; for b in "logic_bench failures" "logic_reset unknown_outputs"; do set -- $$b; \
	  out=$$(SIGNOFF_DIR=build/logic/$$1 bash benches/logic_run.sh $$1 $$2) || status=1; \
	  grep -E '^[a-z_]+ = ' <<< "$$out"; grep -qx "$$2 = 0" <<< "$$out" || status=1; done; exit $$status

# The search logic through the kit's stock OpenROAD flow ($$FLOW_HOME, sky130hd, 50 MHz, slow and
# fast corners, 5% derate), routed; work in build/flow. About a minute on two threads.
flow:
	bash flow/tacryn_cal/run.sh build/flow

clean:
	rm -rf build

# ---------------------------------------------------------------- recorded runs (outside CI)
# The monitor's Monte Carlo (DR-4, R-10, R-11): 200 dies of snm_cal at each corner and both
# temperature ends, 1.4 V, then the summary (code histograms, share of dies at code 7 and at
# CAL_OK = 0, the monitor's share of the SNM sigma, the monitor's area estimate). About 3
# minutes a point with -j 3. MC_POINTS = "CORNER:TEMP ..." narrows it (e.g. MC_POINTS=sf:85).
MC_POINTS ?= tt:0 tt:85 ss:0 ss:85 ff:0 ff:85 sf:0 sf:85 fs:0 fs:85
MC_SAMPLES ?= 200
.PHONY: monitor_mc tracking snm_drift
monitor_mc: rtl layout
	@mkdir -p build/monitor_mc; for p in $(MC_POINTS); do c=$${p%%:*}; t=$${p##*:}; \
	  $(SIGNOFF) sim $(CONFIG) snm_cal --corner $$c --at vdd=1.4 --at temp=$$t --samples $(MC_SAMPLES) \
	    -j 3 --out build/monitor_mc/$${c}_$${t} > build/monitor_mc_$${c}_$${t}.log 2>&1 || exit 1; done
	$(PYTHON) benches/monitor_mc.py $(foreach p,$(MC_POINTS),build/monitor_mc/$(subst :,_,$(p)))

# R-18: the monitor's cold code at sf 0 C 1.4 V over 200 dies (snm_cal, two runs at a time, about
# 6 minutes): its mean + 4 sigma must stay at or under 7, so that CAL_OK = 0 remains a defect flag.
# The summary is build/monitor-mc.txt; the target fails when the point misses.
.PHONY: monitor-mc
monitor-mc: rtl
	rm -rf build/monitor-mc
	$(SIGNOFF) sim $(CONFIG) snm_cal --corner sf --at vdd=1.4 --at temp=0 --samples 200 -j 2 \
	  --out build/monitor-mc > build/monitor-mc.log 2>&1 || { tail -5 build/monitor-mc.log; exit 1; }
	set -o pipefail; $(PYTHON) benches/monitor_mc.py --cold-limit 7 build/monitor-mc | tee build/monitor-mc.txt

# DR-3: the replica's deciding wordline level against the array cell's target level, no
# mismatch, ten points (5 corners x 0 and 85 C, 1.4 V); prints one line a point.
TRACK_POINTS ?= tt:0 tt:85 ss:0 ss:85 ff:0 ff:85 sf:0 sf:85 fs:0 fs:85
tracking: rtl layout
	@mkdir -p build/tracking; for p in $(TRACK_POINTS); do c=$${p%%:*}; t=$${p##*:}; \
	  log=build/tracking/$${c}_$${t}.log; $(SIGNOFF) sim $(CONFIG) tracking --corner $$c --at vdd=1.4 \
	    --at temp=$$t -j 1 --out build/tracking/$${c}_$${t} > $$log 2>&1 || { cat $$log; exit 1; }; \
	  head -1 $$log; done

# DR-5: a die calibrated at 1.95 V and read at 1.4 V (DRIFT_SAMPLES dies at sf 85 C).
DRIFT_SAMPLES ?= 50
snm_drift: rtl layout
	$(SIGNOFF) sim $(CONFIG) snm_drift --corner sf --at vdd=1.4 --at temp=85 --samples $(DRIFT_SAMPLES) \
	  -j 3 --out build/snm_drift > build/snm_drift.log 2>&1 || { cat build/snm_drift.log; exit 1; }
	head -1 build/snm_drift.log

# Records too long for CI, through the real-number model (MODEL_ONLY=1: the model bench's block
# decks and the model in Icarus, no transistor access deck): the access time against supply,
# 1.4 to 1.95 V at tt, and the chosen code at each corner at 1.4 V (each corner's temperature).
# Writes the tables build/model_sweeps/supply.csv and .md, build/model_sweeps/corners.csv and
# .md (about 1.5 minutes a point on one core). signoff sim exits non-zero on every point (no
# access_error_pct without the transistor deck); model_sweeps.py fails if a point has no model
# access time.
MODEL_VDDS ?= 1.4,1.5,1.6,1.7,1.8,1.95
MODEL_CORNERS ?= tt,ss,ff,sf,fs
MODEL_JOBS ?= 2
.PHONY: model-sweeps model-plots
model-sweeps:
	mkdir -p build/model_sweeps
	-MODEL_ONLY=1 $(SIGNOFF) sim $(CONFIG) model --corner tt --at vdd=$(MODEL_VDDS) -j $(MODEL_JOBS) \
	  --out build/model_sweeps/supply > build/model_sweeps/supply.log 2>&1
	-MODEL_ONLY=1 $(SIGNOFF) sim $(CONFIG) model --corner $(MODEL_CORNERS) --at vdd=1.4 -j $(MODEL_JOBS) \
	  --out build/model_sweeps/corners > build/model_sweeps/corners.log 2>&1
	$(PYTHON) benches/model_sweeps.py build/model_sweeps/supply build/model_sweeps/supply.log
	$(PYTHON) benches/model_sweeps.py build/model_sweeps/corners build/model_sweeps/corners.log

# The datasheet's plot of the model's access time against supply, from the tables of model-sweeps.
model-plots:
	$(PYTHON) doc/plots/plot_model.py

# DR-7 test (not part of CI): a deliberate pull-up shift on one cell (tests/faults/, a patch applied
# to a copy of the project under build/dr7/) makes a read flip that cell after its sense amplifier
# has latched. The one-read march (benches/march.sp, the rows' bench) must pass it and the two-read
# march (benches/march_two_reads.sp, which no row uses) must fail it. About 15 minutes on two cores.
DR7_PATCH := tests/faults/dr7_pullup_shift.patch
DR7_CORNER ?= sf
DR7_VDD ?= 1.4
.PHONY: dr7
dr7: layout
	rm -rf build/dr7 && mkdir -p build/dr7/tree
	git ls-files -z | xargs -0 cp --parents -t build/dr7/tree
	cd build/dr7/tree && patch -p1 --quiet < ../../../$(DR7_PATCH) && $(MAKE) --no-print-directory rtl
	cd build/dr7/tree && { \
	  $(SIGNOFF) sim tests/faults/dr7.toml march_two_reads --corner $(DR7_CORNER) --at vdd=$(DR7_VDD) --schematic -j 1 \
	    --out ../two_reads > ../two_reads.log 2>&1 & \
	  $(SIGNOFF) sim tests/faults/dr7.toml march --corner $(DR7_CORNER) --at vdd=$(DR7_VDD) --schematic -j 1 \
	    --out ../one_read > ../one_read.log 2>&1 & wait; }
	@one=$$(grep -h '^bit_errors = ' build/dr7/one_read/spec/march/*/run.log 2>/dev/null | head -1 | cut -d' ' -f3); \
	two=$$(grep -h '^bit_errors = ' build/dr7/two_reads/spec/march_two_reads/*/run.log 2>/dev/null | head -1 | cut -d' ' -f3); \
	echo "DR-7 at $(DR7_CORNER) $(DR7_VDD) V: one-read march bit_errors = $${one:-none}, two-read march bit_errors = $${two:-none}"; \
	[ -n "$$one" ] && [ -n "$$two" ] && awk -v a="$$one" -v b="$$two" 'BEGIN { exit !(a == 0 && b > 0) }' \
	  && echo "DR-7 test passed: the one-read march passes the fault, the two-read march fails it" \
	  || { echo "DR-7 test FAILED (logs: build/dr7/one_read.log, build/dr7/two_reads.log)"; exit 1; }

# The timing decks against the decks as they stood (cells/array_trim.py): access and access_whole,
# read_code7 (cut array) and read_code7_whole (whole extraction), the model bench
# with and without ACCESS_WHOLE=1, at the slow and fast ends; read_current (xtrtol 3) and
# read_current_trtol1 there and at tt 1.8 V. A pair runs side by side (two runs of about 4 GB at
# once) into build/timing/{cut,whole}/BENCH_CORNER; tools/timing_compare.py prints both figures
# and both CPU times and fails where a timing or current differs by more than 1 % or a count of
# errors differs.
TIMING_RUNS ?= access:access_whole:ss:1.4 access:access_whole:ff:1.95 \
  model:model:ss:1.4 model:model:ff:1.95 read_code7:read_code7_whole:ss:1.4 \
  read_code7:read_code7_whole:ff:1.95 read_current:read_current_trtol1:tt:1.8 \
  read_current:read_current_trtol1:ss:1.4 read_current:read_current_trtol1:ff:1.95
.PHONY: timing-compare
timing-compare: rtl layout
	rm -rf build/timing && mkdir -p build/timing/cut build/timing/whole
	@for r in $(TIMING_RUNS); do IFS=: read cut whole c v <<< "$$r"; n=$${cut}_$$c; \
	  echo "timing-compare: $$n against $$whole"; \
	  /usr/bin/time -v $(SIGNOFF) sim $(CONFIG) $$cut --corner $$c --at vdd=$$v -j 1 --out build/timing/cut/$$n \
	    > build/timing/cut/$$n.log 2> build/timing/cut/$$n.time & \
	  ACCESS_WHOLE=1 /usr/bin/time -v $(SIGNOFF) sim $(CONFIG) $$whole --corner $$c --at vdd=$$v -j 1 \
	    --out build/timing/whole/$$n > build/timing/whole/$$n.log 2> build/timing/whole/$$n.time & \
	  wait; done
	$(PYTHON) tools/timing_compare.py build/timing
