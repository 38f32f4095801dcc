Characterisation rules
======================

``obcell/charz`` characterises the netlists that ``signoff extract`` writes, at both corners of the specification. The method is that of the section "Characterisation" of the obcell architecture note. This note gives the rules we add to it. The energy, constraint and pin-energy rules each answer a case of the second review (doc/design_review.rst, C1 to C3), and the kit comparison puts our cells beside the kit's by one method.

The arc and internal-energy rules are built for the combinational cells and the latch, and the constraint and pin-energy rules for the latch (doc/latch.rst, section "Characterisation"). The DFF is not drawn yet, and ``plan:case:constraint_edges`` stands in signoff/pending for its bench.

Arcs and side states
--------------------

- An input switches with the other inputs held at a side state, a set of levels at which the output follows it. ``obcell/function.py`` finds every side state of each input from its function.
- A unate input has one arc with no ``when``. Its arc holds every side state of its sense.
- A non-unate input has a positive and a negative arc. Each holds the side states of its sense and carries a ``when`` and an ``sdf_cond`` that hold exactly those states, as the kit writes sg13g2_xor2_1. A of obc_xor2_x1 has ``when : "!B"`` with ``sdf_cond : "(B == 1'b0)"`` on its positive arc and ``when : "B"`` with ``sdf_cond : "(B == 1'b1)"`` on its negative one.
- Each side state is one ngspice job. Where an arc holds several states, each table entry is the largest over them, so a delay is that of the slowest state that its ``when`` allows. Its energies are the largest too.
- ``internal_power`` carries the same ``when`` as its timing group. Leakage is given for every input state. An input's capacitance is the mean over its side states.
- The Verilog model puts each conditional arc under ``if`` with its ``sdf_cond``, as the kit's model does.
- obc_xor2_x1 has no layout yet. The tests characterise it on its schematic at four grid points and compare one point with a hand-written deck (``tests/cases/xor2_schematic.sp``) and with a full-cycle energy run in each side state.

The kit writes a third arc on each XOR input, ``non_unate`` and without a ``when``, whose tables copy the negative arc. We leave it out. OpenSTA times both conditional arcs when no side input is constant, and the one that a constant allows when one is.

Internal energy
---------------

- An arc's internal energy is the charge drawn from VDD times VDD, less leakage over the same time.
- The load's C V^2 comes off rising-output arcs only. A falling output discharges the load into VSS and draws nothing from VDD for it.
- One cell's rise plus fall energy is compared with a full-cycle supply-charge simulation of the same cell and load (``tests/test_charz.py``).

Kit comparison
--------------

- Each kit cell that ``cells/cells.toml`` names is extracted by ``signoff extract signoff/obcell.toml``, as ours are, and takes its pins, directions and functions from the kit's Liberty.
- ``obcell charz --kit`` runs our decks on it at both corners, at two grid points only: the stated point of ``obcell/liberty.py`` and the largest load of the kit cell's table at the same slew. The twelve kit cells make 54 ngspice jobs, one process a job with one thread, on the characteriser's pool. The results go to ``build/charz/kit/``, never to ``lib/``.
- reports/area.md puts our figures and the kit cell's side by side at those points, with the fall output resistance as the slope of fall delay between the two loads, and our area times that resistance over the kit cell's. A cell that is smaller but weaker reads above 1.
- The kit's own Liberty comes from another characteriser and stays in a table of its own. At the typical corner its sg13g2_inv_1 falls in 117.8 ps at 96.6 ps and 23.4 fF, where our decks give 103.0 ps on the same cell's extracted netlist (reports/area.md as ``make`` writes it).
- ``obcell area`` stops with an error that names the file when any characterisation it reads is missing.

Constraints by data edge
------------------------

- Setup and hold are taken for each data edge by a sweep of its own, and written as ``rise_constraint`` for D rising and ``fall_constraint`` for D falling. The edge named is that of D, never that of the stored value: a hold run that stores a 1 and then lets D fall belongs to ``fall_constraint``.
- Each sweep keeps its reference D-to-Q and the offset where the store is lost beside its constraint in ``build/charz/CORNER.json``.
- The latch's bench prints setup and hold for each data edge, as ``setup_rise_ps``, ``setup_fall_ps``, ``hold_rise_ps`` and ``hold_fall_ps``, beside the worse-edge figures that the specification's rows read. ``check-constraints`` compares each edge's figure with its own Liberty entry, so that a swapped pair fails even when the worse value agrees (doc/latch.rst, section "Independent sweep"). The DFF's bench comes with it.

Clock and data pin energy
-------------------------

- CLK edges that leave Q unchanged, and D edges while CLK is low, are written as pin-level ``internal_power`` on CLK, with no ``when``, and on D, with ``when : "!CLK"``. The closing edge of CLK is the mean of its two stored states, and the opening edge is taken with D equal to Q.
- A power tool adds CLK's pin energy to every CLK edge. The CLK-to-Q arcs, whose edges are openings of CLK, therefore leave out the pin energy of an opening edge at the same point, so that nothing is counted twice. D's arc from D to Q occurs only while CLK is high, where D's pin energy does not apply.
- The flip-flop's pin energies come with it.
