# ----------------------------------------------------------------------------
# Makefile : builds the banks and runs the tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  := varbank_lin varbank_rival varbank_conv varpair
GDS    := $(CELLS:%=build/gds/%.gds)
MODELS := varbank_lin varbank_conv
OSDI   := $(MODELS:%=build/models/%.osdi)

.PHONY: all layouts lef models views plot guard sizing bound wide extraction breakdown vth-shift typical datasheet areas compare mismatch amplitude settling test clean

all: layouts models

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# Layouts and schematics from the sizing record
layouts: $(VENV)/installed
	$(PY) -m tank.varbank --gds build/gds --cells cells $(CELLS)

# LEF abstracts written by Magic from the GDS into build/lef; copy them to
# lef/ after a layout change
lef: layouts
	$(PY) -m tank.lef $(CELLS)

# Verilog-A C(V) models of the banks, compiled for ngspice
models: $(OSDI)

build/models/%.osdi: models/%.va tank/vamodel.py $(VENV)/installed
	$(PY) -m tank.vamodel compile $*

guard: layouts
	$(PY) -m tank.guard $(GDS)

# Sizing study, slope bound and the offset-biased bank of the mixed-integer
# program; rewrites design/varbank.toml, then the cells
sizing: $(VENV)/installed
	$(PY) -m tank.sizing study
	$(MAKE) layouts

# Slope bound of every arrangement, with and without each parasitic, and the
# offset-biased bank to draw, into build/sizing/bound.md
bound: $(VENV)/installed
	$(PY) -m tank.sizing bound

# Offset-biased bank by column generation over every whole unit, into
# build/sizing/wide.md; leaves the record as it is
wide: $(VENV)/installed
	$(PY) -m tank.sizing wide

# Inner-node C of varbank_lin's units by carrier, from its extraction, into
# build/breakdown/breakdown.md; not sign-off
breakdown: layouts
	rm -rf build/breakdown
	$(PY) -m tank.breakdown

# Extracted against predicted C of varbank_rival and of the record's offset
# bank drawn in its place; rewrites design/offset_extraction.toml
extraction: layouts
	$(PY) -m tank.extraction

vth-shift: $(VENV)/installed
	$(PY) -m tank.sizing vth-shift

# Typical mid-tune C from the cv bench at tt; rewrites doc/varbank_lin.typ
typical: layouts
	$(PY) -m tank.datasheet typical

# C-V tables of every bank in both model forms, slope spreads and Q tables,
# into build/datasheet
datasheet: layouts
	$(PY) -m tank.datasheet tables

# Junction areas of the extracted banks against the drawn diffusion, and the
# C and Q benches with each finger's areas as written and mirrored; not sign-off
areas: layouts
	$(PY) -m tank.areas

# Every bench of varbank_lin on both linearized banks, with supply pushing and
# ladder noise, into build/compare/report.md; gates nothing
compare: layouts
	$(PY) -m tank.compare

# Junction, cv and ladder benches of varbank_lin and cvrival over 40
# mismatch samples, with the spread of each figure; not sign-off
mismatch: layouts
	$(PY) -m tank.mismatch

# xschem symbols of the cells, and the test schematic netlisted in batch
# mode into build/views with the pins of varbank_lin checked
views: $(VENV)/installed
	$(PY) -m tank.views --netlist build/views

# C-V plot of the three banks at tt for the datasheet, doc/cv_tt.svg
plot: layouts
	$(PY) -m tank.plot

# Largest tank amplitude of the test oscillator over the locked corners,
# both crossings and the tuning range; not sign-off
amplitude: layouts
	signoff sim signoff/amplitude.toml amplitude

# Feed time constants of varbank_lin and its junction bench's recentred
# cycle against a run of 2 us at tt, into build/settling; hours, not CI
settling: layouts
	$(PY) -m tank.settling

test: layouts lef models
	$(PY) -m pytest -q tests
	$(PY) -m tank.guard $(GDS)
	$(PY) -m tank.sizing vth-shift
	signoff run signoff/varbank.toml

clean:
	rm -rf build
