# bit180

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/bit180.toml
BENCHES := sparam loopgain startup idle switching function ripple p1db
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# klayout.db comes with the EDA Python, not with the venv
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: all setup layout layout-plot typical test pytest signoff plots clean $(addprefix sim-,$(BENCHES))

all: typical

# Python environment
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

setup: $(VENV)/.done

# Drawn switch core
layout: build/gds/lattice_core.gds

build/gds/lattice_core.gds: layout/lattice_core.py
	@mkdir -p $(dir $@)
	$(KLAYOUT_PYTHON) layout/lattice_core.py $@

# Picture of the drawn core for the documents
layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout_plot.py

# Typical corner, every bench, then the results table
typical: setup
	@for bench in $(BENCHES); do \
	    echo "== $$bench at tt"; \
	    signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@echo "== results at tt"
	@for bench in $(BENCHES); do cat build/signoff/bit180.sim.$$bench/spec/table.md; echo; done

# One bench at one corner: make sim-sparam CORNER=ss_hot
CORNER ?= tt
$(addprefix sim-,$(BENCHES)): sim-%: setup
	signoff sim $(CONFIG) $* --corner $(CORNER)

# Tests: measurement package, inductor model, then sign-off of every configuration
test: pytest signoff

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

signoff: setup layout
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

plots: setup  # after make signoff
	$(VENV)/bin/python doc/plots.py

# Corner crossings outside CI, written to doc/crossings.md
.PHONY: crossings
crossings: setup $(if $(wildcard layout/lattice_core.py),layout)
	$(VENV)/bin/python scripts/crossings.py

clean:
	rm -rf build

# Datasheet from the last sign-off runs and the records, outside CI
.PHONY: datasheet
datasheet: plots
	$(VENV)/bin/python scripts/datasheet.py
