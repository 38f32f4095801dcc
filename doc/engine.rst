Layout engine
=============

We draw our cells with ``klayout.db`` and keep PDKMaster and c4m-pdk-ihpsg13g2 as the source of rules and layers. ``obcell/rules.py`` reads the rule values and GDS layers from the package's PDKMaster technology and checks them against the kit's DRC rule table. We do not use c4m-flexcell to place and draw the cells. Its cells pass the kit's DRC on the package's own 5.31 um canvas, but on our 3.36 um row neither its inverter nor its DFF does, and whether its DFF builds at all depends on how we carry our template over to the canvas's settings.

The run
-------

``tools/flexcell_probe.py`` repeats the trial. We ran it on 2026-12-22 from the project's root as ``build/venv/bin/python tools/flexcell_probe.py``, with c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, PDKMaster 0.12.1 and KLayout 0.30.8. It took 48 to 55 s in three runs on this machine, and the three printed the same output. The GDS files, reports and logs are under ``build/flexcell_probe/<canvas>/<cell>/``.

The probe builds ``inv_x1`` and ``dff_x1`` through c4m-flexcell's ``StdCellFactory`` on two canvases. The first is ``stdcellcanvas`` from ``c4m.pdk.ihpsg13g2.stdcell``, the canvas that the package builds its own library on. The second is a ``StdCellCanvas`` on our row. Each built cell goes to GDS through PDKMaster's ``export2db`` with the package's GDS and text layers, and then through two KLayout DRC runs of one thread each. The first run uses the kit's main deck ``ihp-sg13g2.drc``. The second uses its extra rule set ``rule_decks/sg13g2_maximal.drc``, which the kit's ``run_drc.py`` also runs unless told not to. We run the extra set because Cnt.f, Gat.c, pSD.i and M1.c1 are checked only there. We leave out density, whose coverage rules are meant for a whole chip rather than one cell. The decks take the layout, top cell, report and log as ``input``, ``topcell``, ``report`` and ``log``. The probe stops with a non-zero exit if a deck is missing, KLayout fails, a log lacks the deck's closing line or a report cannot be parsed.

The probe then builds both cells on seven variants of our canvas, without DRC, to show which settings decide whether the DFF builds.

Canvas on our row
-----------------

The canvas takes the row height and the placement grid as they are, so we set ``cell_height`` to 3.36 um (8 tracks of 0.42 um) and ``cell_horplacement_grid`` to 0.48 um (our site width and Metal2 pin pitch). The canvas also asks for the rail widths, the well edge and the smallest transistor widths.

- Flexcell draws each rail inside the cell from its edge, so two abutted rows share a rail of twice the setting. Half of our 0.28 um rail is 0.14 um, which is below M1.a for a lone cell, so we set ``m1_vssrail_width`` and ``m1_vddrail_width`` to 0.16 um.
- ``well_edge_height`` is 1.49 um, the NWell bottom that ``obcell/template.py`` derives for our row.
- ``nmos_min_w`` and ``pmos_min_w`` are 0.62 um and 1.00 um, our finger maxima and the widths of ``obc_inv_x1``. Flexcell gives these widths to all but two of the DFF's devices and sizes the inverter's devices to fill the row.

Output
------

The probe printed these two lines and the three tables below.

::

   build/venv/bin/python tools/flexcell_probe.py: c4m-flexcell 0.4.7, c4m-pdk-ihpsg13g2 0.1.3, PDKMaster 0.12.1, KLayout 0.30.8
   DRC decks main /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc and extra /opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc, one thread, deep mode, runs under build/flexcell_probe

======================  ====  ======
canvas parameter        kit   obcell
======================  ====  ======
cell_height             5.31  3.36
cell_horplacement_grid  0.80  0.48
m1_vssrail_width        1.12  0.16
m1_vddrail_width        1.12  0.16
well_edge_height        2.66  1.49
nmos_min_w              0.78  0.62
pmos_min_w              0.78  1.00
======================  ====  ======

======  ======  ===========  =====  =========================================================================  ====================================
canvas  cell    size (um)    build  main deck                                                                  extra rules
======  ======  ===========  =====  =========================================================================  ====================================
kit     inv_x1  1.60 x 5.31  built  clean                                                                      clean
kit     dff_x1  8.00 x 5.31  built  clean                                                                      clean
obcell  inv_x1  1.44 x 3.36  built  Cnt.b 2, Cnt.g1 1, Cnt.g2 2, M1.a 4, pSD.c1 1                              Cnt.f 2, Cnt.j 2, LU.a 1
obcell  dff_x1  7.68 x 3.36  built  Cnt.b 46, Cnt.d 8, Cnt.e 3, Cnt.g2 11, Gat.d 11, M1.a 2, M1.b 4, pSD.c1 9  Cnt.f 16, Cnt.j 24, LU.a 1, pSD.i 24
======  ======  ===========  =====  =========================================================================  ====================================

================================================  ===================================  ======  ======================================================
obcell canvas with (um)                           taken from                           inv_x1  dff_x1
================================================  ===================================  ======  ======================================================
rails 0.14                                        half our 0.28 um rail                built   built
rails 0.28                                        our whole rail inside each cell      built   AssertionError at pdkmaster/technology/geometry.py:890
rails 0.71                                        kit rails scaled to the row height   built   ValueError: Not enough height for fitting one row
well edge 1.68                                    half the row, as on the kit canvas   built   built
min widths 0.78/0.78                              kit canvas values                    built   built
min widths 0.15/0.15                              kit MOSFET minimum                   built   ValueError: Not enough height for fitting one row
rails 0.71, well edge 1.68, min widths 0.49/0.49  kit canvas scaled to the row height  built   ValueError: Not enough height for fitting one row
================================================  ===================================  ======  ======================================================

Against the plan
----------------

The architecture note (obcell architecture, section "Rule adapter") states that on our row the DFF does not build ("Not enough height for fitting one row") and that the inverter breaks Cnt.f, Gat.c, pSD.i, M1.c1 and the contact-bar rules. This run differs from that statement.

- On the kit canvas the result agrees. Both cells are clean in both rule sets.
- With the settings above, the DFF builds on our row, 7.68 um wide. We see "Not enough height for fitting one row" only with the kit's rails scaled to our row (0.71 um), with the kit's MOSFET minimum of 0.15 um as the smallest widths, or with the whole kit canvas scaled. Rails of 0.28 um stop it with an AssertionError instead.
- Of the rules that the plan names, the inverter breaks only Cnt.f. It does not break Gat.c, pSD.i, M1.c1 or the contact-bar rules CntB.b1 and CntB.h1. The DFF breaks pSD.i 24 times.
- The inverter breaks Cnt.b, Cnt.g1, Cnt.g2, M1.a and pSD.c1 in the main deck and Cnt.j and LU.a in the extra set, none of which the plan names. The inverter on our row carries no NWell tie, while the one on the kit canvas does, and LU.a marks that.
- A run of ``ihp-sg13g2.drc`` alone cannot report Cnt.f, Gat.c, pSD.i or M1.c1, because only the extra rule set checks them.

The decision does not rest on the DFF failing to build. Neither cell that flexcell draws on our row passes the kit's DRC, so we keep ``klayout.db`` as the layout engine.

Our own rule check
------------------

``obcell cells`` holds every drawn cell to the kit's width, space, enclosure and area rules before it writes any GDS, so that a fault of the placer or router is named by obcell and not first found at sign-off. ``obcell/rulecheck.py`` reads the cell's drawn layers merged, subcells included, and takes the values from the rule table. ``COVERED`` in that module names the rules by their rule table keys, and ``UNVALUED`` the two contact rules that the kit gives no value. The kit's DRC at sign-off stays the judge of the layout.

We measure each rule the way the kit's decks do.

- Widths, spaces, separations and enclosures are Euclidean, so two shapes that meet only corner to corner are held to the space rule.
- The endcap rules M1.c1, V1.c1 and Mn.c1 and the diffusion extension Act.c are measured by projection.
- A contact or via may fall short of its endcap on one side or on two opposite sides, and each side counts whole. The gate contact of ``obc_tie`` sits in the inside corner of a Metal1 turn, so its top and bottom are each covered only in part. Checked on the covered parts alone it would be reported, and the deck does not report it.
- A gate whose poly ends inside Activ is reported under Gat.c, which the deck's enclosure test does not see.

We leave out the well, implant and latch-up rules, whose lines the template check holds. Shapes beyond the cell boundary are checked as drawn, and spaces to a neighbouring cell in the row belong to the template.
