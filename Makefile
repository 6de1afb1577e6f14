# pewter-bridge build and test

SHELL := bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
BUILD := build
JOBS ?= 2

SCHEMATICS := $(wildcard xschem/*.sch)
SYMBOLS := $(wildcard xschem/*.sym)
XSCHEM_NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
PEWTER_SOURCES := $(shell find pewter -name '*.py' -o -name '*.j2')

# Give xschem a home under build/ so that a user's own ~/.xschem cannot change the netlists.
# Keep its undo buffer in memory, because parallel runs would share the undo files on disk.
XSCHEM_HOME := $(BUILD)/xschem/home
XSCHEM := HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all layouts schematics test clean check-kit wire-study injection-study characterise study-config crossings

all: layouts schematics

# Python environment
$(VENV)/requirements.stamp: requirements.txt
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

check-kit:
	@if [ -z "$${PDK_ROOT:-}" ] || [ ! -d "$${PDK_ROOT}/sky130A" ]; then \
		echo "PDK_ROOT must point to a folder holding sky130A" >&2; exit 1; \
	fi

# Layouts and netlists from the generator
layouts: $(BUILD)/pewter.stamp

$(BUILD)/pewter.stamp: $(VENV)/requirements.stamp $(PEWTER_SOURCES) | check-kit
	$(PYTHON) -m pewter.build --out $(BUILD) --jobs $(JOBS)
	touch $@

# Schematic netlists
schematics: $(XSCHEM_NETLISTS)

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# Every netlist depends on every schematic because a cell netlists its subcells too
$(BUILD)/xschem/%.spice: xschem/%.sch $(SCHEMATICS) $(SYMBOLS) xschem/xschemrc | $(XSCHEM_HOME)/.xschem check-kit
	$(XSCHEM) -o $(BUILD)/xschem -N $*.spice $<
	@if grep -n 'IS MISSING' $@; then echo "$<: a symbol was not found" >&2; exit 1; fi

# Unit cases and both sign-off runs
test: all
	@status=0; \
	echo "== pytest"; \
	$(PYTHON) -m pytest -v tests || { \
		code=$$?; status=1; \
		if [ $$code -eq 5 ]; then echo "pytest collected no tests, which counts as a failure"; fi; \
	}; \
	for config in signoff/primitives.toml signoff/frontend.toml; do \
		echo "== signoff run $$config"; \
		signoff run $$config || { echo "signoff run $$config exited $$?"; status=1; }; \
	done; \
	exit $$status

# Bridge and heavy benches at tt with the rectifier's wire resistance, outside CI.
# Run every bench even after a failure, then fail if any of them failed.
STUDY := $(BUILD)/study
SIGNOFF ?= signoff
WIRE_BENCHES := bridge heavy
wire-study: all
	mkdir -p $(STUDY)
	sed -e 's|^include = |name = "frontend"\ninclude = |' \
		-e '/^name = "rectifier"$$/a parasitics = "rc"' -e 's/^minutes = 10$$/minutes = 60/' \
		signoff/frontend.toml > $(STUDY)/frontend_rc.toml
	@failed=""; \
	for bench in $(WIRE_BENCHES); do \
		echo "== wire-study: $$bench at tt"; \
		$(SIGNOFF) sim $(STUDY)/frontend_rc.toml $$bench --corner tt --out $(STUDY)/wire_$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "wire-study: these benches failed or missed a row:$$failed" >&2; exit 1; fi

# Study benches of doc/studies beside the project's own, for signoff sim, outside CI
study-config: $(STUDY)/frontend_study.toml

$(STUDY)/frontend_study.toml: signoff/frontend.toml doc/studies/studies.toml doc/studies/crossings.toml
	mkdir -p $(STUDY)
	sed -e 's|^include = |name = "frontend"\ninclude = |' signoff/frontend.toml > $@
	cat doc/studies/studies.toml doc/studies/crossings.toml >> $@

# Shortest benches at the crossings of the corners, outside CI
crossings: all $(STUDY)/frontend_study.toml
	$(PYTHON) benches/crossings.py --record tests/cases/crossings.json

# Hand analysis against the bridge bench over load and input peak, outside CI
characterise: all
	$(PYTHON) benches/characterise.py --table doc/characterisation.md

# Junction injection of the switches on the extracted rectifier, outside CI.
# The bench circuit holds the control rail too, so its netlist goes in the same file.
injection-study: all
	signoff extract signoff/frontend.toml rectifier
	signoff extract signoff/frontend.toml control
	mkdir -p $(STUDY)
	cat $(BUILD)/extracted/rectifier.spice $(BUILD)/extracted/control.spice > $(STUDY)/injection_cells.spice
	$(PYTHON) benches/injection.py --netlist $(STUDY)/injection_cells.spice --table doc/injection.md

# Fixed-seed mismatch samples of the reference benches at tt, outside CI.
# VREF at 3.3 V has no row of its own, so a stretch row puts it in values.csv beside ref_error.
MC := $(BUILD)/mc
MC_BENCHES := reference
RUNS ?= 40
SEED ?= 0
.PHONY: mc
mc: all $(STUDY)/frontend_mc.toml
	$(SIGNOFF) sim $(STUDY)/frontend_mc.toml $(MC_BENCHES) --corner tt --samples $(RUNS) --seed $(SEED) -j $(JOBS) --out $(MC)
	$(PYTHON) benches/mc_summary.py $(MC)/spec/values.csv --expect $(RUNS)

$(STUDY)/frontend_mc.toml: signoff/frontend.toml
	mkdir -p $(STUDY)
	sed -e 's|^include = |name = "frontend"\ninclude = |' signoff/frontend.toml > $@
	printf '%s\n' '' '[[spec]]' 'name = "mc_vref_mid"' 'figure = "reference.vref_mid_v"' 'stretch = true' \
		'samples = 2' 'unit = "V"' 'about = "VREF with VCTL held at 3.3 V, in each mismatch sample"' >> $@

clean:
	rm -rf $(BUILD)
