# obcell

obcell draws IHP SG13G2 standard cells from transistor netlists on our own 8-track row of 3.36 um, and builds the views that a digital block needs. The first library is a small register-and-clock set that must be smaller than the matching sg13g2_stdcell cells.

## Set-up

We build on Debian. These tools must be on PATH: `signoff` (the machine's sign-off command), `magic`, `netgen`, `klayout`, `ngspice`, `openroad` and `yosys`, with GNU make, GNU patch and Debian's `python3-venv`. Three variables tell the build where the rest lies, and the Makefile gives their defaults.

| variable | default | holds |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | the IHP SG13G2 kit, as `$PDK_ROOT/ihp-sg13g2` |
| `FLOW_HOME` | `/opt/orfs/flow` | OpenROAD-flow-scripts, whose Makefile routes the central block |
| `PYTHON` | `/usr/bin/python3` | the interpreter that builds `build/venv`, Python 3.11 or newer (obcell reads TOML with `tomllib`) |

From a fresh clone, two commands build and check everything.

```sh
make
make test
```

- `make` builds the library, its views and the central block. Its first run creates `build/venv` from `requirements.txt`, which pins c4m-pdk-ihpsg13g2, PDKMaster, KLayout's Python module, OR-Tools, pytest and what they import. That step fetches the pinned packages from PyPI, and the environment takes about 450 MB. It never holds obcell itself, so a patched copy of the project imports its own sources. `make` prints each cell as it is drawn, the characterisation's run count for each corner and each flow stage of the block as it starts. It runs two jobs at a time, so that the latch's independent sweep and the kit cells' extraction run beside the characterisation.
- `make test` runs pytest beside the whole sign-off, `signoff run signoff/obcell.toml`, and prints pytest's output and then sign-off's when both are done. It ends with sign-off's verdict, which is `SIGNOFF OPEN` while `signoff/pending` holds rows.

On a fresh clone of `213cb34` with an empty HOME and six cores, `make` took 186 s and `make test` 298 s (doc/budget.rst, the run of the README's two commands).

`.ci/run` is what CI runs on a clean machine. It installs make, patch and python3-venv where they are missing, checks the tools, runs the same two commands under time-outs, prints each stage's time and then prints `signoff/pending` and `tests/misses`.

## Make targets

| target | does |
|---|---|
| `make` | builds the library under `build/`: rule table, GDS with the template and rule checks, LEF with antenna areas, the pin access report, extraction, characterisation, Liberty, Verilog, the latch's independent sweep through `signoff sim` and its check against the Liberty, the compared kit cells' extraction and characterisation, area report and goals, datasheets, and the central block through OpenROAD-flow-scripts with its report |
| `make test` | builds, and runs the tests (pytest) beside the whole sign-off, `signoff run signoff/obcell.toml` |
| `make views` | copies the built views to their committed paths (`rules/`, `lef/`, `lib/`, `verilog/`, `reports/`, `doc/datasheets/`, `signoff/area_goals.toml`) |

The latch obc_dlat_x1 is drawn and characterised, and the central block uses and times it (doc/latch.rst). Its independent sweep, `benches/dlat_seq.sp`, serves the specification's four latch rows in sign-off, and `make` runs it once a corner and checks the Liberty against it. Its slew bench, `benches/dlat_slews.sp`, serves four rows of our own in sign-off. They place D and the CLK pulse at the setup, hold and pulse width that OpenSTA reads from the committed Liberty at D and CLK slews from the fastest edge that our cells drive out to `max_transition`, and fail where the latch stores the wrong level or the value read is optimistic.

A test case that fails today stays in and has a row in `tests/misses` with its reason. pytest runs it, reports it as a listed miss and fails once it passes, so that the row is removed. `.ci/run` prints the list after `signoff/pending`.

## Commands

Every command runs from the project's root as `build/venv/bin/python -m obcell COMMAND`. Commands that take cells act on all cells of `cells/cells.toml` when none is named. Each command but `rules`, `names` and `sweep-figures` accepts `--rules` (the rule table, default `build/rules/sg13g2_rules.json`) and `--template` (default `template/obcell.toml`). `--help` after any command gives its options.

| command | does | own options |
|---|---|---|
| `rules` | writes the rule table from c4m-pdk-ihpsg13g2 and the kit's DRC rule table | `--kit-table`, `--out` |
| `cells` | draws each cell from its chosen drawing in `cells/drawings.toml`, or searches where it has none or where that no longer fits or routes, checks it against the row template and the kit's width, space, enclosure and area rules, writes `reports/template.md`, and writes the GDS only if every cell fits and is clean | `--drawings` |
| `lef` | writes each cell's LEF and the site's LEF from the built GDS, with each signal pin's antenna gate or diffusion area | |
| `pins` | writes `reports/pins.md`: each signal pin's Metal2 tracks and legal Via1 landings, read from the built LEF | |
| `charz` | characterises the extracted netlists with ngspice into `build/charz/`, or with `--kit` the kit cells that ours are compared with, at the points of `reports/area.md` only, into `build/charz/kit/` | `--corner` (repeatable), `--workers`, `--kit` |
| `liberty` | writes one Liberty a corner from the characterisation results | |
| `verilog` | writes each cell's Verilog model, with delays from the typical Liberty where it holds the cell | |
| `area` | writes `reports/area.md`, with our cells against the kit cells by one characterisation method, and the sign-off area goals | `--kit-liberty` |
| `datasheets` | writes one datasheet a cell | |
| `block-report` | reports the routed central block's area and timing | |
| `typical-liberty` | prints the path of the typical Liberty under `build/`, which the block flow reads | |
| `views` | checks that every view of every cell is built, and only then copies them to their committed paths | |
| `names` | prints the cells of `cells/cells.toml` on one line, with `--kit` the kit cells that they are compared with, or with `--corners` the specification's corners; the Makefile reads its lists this way | `--kit`, `--corners` |
| `sweep-figures` | stores what `signoff sim` printed for a sequential cell's bench at one corner in `build/seq/CELL_CORNER.json` | the bench, cell, corner and the file holding the printout |
| `route-proof` | runs one router on every drawing that the build would try for one netlist at the given widths, and writes which route, which hold no routing and which it could not decide; with `--choose` it writes the drawing that the build's search would take into the drawings file as the cell's entry. `--router` is `exact` (the default, the exact router on the fine grid), `pathfinder` (the build's PathFinder, whose failures stay undecided) or `exact-coarse` (the exact router on PathFinder's graph). With `--core`, each drawing with no routing also names the nets and columns whose resources alone hold none, and the report groups them by knot. `--placements` narrows the run to some of the placer's orders, and `--choose` refuses it. It prints each drawing's verdict and time as it comes in. The flip-flop's reports are `reports/route_proof_*.md` (doc/dff.rst) | the cell, `--cdl`, `--cells`, `--sites`, `--router`, `--work`, `--workers`, `--out`, `--core`, `--placements`, `--choose`, `--drawings` |
| `slew-bench` | one run of the bench `dlat_slews` under `signoff`, which sets its corner, header, netlist and slews. It reads the setup, hold and pulse width that OpenSTA takes from the committed Liberty at those slews, sweeps them on the extracted netlist, places D or the pulse at the values read, and prints how many store the wrong level and how many lie more than 5% or 2 ps below the sweep | the latch |
| `check-constraints` | compares each latch's independent sweep with the setup and hold of its Liberty at the benches' 50 ps point, within 1.5 ps, and its reference D-to-Q with the characteriser's, within 2% | |

`cells/drawings.toml` holds each cell's chosen drawing: its width in sites, its placement, full or short contact stacks, the strip's spread and start, and its router. `obcell cells` draws that drawing in one routing and prints `from its chosen drawing`. Where a cell has no entry, or its entry no longer fits the netlist or the template or no longer routes, it says which and why, and searches as before through placements, widths up to four sites past the planned ones, stacks, spreads and starts. A missing or garbled file stops it before any cell is drawn. Each entry is written by the `route-proof ... --choose` command in the comment above it, and after a change to a netlist, the rules or the template we run that command again and commit the file with the change. `--drawings` names another file.

A user error ends in one line that starts with `obcell:` and a non-zero exit. A Python traceback is a bug.

## Tools the project needs

- `signoff`, the machine's sign-off command. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. A whole run also plants each fault of `signoff/obcell.toml` in a copy of the project and checks that the named check catches it.
- The IHP SG13G2 kit under `$PDK_ROOT`, and Magic, Netgen, KLayout and ngspice. `make` calls `signoff extract` for the netlists that the characteriser simulates, ours and the compared kit cells', and ngspice for the characterisation itself.
- OpenROAD-flow-scripts in `$FLOW_HOME`, with OpenROAD, Yosys and KLayout, for the routed block.
- OpenSTA (`sta`), which the slew bench runs on the committed Liberty.
- OR-Tools, pinned in `requirements.txt` as `ortools`, for the exact router's CP-SAT solver (doc/router.rst, section "Exact router"). The build uses it only for a chosen drawing whose router is `exact`; `route-proof` and its tests use it.
- GNU make, GNU patch (the planted faults and their tests apply patches) and Debian's `python3-venv`; `.ci/run` installs them where they are missing.

## Layout

| folder | holds |
|---|---|
| `obcell/` | errors, units, kit, rules, template, rulecheck, netlist, place, shapes (the shape model), columns (device columns and frame), router (routing graph and PathFinder), grid (the exact router's fine grid), exact (the exact router and its cores), proof (routing proofs and the choice of a drawing), drawings (the chosen drawings file and placement strings), build (the cell build), draw, lef, pins, function, verilog, liberty, libread, charz (with the latch's decks in charz/latch), constraints (the sweep's check), slews (the slew bench's command), datasheet, area, block, cli |
| `cells/` | one CDL per cell, `cells.toml` and `drawings.toml`, each cell's chosen drawing, written by `obcell route-proof --choose` |
| `template/` | the row template's chosen numbers |
| `rules/`, `lef/`, `lib/`, `verilog/`, `reports/`, `doc/datasheets/` | generated views, committed through `make views` |
| `benches/` | ngspice decks for the specification's rows |
| `block/` | our OpenROAD-flow-scripts platform (`block/platform/`) and the central block (`block/central/`) |
| `signoff/` | sign-off configuration, locked limits, generated area goals, pending list |
| `doc/` | design notes, design review table, budget |
| `tools/` | study scripts: the clock buffer sizing (`clkbuf_sizing.py`) and the c4m-flexcell probe (`flexcell_probe.py`, see doc/engine.rst) |
| `tests/` | pytest; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults with their build scripts, and `tests/misses` the listed misses |
