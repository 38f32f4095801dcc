Design review table
===================

This table follows each finding of the obcell design review (R1 to R23), each finding of our own runs (O1 onwards), each finding of the review's sequential section (S1 to S5) and three earlier cases of the characterisation rules (C1 to C3), each group of the first review of the landed library (F1 to F9), the template revision (T1) the repairs of the library review that compared our cells with the kit's (K1 to K5), the placer revision (R15 to R19, P1), the router revision (R15 and R18 again, W1 to W7, X1 to X4), the drawn latch (L1 to L5, with R14, R16 and W6 brought up to date in their own tables), the second review of the landed library (V1 to V6), and the graph revision for the flip-flop (G1 to G4). A finding whose part is not built yet says so. "signoff" means a whole ``signoff run signoff/obcell.toml`` as ``.ci/run`` makes it.

Findings of the obcell design review
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A copied ``.spiceinit`` with ``PDK=sky130A`` loads no models and ngspice exits 1.
     - high
     - The characteriser (``obcell/charz``) copies the kit's ``.spiceinit`` beside each deck, sets ``PDK=ihp-sg13g2`` for every ngspice process, and fails a run whose log reports a library not loaded, an unknown model type or a failed measurement. ``tools/clkbuf_sizing.py`` does the same.
     - ``tests/test_charz.py`` (a run with ``PDK=nokit`` fails, a failed measurement fails), ``tests/test_sizing.py``.
   * - R2
     - ORFS removes the structural buffers of the central block.
     - high
     - ``block/platform/dont_touch.tcl`` sets ``set_dont_touch`` on every instance, run as ``PRE_FLOORPLAN_TCL`` (before the floorplan's repair) and as ``PRE_GLOBAL_PLACE_TCL``.
     - ``tests/test_block.py`` lists the masters of ``6_final.odb`` against every drawn row cell; signoff check ``routed`` (uses every drawn row cell).
   * - R3
     - With wells cut at the cell edge, a cell at a row end breaks NW.c and pSD.c.
     - high
     - NWell overhangs each side edge by the larger of NW.c less the side margin and NW.e (0.24 um, set by the TAP's well tie, which reaches the edge), and pSD by pSD.c less the margin (0.075 um). The template check holds both.
     - ``tests/test_template.py`` (NWell edge and pSD overhang one grid off), and the kit's DRC on the routed central block, whose rows end in whatever cell the placer puts there, with no end cap (signoff check ``routed``).
   * - R4
     - Views written in place make ``[[rebuilt]]`` compare a file with itself.
     - high
     - Every step writes under ``build/``, ``make views`` copies, and ``[[rebuilt]]`` pairs each committed view with its build copy.
     - signoff check ``rebuilt`` (14 items pass).
   * - R5
     - ``dlat_seq.tpdq_ps`` and ``dff_seq.overhead_ps`` have no bench figure.
     - medium
     - The latch and DFF benches are not built yet; they print both figures.
     - Not built. The rows are pending.
   * - R6
     - CI took longer than 60 minutes on 2 cores.
     - high
     - Every stage of ``.ci/run`` runs under a time-out and prints its time. doc/budget.rst holds the measured times.
     - ``.ci/run`` on 8 cores and under ``taskset -c 0,1``.
   * - R7
     - 4 x 4 constraint tables would take 72 minutes on 2 cores.
     - high
     - The latch's tables are 7 x 7 from 5 ps to 2.5074 ns (O13, O14), since 2 x 2 tables, and tables that started at 0.05 ns, let OpenSTA extrapolate to wrong stores. Each sweep is one ngspice process with its own ``.control`` search. The characterisation fills 8 cores and would take over 30 minutes of two, so the build fits 8 cores and not two. ``make`` runs two jobs, so that the single-process steps run beside it (doc/budget.rst).
     - ``.ci/run`` on 8 cores at ``d4274d9``, build 413 s of 900 s. Not run on two cores.
   * - R8
     - The independent sweeps would run three or four times.
     - high
     - ``make`` runs the latch's ``benches/dlat_seq.sp`` once a corner into ``build/seq/``, and ``signoff run`` once more for the specification's rows. The flip-flop's bench is not built.
     - doc/budget.rst, section "Independent sweep".
   * - R9
     - Fault copies imported the unpatched package from the environment.
     - high
     - ``build/venv`` holds only ``requirements.txt``, and every command runs as ``build/venv/bin/python -m obcell`` from the root.
     - ``Makefile``; the fault builds that depend on it are not built yet.
   * - R10
     - The area target had no slack; a TAP that cuts its neighbours' pSD needs 2 sites.
     - medium
     - The planned sites are in ``template/obcell.toml``. Tie lines lie under the rails clear of the pSD band, so the TAP is one site. Width is a figure: a cell that routes in none of its planned sites is drawn up to four sites wider, and ``signoff/area_goals.toml`` (written by ``obcell area``) bounds each cell's ``area_um2`` by its planned area and by its kit cell's, so a wider cell stands in signoff/pending as an area miss.
     - signoff check ``goals``; ``tests/test_template.py`` (a cell planned one site short is drawn wider and fits), ``tests/test_netlist.py`` (planned sites), reports/area.md.
   * - R11
     - Latch setup from clock-to-Q is set by the sweep's start.
     - high
     - Not built yet.
     - Not built.
   * - R12
     - The maximum clock-to-Q fault crashes or hides.
     - high
     - Not built yet.
     - Not built; the fault is pending.
   * - R13
     - The setup-edge fault passes OpenSTA and the writer's cross-check crashed the build.
     - medium
     - Not built yet; ``check-liberty`` will be its own step.
     - Not built; the fault is pending.
   * - R14
     - The poly-spacing patch moved no shape.
     - medium
     - The placer pairs devices with different gate nets as split gates, and obc_dlat_x1's tristate draws its two series gates at exactly Gat.b. The fault's build confirms that the patched cell holds a poly space of Gat.b - 5 nm (L1).
     - ``tests/test_rules.py::test_gat_b_copy_moves_exactly_the_tristate_poly_space``; the ``poly_spacing`` fault in sign-off, caught by ``drc``.

Findings of our own runs
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 24 8 32 30

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - O1
     - A TAP in the next row puts its tie implant and contacts right under any NMOS gate across the shared VSS rail. With the NMOS diffusion at 0.36 um the abutment run found 14 pSD.j, 6 Cnt.f and 6 Gat.d violations, the first in obc_inv_x1 at (0.72, 0.27).
     - high
     - The NMOS diffusion starts at the tie implant's top plus pSD.j (0.48 um). To keep two Metal1 rows in the channel the NMOS finger limit falls from the architecture note's first 0.74 um to 0.62 um, and obc_inv_x1 uses 0.62 um. Since the template revision (T1) the band under each rail holds the cell's own tie lines instead of a neighbouring TAP's, so the band is paid for once.
     - signoff check ``abutment``.
   * - O2
     - Two TAPs with a one-site cell between them left a pSD gap of 0.26 um under the VSS rail (2 pSD.b violations in obc_fill_x1 at (0.24, 0)).
     - medium
     - The tie implant overhangs each side by half a site, so such implants meet.
     - signoff check ``abutment``.
   * - O3
     - A well tie centred under the VDD rail is enclosed by NW.e only if the NWell reaches 0.39 um past the top edge; the plan's 0.31 um leaves 0.16 um. Found from the rules; no layout was drawn with 0.31 um.
     - medium
     - The NWell's top is the tie's half height plus NW.e past the edge.
     - signoff check ``drc`` on obc_tap.
   * - O4
     - Fingers of different width in one strip put the wider contact column's diffusion against the narrower gate's poly (Gat.d in obc_clkbuf_x4 at (1.22, 1.03)).
     - medium
     - The wider part of a contact column steps back Gat.d from the narrower gate's poly, and its contacts stay in the narrower part.
     - signoff check ``drc``.
   * - O5
     - The tap and fill benches read -0 nA at both corners, because Magic's extraction of obc_tap and obc_fill_x1 holds one wiring capacitor and no well or substrate diode. The figure cannot show junction leakage.
     - low
     - None in our views. A short between the rails would still show, as a merged net in ``lvs`` and as current in the bench.
     - signoff rows ``tap_supply_current`` and ``fill_supply_current``.
   * - O6
     - ``set_dont_touch`` also keeps ``global_connect`` from an instance's supply pins. With the hook alone, the routed block's LVS found 49 nets in the layout and 119 in the schematic, with each cell's VDD and VSS unconnected (first chain_0_0/vss).
     - high
     - The hook makes the global supply connections before it sets ``dont_touch``.
     - signoff check ``routed`` (lvs: 100 devices match).
   * - O7
     - OpenROAD's resizer takes no clock buffer for repair, so with obc_clkbuf_x4 as the only buffer the floorplan step stopped with RSZ-0022 "no buffers found".
     - high
     - obc_buf_x2 is drawn and characterised with the central cells and serves as the flow's smallest buffer, as the plan's platform names it. The central block uses it once.
     - The flow run in ``make``; signoff checks on obc_buf_x2.
   * - O8
     - In obc_buf_x2 the first stage's output sits at the strip's end, and its Metal1 path to the second stage's gates crosses the input's contact and pin in both channel rows. The channel router found no Metal1-only route in 5 sites at any strip offset.
     - medium
     - The router joins such a net's pieces with a Via1 on each and one Metal2 bar, declared as OBS in the LEF.
     - signoff checks ``drc``, ``lvs``, ``lef`` and ``abutment`` on obc_buf_x2.
   * - O9
     - A Metal2 bridge inside a cell can sit across the track of another net's pin. The central block with the negotiated router's first obc_buf_x2 and obc_clkbuf_x8 stopped in global routing with DRT-0073 "No access point" for both cells' A.
     - high
     - A route counts as clashing when no place on another net's pin landing leaves the Via1's Metal2 pad Mn.b clear of its Metal2.
     - ``tests/test_place_route.py`` (pad at and 5 nm inside Mn.b); the flow run in ``make``; signoff check ``routed``.
   * - O10
     - The plan's account of the c4m-flexcell trial does not match a repeat of it. On our row the DFF builds with the template's own settings, and the inverter breaks Cnt.f and other rules but not Gat.c, pSD.i, M1.c1 or the contact-bar rules.
     - low
     - None needed for the design: neither flexcell cell passes the kit's DRC on our row, so we keep drawing with klayout.db. doc/engine.rst holds the probe's output.
     - ``tools/flexcell_probe.py``.
   * - O11
     - By one method, every drawn cell with an arc has area times fall output resistance above its kit cell's: 1.076 for INV X1 to X8, 1.075 for BUF X2, 1.176 for CLKBUF X4 and 1.266 for CLKBUF X8 at typ_1p20V_25C, with fall resistance 1.21 to 1.32 times the kit's (reports/area.md, from ``make`` at the kit comparison's commit). Our cells are smaller but weaker by more than they are smaller.
     - medium
     - None yet: this change only reports it. The NMOS of each cell is held at 0.62 um by the template's finger limit (O1), so a stronger fall needs the sizing work that the placer revision makes room for.
     - reports/area.md, last column of the same-method tables.
   * - O12
     - A first flip-flop netlist, the latch's split widths with its clock inverters and its two forward inverters at 0.62 and 1.00 um, placed in 15 sites of diffusion with one break, but none of its 96 attempts routed in 20 sites (35 to 150 clashing resources after 32 passes), and no width up to 24 sites routed. Both internal clocks run the whole cell, and four split columns cross them between their halves, where the latch has one pair. On its schematic it gave 170.6 and 177.0 ps CLK-to-Q at the typical corner, 50 ps slews and 5 fF.
     - high
     - Not built yet, and ``plan:cell:obc_dff_x1`` stays in ``signoff/pending``. PathFinder settled in none of the scratch runs at 018f970 (hand orders, 64 sampled orders, a master with its own feedback inverter, more passes, a shuffled net order). The exact router (doc/router.rst, section "Exact router") then showed that the graph, not the search, is the limit. ``obcell route-proof`` at ``0cdf0c5``, with a work limit of 60, found no routing in any drawing that the build tries at 20, 22 and 24 sites, for the sized netlist and for the latch's widths, and scratch runs with storage columns moved onto Metal2 tracks, with the clock buffer between the latches, with every contact column on a track at 27 sites, or with narrower clock and forward inverters routed none, with some of their drawings left undecided at the work limit (doc/dff.rst, section "Layout"). No placement or search that we tried within the plan routes it, and the proofs point at the graph, so we expected it to need a change of plan: the channel revision, horizontal Metal2 inside the cell, or a richer graph. The graph revision (G1 to G4) took the richer graph, the exact router's fine grid, and it routes none of the drawings at 20, 22 and 24 sites either. Its cores name CB, CI, M and MF at the master latch.
     - ``reports/route_proof_sized.md``, ``reports/route_proof_latch_widths.md``, ``reports/route_proof_sized_grid.md`` and ``reports/route_proof_sized_grid_cores.md`` (``obcell route-proof``), ``tests/test_exact.py``, and ``tests/test_place_route.py``, two latches side by side (a listed miss).
   * - O13
     - The latch's constraint tables stopped at 0.2 ns while D and CLK allowed 2.5074 ns, so OpenSTA's extrapolated values stored the wrong level.
     - high
     - Tables at six slews to 2.5074 ns, raised where they bend down.
     - Rows ``dlat_slew_*`` (``benches/dlat_slews.sp``).
   * - O14
     - Below the first slew, 0.05 ns, OpenSTA extrapolated setups and pulse widths that stored the wrong level.
     - high
     - A first point at 5 ps, below every edge that our cells drive, which ``obcell liberty`` checks.
     - Rows ``dlat_slew_*`` from 6 ps.

Sequential characterisation and the counter block
-------------------------------------------------

Findings S1 to S5 of the obcell design review's section "Sequential characterisation and the counter block". S1 to S3 concern the constraints of the latch and the DFF, S4 and S5 the counter block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - S1
     - A check of our own for the setup edge judged what sign-off's arcs and liberty checks already judge, and its fault's build rewrote ``build/lib`` where sign-off reads ``lib/``.
     - medium
     - We write no edge check. The latch's ``setup_falling`` and ``hold_falling`` are judged by sign-off's arcs check, which stores and disturbs the cell at each, and its liberty check compares each ``$setuphold`` with the Liberty. The flip-flop's setup-edge fault comes with the flip-flop (``plan:fault:dff_setup_edge`` in ``signoff/pending``).
     - Sign-off's liberty and arcs items of obc_dlat_x1 at both corners.
   * - S2
     - A reference clock-to-Q taken from the 12 grid runs can miss the band where it pushes out, so a characteriser that took the largest would write the same setup and its fault would change nothing.
     - high
     - The characteriser bisects the edge where the store is lost first, takes the reference over every run that stores, the first bisection's included, and keeps each data edge's reference with its constraint in ``build/charz/CORNER.json``. ``benches/dlat_seq.sp`` takes its own reference the same way, and ``obcell check-constraints`` compares the two within 2% and each edge's setup and hold with the Liberty's within 1.5 ps. The flip-flop's criterion fault comes with the flip-flop (``plan:fault:max_clock_to_q``).
     - ``tests/test_latch.py`` (a sweep's passing end and reference, a bracket just past the bisection count, sweeps that never cross; the reference within 1 ps of a plain scan's flat D-to-Q); ``tests/test_constraints.py`` (1.4 and 1.6 ps, 1.9% and 2.1%, the worse edge named in both orders, missing and garbled sweeps); ``obcell check-constraints`` in ``make`` at both corners.
   * - S3
     - ``dlat_hold`` is a lone maximum, so a negative hold gets no value and the row fails by its sign.
     - high
     - The characteriser and the Liberty keep the sign (-87.5 ps for D rising at the typical corner), and so does the Verilog ``$setuphold``. The ``[[bench]]`` entry of ``dlat_seq`` gives ``as_printed`` for ``hold_ps``, ``hold_rise_ps`` and ``hold_fall_ps``, and ``may_fail`` for the bisections' D-to-Q measure. The DFF's bench comes with it.
     - Sign-off's spec rows ``dlat_setup``, ``dlat_hold``, ``dlat_tpdq`` and ``dlat_tpcq`` at both corners; ``tests/test_views.py`` (the latch's checks in Verilog are the typical Liberty's at the 50 ps point, the hold negative).
   * - S4
     - The kit comparison of the counter block would carry the tour on one side only.
     - medium
     - Not built yet; it comes with the counter block.
     - None yet.
   * - S5
     - The sequential bounds of the counter block were worked out on a path from an input port.
     - medium
     - Not built yet; it comes with the counter block.
     - None yet.

Earlier cases of the characterisation rules
-------------------------------------------

This table named three earlier cases S1 to S3, and the review's sequential section now gives those numbers to the findings above, so the earlier cases are C1 to C3 here. The rules that answer them are in doc/characterisation.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - case
     - what fails
     - status
   * - C1
     - One worst-edge setup and hold figure cannot tell a rise and fall constraint filed in the wrong table.
     - Built for the latch. Each data edge has its own sweep and its own table, ``rise_constraint`` for D rising and ``fall_constraint`` for D falling (``tests/test_latch.py``, both edges in both orders), and ``benches/dlat_seq.sp`` prints each edge's figures, which ``obcell check-constraints`` compares with their own Liberty entries (``tests/test_constraints.py``). The DFF's come with it.
   * - C2
     - Subtracting the load's C V^2 on every arc removes the load's energy from the falling arc too, so a power tool's total loses one C V^2 a cycle.
     - Fixed. The load's C V^2 comes off rising-output arcs only. For obc_inv_x1 at the typical corner, 96.6 ps slew and 23.4 fF, a full-cycle simulation gave 36.73 fJ beyond leakage against 36.69 fJ from the Liberty's rise and fall energy plus C V^2; with C V^2 taken off both arcs the Liberty would account for 3.0 fJ. ``tests/test_charz.py`` (full cycle within 3%, and the wrong subtraction caught).
   * - C3
     - A register whose Q holds still draws clock energy that no arc carries.
     - Built for the latch. CLK edges that leave Q unchanged, and D edges while CLK is low, are written as pin-level internal power (``tests/test_latch.py``, the CLK closing energy against the supply charge integrated outside ngspice; sign-off's arcs check compares each pin's energy). The flip-flop's comes with it.

First review of the landed library
----------------------------------

The first review fed the commands bad inputs from a clean clone. Each group below lists the cases it found. Severity is ours.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - group
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - Netlist reader: ``l=0.14u`` built a GDS byte-equal to ``l=0.13u``; a duplicate instance and a parameter given twice were read silently; a MOS line short of one terminal reported "unknown device w=1.00u"; a misspelt gate net ended in the router with "no legal route".
     - high
     - A gate length other than the template's is an error that names the line, the instance and both lengths. A duplicate instance names both lines, a repeated parameter its line, a short line its missing terminals. A port that reaches no device, a net that reaches one terminal and a net that only gates reach are netlist errors before placement.
     - ``tests/test_netlist.py`` (one case each, line numbers across a continued line).
   * - F2
     - Template: ``rail_width = 0.285`` and ``site_width = 0.485`` drew rails at 142.5 nm; ``obcell cells`` exited 0 and the phony ``check-template`` let ``make lef`` go on.
     - high
     - A value of which half is drawn must be an even number of grid steps. ``obcell cells`` checks every drawn cell before it writes any GDS, deletes the GDS of the cells it was asked for first, and writes none when a cell fails. The Makefile's ``build/gds/stamp`` rule is that command.
     - ``tests/test_template.py`` (0.285 and 0.485 refused, 0.29 and 0.49 accepted); ``tests/test_cli.py`` (a planted finding leaves no GDS of either cell).
   * - F3
     - A cell wider than its planned sites stopped the build, so it could never stand in signoff/pending as an area miss.
     - medium
     - See R10: width is the sign-off figure ``CELL.area_um2`` under two goals a cell.
     - signoff check ``goals``; ``tests/test_template.py``.
   * - F4
     - Rule table: ``M1_b = 0`` built a GDS, ``M1_b = -0.18`` and a one-number layer entry ended in a KLayout TypeError.
     - high
     - Every rule must be positive, or zero where the kit's own DRC table gives zero (M1.c). Every layer entry is a layer and a datatype. Each failure names the rule or layer.
     - ``tests/test_rules.py``.
   * - F5
     - ``obcell charz --corner typ`` wrote nothing and exited 0; ``PDK_ROOT=/nonexistent`` ended in a traceback; ValueError escaped the CLI from three modules.
     - high
     - An unknown corner is an error that lists the known ones. Every kit file is found through ``obcell/kit.py``, which names a missing path. Every obcell error derives from ``ObcellError``, which the CLI prints as one line with exit 1.
     - ``tests/test_cli.py`` (each case in a separate process, one line and no traceback; every error class of the package derives from ``ObcellError``).
   * - F6
     - Tests that could not fail: the wrong finger count test compared two decks, the wrong kit test took any error, the byte-equal GDS test built twice in one process, and five tests needed a build that ``make test`` did not make first.
     - medium
     - The sizing study's ``check_netlist`` compares the committed CDL with the sized devices, and the wrong finger counts fail it. The wrong kit test matches the OSDI library path under ``nokit``. Two processes with different ``PYTHONHASHSEED`` build obc_buf_x2, obc_clkbuf_x4 and obc_tie. The ``pytest`` target depends on ``all``.
     - ``tests/test_sizing.py``, ``tests/test_charz.py``, ``tests/test_netlist.py``; ``Makefile``.
   * - F7
     - ``--help`` gave no descriptions, and the README listed no options, Python version, network fetch or environment size.
     - low
     - Every command and option has a help line. The README's command table lists them, with the Python version, the fetch and the size of ``build/venv``.
     - ``tests/test_cli.py`` (every command and option has help, and the README names each).
   * - F8
     - One thing said in several places: the Liberty function parsed three times, the kit's Liberty path written three times, the typical library's name hard-coded in ``obcell/cli.py`` and ``block/platform/config.mk``, the kit's Liberty read with regular expressions, an unused ``jobs_for`` parameter, docs in the present tense for parts not built, and row heights typed as text.
     - low
     - ``obcell/function.py`` evaluates a function, writes it as Verilog and gives each input's unateness. ``obcell/kit.py`` holds the kit's paths. ``obcell typical-liberty`` names the typical Liberty, and the Makefile passes it to the flow as ``LIB_FILES``. ``charz`` reads the kit through ``obcell/libread.py``. The area report reads both row heights, ours from the template and the kit's from its LEF site.
     - ``tests/test_function.py``; the views ``make`` rebuilds (signoff check ``rebuilt``).
   * - F9
     - Random draw of the review: two surviving mutants sat on boundaries no test reached, a ``.SUBCKT`` with a name and no ports, and two Metal1 pieces that touch where a Metal2 bridge joins them.
     - low
     - A case for each.
     - ``tests/test_netlist.py`` (a subcircuit with a name and no ports), ``tests/test_place_route.py`` (touching pieces take one Via1, pieces 5 nm apart take two). Both mutants were applied and each fails its test.

Template revision
-----------------

The revised section "Row template" of the obcell architecture note makes every cell self-tapped. R15 to R19 concern the placer and router and are taken up with them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - Our cells held the band under each rail clear for a TAP's tie implant (O1), and the block then added TAPs too, so the cells paid for ties twice.
     - high
     - Every cell with a transistor draws an N+ well tie under VDD and a P+ substrate tie with its own pSD under VSS, across its whole width, with one contact on the centre of each site, so that the two rows of a shared rail put their contacts at one x. ``obc_tap`` draws only the ties and ``obc_fill_x1`` none. ``template/obcell.toml`` states the policy (``ties.policy``), and ``reports/template.md`` counts each cell's tie lines and contacts. ``signoff/obcell.toml`` names no tap cell.
     - signoff checks ``drc`` (each cell alone with no TAP beside it; the kit deck's log of the run at this change reports LU.a and LU.b executed with 0 errors), ``abutment`` and ``lvs`` on every drawn cell; ``tests/test_template.py``.
   * - R20
     - Two-site TAPs would have taken 17.8% of the central block's cell area.
     - high
     - Self-tapped cells (T1). The platform has no tapcell step, and ORFS only cuts rows. The central block instantiates ``obc_tap`` once, by name ``tap``, so that it uses every row cell. reports/central_block.md gives the placed instance area with physical cells and the TAP and end-cap share.
     - ``tests/test_block.py`` (the routed block's only WELLTAP or ENDCAP instance is ``tap``); signoff check ``routed`` (the kit's DRC and LVS on the block with no inserted tap).
   * - R21
     - The off-rail template's well, implant and TAP lines contradicted each other.
     - medium
     - None needed: that template was never built here. The template check holds the self-tapped lines.
     - ``tests/test_template.py`` (NWell and pSD one grid off).
   * - R22
     - The off-rail template left the central block without obc_buf_x2.
     - medium
     - None needed: obc_buf_x2 is drawn self-tapped in its 5 planned sites.
     - reports/template.md; signoff checks on obc_buf_x2.
   * - R23
     - The template check compared the bounding box of merged pSD, so a hole in the band or a tie under pSD looked correct.
     - low
     - The check compares tie diffusion, tie contacts and pSD with the template's boxes by XOR in every cell: a tie moved, missing, extra or merged into a device's diffusion fails, and so does any tie in FILL.
     - ``tests/test_template.py`` (a tie line one grid off in a logic cell and in the TAP, a tie contact 5 nm off its site centre, a missing tie line, a tie in FILL, a missing tie implant, the pSD overhang one grid off).

Library review against the kit
------------------------------

The review compared the ten drawn cells with the kit's own, read their LEF as a router would, and ran our platform on a second, denser block.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - K1
     - No LEF of ours carried ANTENNAGATEAREA or ANTENNADIFFAREA, so the block flow's antenna check and repair_antennas had no data for our cells.
     - medium
     - ``obcell lef`` traces each signal pin's net in the GDS through Metal1, Via1, Metal2 and contacts to poly and to source and drain diffusion. It writes the gate area on inputs and the diffusion area on outputs (both on obc_tie's HI and LO) in the kit LEF's syntax, and reads every LEF back, failing on any signal pin without its figure.
     - ``tests/test_antenna.py`` (obc_clkbuf_x4 A 0.2717 um2 and X 1.1932 um2 against a hand calculation, obc_tie, the Metal2 bridge, every committed LEF, a copy with one figure removed, garbled and missing LEF); signoff checks ``lef``, ``rebuilt`` and ``routed``.
   * - K2
     - Every pin offered a Via1 landing on one Metal2 track only, and obc_buf_x2's Metal2 bridge crosses four of its five tracks, narrowing A's window of via centres to 1.775 to 1.845 um and X's to 1.775 to 1.805 um.
     - medium
     - ``obcell pins`` writes reports/pins.md from the LEF: tracks crossed, tracks with a legal landing and each window. The router ranks landings across two tracks first and tries the strip at both side margins, keeping the single landing where two do not settle. The cells keep their planned sites, and reports/pins.md lists the pins that still have one landing.
     - ``tests/test_pins.py`` (hand count on obc_buf_x2, pad at and 5 nm inside Mn.b, enclosure just short, garbled and missing LEF, a pin with no landing fails), ``tests/test_place_route.py`` (both tracks must be clear), ``tests/test_template.py`` (a one-track pin 5 nm off fails, a two-track pin does not); signoff checks ``drc``, ``lvs``, ``abutment``, ``routed`` and ``rebuilt``.
   * - K3
     - reports/area.md compared our delay with the kit's own Liberty, made by another characteriser, at one light load only. On one ngspice deck obc_inv_x1 was 1.10 times slower falling, 1.06 rising and leaked 0.85 times as much as sg13g2_inv_1, while the two Liberty files said 0.97, 0.96 and 0.64. The weaker fall drive of every drawn cell did not show.
     - medium
     - ``signoff extract`` extracts each kit cell of cells/cells.toml, and ``obcell charz --kit`` characterises it with our decks at both corners, at the stated point and the largest load of the kit cell's table only, into build/charz/kit/. reports/area.md shows area, input capacitance, rise and fall at both loads, leakage, fall resistance and area times fall resistance over the kit, by one method, and the kit's own Liberty in a table of its own. ``obcell area`` stops on a missing result.
     - ``tests/test_kit.py`` (a hand-written deck, tests/cases/kit_inv_1.sp, within 1% on rise, fall, input capacitance and leakage of sg13g2_inv_1, with a swapped edge caught; missing and garbled results; the two-point grid); signoff check ``rebuilt`` on reports/area.md.
   * - K4
     - reports/central_block.md named the core count of its run, and OpenROAD's results differ with the thread count, so the report was outside ``[[rebuilt]]``.
     - medium
     - The platform runs the flow with ``NUM_CORES = 2`` on every machine, the report names no core count, and ``[[rebuilt]]`` pairs it with its build copy.
     - signoff check ``rebuilt``; two flow runs in one tree gave the same report.
   * - K5
     - block/central/config.mk said five rows, but the run had four: IFP-0028 snapped the core's lower-left corner from y = 5.04 to 6.72 um.
     - low
     - The core starts and ends on whole rows from the die's origin (3.36 to 20.16 um), and the block report reads the row count from the ODB.
     - ``tests/test_block.py`` (the rows in 6_final.odb are the ones the config's core gives, five); reports/central_block.md.

Placer revision
---------------

The findings of the obcell design review's second revision (R15 to R19) and the first two-input gates. The router's rework, which R15 and R18 also depend on, comes with the next issue.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R15
     - Ranking orders by breaks first picks flip-flop orders with four to seven nets across a supply column.
     - high
     - Orders are ranked by cut overflow against the free Metal1 rows at each contact column, then breaks, density, span and names. Each rotation of an Euler circuit is its own choice. Under our row model (rows at the in-cell pitch in each free band) the flip-flop test netlist places in 15 sites with one break and no overflow, where the review expected three breaks. The model does not hold for it: no drawing of those orders that the build tries at 20, 22 and 24 sites holds a routing on our graph, and the estimate does not count the channel rows that split columns' gate contacts take (O12).
     - ``tests/test_place.py`` (latch within 12 sites and flip-flop within 20 with no overflow, three stages whose best order needs one break get exactly one, free rows against a hand calculation).
   * - R16
     - A split column of X1 fingers cannot be contacted.
     - high
     - The template derives the largest NMOS plus PMOS width of a split column (1480 nm), a pair over it is a named error, and the latch and flip-flop test netlists size their transmission gates to it. The drawn latch takes 1160 nm, narrower still, so that a clock can cross on poly (L2).
     - ``tests/test_place.py`` (the limit against a hand calculation, a split column at the limit and 5 nm over); every drawn check of obc_dlat_x1 in sign-off.
   * - R17
     - The TIE becomes two one-device stages and two columns.
     - medium
     - One-device stages with no partner pair across stages, same gate first.
     - ``tests/test_place.py`` (the TIE stays one split column); obc_tie in 3 sites in sign-off.
   * - R18
     - Router rows on the block's grid break contact rules.
     - medium
     - Placer part: free rows use the in-cell pitch M1.a + M1.b. The router part is in the router revision below.
     - ``tests/test_place.py`` (free rows against a hand calculation).
   * - R19
     - NAND2 and NOR2 draw no series pitch.
     - low
     - None needed: the series pitch is drawn only where both rows are internal, so NAND2 and NOR2 keep 0.51 um, and their internal stack net takes no contact. The latch's tristate is the first series stack.
     - ``tests/test_place.py`` (a series stack between internal nets has no contact, an internal net beside a contacted row takes none).
   * - P1
     - NAND2 and NOR2 found no route in 4 sites: the gate between Y's two contact columns needs its contact off centre, and the router's candidates never moved it.
     - medium
     - Internal stack nets take no contact, and gate contacts may sit off their gate (the router revision's graph offers shifted contacts; the retry that first did this went with the channel router). Arcs of a multi-input cell hold the other inputs at their non-controlling levels, and leakage is given per input state. The area report shows the larger figure of a cell's arcs for ours and the kit's alike.
     - Every sign-off item of obc_nand2_x1 and obc_nor2_x1, ``routed`` using both; ``tests/test_charz.py`` (non-controlling levels), ``tests/test_kit.py`` (the larger of each figure of two arcs in both orders).

Router revision
---------------

The revised section "Router" of the obcell architecture note: a routing graph of the whole cell with PathFinder, the generator's own rule check, and obc_xor2_x1. doc/router.rst describes the router. W1 to W7 are findings of our own runs while we built it, and X1 to X4 of the first non-unate cell.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R15
     - The placer's row model had not been tried by a router.
     - high
     - The router routes every drawn cell, XOR2 and the latch included, within its planned sites. The flip-flop is not drawn yet, so the model is not shown for it.
     - Every drawn sign-off item of the drawn cells; the flip-flop stays open.
   * - R18
     - The router's two fixed channel rows, one row a net, could not carry a latch, and refused a net that gates both split halves.
     - medium
     - Seven in-cell rows at M1.a + M1.b from the template's channel rows, gate contacts in windows worked out from every diffusion box, a net may gate both halves of different split columns, and the columns module draws the uncontacted series pitch (obc_dlat_x1's tristate, at Gat.b). A lone device is drawn as a half line but no drawn cell or test has one. Route state lives in the graph's resources and the negotiation's occupancy, not in fields of a router object.
     - ``tests/test_place_route.py`` (PathFinder on a small graph in both net orders, a settled pass refused by the check, a cell that cannot settle names its nets and the count, a net in three columns as one tree, one GDS from both netlist orders, the tristate's series pair drawn at Gat.b with no contact between).
   * - W1
     - A placer or router fault was first seen in sign-off's DRC, after every later view was built from the faulty GDS.
     - medium
     - ``obcell/rulecheck.py`` checks widths, spaces, enclosures and areas of the drawn layers against the rule table as the kit's decks measure them. The router rejects a routed cell with a finding, and ``obcell cells`` writes no GDS for a cell with one.
     - ``tests/test_rulecheck.py`` (each rule at its limit and 5 nm past it, among them a Metal1 space under M1.b, a contact inside Cnt.e and a poly pad inside Gat.d; a missing rule, layer or cell fails); ``tests/test_cli.py``.
   * - W2
     - Pads of one net 0.04 um apart, a landing beside a column, and a contact shifted off its gate left notches under Gat.b and M1.b that the kit's DRC flagged.
     - medium
     - A pad shift either touches its line or keeps Gat.b from it. The build fills each net's own notches, repeating a few rounds, and when a fill or a grown polygon would break a rule the resources around it take history and negotiation goes on. Poly that would leave a notch costs more in the search.
     - ``drc`` and ``abutment`` on every drawn cell.
   * - W3
     - A 1.00 um PMOS signal strip of three contacts blocks the upper channel row, and obc_xor2_x1 found no route in 8 sites.
     - medium
     - Every placement is tried first with full contact stacks and then with stacks that hold the most contacts still blocking the fewest rows, signal stacks away from the channel. Only obc_xor2_x1 takes the shorter stacks. Our extraction holds no resistance, so their cost is not in its Liberty and is not bounded; doc/router.rst says so.
     - ``tests/test_place_route.py`` (stacks of both kinds against a hand calculation, full stacks first); ``arcs`` and ``rebuilt`` at both corners.
   * - W4
     - A pin's landing could lie under the cell's own Metal2, which the LEF declares as OBS, so the pin report found no legal landing for obc_nor2_x1's Y.
     - medium
     - A settled pass whose pin landing comes within Mn.b of any Metal2 of the cell is refused and negotiation goes on.
     - ``obcell pins`` in ``make``, which fails on a pin without a legal landing; ``reports/pins.md``.
   * - W5
     - The conflict search compared every pair of repeated shapes and took 4.5 s of a 5 s attempt for obc_xor2_x1.
     - low
     - Pairs are found once between distinct shapes, by a sweep in x, and resources that draw one shape conflict with each other.
     - ``tests/test_place_route.py`` (the small graph, whose two nets' upper rows draw one shape, and the equal GDS); cell stage time in doc/budget.rst.
   * - W6
     - The latch test netlist does not route in 12 sites: CLK and CLKB change channel rows between the transmission gate and the tristate, and the DB column beside them crosses every row.
     - high
     - Bars between split halves, spread strips and a narrower transmission gate (L2, L3) route obc_dlat_x1 in 12 sites. The test netlist keeps its 0.56 and 0.92 um transmission gate and still does not route.
     - ``tests/test_place_route.py::test_the_latch_routes_in_its_planned_sites``, a listed miss in ``tests/misses``; obc_dlat_x1 in sign-off.
   * - W7
     - The placer counted free rows with signal stacks next to the channel, while the drawing put them as far from it as they go, so the two row models disagreed.
     - low
     - One function in obcell/template.py places every stack, and the placer's free rows and the drawing both call it with the full stacks that the build tries first. Every drawn cell's GDS stayed byte-equal.
     - ``tests/test_place.py`` (free rows against a hand calculation); ``tests/test_place_route.py`` (stacks against a hand calculation).
   * - X1
     - A non-unate input (obc_xor2_x1) stopped the characteriser: it handled one sense an input.
     - high
     - Every side state is found and grouped by sense into a positive and a negative arc, each with ``when`` and ``sdf_cond`` as the kit writes sg13g2_xor2_1. Each state is one ngspice job. ``internal_power`` carries the same ``when``, and the Verilog puts each path under ``if (sdf_cond)``. obc_xor2_x1 is drawn in 8 sites, passes every sign-off item at both corners and is in the central block.
     - ``tests/test_function.py`` (XOR arcs in both pin orders, ``when`` of several states, constant functions fail by name); ``tests/test_charz.py`` (the XOR's schematic against a hand-written deck, ``tests/cases/xor2_schematic.sp``, and a full-cycle energy run for each ``when``; an arc run in the other side state fails); ``tests/test_views.py`` (Liberty text, specify lines, a missing ``sdf_cond``); sign-off's ``logic``, ``liberty``, ``arcs`` and ``routed``.
   * - X2
     - An arc whose ``when``, or lack of one, allows several side states was timed in the first only, where sign-off's ``arcs`` check asks for the slowest.
     - medium
     - Each state is run and each table entry is the largest over the states. Pin capacitance is the mean over the pin's states.
     - ``tests/test_charz.py`` (the slowest entry in both orders, the mean capacitance against a hand calculation).
   * - X3
     - The datasheet matched kit arcs by the text of ``when``, so the kit's ``(!A1 * A2)`` would miss our ``!A1&A2``, and a ``|`` in a ``when`` broke the table row.
     - low
     - Arcs match by the states that the two ``when`` cover, through the pin mapping, and ``|`` is escaped.
     - ``tests/test_datasheet.py`` (the XOR's datasheet against the kit, ``when`` matching, a garbled kit ``when``).
   * - X4
     - The kit writes a third, unconditional ``non_unate`` arc on each XOR input, a copy of its negative arc.
     - low
     - None needed: we write the two conditional arcs. OpenSTA timed both with no case analysis and the one allowed with B held constant, on a Liberty from the schematic run.
     - doc/characterisation.rst; sign-off's ``liberty`` and ``arcs`` on obc_xor2_x1.

Drawn latch
-----------

obc_dlat_x1 drawn through the drawn checks and the routed block, with its two planted faults (doc/latch.rst). L1 to L5 are findings of our own runs while we built it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - L1
     - The first poly-spacing patch cut the series pitch itself. Every gate contact and bar of the tristate's halves then lay within Gat.b of the next line, the router found no route, and sign-off counted the failed build as no catch. Our own rule check also names the planted space before any GDS is written.
     - medium
     - The patch draws the right gate of the pair one grid to the left while the router takes the line where it was, and the fault's build script turns our rule check off in its own process and confirms the 175 nm space with klayout.db.
     - ``tests/test_faults.py`` (each patch is configured, says it is a test bug and applies to a copy; our rule check names the planted space); the ``poly_spacing`` fault in sign-off.
   * - L2
     - With the test netlist's transmission gate of 0.56 and 0.92 um no height in the channel holds a bar of one clock between the contacts of the other.
     - high
     - The transmission gate is 0.42 and 0.74 um, the widest PMOS that leaves room for the CLK bar with 0.42 um of NMOS (doc/latch.rst, section "Sizing of the clock columns"). Its write speed shows when the latch is characterised.
     - obc_dlat_x1 in 12 sites in sign-off; ``tests/test_place_route.py`` (a bar joins split halves of one net and keeps Gat.b and Gat.d).
   * - L3
     - A contact column at the contacted pitch is 0.255 um from each gate, under the in-cell Metal1 pitch, so no placement of the latch settled.
     - high
     - The build tries each placement again with every contact column between two gates spread to one in-cell pitch from both, before stacks cut short. The longer diffusion is in the extracted netlist.
     - ``tests/test_place_route.py`` (the spread against a hand calculation, the pitch of each spread column, the strip length).
   * - L4
     - The latch settled at pass 25 of the negotiation, past the limit of 16.
     - low
     - The limit is 32 passes. A cell that settled within 16 passes settles the same way, but obc_nor2_x1 now routes at the centred strip offset, which failed within 16 passes before; its delays moved by under 1 ps (``reports/area.md``).
     - Every drawn check of obc_nor2_x1 and ``rebuilt`` in sign-off.
   * - L5
     - Sign-off counts a new failing item of a fault's check only when the clean run of that check has no error item, and the missing obc_dff_x1 gave the clean ``drc`` one, so the poly-spacing fault counted as not caught although its ``drc`` failed on Gat.b.
     - medium
     - obc_dff_x1 is left out of the library list of ``signoff/obcell.toml`` until it is drawn, and ``signoff/pending`` holds it as a plan row.
     - The ``poly_spacing`` fault in sign-off.

Second review of the landed library
-----------------------------------

The second review tried the library at ``eb2c542`` as a new user would, from a fresh clone with an empty HOME, and fed the commands bad inputs, each on a copy. V3 to V5 group its table of inputs, and V6 holds three boundaries that a random draw of six mutants found no test for. Severity is ours. The tests named are in ``tests/test_bad_inputs.py`` unless another file is given.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - group
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - V1
     - The README named no set-up commands, no ``PDK_ROOT`` or ``FLOW_HOME`` and not ``.ci/run``. ``make`` took ``python3`` from PATH and ``.ci/run`` took ``/usr/bin/python3``, so the two built different environments.
     - medium
     - The README's section "Set-up" lists the tools, the three variables with the Makefile's defaults, the two commands with what each prints at its end and their times in a named run of doc/budget.rst, and ``.ci/run``. The Makefile alone sets ``PYTHON``, ``PDK_ROOT`` and ``FLOW_HOME``, and ``.ci/run`` unsets ``PYTHON`` so that the Makefile's default holds.
     - ``tests/test_cli.py::test_readme_set_up_gives_the_makefiles_defaults``; ``.ci/run`` on a clean clone with an empty HOME.
   * - V2
     - Characterisation printed nothing for about five minutes and the block flow was silent, while ``make`` printed the whole template and pin reports.
     - low
     - Characterisation prints "N of M runs" with its corner at each tenth of that corner's runs. The Makefile runs the flow's stages one by one and prints each as it starts. ``obcell cells`` prints each cell with its sites, placement candidates and drawing time. ``cells``, ``pins`` and ``block-report`` name their reports instead of printing them.
     - ``test_progress_counts_each_corner_by_tenths`` (two corners, 20 and 3 runs), ``test_progress_stops_at_a_failed_run``, ``test_one_worker_characterises_and_counts_its_runs``; ``tests/test_cli.py::test_cells_says_each_cell_with_its_time_and_names_the_report``; the flow stages are read off the log of ``make``, which no test checks.
   * - V3
     - Template and device limits: ``tracks = 9`` drew 3.78 um cells; ``w=0.10u`` and a ``pmos_finger_max`` of 0.96 um ended in ValueError tracebacks; ``nmos_finger_max = 5.0`` named no chosen number.
     - high
     - A row holds at most 8 tracks. A finger limit under one contact (Cnt.a and Cnt.c each side, 0.30 um) is refused. A device under Act.a is named against Act.a, and one under 0.30 um against the contact, since obcell draws diffusion as a straight strip. Folding names the limit that set the finger count, the device folded with it and the finger width. A template whose device heights do not fit names tracks, pitch and both finger limits. Each netlist is checked before any cell is drawn, and ``cells`` writes nothing on these errors.
     - ``test_nine_tracks_are_refused_before_any_drawing``, ``test_eight_tracks_make_the_planned_row``, ``test_finger_limits_that_leave_no_room_name_the_chosen_numbers``, ``test_a_finger_limit_under_one_contact_is_refused`` (0.295 and 0.30 um), ``test_a_device_under_act_a_is_named_before_any_drawing``, ``test_a_device_just_under_each_width_limit_is_named`` (0.145 and 0.295 um), ``test_a_device_of_exactly_one_contact_is_drawn``, ``test_a_finger_limit_that_folds_a_partner_under_one_contact_is_named``, ``test_the_limit_that_set_the_finger_count_is_named_in_both_orders``. ``test_a_device_of_exactly_act_a_is_drawn`` is a listed miss: a 0.15 um device would need diffusion widened under its contacts, which the column drawing does not draw.
   * - V4
     - Cell list and kinds: kind "flip-flop" on an inverter, or a latch table on a combinational netlist, drew a GDS; a cell with no CDL was named only after about 140 s of drawing; ``version = 1`` in cells.toml gave "'int' object is not subscriptable"; a garbled cells.toml gave the Makefile two tomllib tracebacks.
     - medium
     - A latch or flip-flop must hold a storage loop of stages in its netlist and a combinational cell none; inputs and supplies join no stage, so a pass-gate mux is no loop. Kind flip-flop needs an ``ff`` table (``clocked_on``, ``next_state``), as kind latch needs its ``latch`` table. Every CDL is read and checked before any drawing. A key that is not a table is named. The Makefile reads both cell lists through ``obcell names`` with the standard library only, and stops with obcell's one line.
     - ``test_a_sequential_kind_on_an_inverter_is_refused_before_any_drawing`` (latch and flip-flop), ``test_the_latch_netlist_as_combinational_is_refused``, ``test_storage_loops_of_the_library_and_a_pass_gate_mux``, ``test_a_flip_flop_needs_its_ff_table``, ``test_a_cell_without_a_netlist_is_named_before_any_drawing``, ``test_a_key_that_is_not_a_table_is_named``, ``test_make_names_a_garbled_cell_list_in_one_line``, ``test_make_reads_the_cell_list``; ``tests/test_netlist.py`` (a latch table on kind combinational).
   * - V5
     - Command inputs: ``charz --workers -1`` ended in a traceback; ``views`` replaced ``lib/*.lib`` and ``reports/template.md`` before it failed on a missing file; ``area --kit-liberty`` with the kit's slow Liberty called it the typical one; ``block-report`` with no routed block gave no reason; ``lef`` with a template of another row height wrote a 3.78 um site beside 3.36 um macros.
     - medium
     - ``--workers`` under 1 is refused. ``views`` lists every view of every cell and corner and copies none until all are built. ``area`` compares the Liberty's ``nom_voltage`` and ``nom_temperature`` with the typical corner. ``block-report`` names the missing ``6_final.odb``, and a failed report script gives OpenROAD's own error line. ``lef`` checks the height of every GDS against the template before it writes the site or any macro.
     - ``test_fewer_than_one_worker_is_refused`` (-1 and 0), ``test_one_worker_characterises_and_counts_its_runs``, ``test_views_copy_nothing_while_one_view_is_missing``, ``test_area_refuses_the_kits_slow_liberty``, ``test_the_kits_typical_liberty_is_at_the_typical_corner``, ``test_block_report_without_a_routed_block_names_it``, ``test_a_failed_report_script_gives_openroads_reason``, ``test_lef_refuses_a_template_of_another_row_height``, ``test_lef_of_the_template_the_cells_were_drawn_with``.
   * - V6
     - Three boundaries of the generator that no test reached: a poly bar whose edge meets a half line's end, a Metal1 row whose wire edge meets a strip's end, and a contact stack exactly M1.b from a row's wire.
     - low
     - A test at each boundary. The stack case is built from the template's numbers, since no drawn cell meets that equality.
     - ``tests/test_boundaries.py``: ``test_a_bar_flush_with_a_half_line_needs_no_extension``, ``test_rows_flush_with_a_strip_end_take_stubs``, ``test_a_stack_at_exactly_the_metal1_space_leaves_the_row_free``. Each comparison was moved by one in a copy of obcell/ and its test failed.

Graph revision for the flip-flop
--------------------------------

Findings G1 to G4 of the obcell design review's section on the routing graph, taken up with the placer's clock crossings, the exact router's cores, the fine grid and the chosen drawings (doc/router.rst). The flip-flop still routes in no drawing, so G1 and G3 stay open with it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - The plan's fallback for the flip-flop, two latch halves side by side, was shown on two independent latches with six pins. Wired as a flip-flop the same drawing holds no routing.
     - high
     - The fallback is gone and nothing in obcell draws it. The grid holds no routing of the flip-flop in any drawing that it decided at 20, 22 and 24 sites, so the cores of its drawings are in doc/router.rst (section "Cores of the flip-flop") and ``plan:cell:obc_dff_x1`` stays in ``signoff/pending`` with the knot named.
     - ``reports/route_proof_sized_grid.md`` and ``reports/route_proof_sized_grid_cores.md`` (``obcell route-proof --router exact``); ``signoff/pending``.
   * - G2
     - The build tried up to 96 drawings a width, and with the exact router in it a flip-flop would take about 70 CPU minutes where the plan gives every cell 2.
     - high
     - The search runs in ``obcell route-proof``, outside CI. ``cells/drawings.toml`` holds each cell's chosen drawing, written by ``route-proof --choose``. ``obcell cells`` draws it in one routing and searches only where it no longer fits or routes, and names that case. ``obcell cells`` fell from 68.3 s at ``e27b3ba`` to 4.7 s on one core at ``b9e2696`` (doc/budget.rst, section "Cell stage").
     - ``tests/test_drawings.py`` (a drawing past each of its limits, one that no longer fits or routes falling back by name, two builds byte-equal, a missing or garbled file named, the committed file as its writer writes it); every drawn sign-off item of the fourteen cells.
   * - G3
     - The resources that the plan listed for the flip-flop were mostly in the graph already, and a first core named CB and CI as the knot.
     - medium
     - ``route-proof --core`` names each core from one CP-SAT assumption a net and a column. The placer counts crossings of split columns and keeps orders without unroomed ones. The exact router runs on a fine layered grid whose spaces come from the rule table. On the routing graph the cores are CB and CI at the slave latch. On the grid no core is the clocks alone, and the cores name CB, CI, M and MF from the master latch to the slave (doc/router.rst, section "Cores of the flip-flop").
     - ``tests/test_grid.py`` (a wire just inside and one step past M1.b, bars that would pass another line refused, the core of two nets that must cross on one layer, a core run that cannot decide, the hash seed); ``tests/test_place.py`` (crossings and their room); ``reports/route_proof_sized.md`` with its section "Cores".
   * - G4
     - The fallback's CLK load was given as 2.3 times the kit cell's where it is 2.80 times.
     - low
     - The fallback is gone (G1). The flip-flop's CLK capacitance stands beside sg13g2_dfrbpq_1's in ``reports/area.md`` once it is drawn and characterised, as every pin's does. Not built yet.
     - None yet; the flip-flop is not drawn.
