# obcell

obcell draws IHP SG13G2 standard cells from transistor netlists on our own 8-track row of 3.36 um, and builds the views that a digital block needs. The first library is a small register-and-clock set that must be smaller than the matching sg13g2_stdcell cells.

## Commands

| command | does |
|---|---|
| `make` | builds the library under `build/`: rule table, GDS, template check, LEF, extraction, characterisation, Liberty, Verilog, area report, datasheets, and the central block through OpenROAD-flow-scripts with its report |
| `make test` | builds, runs the tests (pytest) and the whole sign-off, `signoff run signoff/obcell.toml` |
| `make views` | copies the built views to their committed paths (`rules/`, `lef/`, `lib/`, `verilog/`, `reports/`, `doc/datasheets/`) |

Every command runs from the project's root as `build/venv/bin/python -m obcell`. The first target creates `build/venv` from `requirements.txt`, which pins c4m-pdk-ihpsg13g2, PDKMaster, KLayout's Python module, pytest and what they import. The environment never holds obcell itself.

## Tools the project needs

- `signoff`, the machine's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- The IHP SG13G2 kit under `$PDK_ROOT`, and Magic, Netgen, KLayout and ngspice. `make` calls `signoff extract` for the netlists that the characteriser simulates, and ngspice for the characterisation itself.
- OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD, Yosys and KLayout, for the routed block.
- GNU make and Debian's `python3-venv`; `.ci/run` installs them where they are missing.

## Layout

| folder | holds |
|---|---|
| `obcell/` | rules, template, netlist, place, route, draw, lef, verilog, liberty, libread, charz, datasheet, area, cli |
| `cells/` | one CDL per cell and `cells.toml` |
| `template/` | the row template's chosen numbers |
| `rules/`, `lef/`, `lib/`, `verilog/`, `reports/`, `doc/datasheets/` | generated views, committed through `make views` |
| `benches/` | ngspice decks for the specification's rows |
| `block/` | our OpenROAD-flow-scripts platform (`block/platform/`) and the central block (`block/central/`) |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design notes, design review table, budget |
| `tools/` | study scripts: the clock buffer sizing (`clkbuf_sizing.py`) and the c4m-flexcell probe (`flexcell_probe.py`, see doc/engine.rst) |
| `tests/` | pytest; `tests/cases/` holds our own inputs |
