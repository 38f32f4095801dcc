Flip-flop
=========

obc_dff_x1 is the master-slave flip-flop of the sequential-elements lecture notes (sections "Flip-Flop Designs" and "Master-Slave Flip-Flop"): two buffered latches of obc_dlat_x1's form in series, the master transparent while CLK is low and the slave while CLK is high, so that Q takes D at the rising edge. It is not drawn yet. PathFinder routes no drawing that the build tries in 20 to 24 sites, the exact router proves that none of them at 20, 22 and 24 sites can on our routing graph, and on the exact router's fine grid none routes either. This note records the circuit, what was tried, and what the next revision of the template or the router has to change.

Circuit
-------

D drives an input inverter to DB. The master's transmission gate passes DB to its storage node M while CLK is low. M drives the forward inverter to MF, and a tristate inverter from MF holds M while CLK is high. The slave's transmission gate passes MF to S while CLK is high, S drives the inverter to SF, a tristate from SF holds S while CLK is low, and SF drives the output inverter to Q. A local buffer of two inverters makes CB from CLK and CI from CB, so that CLK drives one inverter's gates and both phases are made inside the cell.

The netlist under study is ``tests/cases/flipflop_sized.cdl``. It keeps the latch's split widths and sizes the path from the clock through the slave to Q for speed.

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
     - first clock inverter, CLK to CB
     - CLK
     - 0.62 / 1.00
   * - MN2, MP2
     - second clock inverter, CB to CI
     - CB
     - 0.62 / 1.00
   * - MN3, MP3
     - master transmission gate, DB to M
     - CB on the NMOS, CI on the PMOS
     - 0.42 / 0.74
   * - MN4, MN5, MP4, MP5
     - master tristate, MF to M
     - CI and MF on the NMOS, CB and MF on the PMOS
     - 0.30 / 0.42
   * - MN6, MP6
     - master forward inverter, M to MF
     - M
     - 0.62 / 1.00
   * - MN7, MP7
     - slave transmission gate, MF to S
     - CI on the NMOS, CB on the PMOS
     - 0.42 / 0.74
   * - MN8, MN9, MP8, MP9
     - slave tristate, SF to S
     - CB and SF on the NMOS, CI and SF on the PMOS
     - 0.30 / 0.42
   * - MN10, MP10
     - slave inverter, S to SF
     - S
     - 0.62 / 1.00
   * - MN11, MP11
     - output inverter, SF to Q
     - SF
     - 0.62 / 1.00

Speed of the schematic
----------------------

We measured clock-to-Q on the schematics with a scratch ngspice deck at the typical corner (mos_tt, 1.20 V, 25 C): 50 ps slews (20% to 80%), 5 fF on Q, D set 500 ps before the capturing edge, Q taken at 50%. The deck is not kept.

.. list-table::
   :header-rows: 1

   * - netlist
     - CLK to Q rising (ps)
     - CLK to Q falling (ps)
   * - ``tests/cases/flipflop.cdl``, the latch's widths throughout
     - 197.8
     - 221.5
   * - ``tests/cases/flipflop_sized.cdl``
     - 170.8
     - 177.0
   * - the sized netlist with both clock inverters and the two forward inverters at 0.42 / 0.62 um
     - 183.4
     - 201.0

The request for the flip-flop quotes 161 and 171 ps for sg13g2_dfrbpq_1 by our decks, so only the sized netlist stays within 10% of it. Narrower clock and forward inverters would free Metal1 rows beside their supply columns, but they lose that margin.

Layout
------

The placer gives the sized netlist 15 sites of diffusion with one break, against 20 planned sites. Its best orders all hold the two latches in one strip that shares MF between them, with the clock buffer at one end, so CB and CI run the length of the cell. At each latch the two clocks change channel rows between the transmission gate and the tristate, as in obc_dlat_x1, and each storage column that joins its NMOS and PMOS strips stands across their way.

PathFinder routes none of the drawings that the build tries at 20 to 24 sites (doc/design_review.rst, O12). To tell a weak search from a graph that holds no routing, we wrote an exact router (doc/router.rst, section "Exact router") and ran it on the same drawings. ``obcell route-proof`` writes what it found.

- ``reports/route_proof_sized.md`` covers the sized netlist on the routing graph at 20 and 22 sites, with the cores that its work limit decided.
- ``reports/route_proof_latch_widths.md`` covers ``tests/cases/flipflop.cdl`` on the routing graph at 20, 22 and 24 sites.
- ``reports/route_proof_sized_grid.md`` covers the sized netlist on the fine grid at 20, 22 and 24 sites, ``reports/route_proof_sized_grid_cores.md`` the cores of two placements on the grid at 20 sites, and ``reports/route_proof_sized_grid_placement7.md`` the order with every crossing roomed at 24 sites and a work limit of 120.

doc/router.rst (section "Verdicts before and after the grid") gives their counts.

Scratch runs of the exact router beyond the build's drawings, at 3ee9195 with scripts that are not kept, routed nothing either. Some of their drawings stayed undecided at the work limit, and those prove nothing.

.. list-table::
   :header-rows: 1

   * - drawings
     - sites
     - tried
     - no routing
     - undecided
   * - the placer's eight orders of the sized netlist, each same-net signal contact column moved onto the next Metal2 track so that Metal2 can join its strips
     - 21 to 24, 26
     - 128
     - 118
     - 10
   * - six hand orders that put the clock buffer between the latches, beside one latch, or split around the master, with and without those moves
     - 24
     - 258
     - 258
     - 0
   * - two of those orders with every contact column on a Metal2 track
     - 27
     - 6
     - 6
     - 0
   * - the sized netlist with both clock inverters and both forward inverters at 0.42 / 0.62 um, with the moves
     - 21 to 23
     - 64
     - 45
     - 19

The placer's best 64 orders of the sized netlist, listed in the same scratch runs, all keep the two latches in one strip with MF shared, so the eight that the build tries stand for them.

For one drawing at 22 sites, removing nets one at a time until the rest still held no routing left CI, D, DB, M, MF and SF: the master latch with the clock that reaches it from the far end. With the storage columns on Metal2 tracks the same search left CB, S and SF at the slave. The cell runs out of Metal1 rows where three or four nets cross a supply column beside a wide device, even though the placer's row count says they fit.

The placer now counts these crossings (doc/router.rst, section "Crossings in the placer"). Its seven best orders each keep two crossings without room, one in each latch. The eighth is the best order that it finds with every crossing roomed. There each latch's strip turns so that its transmission gate and its tristate stand at the two ends, and the slave's transmission gate meets the master's tristate across a break, both with CI on the NMOS. That order takes three breaks, two nets of cut overflow and 17 sites of diffusion. PathFinder routes none of its drawings at 20, 22 and 24 sites, and in a scratch run of the exact router at a work limit of 60, all 24 of its drawings at 20 and 24 sites hold no routing. Taking the crossings out of the placement does not free the flip-flop on this graph.

What blocks 20 sites
--------------------

The flip-flop needs more room across its master latch than either graph offers. On the routing graph, with seven Metal1 rows at the in-cell pitch, poly bars only between neighbouring gate columns and Metal2 only vertical on the block's tracks, every drawing at 20 and 22 sites holds no routing, and its cores are in ``reports/route_proof_sized.md``.

The fine grid (doc/router.rst, section "Fine grid") adds Metal1 at half the in-cell pitch, gate contacts anywhere in a contact window and poly bars between any two lines of one net. It routes none of the drawings at 20, 22 and 24 sites, proves no routing in about half of them and leaves the rest undecided, among them every drawing of the order with every crossing roomed (doc/router.rst, section "Verdicts before and after the grid", gives the counts). Its cores name CB, CI, M and MF over the columns from the master's transmission gate to the slave's tristate (doc/router.rst, section "Cores of the flip-flop"). The contact columns of M, MF and S there each join an NMOS and a PMOS strip of one net, so they wall the channel, and the two clocks and the two master nets must pass them in the rows beside the strips.

Scratch runs on the grid during this revision, with scripts that are not kept, routed nothing either. Spreads of 170 and 255 nm stayed undecided, and with the tristates' clocked devices moved to the supply side every drawing tried held no routing.

Two ways on remain, each a change of plan.

- The channel revision that the obcell architecture note (section "Drive per area") defers past release one, which gives split columns a single gate-contact row.
- Horizontal Metal2 inside the flip-flop for CB and CI, which the architecture note excludes and which would block the block's Metal2 tracks over the cell.

Until one of these is taken, ``plan:cell:obc_dff_x1`` stays in ``signoff/pending``.
