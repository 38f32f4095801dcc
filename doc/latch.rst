Latch
=====

obc_dlat_x1 is the buffered static latch of the sequential-elements lecture notes (section "Static Latch Design (cont.)"), the form that the notes call widely used in standard cells. Q follows D while CLK is high and holds while CLK is low. This note covers the circuit, its layout, its characterisation, the independent sweep of its constraints, the bench of its constraints at slews out to ``max_transition`` and its views.

Circuit
-------

D drives an input inverter. A transmission gate passes DB to the storage node X while CLK is high. X drives the output inverter to Q and the feedback inverter to XF, and a tristate inverter from XF holds X while CLK is low. A local inverter makes CLKB.

.. list-table::
   :header-rows: 1

   * - devices
     - stage
     - gates
     - W NMOS / PMOS (um)
   * - MN0, MP0
     - input inverter, D to DB
     - D
     - 0.42 / 0.62
   * - MN1, MP1
     - clock inverter, CLK to CLKB
     - CLK
     - 0.42 / 0.62
   * - MN2, MP2
     - transmission gate, DB to X
     - CLK on the NMOS, CLKB on the PMOS
     - 0.42 / 0.74
   * - MN3, MN4, MP3, MP4
     - tristate inverter, XF to X
     - CLKB and XF on the NMOS, CLK and XF on the PMOS
     - 0.30 / 0.42
   * - MN5, MP5
     - feedback inverter, X to XF
     - X
     - 0.30 / 0.42
   * - MN6, MP6
     - output inverter, X to Q
     - X
     - 0.62 / 1.00

Every device has l = 0.13 um and one finger, and no instance carries m. The clock devices of the tristate sit next to X. The output inverter has the sizes of obc_inv_x1.

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - D
     - input
     - data
   * - CLK
     - input
     - enable, transparent while high
   * - Q
     - output
     - the stored level, buffered

Sizing of the clock columns
---------------------------

The transmission gate and the tristate are split columns: each holds an NMOS and a PMOS on different gate nets, cut in the channel. Both are within the template's split-column limit of 1.48 um, NMOS plus PMOS (R16): 1.16 um and 0.72 um.

The two columns stand on either side of the X contact column, and their clocks are crossed. CLK gates the transmission gate's NMOS and the tristate's PMOS, CLKB the other two halves. X joins its NMOS and PMOS strips between them, so one clock must pass under the others on poly. We route CLK as a poly bar from the transmission gate's NMOS half to the tristate's PMOS half, with the CLKB contacts above and below it. That sets the transmission gate's widths.

- The CLKB contact on the tristate's NMOS half must keep Cnt.e and Gat.d from the X column's NMOS diffusion, which is as wide as the transmission gate's NMOS. With 0.42 um that diffusion ends at y = 0.90 um, the contact centre is at least at 1.12 um and its pad ends at 1.27 um.
- The bar keeps Gat.b above that pad, from 1.45 to 1.58 um, and the CLKB pad on the transmission gate's PMOS half keeps Gat.b above the bar, so that contact's centre is at least at 1.91 um.
- That contact keeps Cnt.e and Gat.d from the PMOS diffusion above it, which therefore starts at 2.13 um or higher. The PMOS ends at 2.88 um, so it is at most 0.75 um wide. We draw 0.74 um.

The test netlist ``tests/cases/latch_buffered.cdl`` keeps the 0.56 and 0.92 um of the placer revision and does not route; it is a listed miss (doc/router.rst, section "Known limits").

Layout
------

The cell is 12 sites, 5.76 by 3.36 um, as planned. ``reports/area.md`` gives 19.354 um2 against 30.845 um2 for sg13g2_dlhq_1, a ratio of 0.627 (``make`` at the commit that adds this note).

The placer puts the stages in one strip with one break, from left to right: clock inverter, input inverter, transmission gate, tristate, feedback inverter, break, output inverter. The tristate's two series gates have no contact between them in either row, so they stand at the series pitch and their poly space is exactly Gat.b. CLK and CLKB cross between the transmission gate and the tristate, and the X column between them joins its NMOS and PMOS strips, so the placer counts one crossing without room (doc/router.rst, section "Crossings in the placer"). Its eighth placement has none and takes a second break. PathFinder does not route that one in 12 sites, and the build draws the first placement as before.

The router needs the spread strip (doc/router.rst, section "Spread strips"). With the contact columns at their contacted pitch no placement settles. The 27th attempt routes, after 26 have failed. It takes the placer's first placement with full contact stacks and a spread strip flush with the right margin. In the drawn cell CLK crosses under the X column on its poly bar, and DB joins its NMOS and PMOS strips on Metal2 at the track x = 2.16 um. D, CLK and Q each offer one Via1 landing (``reports/pins.md``).

Characterisation
----------------

``obcell charz`` treats a cell of kind latch by its latch table in ``cells/cells.toml``, never by its name. Every sweep is one ngspice process in its own folder, with one thread, and ``alter`` loops or a ``.control`` search inside it. ``obcell/charz/latch.py`` holds the decks.

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - grid
   * - D to Q while CLK is high (``combinational``, positive unate)
     - the arc deck of the combinational cells with CLK held high
     - 7 x 7 input slew and load of sg13g2_dlhq_1
   * - CLK rising to Q (``rising_edge``)
     - one transient a point: CLK closes, D moves, CLK opens and Q rises, then the same for Q falling, then a closing and an opening that leave Q unchanged
     - 7 x 7 CLK slew and load
   * - setup and hold, each data edge
     - one sweep a point, below
     - 7 x 7 D and CLK slew, 0.005, 0.05, 0.174, 0.3294, 0.6408, 1.263 and 2.5074 ns, Q loaded with 5 fF
   * - minimum CLK high pulse
     - one sweep a point and stored level, the wider of the two, widened by 10%
     - the same seven CLK slews
   * - pin energy of CLK, and of D while CLK is low
     - the windows of the CLK deck where Q does not move, at the lightest load
     - 7 CLK slews
   * - leakage per state
     - two DC sweeps, below
     - 6 states of D, CLK and Q

The setup and hold sweeps follow the plan's section "Characterisation". D moves at an offset from the 50% point of CLK's falling edge. At 50 ps slews a sweep takes 12 offsets 60 ps apart from its safe end, setup from 560 ps before the edge and hold from 100 ps after it, then bisects the edge where the wrong level ends up stored for 8 steps, and then the criterion's crossing for 8 more. The bracket is 60 ps / 256 = 0.23 ps, and a bracket wider than 0.25 ps fails the run. Slower ramps move each safe end out by half of what the two ramps (0% to 100%) grew beyond 50 ps, and the step grows by that growth over 11. At 2.5074 ns on both pins the step is 805 ps and the sweep bisects 12 times, to 0.20 ps. Faster ramps keep the grid of 50 ps. Each run starts its earlier edge 0.3 ns in and stops 1.5 ns after its later one, so a run at a short offset is short. Its time step is a twentieth of the faster ramp, at most 10 ps and no finer than at 50 ps, 4.17 ps.

- Q's edge stays fast under slow inputs, and a coarser step scatters D-to-Q from run to run, which moves the setup's reference.
- At 50 ps ``check-constraints`` holds the sweeps to an independent bench within 0.08 ps (section "Independent sweep"). A 5 ps ramp takes the same step, and ngspice shortens its step after each corner of a PWL source anyway. In a scratch run of the characteriser's decks at ``4fc2d33`` on the extracted latch at slow_1p08V_125C, 16 setup and hold sweeps and 2 pulse sweeps with a 5 ps ramp gave values within 0.46 ps of those with 0.42 ps, a twentieth of the ramp, and within 0.25 ps, the bracket's bound, in 15 of the 18. They took a fifth of the time or less. The slew bench runs a finer step there, and its allowance of 2 ps covers the difference.

Setup is where D-to-Q first rises 10% above its reference, the smallest D-to-Q of every run that stores, the runs of the first bisection included. Hold is where Q first leaves its held level by 10% of the swing. Each point keeps its reference and the offset where the store is lost beside the constraint in ``build/charz/CORNER.json`` (finding S2). A sweep that never stores, never loses the store or fails at its safe end is an error that names the cell, corner, edge and slews.

The constraint tables run from 5 ps to the delay tables' largest slew, 2.5074 ns, which every input's ``max_transition`` gives. The first point lies below the fastest edge that any of our cells drives, 6.4 ps for obc_inv_x8 falling into 1 fF at typ_1p20V_25C, and ``obcell liberty`` fails where a corner's transition tables hold a faster edge than a constraint table's first slew. So at every slew that our cells drive into a pin, up to ``max_transition``, OpenSTA interpolates between points. It extrapolates only for a slew faster than any of them, such as an ideal clock or a port given a faster input transition. From 0.05 ns on the tables take the benches' point and then the delay tables' slews from 0.174 ns.

Where a constraint bends downward between points, a straight line between them reads below it, and for setup near the edge where the store is lost that stores the wrong level. Setup bends downward along both axes, and hold along CLK's. So the Liberty does not hold the swept values as they are. Each line of a table, along D and along CLK, is raised at each point by the larger chord error of its two intervals, h\ :sup:`2` / 8 times the sharper downward bend at the interval's ends, from the second differences of the points. Upward bends take nothing. The 50 ps point keeps its swept value for the benches and ``check-constraints``, so the interval from it to 0.174 ns takes nothing, and the interval down to 5 ps puts its whole raise on its 5 ps end. That raise is four times the chord error, since a line held at one end must rise by h\ :sup:`2` / 2 times the bend to clear the curve near that end. ``build/charz/CORNER.json`` keeps the swept tables beside the raised ones. The bench of section "Slews out to max_transition" checks what OpenSTA then reads between the points.

Leakage is read from DC sweeps, not from a transient. Each sweep starts transparent with D at one level, closes CLK and then moves D, and every point starts from the last one's solution, so the stored level holds where a fresh operating point could take either. A transient's supply current settles too slowly for this. With Gear's method it was still more than 10% above the DC value 300 ns after CLK closed, and under the trapezoidal rule it rang at about 100 nA. The CLK deck uses Gear's method for the same reason, since the energy of an edge that leaves Q unchanged is a few fJ.

The table gives the constraints at the benches' point, 50 ps slews of D and CLK, from the characterisation of ``make`` at the commit that adds this section. A negative hold lets D change before CLK falls.

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - setup, D rising
     - 115.6
     - 167.2
   * - setup, D falling
     - 103.2
     - 161.8
   * - hold, D rising
     - -87.5
     - -125.7
   * - hold, D falling
     - -73.2
     - -107.9
   * - reference D-to-Q, D rising
     - 123.8
     - 193.1
   * - reference D-to-Q, D falling
     - 143.2
     - 219.5
   * - store lost, D rising
     - 109.8
     - 160.6
   * - store lost, D falling
     - 88.4
     - 135.3
   * - minimum CLK high pulse
     - 107.8
     - 155.5

Two second simulations stand beside the characteriser in ``tests/test_latch.py``. ``tests/cases/dlat_setup_scan.sp`` scans the offset of D rising in 5 ps and then 0.25 ps steps, with no bisection and with the flat D-to-Q at 600 ps as its reference, and must give the Liberty's setup within 1 ps (115.5 ps against 115.6 ps). ``tests/cases/dlat_clock_energy.sp`` writes the supply current over two closing edges of CLK, and the test integrates the charge by the trapezoid rule and compares it with the Liberty's CLK fall energy at 18.6 ps within 5% (5.29 fJ against 5.29 fJ). An opening edge of CLK draws almost nothing from VDD, since CLKB then falls, so a swapped edge would miss by far more.

Independent sweep
-----------------

``benches/dlat_seq.sp`` is a plain ngspice deck that sign-off runs for the specification's four latch rows at both corners, and that ``make`` runs once a corner through ``signoff sim``, which supplies the models and the extracted netlist. It drives D and CLK with 50 ps ramps (20% to 80%) and loads Q with 5 fF. For each data edge a ``.control`` loop sweeps D's offset from CLK's closing edge on a 10 ps grid from the safe side until the store is lost, bisects that edge six times, takes the reference D-to-Q as the smallest of every run that stored, and then bisects the criterion's crossing six times, to 10 ps / 64 = 0.16 ps. The criteria are the characteriser's, applied by the deck itself. A second transient gives CLK-to-Q for Q rising and falling.

.. list-table::
   :header-rows: 1

   * - figure
     - what the deck prints
   * - ``setup_rise_ps``, ``setup_fall_ps``, ``hold_rise_ps``, ``hold_fall_ps``
     - each data edge's setup and hold
   * - ``setup_ps``, ``hold_ps``
     - the larger of the two edges, which the rows ``dlat_setup`` and ``dlat_hold`` read
   * - ``reference_rise_ps``, ``reference_fall_ps``
     - each data edge's reference D-to-Q
   * - ``tpdq_rise_ps``, ``tpdq_fall_ps``, ``tpdq_ps``
     - D-to-Q at the safe end of the setup sweep, and the slower edge for ``dlat_tpdq``
   * - ``tpcq_rise_ps``, ``tpcq_fall_ps``, ``tpcq_ps``, ``tccq_ps``
     - CLK rising to Q for each Q edge, the slower for ``dlat_tpcq`` and the faster

A sweep that never loses its store, or fails at its safe end, prints no setup or hold at all, so its rows fail for a missing figure. The ``[[bench]]`` entry gives ``as_printed`` for the holds, which are negative, and ``may_fail`` for the D-to-Q measure of the bisections (finding S3).

``obcell sweep-figures`` keeps what ``signoff sim`` printed in ``build/seq/obc_dlat_x1_CORNER.json``, and ``obcell check-constraints`` compares each data edge's setup and hold with the Liberty's at the benches' point, index (1, 1) of the constraint tables, and each reference with the characteriser's stored one. They must agree within 1.5 ps and 2%. A failure names the cell, corner, edge, figure and both values, the worst first, and a missing sweep file, a missing or repeated figure, an unread line of the printout, a constraint table whose point is not at 50 ps or a missing Liberty group fails the check.

The table gives the sweep, as ``signoff sim`` prints it to five figures, and the Liberty at each corner, from ``make`` at the commit that adds this section.

.. list-table::
   :header-rows: 1

   * - figure (ps)
     - sweep, typ_1p20V_25C
     - Liberty, typ_1p20V_25C
     - sweep, slow_1p08V_125C
     - Liberty, slow_1p08V_125C
   * - setup, D rising
     - 115.62
     - 115.63
     - 167.19
     - 167.19
   * - setup, D falling
     - 103.12
     - 103.20
     - 161.72
     - 161.80
   * - hold, D rising
     - -87.50
     - -87.50
     - -125.78
     - -125.70
   * - hold, D falling
     - -73.28
     - -73.20
     - -107.81
     - -107.89
   * - reference D-to-Q, D rising
     - 123.80
     - 123.81 (characteriser)
     - 193.07
     - 193.07 (characteriser)
   * - reference D-to-Q, D falling
     - 143.19
     - 143.16 (characteriser)
     - 219.50
     - 219.47 (characteriser)

The largest setup or hold gap is 0.08 ps and the largest reference gap 0.02%, both well inside the bounds. The rows' own figures at the slow corner are 167.2 ps setup, -107.8 ps hold, 219.5 ps D-to-Q and 216.9 ps CLK-to-Q, against limits of 250, 50, 350 and 350 ps.

Slews out to max_transition
---------------------------

``benches/dlat_slews.sp`` checks the Liberty where ``check-constraints`` does not, at D and CLK slews from the fastest edge that our cells drive out to ``max_transition``. Sign-off runs it for four rows of ``signoff/obcell.toml``. They are our own rows, not the locked specification's. Each run is ``obcell slew-bench obc_dlat_x1``, which signoff starts with the corner, its header, the extracted netlist and the run's slews, and which runs one ngspice process.

A run takes one pair of D and CLK slews and loads Q with 5 fF.

- OpenSTA reads the committed ``lib/obcell_CORNER.lib`` for one latch driven from ports, with D's input transition at the D slew and the clock propagated from a port whose transition is the CLK slew. It reports the setup and hold for D rising and for D falling, and the minimum pulse width.
- The deck sweeps the same figures on the extracted netlist by the characteriser's criteria but with its own search. It walks from a safe end in steps of 10 ps times the sum of the two slews over 100 ps, bisects until the bracket is under 0.16 ps. A run starts its first edge 0.3 ns in and ends 1.5 ns after its last. Its time step is a twentieth of the faster ramp, at most 10 ps and at least 2 ps. At 6 ps on both pins, runs with a 0.5 ps step gave the same figures within 0.16 ps and took two to three times as long.
- The deck then places D at each setup and hold that OpenSTA read, or opens CLK for a pulse of the width read, and notes the level that the latch stores.

A case stores the wrong level where D placed at the setup is not stored, where D placed at the hold is, or where the pulse does not store. A value read is optimistic where it lies below the sweep's by more than 5% of the sweep's value or 2 ps, whichever is larger. The pulse is compared with the shortest storing pulse widened by the characteriser's 10%. A pessimistic value is not bounded.

.. list-table::
   :header-rows: 1

   * - row
     - figure, at most 0
     - slews (ns)
   * - ``dlat_slew_stores``
     - setup and hold cases that store the wrong level
     - D and CLK each at 0.006, 0.015, 0.03, 0.05, 0.1, 0.25, 0.47, 0.9, 1.8 and 2.5074, 100 runs a corner
   * - ``dlat_slew_optimism``
     - setup and hold cases read optimistic
     - the same runs
   * - ``dlat_slew_pulse_stores``
     - stored levels that the pulse does not store
     - CLK at the same ten slews, D at 0.05
   * - ``dlat_slew_pulse_optimism``
     - stored levels whose pulse width is read optimistic
     - the same runs

The smallest slew, 6 ps, lies just below the fastest edge that any of our cells drives, 6.4 ps for obc_inv_x8 falling into 1 fF at typ_1p20V_25C. The clock buffers give 15 to 20 ps into one or two latches' CLK pins, and 0.03 ns lies near the middle of the tables' first interval. Past 0.05 ns the tables' own points are not run, and ``check-constraints`` compares the 50 ps point.

In ``signoff run signoff/obcell.toml --only spec`` on the tables from 5 ps, as the build of the commit that adds this table writes them, all four rows pass at both corners, with no wrong store and no optimistic case in the 220 runs. On the tables that started at 0.05 ns the same runs failed all four rows at both corners. D placed at the setup read was lost in 15 of the 100 runs at each corner, always with a slew of 0.03 ns or less. The values read now come closest to the sweep's from below as follows.

.. list-table::
   :header-rows: 1

   * - figure
     - typ_1p20V_25C
     - slow_1p08V_125C
   * - setup, read below the sweep by at most
     - 1.09 ps (D falling, D 1.8 ns, CLK 2.5074 ns)
     - 2.43 ps (D falling, D 0.015 ns, CLK 2.5074 ns), 0.31% of the sweep's value
   * - hold, read below the sweep by at most
     - 3.37 ps (D rising, D 2.5074 ns, CLK 0.03 ns), 0.85% of the sweep's value
     - 1.23 ps (D rising, D 2.5074 ns, CLK 0.03 ns)
   * - pulse, largest share of the allowance used
     - 0.83 (D rising, CLK 0.1 ns)
     - 0.37 (D rising, CLK 1.8 ns)

In the build of that commit the interpolation guard raises the slow corner's setup for D falling by up to 16.5 ps. The interval down to 5 ps raises its 5 ps end by at most 3.0 ps, for the slow corner's hold for D rising along CLK.

Views
-----

- ``lef/obc_dlat_x1.lef`` is written from the GDS like every other cell's.
- ``lib/obcell_CORNER.lib`` holds a ``latch (IQ, IQN)`` group with enable CLK and data_in D, Q's function IQ, the two arcs to Q, ``setup_falling`` and ``hold_falling`` on D with a ``rise_constraint`` for D rising and a ``fall_constraint`` for D falling, ``min_pulse_width`` on CLK, and pin-level ``internal_power`` on CLK and on D when CLK is low.
- ``verilog/obc_dlat_x1.v`` models the latch with a level-sensitive ``always`` block and has a ``specify`` block with both delays, a ``$setuphold`` for each data edge against the falling CLK edge and a ``$width`` of the CLK high pulse, read from the typical Liberty. The hold is negative there as in the Liberty.
- ``doc/datasheets/obc_dlat_x1.md`` and ``reports/area.md`` give its figures beside sg13g2_dlhq_1, which ``obcell charz --kit`` sweeps by the same decks on its enable pin GATE.
- The central block instantiates it as ``latch``, with D on the port ``latch_data``, CLK on ``latch_clock`` and Q on ``latch_out``. Its SDC makes ``latch_clock`` a clock of the ports' period that opens the latch at half of it, so D settles before the latch opens, OpenSTA checks it against the closing edge and times the paths through Q. The block's worst setup and hold paths then run through the latch (``reports/central_block.md``).

Sign-off
--------

In ``signoff run signoff/obcell.toml`` obc_dlat_x1 passes drc, abutment, lvs, pex, lef, original and routed, logic at both corners, and liberty and arcs at both corners. The arcs check simulates its delays and slews again, stores and disturbs it at each setup, hold and pulse width (it must store at the stated value and be disturbed 30% short of it), and compares its capacitance, leakage and pin energies. We write no check of our own for what these items judge (finding S1). Its four specification rows, served by ``benches/dlat_seq.sp``, pass at both corners. Its four slew rows, served by ``benches/dlat_slews.sp``, pass at both corners.

Planted faults
--------------

Two faults guard the layout. ``signoff run`` plants each in a copy of the project and its build.

.. list-table::
   :header-rows: 1

   * - fault
     - patch changes
     - build
     - caught by
   * - ``poly_spacing``
     - the drawing of the device columns: the right gate of a series pair is drawn one grid (5 nm) to the left
     - ``tests/faults/poly_spacing.py`` redraws obc_dlat_x1 and confirms with klayout.db that its only poly space under Gat.b is Gat.b - 5 nm
     - ``drc`` (Gat.b)
   * - ``latch_d_clk_swap``
     - the netlist object after the CDL is read: D and CLK change places
     - ``obcell cells obc_dlat_x1``
     - ``lvs`` (port D has the gates of CLK)

Two details of the poly-spacing fault are not what one would expect.

- The router still takes the moved line where it was. With the pitch itself cut, every gate contact and bar of the tristate's halves lies within Gat.b of the next line, the router finds no route, and sign-off counts a failed build as no catch.
- obcell's own rule check names the planted space before any GDS is written (``tests/test_faults.py``), so the fault's build script turns that check off in its own process. The product keeps it.

Sign-off counts a new failing item only when the clean run of that check has no error item. A drawn check therefore lists only drawn cells, and obc_dff_x1 joins ``signoff/obcell.toml`` when it is drawn; until then ``signoff/pending`` holds it as a plan row.
