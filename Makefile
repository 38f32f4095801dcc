# Debian's own Python builds the environment, here and in .ci/run alike.
PYTHON ?= /usr/bin/python3
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
VENV := build/venv
OBCELL := $(VENV)/bin/python -m obcell
SOURCES := $(wildcard obcell/*.py) cells/cells.toml cells/drawings.toml $(wildcard cells/*.cdl) template/obcell.toml
BLOCK := build/block/central/results/ihp-sg13g2/central/base
FLOW_STAGES := synth floorplan place cts route finish

# Two jobs let the single-process steps, the latch's independent sweep and the kit cells' extraction, run beside
# the characteriser, which fills the cores itself.
MAKEFLAGS += --jobs=2

# CELL LIST
# Read by obcell itself, which needs only the standard library here, so that a garbled cells.toml stops make
# with obcell's one-line error before the environment exists.
CELLS := $(shell $(PYTHON) -m obcell names 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(CELLS))
endif
KIT_CELLS := $(shell $(PYTHON) -m obcell names --kit 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(KIT_CELLS))
endif
CORNERS := $(shell $(PYTHON) -m obcell names --corners 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(CORNERS))
endif

.PHONY: all venv rules cells lef pins liberty verilog check-constraints area datasheets block block-report views \
	test pytest signoff clean

all: lef pins liberty verilog check-constraints area datasheets block-report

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

# obcell cells checks every cell against the row template and the kit's layout rules before it writes any GDS.
build/gds/stamp: build/rules/sg13g2_rules.json $(SOURCES)
	rm -f $@
	$(OBCELL) cells
	touch $@

cells: build/gds/stamp

build/lef/stamp: build/gds/stamp
	$(OBCELL) lef
	touch $@

lef: build/lef/stamp

build/reports/pins.md: build/lef/stamp
	$(OBCELL) pins

pins: build/reports/pins.md

area: cells liberty build/charz/kit/stamp
	$(OBCELL) area

# CHARACTERISATION
# signoff extract writes the netlists that the characteriser and sign-off both simulate.
build/extracted/stamp: build/gds/stamp build/lef/stamp signoff/obcell.toml
	signoff extract signoff/obcell.toml $(CELLS)
	touch $@

build/charz/stamp: build/extracted/stamp $(wildcard obcell/charz/*.py)
	$(OBCELL) charz
	touch $@

# The kit cells that reports/area.md compares with, extracted as ours are and characterised by the same decks
# at the compared points only. The order-only prerequisite keeps the two extractions apart without rerunning
# this one when our GDS changes.
build/extracted/kit.stamp: cells/cells.toml signoff/obcell.toml | build/extracted/stamp
	signoff extract signoff/obcell.toml $(KIT_CELLS)
	touch $@

build/charz/kit/stamp: build/extracted/kit.stamp obcell/liberty.py $(wildcard obcell/charz/*.py)
	$(OBCELL) charz --kit
	touch $@

build/lib/stamp: build/charz/stamp obcell/liberty.py
	$(OBCELL) liberty
	touch $@

liberty: build/lib/stamp

build/verilog/stamp: build/lib/stamp obcell/verilog.py
	$(OBCELL) verilog
	touch $@

verilog: build/verilog/stamp

datasheets: liberty area
	$(OBCELL) datasheets

# INDEPENDENT SWEEP
# benches/dlat_seq.sp once a corner through signoff sim, which supplies the models and the extracted netlist.
# signoff sim keeps one folder a bench, so the corners run one after the other in one recipe.
build/seq/swept: benches/dlat_seq.sp build/extracted/stamp signoff/obcell.toml
	mkdir -p build/seq
	for corner in $(CORNERS); do \
		signoff sim signoff/obcell.toml dlat_seq --corner $$corner > build/seq/dlat_seq_$$corner.txt && \
		$(OBCELL) sweep-figures dlat_seq obc_dlat_x1 $$corner build/seq/dlat_seq_$$corner.txt || exit 1; \
	done
	touch $@

build/seq/checked: build/seq/swept build/lib/stamp obcell/constraints.py
	$(OBCELL) check-constraints
	touch $@

check-constraints: build/seq/checked

# CENTRAL BLOCK
$(BLOCK)/6_final.gds: build/lef/stamp build/lib/stamp $(wildcard block/central/*) $(wildcard block/platform/*)
	rm -rf build/block/central
	mkdir -p build/block/central
	liberty=$$($(OBCELL) typical-liberty) && cd build/block/central && \
	for stage in $(FLOW_STAGES); do \
		echo "flow: $$stage, $$(date +%T)"; \
		$(MAKE) -j1 -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/central/config.mk \
			LIB_FILES=$(CURDIR)/$$liberty $$stage >> flow.log 2>&1 || { tail -40 flow.log; exit 1; }; \
	done

block: $(BLOCK)/6_final.gds

block-report: block
	$(OBCELL) block-report

views: all
	$(OBCELL) views

# TESTS
# Some tests read the built library, the extracted netlists and the routed block.
PYTEST := $(VENV)/bin/python -m pytest -q tests
SIGNOFF_RUN := signoff run signoff/obcell.toml

pytest: all
	$(PYTEST)

signoff: all
	$(SIGNOFF_RUN)

# pytest takes one core beside sign-off, which fills the others. Both print when both are done, sign-off last, so
# that its verdict ends the output.
test: all
	$(PYTEST) > build/pytest.txt 2>&1 & tests=$$!; \
	$(SIGNOFF_RUN) > build/signoff.txt 2>&1; verdict=$$?; \
	wait $$tests; passed=$$?; cat build/pytest.txt build/signoff.txt; \
	[ $$passed -eq 0 ] && [ $$verdict -eq 0 ]

clean:
	rm -rf build
