# bit180

PYTHON ?= python3
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIG := signoff/bit180.toml
BENCHES := sparam loopgain startup idle switching function ripple toggle rejection gate_ripple p1db model \
    isolation disable sleep wake stress
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Cores that signoff sim may use, every core when empty
JOBS ?=
SIM_JOBS := $(if $(JOBS),-j $(JOBS))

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

# Drawn blocks, each with its GDS and, for those in LEF_BLOCKS, its LEF in build/lef
LAYOUTS := lattice_core gate_driver regulator
LEF_BLOCKS := gate_driver regulator bit180_macro
layout: $(LAYOUTS:%=build/gds/%.gds) build/gds/bit180_macro.gds

build/gds/%.gds: layout/%.py layout/drawing.py
	@mkdir -p build/gds build/lef
	$(KLAYOUT_PYTHON) layout/$*.py $@ $(if $(filter $*,$(LEF_BLOCKS)),build/lef/$*.lef)

# The macro places the blocks' GDS, so it is drawn again whenever one of them is
build/gds/bit180_macro.gds: layout/bit180_macro.py layout/drawing.py $(LAYOUTS:%=build/gds/%.gds) \
    $(LAYOUTS:%=layout/%.py)
	$(KLAYOUT_PYTHON) layout/bit180_macro.py $@ build/lef/bit180_macro.lef

# LEF views of the drawn blocks, written beside their GDS
.PHONY: lef
lef: layout
	@for block in $(LEF_BLOCKS); do echo "lef: build/lef/$$block.lef"; done

# Picture of the drawn core for the documents
layout-plot: layout
	$(KLAYOUT_PYTHON) doc/layout_plot.py

# Typical corner, every bench in one run, then its results table
typical: setup layout
	@echo "typical: signoff sim of $(CONFIG) at tt without mismatch samples, benches $(BENCHES)"
	@echo "typical: about 3 minutes with JOBS=3 on an 8-core machine, most of it the p1db sweep"
	signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 $(SIM_JOBS) --out build/signoff/typical
	@echo "== results at tt"
	@cat build/signoff/typical/spec/table.md

# One bench at one corner: make sim-sparam CORNER=ss_hot
CORNER ?= tt
$(addprefix sim-,$(BENCHES)): sim-%: setup
	signoff sim $(CONFIG) $* --corner $(CORNER) $(SIM_JOBS)

# Tests: measurement package, inductor model, extracted core, then sign-off of every configuration
test: pytest signoff

# The arm capacitance test reads the core's extraction
pytest: setup layout
	signoff extract signoff/lattice_core.toml lattice_core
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
crossings: setup layout
	$(VENV)/bin/python scripts/crossings.py

clean:
	rm -rf build

# Exports and records, outside CI
.PHONY: touchstone record-p1db

# Touchstone files of both states at the locked corners, in build/touchstone
touchstone: setup layout
	$(VENV)/bin/python scripts/touchstone.py

# Input P1dB at the locked corners, written to doc/records/p1db.csv and .png
record-p1db: setup layout
	$(VENV)/bin/python scripts/record_p1db.py

# Every bench but the model at the four corners on the schematics, written to
# doc/records/schematic.csv
.PHONY: record-schematic
record-schematic: setup
	$(VENV)/bin/python scripts/record_schematic.py

# Silicon estimate without Magic's MIM overlaps, written to doc/records/silicon.csv and .png
.PHONY: record-silicon
record-silicon: setup layout
	$(VENV)/bin/python scripts/record_silicon.py

# Model records outside CI, written to doc/records
RECORDS := build/records
RECORD_INPUTS := $(CONFIG) $(LAYOUTS:%=build/gds/%.gds) build/gds/bit180_macro.gds \
    $(wildcard circuits/* bit180model/*.py bit180meas/*.py benches/model/* layout/*)

.PHONY: records record-spur record-population record-q
records: record-p1db record-spur record-population record-q

# Each set of runs takes two cores, so the records are made one after another
.NOTPARALLEL: records

# Model bench at the four corners, shared by record-spur and record-q
$(RECORDS)/model.stamp: $(RECORD_INPUTS) | setup
	$(VENV)/bin/python scripts/records.py model

# Arm fits of the mismatch samples at tt
$(RECORDS)/arms.stamp: $(RECORD_INPUTS) | setup
	$(VENV)/bin/python scripts/records.py arms

record-spur: $(RECORDS)/model.stamp
	$(VENV)/bin/python scripts/record_spur.py

record-population: $(RECORDS)/arms.stamp
	$(VENV)/bin/python scripts/record_population.py

record-q: $(RECORDS)/model.stamp
	$(VENV)/bin/python scripts/record_q.py

# Datasheet from the last sign-off runs and the records, outside CI
.PHONY: datasheet
datasheet: plots
	$(VENV)/bin/python scripts/datasheet.py
