Router
======

The router connects the device columns of one cell on a routing graph of the whole cell. It replaced a channel router that had two fixed Metal1 rows, one row a net, and could not carry CLK, CLK_B and the storage nodes of a latch at once. The code is in four modules.

- ``obcell/shapes.py`` holds the shape model: a cell's boxes by layer and net, and its labels.
- ``obcell/columns.py`` draws the frame (boundary, rails, wells, implants, tie lines) and the device columns (diffusion, contact stacks with their Metal1 strips, gate poly), and returns the strips and gate lines that the router connects.
- ``obcell/router.py`` builds the routing graph and runs the negotiation.
- ``obcell/build.py`` draws each cell's chosen drawing, or tries widths, placements and strip offsets where it has none, draws the chosen routes into the cell, closes each net's own notches, grows short polygons to the minimum areas and runs our rule check.

``obcell/draw.py`` turns the same cell object into a klayout.db layout, so the router and the drawing step share their objects and no helper of the router is imported by the drawing.

The graph
---------

Every resource of the graph is something a net can occupy, with the shapes it would draw.

- Metal1 nodes and wires on seven in-cell rows and on every contact column, gate column and pin track. The rows run from the two channel rows toward the rails at the in-cell pitch M1.a + M1.b; ``reports/template.md`` lists them. Only pins meet the block's grid.
- Gate contacts on each gate line or split half, on a row or at the end of the contact window nearest it, and shifted along the row so that a pad either touches its line or keeps Gat.b from it. The window is worked out at each shift from every diffusion box, so a split column beside a wider neighbour takes the heights that Cnt.e and Gat.d allow. A split half takes its contact on its own side of the channel.
- Poly bars between gate lines of one net in neighbouring gate columns, across the contact column between them. Bars between two whole lines run on the Metal1 rows. A bar from a split half is tried every half bar width between the diffusions, and the half's line grows to meet it. The latch's CLK passes under the X column this way. Its bar joins the transmission gate's NMOS half to the tristate's PMOS half, and the CLKB contacts sit above and below it.
- Via1 and vertical Metal2 on the block's tracks, at a high cost.
- Pin landings on a track, over one track or across two. A landing across two tracks costs less, so the router prefers pins that offer two or more.

Each resource is screened against the shapes drawn before routing: a resource within a layer's space of another net's strip, rail or supply strip is barred to every net but that one. Pairs of resources whose shapes come within a layer's space of each other are found once, by a sweep over the distinct shapes.

Spread strips
-------------

A contact column between two gate columns normally sits at the contacted pitch, 0.255 um from each gate, which is closer than the in-cell Metal1 pitch of 0.34 um. Metal1 then cannot run down the contact column beside Metal1 on either gate. When no placement routes as drawn, the build tries each placement again with every such column spread by 0.085 um on both sides, which puts it one in-cell pitch from both gates. End columns and the uncontacted series column keep their pitch. The spread strip is longer by 0.17 um a column, so it is tried only inside the same width and the template check still holds it. The longer diffusion is in the extracted netlist, so its capacitance is in the Liberty. Of the drawn cells only obc_dlat_x1 needs a spread strip.

Contact stacks
--------------

A supply stack is packed toward its rail. A signal stack is placed where its Metal1 blocks the fewest rows for other nets, and then as far from the channel as it can go, which keeps the channel clear for gate contacts. Every placement is first tried with full stacks, as many contacts as fit, as drawn and then spread. Only when none routes does the build try stacks that hold the most contacts still blocking no more rows than the fewest possible; a 1.00 um PMOS finger then takes one contact at the top, where three would block the upper channel row. Of the drawn cells only obc_xor2_x1 needs them.

Our extraction holds capacitance only (sign-off's ``pex`` reports no resistors of wiring), so the resistance of a stack cut short is not in the Liberty. We have not found the kit's contact resistance on this machine to bound it.

Negotiation
-----------

Each net is a tree grown from its first terminal by shortest paths to the nearest terminal not yet reached. A terminal is a signal strip, a gate line or the net's pin; a pin is only a sink, so two landings of one net are never joined through it. Nets are routed in a fixed order, the most terminals first and then by name, so the result does not depend on the order of the netlist. After each pass every resource that shares a node or comes too close to another net's takes one more unit of history cost, and the present cost of sharing grows by a factor of 1.6. A pass without clashes is drawn and offered to the finishing step, and when a notch fill, a grown polygon or a pin landing under the cell's own Metal2 cannot stand, the resources around it take history and negotiation goes on. After 32 passes the cell fails with the nets that still clash and the count of clashing resources, and the build tries the next strip offset, placement or width.

Poly that would leave a notch of one net costs more but is not barred, since the finishing step fills such a notch in the channel where Gat.d allows.

Exact router
------------

``obcell/exact.py`` solves a routing graph exactly with CP-SAT from OR-Tools. Each net may take each resource that screening leaves it, and its terminals must be joined by a flow from its first terminal to the others, through node resources that it takes. No shape may hold two nets, and two shapes closer than their layers' space may not hold two nets. Contacts and vias keep their space within one net as well, since no fill can close a gap between them, and a landing's keep-out refuses Metal2 of its own net, as the build's landing check does.

The model is built from a table of the graph's distinct shapes and their close pairs, worked out once a drawing. Three reductions keep it small and change no answer.

- A pair is written from the side whose shape fewer nets may hold, and a pair that only one net can hold on both sides is left out.
- A wire between two Metal1 or Metal2 nodes takes both nodes. Where every shape too close to the wire is also too close to one of its nodes, the wire's own pairs are left out, since the nodes' pairs already forbid them.
- Constraints are written in the order of the graph's links, never of a Python set, so that the model, and with it CP-SAT's answer, does not hang on the hash seed (``tests/test_grid.py``).

A search has two stages within one work limit.

- Repair. PathFinder runs 32 passes and its last pass is taken as it stands, clashes included. The exact model then works in a window around the leftmost fault, with every resource outside the window held to that pass and only pairs that reach into the window kept apart, widened from 0.5 to 1 and 2 um where the window holds no repair, for up to 24 windows and half the work.
- Whole graph. Where the repair ends with faults, the model of the whole graph takes the rest of the work. Only this stage can prove that no routing exists.

A routing is then shortened at the costs of PathFinder within 10 more work units, and goes through the same finishing step and rule check as PathFinder's. A routing that the finishing step refuses is cut from the model with the resources that it names, and the solver runs again, up to eight rounds.

The solver has three outcomes, and only the first is a routing.

- A routing, drawn and checked.
- A proof that the graph holds no routing, raised as ``NoRouting``. After a finishing cut the same outcome only says that nothing was left, and is not a proof.
- A run that reached its work limit, which decides nothing.

The work limit is CP-SAT's deterministic time on one thread with a fixed seed, so a run stops at the same point on any machine. The build uses the exact router only for a chosen drawing that names it (section "Chosen drawings"). ``obcell route-proof`` runs it on every drawing that the build would try for one netlist and writes which route, which hold no routing and which stayed undecided. With ``--router exact`` it runs on the fine grid (section "Fine grid"), and with ``--router exact-coarse`` on the routing graph above. On obc_dlat_x1 at 12 sites ``tests/test_exact.py`` runs the exact router on the routing graph beside PathFinder: both route the spread strip flush right, and the centred strip as drawn fails in PathFinder and holds no routing.

Cores
-----

For a drawing with no routing, ``route-proof --core`` names a small set of nets and columns whose resources alone hold no routing (``find_core``). Each net and each column of the placement gets one CP-SAT assumption. A net left out need not be routed. A column left out keeps no space between nets, so that two nets may share its shapes, and a pair of shapes is kept apart only while the columns of both are in. CP-SAT names a set of assumptions that its proof needed, and each member is then dropped in turn while the rest still holds no routing within what is left of the same work limit. A drop that the limit leaves undecided keeps its member, and the core is then marked as not minimal. Where the whole drawing is not proven to hold no routing, there is no core.

The report groups the cores by knot: the same nets over columns of the same gates and contacts. ``tests/test_grid.py`` checks the core of a case whose knot is known, two nets that must cross in one column with one layer.

Fine grid
---------

``obcell/grid.py`` builds the exact router's graph on a fine layered grid. Shapes come from the same rules as the routing graph's, and widths, spaces and enclosures from the rule table become conflicts between grid resources in the shape table, never typed-in numbers.

- Metal1 nodes stand on rows at half the in-cell pitch, 0.17 um, from 0.47 to 2.85 um, and at every contact column, gate column and Metal2 track, with more columns between them so that no two are further apart than half the contacted poly pitch, 0.255 um, from one side edge to the other. Wires join each node to its neighbours in both directions.
- A gate contact may stand at any grid point of its line's contact window, and at the routing graph's shifts from its line (a third and two thirds of a step, flush beside it, Gat.b from it) and at the window's ends. A contact off the grid joins the nearest node on each side on its row.
- A poly bar may join any two lines of one net in different columns, at every half bar width across the channel, the halves lengthened to meet it. A bar that would pass within Gat.b of any other line, or within Gat.d of diffusion, is refused, so no bar passes poly of another net.
- Via1 and Metal2 stand on the block's tracks only, on every grid row, and Metal2 runs only vertically. Pins land as on the routing graph, on the finer rows.

The finishing step and obcell's own rule check judge every routing of the grid as they judge PathFinder's.

Verdicts before and after the grid
----------------------------------

Each row is one ``obcell route-proof`` run, whose report holds its command. PathFinder proves nothing, so each drawing that it does not route counts as undecided. The flip-flop's runs on the routing graph at ``0cdf0c5`` used the placer before it counted crossings, and the later runs use the placer of section "Crossings in the placer".

.. list-table::
   :header-rows: 1

   * - netlist
     - router and graph
     - run
     - sites
     - drawings
     - routes
     - no routing
     - undecided
   * - obc_dlat_x1
     - PathFinder, routing graph
     - ``reports/route_proof_latch_pathfinder.md``
     - 12
     - 96
     - 12
     - 0
     - 84
   * - obc_dlat_x1
     - exact, fine grid, work 20
     - ``reports/route_proof_latch_grid.md``
     - 12
     - 96
     - 7
     - 7
     - 82
   * - ``tests/cases/latch_buffered.cdl``
     - PathFinder, routing graph
     - ``reports/route_proof_latch_buffered_pathfinder.md``
     - 12
     - 96
     - 0
     - 0
     - 96
   * - ``tests/cases/latch_buffered.cdl``
     - exact, fine grid, work 20
     - ``reports/route_proof_latch_buffered_grid.md``
     - 12
     - 96
     - 0
     - 39
     - 57
   * - ``tests/cases/flipflop_sized.cdl``
     - exact, routing graph, work 60
     - ``reports/route_proof_sized.md`` at ``0cdf0c5``
     - 20, 22, 24
     - 288
     - 0
     - 288
     - 0
   * - ``tests/cases/flipflop.cdl``
     - exact, routing graph, work 20
     - ``reports/route_proof_latch_widths.md``
     - 20, 22, 24
     - 288
     - 0
     - 283
     - 5
   * - ``tests/cases/flipflop_sized.cdl``
     - exact, routing graph, work 20, with cores
     - ``reports/route_proof_sized.md``
     - 20, 22
     - 192
     - 0
     - 192
     - 0
   * - ``tests/cases/flipflop_sized.cdl``
     - exact, fine grid, work 30
     - ``reports/route_proof_sized_grid.md``
     - 20, 22, 24
     - 288
     - 0
     - 138
     - 150
   * - ``tests/cases/flipflop_sized.cdl``, placement 7
     - exact, fine grid, work 120
     - ``reports/route_proof_sized_grid_placement7.md``
     - 24
     - 12
     - 0
     - 5
     - 7

On the latch the grid at a work limit of 20 routes 7 of the 96 drawings and 1 of the first placement's 12, against PathFinder's 12 and 2, and 82 stay undecided. The two routers route different drawings. The grid routes the six unspread drawings of placements 2, 3 and 5 that start at 105 nm, and the spread drawing of placement 0 centred at 450 nm, none of which PathFinder routes. PathFinder routes twelve spread drawings that the grid leaves undecided. The grid's count is therefore a floor at that limit, and the latch keeps its chosen PathFinder drawing.

On the flip-flop the grid routes nothing at 20, 22 and 24 sites. It proves no routing in 123 of the 144 drawings without spread and in 15 of the 144 with it. The rest stay undecided at a work limit of 30, among them all 36 drawings of placement 7, the placer's order with every crossing roomed, so the grid leaves that order open. The counts at each width are in the report.

Cores of the flip-flop
----------------------

``route-proof --core`` ran on the drawings at 20 and 22 sites on the routing graph, and on the fine grid on the drawings of placements 0 and 7 at 20 sites (``reports/route_proof_sized_grid_cores.md``, work 30). Placement 0 is the placer's best order, and placement 7 the best one with every crossing roomed. Column numbers below are those of placement 0 in either report, counted from 0.

.. list-table::
   :header-rows: 1

   * - graph
     - drawings with a core
     - nets
     - columns
   * - routing graph
     - 90 of 192, 84 of the 96 without spread and 6 of the 96 with it; the rest had no core decided within the work limit of 20
     - CB, CI
     - 13 to 15, often with 12: the slave's two clock gate columns and S between them, with MF beside them
   * - fine grid
     - the 6 drawings of placement 0 without spread; its 6 spread drawings and all 12 of placement 7 stayed undecided
     - CB, CI, M, MF
     - 4 or 5 to 15 or 16: from the master's transmission gate to the slave's tristate

On the routing graph every core is the two clocks alone at the slave latch, the knot that the design review's first core named (finding G3). The slave's transmission gate at column 13 and its tristate at column 15 swap CB and CI between their halves, and S's contact column between them joins its NMOS and PMOS strips, so one clock must cross the other and S on poly or Metal2, and the routing graph offers no such crossing there. No core on the grid is the clocks alone. Its cores keep the same slave columns and add the master's, with the nets M and MF between the latches.

On the grid no core is the clocks alone. Each is the master latch and the way from it to the slave. CB and CI come from the clock buffer at the left end and must reach the two gate columns of each latch (5 and 7, 13 and 15), whose halves swap the two clocks. Between them stand three contact columns whose NMOS and PMOS strips hold one signal net: M at column 6, MF at column 12 and S at column 14. Each joins its strips through the channel, or on a Metal2 track, so the clocks can pass it only in the rows beside its strips. M must also reach the forward inverter's gate at column 11 past the tristate and the supply column 10, and MF must reach the tristate's gate at column 9 from column 12. The placer counts four free rows at column 10 and three at column 12. We read the core as saying that these rows, the channel and the vertical Metal2 tracks between them do not hold the four nets together with their gate contacts. None of the cores were minimal within the work limit, so a smaller set of columns may hold the same knot.

Placement 7 has no crossing without room. At 24 sites and a work limit of 120, five of its twelve drawings hold no routing and seven stay undecided (``reports/route_proof_sized_grid_placement7.md``). Nothing that we tried on the grid untied the knot. The flip-flop stays in ``signoff/pending`` (doc/dff.rst, section "What blocks 20 sites").

Chosen drawings
---------------

The search over widths, placements, stacks, spreads and starts took 27 s for obc_xor2_x1 and 44 s for obc_dlat_x1 in one build at 8fb436a, and would take far longer for the flip-flop. It runs in ``obcell route-proof`` and not in the build, and from their chosen drawings all fourteen cells draw in 4 s. ``route-proof CELL ... --choose`` routes every drawing that the build would try at the given widths and writes the one that the build's search would take into ``cells/drawings.toml``: the narrowest width with a routing, there the first stacks, spread and placement in the build's order that route, and of that placement's starts the first with the most pins on two tracks. With ``--router pathfinder`` this is the drawing that the search draws, and each cell's GDS from its entry is byte-equal to the search's.

An entry gives the width in sites, the placement, the stacks (``full`` or ``short``), the spread and start in nm, and the router (``pathfinder`` or ``exact``). The placement names gate columns by their folded devices (``MN3/MP3``, with ``-`` for an empty row), contact columns by their nets and breaks as ``|``. The build rebuilds it from the cell's own netlist without the placer. Every folded device must appear once, each between its own drain and source, and the uncontacted columns and internal nets are found as the placer finds them.

``obcell cells`` draws the entry in one routing. A placement that no longer matches the netlist, a width outside the planned sites and the four above them, a spread that the build does not draw or a start that puts the strip past a side margin no longer fits. A drawing that fails to route no longer routes. In either case the build names the case and its reason and searches as before.

Crossings in the placer
-----------------------

Each latch swaps its two clocks between the transmission gate (CLK on the NMOS, CLKB on the PMOS) and the tristate (the other way round), and every such swap needs poly or Metal2 to cross. The placer counts these crossings and scores each order by those that have no room (``crossings`` in ``obcell/place.py``).

- Two split gate columns are neighbours when only contact columns, contacted or not, or a break lie between them. They cross when the NMOS gate net of each is the PMOS gate net of the other.
- A crossing has room when a Z bar fits and a contact column between the two does not block the other net.
- The Z bar is poly from one column's NMOS half up to the other's PMOS half, in either direction, Gat.a high. It keeps Gat.b from the two halves that it passes, which end Gat.c beyond their diffusion, and Gat.d from every diffusion between the columns, which reaches as far into the channel as the wider of the two NMOS and the wider of the two PMOS. For two columns of equal widths it fits while NMOS plus PMOS is at most 2.40 - 2 (0.18 + 0.18) - 0.13 = 1.55 um.
- A contact column blocks when its NMOS and PMOS strips hold one signal net, since that net's Metal1 joins them through the channel. It does not block when the net can join them on a Metal2 track instead. The strip's offset in the cell is chosen after placement, so we count on that join only where it fits at any offset: between the two split columns, whose halves take the crossing nets' gate contacts, and M1.b clear of other nets' strips in either row, the stretch must hold one track pitch and a Via1 landing, 0.48 + 0.29 = 0.77 um. Positions are those of the drawing without spread, which only widens the stretch.

With our rule table every pair of split columns within the split column limit has room for a Z bar, since the bar's 0.85 um beside the halves is less than the 0.92 um that the limit keeps for two gate contact pads and Gat.b. A crossing therefore lacks room only where a same-net column blocks. One contact column between two splits leaves 0.51 um, too little for the join. A break whose end columns both carry the blocking net leaves 1.02 um, which is enough.

The score of an order is its cut overflow, then breaks, then crossings without room, then channel density and net span. Crossings come after breaks. Put before them, the flip-flop's first search alone needs 547,126 candidates, well past the limit of 200,000, and its best order still keeps one crossing without room, at 17 sites of diffusion where the best order after breaks takes 15.

Two further rules let the placer find orders without such crossings.

- Each stage keeps its best four runs with distinct end columns, as before. For each set of NMOS gate nets of split columns at its run ends that another stage or pair also offers at a run end, it keeps its best run with that set too, so that split columns on one NMOS gate net can stand side by side across two stages.
- The order search keeps its best eight orders. When none of them has every crossing roomed, a second search over the runs that hold no blocked crossing of their own looks for the best order that has, with the candidates that the first search left of the limit. That order takes the eighth place even when it scores worse, and when the limit cuts the second search short, the best order that it reached takes it.

Checks before a cell is written
-------------------------------

A routed cell passes ``obcell/rulecheck.py`` (doc/engine.rst, section "Our own rule check") before the build accepts it, and ``obcell cells`` runs the same check and the template check again before it writes any GDS.

Known limits
------------

- The latch of ``tests/cases/latch_buffered.cdl``, with a transmission gate of 0.56 and 0.92 um, does not route in 12 sites. Its CLK and CLKB change channel rows between the transmission gate and the tristate, and the X column between them joins its NMOS and PMOS strips, so one clock must pass under the others on poly. With those widths the CLKB contacts leave no height in the channel for a CLK bar that keeps Gat.b from both. ``cells/obc_dlat_x1.cdl`` narrows the transmission gate to 0.42 and 0.74 um and routes in 12 sites. On the fine grid none of the test netlist's 96 drawings at 12 sites routes either, 39 hold no routing and 57 stay undecided at a work limit of 20 (``reports/route_proof_latch_buffered_grid.md``). The test stays in ``tests/misses``.
- Two copies of obc_dlat_x1's own first placement, side by side in one 24-site cell with a break between them, do not route (``tests/test_place_route.py``, a listed miss in ``tests/misses``). Each copy routes alone in 12 sites. Beside each other, the second copy's contact columns fall on the Metal2 tracks at other offsets than the latch's alone, and the latch leaned on one Metal2 join and on its side margin. In scratch runs at 018f970 with the second copy shifted by a wider break so that both copies sit on the tracks as the latch does, only the second copy's CLK and CLKB still clashed (14 clashing resources). In a scratch run at 3ee9195 with a break widened so that the second copy starts exactly 12 sites after the first, both spread and flush right as the latch routes alone, PathFinder routed the pair in 25 passes. With its first placement the latch alone routes in only two of its twelve drawings at 12 sites, both spread and flush right, so the pair fails on its offsets, not on the search. The flip-flop is two such latches with shared clocks, and on it the exact router finds no routing at all (doc/design_review.rst, O12).
- The placer counts a crossing between two neighbouring split columns only. Three split columns whose gate nets rotate between the rows, as in the best order of ``tests/cases/crossing.cdl`` (C and B, then CB and C, then B and CB), cross as well and count nothing, so the score prefers them to one counted swap through a blocking column.
- Metal2 runs only vertically, on the block's tracks, as the plan asks.
- The flip-flop routes in no drawing at 20, 22 and 24 sites, on the routing graph or on the fine grid (section "Verdicts before and after the grid"). The grid's cores name CB, CI, M and MF at the master latch (section "Cores of the flip-flop").
