# Tacryn: build, test and sign-off entry points. `make check` is the test command that CI runs.
SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/tacryn.toml

.PHONY: all setup rtl netlists tables test signoff check march typical clean

all: rtl netlists

# Python packages the project imports or runs, by name from the registry. ngspice, Icarus
# (iverilog, vvp) and signoff come with the machine image; CI stops where one is missing.
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy

# The start-up search, compiled for ngspice's d_cosim (Icarus, ivlng).
rtl: build/rtl/tacryn_cal.vvp
build/rtl/tacryn_cal.vvp: rtl/tacryn_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# Generated netlists and decks, typed out by the scripts beside them (committed; tests compare).
netlists:
	$(PYTHON) cells/gen_array.py > cells/sram_array.sp
	$(PYTHON) cells/gen_top.py > cells/tacryn.sp
	$(PYTHON) benches/gen_macro.py

# Device tables for sizing (ngspice sweeps; minutes). Not part of CI.
tables:
	$(PYTHON) tools/sizing/build_tables.py

# The project's own tests: measurement code, generators, the search RTL in Icarus.
test: rtl
	$(PYTHON) -m pytest tests -q

# The sign-off: every row of the specification at its corners (long: start it in the background).
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

check: test signoff

# The main job at typical: the whole macro writes and reads checkerboard and inverse after its
# start-up search, at 1.8 V 27 C; prints bit errors and the chosen code.
march typical: rtl
	$(SIGNOFF) sim $(CONFIG) march --corner tt --at vdd=1.8

clean:
	rm -rf build

# DR-7 test (not part of CI): a deliberate pull-up shift on one cell (tests/faults/, a patch applied
# to a copy of the project under build/dr7/) makes a read flip that cell after its sense amplifier
# has latched. The one-read march (benches/march_one_read.sp) must pass it and the two-read march
# (benches/march.sp, the rows' bench) must fail it. About 25 minutes on two cores.
DR7_PATCH := tests/faults/dr7_pullup_shift.patch
DR7_CORNER ?= sf
DR7_VDD ?= 1.4
.PHONY: dr7
dr7:
	rm -rf build/dr7 && mkdir -p build/dr7/tree
	git ls-files -z | xargs -0 cp --parents -t build/dr7/tree
	cd build/dr7/tree && patch -p1 --quiet < ../../../$(DR7_PATCH) && $(MAKE) --no-print-directory rtl
	cd build/dr7/tree && { \
	  $(SIGNOFF) sim tests/faults/dr7.toml march --corner $(DR7_CORNER) --at vdd=$(DR7_VDD) -j 1 \
	    --out ../two_reads > ../two_reads.log 2>&1 & \
	  $(SIGNOFF) sim tests/faults/dr7.toml march_one_read --corner $(DR7_CORNER) --at vdd=$(DR7_VDD) -j 1 \
	    --out ../one_read > ../one_read.log 2>&1 & wait; }
	@one=$$(grep -o 'bit_errors=[0-9.e+-]*' build/dr7/one_read.log | head -1 | cut -d= -f2); \
	two=$$(grep -o 'bit_errors=[0-9.e+-]*' build/dr7/two_reads.log | head -1 | cut -d= -f2); \
	echo "DR-7 at $(DR7_CORNER) $(DR7_VDD) V: one-read march bit_errors = $${one:-none}, two-read march bit_errors = $${two:-none}"; \
	[ -n "$$one" ] && [ -n "$$two" ] && awk -v a="$$one" -v b="$$two" 'BEGIN { exit !(a == 0 && b > 0) }' \
	  && echo "DR-7 test passed: the one-read march passes the fault, the two-read march fails it" \
	  || { echo "DR-7 test FAILED (logs: build/dr7/one_read.log, build/dr7/two_reads.log)"; exit 1; }
