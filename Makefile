SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))
CORNER ?= typ
CORNERS ?= typ slow fast
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: setup icarus kit orfs lock logic flow test unit pending signoff $(RUNS) layout bench corners divider curves clean

# tools from outside the project, each named when it is missing
require = @for tool in $(1); do command -v $$tool >/dev/null || { echo "make: $$tool not found"; exit 1; }; done

# python packages, in a venv of the project's own, and Icarus Verilog for the logic
setup: $(VENV)/.installed icarus

icarus:
	@command -v iverilog >/dev/null || { apt-get update -qq && apt-get install -y -qq iverilog; }

$(VENV)/.installed: requirements.txt
	$(call require,python3)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

kit:
	@[ -d "$$PDK_ROOT/ihp-sg13g2" ] || { echo "make: the ihp-sg13g2 kit not found under PDK_ROOT ($${PDK_ROOT:-unset})"; exit 1; }

orfs:
	$(call require,yosys openroad klayout)
	@[ -f "$${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || \
	  { echo "make: OpenROAD-flow-scripts not found at FLOW_HOME ($${FLOW_HOME:-/opt/orfs/flow})"; exit 1; }

# the main job: the whole loop on transistors, locking at typical
lock: setup kit layout
	$(call require,signoff ngspice)
	signoff sim signoff/txpll.toml lock_tt --corner typ

# the control logic's bench around the loop model, and its reset test
logic: setup
	$(call require,signoff)
	signoff sim signoff/txpll.toml logic --corner typ

# the control logic through the stock OpenROAD flow, timed at the slow and fast Liberty corners
flow: setup orfs
	$(call require,signoff)
	signoff sim signoff/txpll.toml flow --corner typ

# one bench at one corner, while designing
bench: setup kit layout
	$(call require,signoff ngspice)
	signoff sim signoff/txpll.toml $(BENCH) --corner $(CORNER)

# every test: the project's own beside the sign-off of each configuration
test: setup kit orfs layout pending
	$(call require,signoff ngspice)
	@$(MAKE) --no-print-directory -j$(words unit $(RUNS)) --output-sync=line unit $(RUNS)

unit: setup
	$(call require,ngspice)
	$(PYTHON) -m pytest -q -n 4 tests

# drawn blocks, from their klayout.db scripts
layout: build/extracted/tank_banks.reduced.spice

# PYTHON_EXE, where it is set, runs the scripts in place of the venv, and must have klayout too
LAYOUT_PYTHON := $(or $(PYTHON_EXE),$(PYTHON))

build/gds/tank_banks.gds: layout/tank_banks.py | $(VENV)/.installed kit
	@$(LAYOUT_PYTHON) -c "import klayout.db" 2>/dev/null || \
	  { echo "make: the klayout module not found by $(LAYOUT_PYTHON)"; exit 1; }
	$(LAYOUT_PYTHON) layout/tank_banks.py

# the benches simulate the extracted banks with their fingers as multipliers
build/extracted/tank_banks.reduced.spice: build/gds/tank_banks.gds circuits/tank_banks.spice layout/reduce_extracted.py
	$(call require,signoff)
	signoff extract -D banks_netlist= signoff/tank_banks.toml tank_banks
	python3 layout/reduce_extracted.py build/extracted/tank_banks.spice $@

pending:
	@echo "open items (signoff/pending):"; grep -vE '^\s*(#|$$)' signoff/pending

# the configurations side by side
signoff: setup layout pending
	@$(MAKE) --no-print-directory -j$(words $(RUNS)) --output-sync=line $(RUNS)

$(RUNS): signoff-%: setup layout
	signoff run signoff/$*.toml

# parameter files of the loop model at each corner from bench model, the logic bench's test inputs
# model.parameters adds the netlist that the run's own file names to the note
# signoff sim exits non-zero while a row of the bench is missed, so the bench's own log is checked instead,
# and a run that failed only on its comparison with the old files still gives new ones.
# Each corner runs alone at its own supply and temperature, given as at values (benches/loop.py at C), so
# that the rows holding bench model at a crossing of the ranges through their at key do not run as well.
corners: setup
	@if [ -n "$$(git status --porcelain -- circuits benches model)" ]; then \
	  echo "make corners: circuits, benches or model differ from the revision that the files would name"; exit 1; fi
	@revision=$$(git rev-parse --short HEAD); \
	for corner in $(CORNERS); do \
	  at=$$($(PYTHON) benches/loop.py at $$corner) || exit 1; \
	  rm -rf build/signoff/txpll.corners.$$corner; \
	  signoff sim signoff/txpll.toml model --corner $$corner $$at --out build/signoff/txpll.corners.$$corner \
	    > build/signoff/txpll.corners.$$corner.log 2>&1 & \
	done; wait; \
	for corner in $(CORNERS); do \
	  runs=$$(ls -d build/signoff/txpll.corners.$$corner/spec/model/*/); \
	  if [ $$(echo "$$runs" | wc -w) -ne 1 ]; then echo "make corners: $$corner ran as '$$runs'"; exit 1; fi; \
	  if grep "loop.py failed" $$runs/command.log | grep -qv "loop.py failed: parameter drift:"; then exit 1; fi; \
	  $(PYTHON) -m model.parameters $$runs/parameters.json tests/cases/corners/$$corner.json \
	    "written by make corners from bench model at the $$corner corner, revision $$revision" || exit 1; \
	done
	@echo "make corners: the logic bench on the new files; compare its figures with signoff/pending before committing them"
	signoff sim signoff/txpll.toml logic --corner typ

# the divider's sensitivity swept over 4.3 to 5.7 GHz at every corner, recorded in doc/blocks/divider.rst
divider: setup kit
	$(call require,signoff ngspice)
	signoff sim -j 3 signoff/txpll.toml divider --corner typ,slow,fast

# the whole band map at each corner and the tuning curves at typical, drawn into doc/plots
curves: setup layout
	signoff sim signoff/txpll.toml tuning_curves --corner typ,slow,fast
	$(PYTHON) doc/plots/plot_tuning.py build/signoff/txpll.sim.tuning_curves/spec/tuning_curves/typ/tuning_curves.csv
	$(PYTHON) doc/plots/plot_band_map.py build/signoff/txpll.sim.tuning_curves/spec/tuning_curves

clean:
	rm -rf build
