# ----------------------------------------------------------------------------
# Makefile : builds the banks and runs the tests
# ----------------------------------------------------------------------------

PYTHON ?= python3
VENV   := .venv
PY     := $(VENV)/bin/python
CELLS  := varbank_lin varbank_conv varpair
GDS    := $(CELLS:%=build/gds/%.gds)

.PHONY: all layouts guard test clean

all: layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

# Layouts and schematics from the sizing record
layouts: $(VENV)/installed
	$(PY) -m tank.varbank --gds build/gds --cells cells $(CELLS)

guard: layouts
	$(PY) -m tank.guard $(GDS)

test: layouts
	$(PY) -m pytest -q tests
	$(PY) -m tank.guard $(GDS)
	signoff run signoff/varbank.toml

clean:
	rm -rf build
