PYTHON ?= python3
VENV := build/venv
OBCELL := $(VENV)/bin/python -m obcell
SOURCES := $(wildcard obcell/*.py) cells/cells.toml $(wildcard cells/*.cdl) template/obcell.toml

.PHONY: all venv rules cells check-template lef liberty verilog area datasheets views test pytest signoff clean

CELLS := $(shell $(PYTHON) -c 'import tomllib; print(" ".join(tomllib.load(open("cells/cells.toml", "rb"))))')

all: check-template lef liberty verilog area datasheets

# ENVIRONMENT
# The environment holds the pinned dependencies only, never obcell, so that a
# patched copy of the project imports its own sources.
$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/installed

# LIBRARY
build/rules/sg13g2_rules.json: $(VENV)/installed obcell/rules.py
	$(OBCELL) rules

rules: build/rules/sg13g2_rules.json

build/gds/stamp: build/rules/sg13g2_rules.json $(SOURCES)
	$(OBCELL) cells
	touch $@

cells: build/gds/stamp

check-template: cells
	$(OBCELL) check-template

lef: cells
	$(OBCELL) lef

verilog: liberty
	$(OBCELL) verilog

area: cells
	$(OBCELL) area

# CHARACTERISATION
# signoff extract writes the netlists that the characteriser and sign-off both simulate.
build/extracted/stamp: build/gds/stamp cells/cells.toml signoff/obcell.toml
	signoff extract signoff/obcell.toml $(CELLS)
	touch $@

build/charz/stamp: build/extracted/stamp $(wildcard obcell/charz/*.py)
	$(OBCELL) charz
	touch $@

liberty: build/charz/stamp
	$(OBCELL) liberty

datasheets: liberty area
	$(OBCELL) datasheets

views: all
	$(OBCELL) views

# TESTS
pytest: $(VENV)/installed
	$(VENV)/bin/python -m pytest -q tests

signoff: all
	signoff run signoff/obcell.toml

test: all pytest signoff

clean:
	rm -rf build
