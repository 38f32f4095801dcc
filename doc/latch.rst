Latch
=====

obc_dlat_x1 is the buffered static latch of the sequential-elements lecture notes (section "Static Latch Design (cont.)"), the form that the notes call widely used in standard cells. Q follows D while CLK is high and holds while CLK is low. This note covers the circuit, its layout and its views. Its characterisation, constraints and independent sweep come in the second half of step 5 of the order of work, so it has no Liberty yet.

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

The placer puts the stages in one strip with one break, from left to right: clock inverter, input inverter, transmission gate, tristate, feedback inverter, break, output inverter. The tristate's two series gates have no contact between them in either row, so they stand at the series pitch and their poly space is exactly Gat.b.

The router needs the spread strip (doc/router.rst, section "Spread strips"). With the contact columns at their contacted pitch no placement settles. The 27th attempt routes, after 26 have failed. It takes the placer's first placement with full contact stacks and a spread strip flush with the right margin. In the drawn cell CLK crosses under the X column on its poly bar, and DB joins its NMOS and PMOS strips on Metal2 at the track x = 2.16 um. D, CLK and Q each offer one Via1 landing (``reports/pins.md``).

Views
-----

- ``lef/obc_dlat_x1.lef`` is written from the GDS like every other cell's.
- ``verilog/obc_dlat_x1.v`` models the latch with a level-sensitive ``always`` block on CLK and D and has no ``specify`` block, since there is no Liberty to read delays from.
- The characteriser, the Liberty writer, the datasheets and the delay tables of ``reports/area.md`` leave the latch out until it is characterised.
- The central block instantiates it as ``latch``, with D on the port ``latch_data``, CLK on ``latch_clock`` and Q on ``latch_out``. Synthesis reads it as a black box from ``block/central/sequential.v``. OpenROAD places and routes it from its LEF, and with no Liberty its timing arcs are not analysed.

Sign-off
--------

In ``signoff run signoff/obcell.toml`` at the commit that adds this note, obc_dlat_x1 passes drc, abutment, lvs, pex, lef, original and routed, and logic at both corners, where 48 steps of the extracted transistors agree with the Verilog model. Its liberty and arcs items fail because the Liberty lacks the cell, and stand in ``signoff/pending`` with the four specification rows of the latch.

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
