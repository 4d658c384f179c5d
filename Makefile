# GAMLO build and checks

PYTHON  ?= python3
VENV    := build/venv
VBIN    := $(abspath $(VENV))/bin
export PATH := $(VBIN):$(PATH)

CONFIGS := $(sort $(wildcard signoff/*.toml))
# crossings.toml and powerup.toml are run by `make crossings` and `make powerup`, outside CI
RUNCFGS := $(filter-out signoff/corners.toml signoff/%.limits.toml signoff/crossings.toml \
  signoff/powerup.toml,$(CONFIGS))
CROSSINGS := x_ss_cold_rc_typ,x_ff_hot_lowv,x_ss_rc_low,x_ff_rc_high
CROSS_BENCHES := loops loops_hi tune

.PHONY: all setup rtl main test pytest signoff signoff-runs seedcheck crossings powerup layout layout-png merged clean

all: main

# Python for meas/ and tests/: numpy, scipy, pytest
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VBIN)/python -m pip install --quiet --upgrade pip
	$(VBIN)/python -m pip install --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done rtl

# Verilator library of the fine-code controller for d_cosim
rtl:
	$(MAKE) -C rtl

# Drawn core blocks: klayout.db scripts under layout/ (never commit the GDS)
# a Python with the klayout module (the machine's $PYTHON_EXE; not the venv, which lacks it)
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUTS := gamlo_pairs gamlo_coarse gamlo_bias

layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/sky130_draw.py
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/$*.py $@

# Merged-finger netlists of the drawn blocks: Magic's extraction (signoff extract) with
# each device's parallel fingers in one instance, for a cell's extracted key. The pairs
# and the bias network pool fingers of either orientation (--pool), and the bias network's
# couplings under 1 fF go to VSS from each side (--couple-min): each equal to Magic's
# netlist on its own bench at tt (design notes). The coarse bank keeps its fingers'
# orientation, since pooled its switches' Q at code 0 read 1 % high
MERGE_gamlo_pairs := --pool
MERGE_gamlo_coarse :=
MERGE_gamlo_bias := --pool --couple-min 1f
merged: layout
	@set -e; for c in $(LAYOUTS); do \
	  signoff extract signoff/$$c.toml $$c; \
	  case $$c in \
	    gamlo_pairs) opt="$(MERGE_gamlo_pairs)";; \
	    gamlo_coarse) opt="$(MERGE_gamlo_coarse)";; \
	    gamlo_bias) opt="$(MERGE_gamlo_bias)";; \
	    *) echo "no merge options for $$c" >&2; exit 1;; \
	  esac; \
	  $(PYTHON) layout/merge_fingers.py $$opt build/extracted/$$c.spice build/merged/$$c.spice; \
	done

# Small layout pictures for doc/ (committed)
layout-png: layout
	for c in $(LAYOUTS); do $(PYTHON_EXE) layout/render_png.py build/gds/$$c.gds doc/$$c.png; done

# Main job: the whole oscillator at tt
main: setup merged
	signoff sim signoff/gamlo.toml dco --corner tt --samples 0

# Tests: the measurement code's pytest cases beside every sign-off configuration (the
# cases take about 2 minutes on one core, the sign-off runs most of CI's time); either
# failing fails the test
test: setup merged
	@rc=0; prc=0; \
	$(VBIN)/python -m pytest -q tests > build/pytest.log 2>&1 & p=$$!; \
	$(MAKE) --no-print-directory signoff-runs || rc=$$?; \
	wait $$p || prc=$$?; \
	echo "== pytest"; cat build/pytest.log; \
	if [ $$prc -ne 0 ]; then echo "pytest failed" >&2; fi; \
	[ $$rc -eq 0 ] && [ $$prc -eq 0 ]

pytest: setup
	$(VBIN)/python -m pytest -q tests

signoff: setup merged
	@$(MAKE) --no-print-directory signoff-runs

# every configuration, with the venv, the controller and the merged netlists already made.
# The drawn blocks' own configurations (DRC, LVS and short benches, a few CPU-minutes)
# run beside the whole circuit's, two workers each, so that they add no time of their
# own; each log is printed once all have ended, and any verdict but PASS or OPEN fails
BLOCKCFGS := $(filter-out signoff/gamlo.toml,$(RUNCFGS))
signoff-runs:
	@rc=0; pids=""; \
	for cfg in $(BLOCKCFGS); do \
	  signoff run $$cfg -j 2 > build/$$(basename $$cfg .toml).signoff.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run signoff/gamlo.toml > build/gamlo.signoff.log 2>&1 || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for cfg in signoff/gamlo.toml $(BLOCKCFGS); do \
	  log=build/$$(basename $$cfg .toml).signoff.log; \
	  echo "== signoff run $$cfg"; cat $$log; \
	  tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || rc=1; \
	done; \
	exit $$rc

# Seed check at one corner (make seedcheck CORNER=ss_cold; tt unless given): the full
# seed against half of it, in build/seedcheck/CORNER
CORNER ?= tt
seedcheck: setup merged
	$(VBIN)/python meas/seedcheck.py --corner $(CORNER)

# The crossings of the specification's ranges, once, outside CI: writes doc/crossings.md
crossings: setup merged
	signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  2>&1 | tee build/crossings.log
	$(VBIN)/python meas/crossings_doc.py build/crossings.log \
	  --command "signoff sim signoff/crossings.toml $(CROSS_BENCHES) --corner $(CROSSINGS) --samples 0" \
	  > build/crossings.md
	mv build/crossings.md doc/crossings.md

# The power-up record, once, outside CI: VDD ramps in 10 ns with EN low, EN rises
# PU_TEN after VDD is up (bench/powerup.sp), at the four corners; log in build/powerup.log
PU_TEN ?= 0.5n,10n,20n,50n,100n
powerup: setup merged
	signoff sim signoff/powerup.toml powerup --corner tt,ss_hot,ss_cold,ff_cold --samples 0 \
	  --at ten=$(PU_TEN) 2>&1 | tee build/powerup.log

clean:
	rm -rf build spec
