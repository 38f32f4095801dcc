Flip-flop
=========

obc_dff_x1 is the master-slave flip-flop of the sequential-elements lecture notes (sections "Flip-Flop Designs" and "Master-Slave Flip-Flop"): two buffered latches of obc_dlat_x1's form in series, the master transparent while CLK is low and the slave while CLK is high, so that Q takes D at the rising edge. It is not drawn yet. PathFinder routes no drawing that the build tries in 20 to 24 sites, and the exact router proves that none of them at 20, 22 and 24 sites can on our routing graph. This note records the circuit, what was tried, and what the next revision of the template or the router has to change.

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

- ``reports/route_proof_sized.md`` covers the sized netlist at 20, 22 and 24 sites.
- ``reports/route_proof_latch_widths.md`` covers ``tests/cases/flipflop.cdl`` at the same widths.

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

The flip-flop needs more crossing room than our graph offers, in every drawing that the exact router decided, up to 27 sites. The graph has seven Metal1 rows at the in-cell pitch, two of them in the channel, Metal2 only vertical on the block's tracks, and poly bars only between neighbouring gate columns. The placer's free-row estimate counts four rows at a supply column between narrow devices, but it does not count the gate contacts of the split columns beside it, which need the channel rows too.

We see three ways on, each a change of plan.

- The channel revision that the obcell architecture note (section "Drive per area") defers past release one, which gives split columns a single gate-contact row.
- Horizontal Metal2 inside the flip-flop for CB and CI, which the architecture note now excludes and which would block the block's Metal2 tracks over the cell.
- A richer graph: Metal1 off the fixed rows, or longer poly runs in the channel, as the kit's own flip-flops use (sg13g2_dfrbpq_1 has Metal1 and no Metal2).

Until one of these is taken, ``plan:cell:obc_dff_x1`` stays in ``signoff/pending``.
