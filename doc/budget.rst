CI budget
=========

``.ci/run`` prints each stage's time and runs each stage under a time-out that fails it. The plan allows 60 minutes on a machine of 2 cores as well as 8.

Measured times
--------------

Each run is ``bash .ci/run`` on a clean clone with an empty HOME, once on all 8 cores of this machine and once under ``taskset -c 0,1``. The package step found make and python3-venv installed and took no time in any run. The stage time-outs are 600 s for the packages and the environment, 900 s for the build and 2400 s for ``make test``.

.. list-table::
   :header-rows: 1

   * - commit
     - cores
     - virtual environment (s)
     - build (s)
     - make test, pytest and ``signoff run`` (s)
     - total (s)
   * - ``ad77ccc``
     - 8
     - 17
     - 3
     - 10
     - 30
   * - ``ad77ccc``
     - 2
     - 17
     - 3
     - 17
     - 37
   * - ``f3386ce``
     - 8
     - 17
     - 26
     - 17
     - 60
   * - ``f3386ce``
     - 2
     - 20
     - 37
     - 28
     - 85
   * - ``12ab8c6``
     - 8
     - 16
     - 106
     - 42
     - 164
   * - ``12ab8c6``
     - 2
     - 23
     - 117
     - 62
     - 202
   * - ``d42f4e7``
     - 8
     - 20
     - 141
     - 45
     - 206
   * - ``d42f4e7``
     - 2
     - 17
     - 220
     - 73
     - 310
   * - ``a64a0a7``
     - 8
     - 18
     - 126
     - 63
     - 207
   * - ``1cca142``
     - 2
     - 21
     - 209
     - 82
     - 312
   * - ``ec49a4a``
     - 8
     - 18
     - 133
     - 108
     - 259
   * - ``665a00f``
     - 2
     - 16
     - 242
     - 179
     - 437
   * - ``f4ced91``
     - 8
     - 16
     - 262
     - 248
     - 526
   * - ``c649fce``
     - 2
     - 17
     - 340
     - 268
     - 625
   * - ``f1760bb``
     - 8
     - 16
     - 124
     - 82
     - 222
   * - ``d07ab3b``
     - 2
     - 15
     - 272
     - 104
     - 391
   * - ``0a04780``
     - 8
     - 16
     - 124
     - 117
     - 257
   * - ``e3fe28f``
     - 2
     - 17
     - 273
     - 164
     - 454
   * - ``39d04b4``
     - 8
     - 15
     - 165
     - 301
     - 481
   * - ``e27b3ba``
     - 2
     - 16
     - 315
     - 319
     - 650
   * - ``213cb34``
     - 8
     - 16
     - 168
     - 307
     - 491
   * - ``213cb34``
     - 2
     - 15
     - 304
     - 331
     - 650
   * - ``74d715d``
     - 8
     - 15
     - 215
     - 306
     - 536
   * - ``74d715d``
     - 2
     - 16
     - 460
     - 328
     - 804
   * - ``e4e0a76``
     - 8
     - 14
     - 292
     - 351
     - 657
   * - ``e4e0a76``
     - 2
     - 19
     - 566
     - 392
     - 977
   * - ``b861e29``
     - 8
     - 18
     - 366
     - 370
     - 754
   * - ``93f7e11``
     - 8
     - 16
     - 302
     - 349
     - 667
   * - ``58961d5``
     - 2
     - 28
     - 579
     - 689
     - 1296
   * - ``970ec2b``
     - 8
     - 24
     - 271
     - 538
     - 833
   * - ``0ab3f69``
     - 8
     - 47
     - 774
     - 1291
     - 2113
   * - ``6ae07c5``
     - 8
     - 35
     - 500
     - 770
     - 1305
   * - ``d4274d9``
     - 8
     - 30
     - 413
     - 738
     - 1181

Commit ``ad77ccc`` drew the five central cells. Commit ``f3386ce`` added their characterisation at both corners: four arc tables of 49 points each, leakage runs and the three benches. Commit ``12ab8c6`` added obc_buf_x2 and the central block through OpenROAD-flow-scripts, which takes about 50 s on 8 cores, and the router's Metal2 bridge, whose search for obc_buf_x2 takes about 20 s. Commit ``d42f4e7`` brought the library to ten drawn cells, with INV X2 to X8 and CLKBUF X8, and the block to all of them. Commit ``a64a0a7`` added the input checks and the area goals, and commit ``1cca142`` the self-tapped cells, with the block flow free of TAP insertion. Commit ``ec49a4a`` added the antenna areas, the pin report and its two-track landings (cell drawing about 59 s in one process), and the kit cells' characterisation for the area report. The characteriser runs one ngspice process a job on a pool as large as the cores it is given.

The kit comparison (doc/characterisation.rst) adds the extraction of the nine kit cells and ``obcell charz --kit``, 32 ngspice jobs in all. The two steps together, run alone as ``make build/charz/kit/stamp``, took 7.8 s under ``taskset -c 0-2`` and 9.7 s under ``taskset -c 0,1``.

Commit ``a10b9b4`` places cells by stages, and commit ``665a00f`` adds NAND2 and NOR2 with their arcs from each input and puts both in the central block. We ran ``.ci/run`` for ``665a00f`` under ``taskset -c 0,1`` only, because this machine was shared and the work kept to three cores, so its figure for 8 cores was measured at the merge, commit ``f4ced91``, which also holds the antenna, pin and kit work. There pytest alone took 233 s of the 248 s of ``make test``. Before that, ``make`` for ``a10b9b4`` under ``taskset -c 0,1`` in a work tree whose virtual environment already existed took 168 s. The placer's own share is small: the twelve drawn cells take well under a second, and the test netlists of the latch and the flip-flop take about 0.4 s and 9 s, the flip-flop after 120,534 candidates. The router takes most of the drawing time, about 80 s on one core for the twelve cells, of which NAND2 and NOR2 take about 28 s because each first fails its plain search and then routes on the retry.

Commit ``f1760bb`` routes every cell on the routing graph (doc/router.rst) and adds obc_xor2_x1 with its four arcs; ``d07ab3b`` changes only documents and a listed miss's reason after it. Commit ``a864b02`` tries full contact stacks first, which makes obc_xor2_x1's drawing slower (below), and ``0a04780`` and ``e3fe28f`` add tests and a small change to the build that leaves every GDS byte-equal. Drawing the cells went from about 80 s to about 12 s, and pytest from 233 s to 62 s on 8 cores, because the tests that draw cells now draw them in well under a second each.

Commit ``39d04b4`` draws obc_dlat_x1, adds it to the central block and plants its two faults. Drawing the cells takes about 46 s more, 39 s of it the latch's 27 routing attempts. pytest grew to about 240 s, of which the listed miss of the latch test netlist takes about 165 s, since it tries every placement, strip offset, spread and stack policy at 12 sites for 32 passes each. The faults of ``signoff run``, both builds and their checks, took 44 s in that run and 55 s in the 2-core run of ``e27b3ba``, which changes the build only where an attempt would repeat another and leaves every GDS byte-equal.

Commit ``213cb34`` checks every netlist before any cell is drawn and prints progress, and changes no GDS. The README's two commands, ``make`` and then ``make test``, ran as written on a fresh clone of ``213cb34`` with an empty HOME under ``taskset -c 2-7`` while the 2-core run above held cores 0 and 1. ``make`` took 186 s, the first 16 s of them the virtual environment, and ``make test`` 298 s.

Commit ``74d715d`` characterises the latch, and sg13g2_dlhq_1 beside it at the compared points. That takes the build from 168 s to 215 s on 8 cores and from 304 s to 460 s on 2 (section "Constraint stage" below). Its 2-core run held cores 0 and 1 while cores 2 to 7 ran single ngspice processes of the next step's bench.

Commit ``e4e0a76`` adds the latch's independent sweep, which runs once a corner in ``make`` and again in ``signoff run`` (section "Independent sweep" below). On 2 cores the build then takes 566 s of its 900 s time-out. That run held cores 0 and 1 while cores 2 and 3 each drew the flip-flop of the next step in one process. ``b861e29`` changes one sentence of doc/latch.rst and ran while one core ran a placement search of the flip-flop, and ``93f7e11`` moves the characteriser's table helpers into one place with every view byte-equal.

Commit ``58961d5`` draws every cell from its chosen drawing (section "Cell stage") and adds the fine grid, the cores and the placer's crossings with their tests. Its 2-core run held cores 0 and 1 while route-proof runs held cores 2 to 7. pytest took 504 s of the 689 s of ``make test``, and ``signoff run`` most of the rest. Commit ``970ec2b`` adds route-proof reports and documents to it, and its 8-core run had the machine to itself. Commit ``0ab3f69`` takes the latch's constraint tables out to 2.5074 ns and adds the slew bench (section "Constraint stage"). Its 8-core run had the machine to itself. The build took 774 s of its 900 s time-out. In ``make test``, pytest took 798 s and ``signoff run`` the rest, its spec group 408 s. We did not run it on two cores.

Commits ``b256444`` to ``6ae07c5`` add the slews below 0.05 ns to the slew bench and a 5 ps point to the latch's tables (section "Constraint stage"), and run ``make`` with two jobs and pytest beside sign-off (README). The 8-core run of ``6ae07c5`` had the machine to itself. The machine ran faster in that session than at ``0ab3f69``: a full ``make`` of ``4fc2d33`` from the environment on took 481 s there, against the 774 s of the build stage at ``0ab3f69``. The build took 500 s. In ``make test``, pytest took 678 s beside ``signoff run``, whose spec group took 706 s, and the stage 770 s. Commit ``d4274d9`` gives the latch's 5 ps sweeps the 50 ps time step, and its 8-core run, alone on the machine, took 413 s for the build and 738 s for ``make test``. A second run of ``2877ee8``, which differs from ``6ae07c5`` in documents only, took 569 s and 818 s, so runs on this machine vary by more than a tenth. We did not run them on two cores.

Constraint stage
----------------

The latch's setup, hold and pulse-width sweeps are 40 ngspice processes, 20 at each corner: setup and hold for each data edge at the four points of the 2 x 2 slew grid, and the CLK pulse for each stored level at two slews. Each process runs 28 transients (the pulse sweeps 20). We timed them alone at commit ``8a9056c`` after a full ``make``, on the characteriser's pool of one worker a core, and then the latch's whole characterisation at both corners, which adds its two arc decks and its leakage sweeps.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores (s)
     - ``taskset -c 0,1`` (s)
   * - the 40 constraint and pulse sweeps
     - 19.5
     - 67.9
   * - obc_dlat_x1 characterised at both corners, 46 processes
     - 44.2
     - 125.9

The tables now run from 5 ps to 2.5074 ns (doc/latch.rst, section "Characterisation"). The latch's sweeps are 420 ngspice processes, 210 at each corner: setup and hold for each data edge at the 49 points of the 7 x 7 slew grid, and the pulse for each stored level at seven slews. A sweep runs 12 grid offsets and two bisections of 8 to 12 steps. We timed ``obcell charz`` of the whole library after a full ``make``, at ``0ab3f69`` alone on the idle machine, and in the later session at ``4fc2d33`` and with the 5 ps point. With the 5 ps point we timed it first with a 2 ps time step at 5 ps, which shared its first 41 s with a bench run of four processes, and then with the 50 ps step, under ``make views`` with two jobs, beside the independent sweep and the kit cells. The summed time is that of each process from its deck to its log, on one core.

.. list-table::
   :header-rows: 1

   * - step
     - 8 cores (s)
   * - ``obcell charz``, every cell at both corners, 374 processes, ``0ab3f69``
     - 485 (3745 s of CPU)
   * - its 318 processes of obc_dlat_x1, summed, each on one core
     - 2944
   * - ``make`` from the extraction on, with the central block
     - 736 of the build stage's 900
   * - ``obcell charz``, 374 processes, ``4fc2d33``, later session
     - 303 (2371 s summed)
   * - ``obcell charz`` with the 5 ps point at a 2 ps step, 482 processes, later session
     - 359 (2812 s summed)
   * - the same at the 50 ps step, beside two single-process steps
     - 356 (2797 s summed)

The machine's speed moved between these runs, so the share of the sweeps tells more than their sum. In a scratch run at the 2 ps step, whose sweeps also stopped their grids at the lost store, the 104 setup and hold sweeps with a 5 ps slew summed 927 s against 1177 s for the 288 others. At the 50 ps step they summed 601 s against 1438 s.

The latch's longest processes are its CLK-to-Q deck (75 s) and its D-to-Q deck (48 s). A sweep takes 2 to 20 s, the longest where one pin's slew is 0.05 ns and the other's 2.5074 ns. We did not time the build on two cores. From its CPU time the characterisation alone would take about 31 minutes there at ``0ab3f69``, and the 5 ps point adds about a fifth, past the build stage's 15 minutes, so the build no longer fits two cores. With two make jobs the latch's independent sweep and the kit cells' extraction and characterisation run beside it. In the CI run of ``6ae07c5`` the characterisation took 451 s from the extraction to the Liberty, and in that of ``d4274d9`` 367 s. The independent sweep of both corners ended within it in both.

The slew bench (doc/latch.rst, section "Slews out to max_transition") adds 220 runs of one ngspice process to ``signoff run``, 110 at each corner. ``signoff run signoff/obcell.toml --only spec`` took 423 s on the idle machine's 8 cores at ``0ab3f69``, with 112 runs, 51 minutes of CPU. With 220 runs it took 657 s at ``b256444`` and 624 s at ``d99a127`` in the later session. At ``b256444`` the bench's runs took 4906 s summed, the 102 constraint runs with a slew below 0.05 ns 32 s each on average and the 98 others 13 s.

Independent sweep
-----------------

``make`` runs ``benches/dlat_seq.sp`` once a corner through ``signoff sim``, one ngspice process each, one after the other, and ``signoff run`` runs it again for the specification's rows. We timed ``signoff sim signoff/obcell.toml dlat_seq --corner CORNER`` alone after a full ``make`` of the commit that adds this section.

.. list-table::
   :header-rows: 1

   * - corner
     - 8 cores (s)
     - ``taskset -c 0,1`` (s)
   * - typ_1p20V_25C
     - 46.5
     - 44.1
   * - slow_1p08V_125C
     - 44.9
     - 44.9

One process runs on one core, so two cores take it no longer. The two corners add about 90 s to ``make``.

Cell stage
----------

The plan gives drawing, checking and extracting every cell 2 CPU minutes. We timed the two steps alone after a full ``make``, at commit ``a864b02`` with the thirteen drawn cells and at ``e27b3ba`` with fourteen. At ``e27b3ba`` ``obcell cells`` first ran on the idle machine; the other three timings ran while a CI run held cores 0 and 1, on cores 2 to 7 and under ``taskset -c 2,3``.

.. list-table::
   :header-rows: 1

   * - step
     - commit
     - more cores (s)
     - two cores (s)
   * - ``obcell cells``: place, route, template and rule checks, GDS (one process)
     - ``a864b02``
     - 21.7 (8 cores)
     - 21.7
   * - ``signoff extract`` of the thirteen cells
     - ``a864b02``
     - 1.2 (8 cores)
     - 2.7
   * - ``obcell cells``
     - ``e27b3ba``
     - 68.3 (8 cores)
     - 67.8
   * - ``signoff extract`` of the fourteen cells
     - ``e27b3ba``
     - 1.7 (6 cores)
     - 2.6

   * - ``obcell cells``, each cell from its chosen drawing
     - ``b9e2696``
     - 4.7 (one core, ``taskset -c 0``)
     - 4.7
   * - ``signoff extract`` of the fourteen cells
     - ``b9e2696``
     - not run
     - 3.2

Both fit the plan's 2 CPU minutes at ``e27b3ba``, with about 50 s to spare. At ``b9e2696`` every cell draws from its chosen drawing in ``cells/drawings.toml`` (doc/router.rst, section "Chosen drawings"), and the stage takes 4.7 s and 3.2 s of its 2 minutes. ``obcell cells`` is one process, so its two-core figure is its one-core figure. The b9e2696 timings ran while route-proof runs held cores 2 to 7.

The design review gave each cell's drawing time on one core before the chosen drawings. We timed ``taskset -c 0 python -m obcell cells`` at ``b9e2696``, which prints each cell's time, and list every cell that took a second or more in either run, with XOR2.

.. list-table::
   :header-rows: 1

   * - cell
     - design review, search (s)
     - ``b9e2696``, chosen drawing (s)
   * - obc_dlat_x1
     - 41.7
     - 1.6
   * - obc_xor2_x1
     - 26.8
     - 0.4

The other twelve cells take 0.9 s or less each, obc_clkbuf_x8 the most. The flip-flop is not drawn, so it is not in the stage.

The channel router that this revision replaced took about 80 s on one core for twelve cells. The routing graph and its negotiation take 0.1 to 3 s a cell. obc_xor2_x1 takes about 16 s at ``a864b02`` and 28 s at ``e27b3ba``, because every placement fails with full contact stacks before one routes with shorter ones (doc/router.rst), and failing attempts run 32 passes since ``39d04b4``. obc_dlat_x1 takes about 39 s, and obc_clkbuf_x8 about 2.5 s.

The sign-off run stays short because the DFF and the latch and DFF benches are not built yet. The budget is to be measured again as each part lands.

Route proofs
------------

``obcell route-proof`` runs outside CI. We ran the proofs of this revision at ``b9e2696`` and ``58961d5``, which differ only in documents and reports, on this machine's 8 cores. The runs overlapped, with up to 18 worker processes at once, so each wall time is longer than the run would take alone. The drawing times are those that the run printed for each drawing, added up.

.. list-table::
   :header-rows: 1

   * - report
     - router, work limit
     - drawings
     - workers
     - wall time (min)
     - drawing times added (s)
   * - ``route_proof_sized_grid.md``
     - exact on the fine grid, 30
     - 288
     - 4
     - 130
     - 31,099
   * - ``route_proof_sized.md``
     - exact on the routing graph, 20, with cores
     - 192
     - 3
     - 161
     - 28,506
   * - ``route_proof_sized_grid_placement7.md``
     - exact on the fine grid, 120
     - 12
     - 4
     - 22
     - 4,455
   * - ``route_proof_latch_widths.md``
     - exact on the routing graph, 20
     - 288
     - 3
     - 60
     - 10,705
   * - ``route_proof_sized_grid_cores.md``
     - exact on the fine grid, 30, with cores
     - 24
     - 3
     - 37
     - 6,519
   * - ``route_proof_latch_grid.md``
     - exact on the fine grid, 20
     - 96
     - 2
     - 90
     - 10,739
   * - ``route_proof_latch_buffered_grid.md``
     - exact on the fine grid, 20
     - 96
     - 2
     - 74
     - 8,861
   * - ``route_proof_latch_pathfinder.md``
     - PathFinder
     - 96
     - 1
     - 6.9
     - not added

The flip-flop's proof on the grid at 20, 22 and 24 sites thus took about 2 hours on 4 of the 8 cores beside the other runs. Its drawings without spread took 31 to 175 s each and those with spread 46 to 245 s, as the machine's load changed. A drawing left undecided spends its whole work limit.
