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

Commit ``ad77ccc`` drew the five central cells. Commit ``f3386ce`` added their characterisation at both corners: four arc tables of 49 points each, leakage runs and the three benches. Commit ``12ab8c6`` added obc_buf_x2 and the central block through OpenROAD-flow-scripts, which takes about 50 s on 8 cores, and the router's Metal2 bridge, whose search for obc_buf_x2 takes about 20 s. Commit ``d42f4e7`` brought the library to ten drawn cells, with INV X2 to X8 and CLKBUF X8, and the block to all of them. Commit ``a64a0a7`` added the input checks and the area goals, and commit ``1cca142`` the self-tapped cells, with the block flow free of TAP insertion. Commit ``ec49a4a`` added the antenna areas, the pin report and its two-track landings (cell drawing about 59 s in one process), and the kit cells' characterisation for the area report. The characteriser runs one ngspice process a job on a pool as large as the cores it is given.

The kit comparison (doc/characterisation.rst) adds the extraction of the nine kit cells and ``obcell charz --kit``, 32 ngspice jobs in all. The two steps together, run alone as ``make build/charz/kit/stamp``, took 7.8 s under ``taskset -c 0-2`` and 9.7 s under ``taskset -c 0,1``.

Commit ``a10b9b4`` places cells by stages. We measured its build stage as ``make`` under ``taskset -c 0,1`` in a work tree whose virtual environment already existed, not through ``.ci/run`` on a clean clone: the build took 168 s, pytest 62 s and ``signoff run`` 30 s. That run used two cores only, because this machine was shared and the work kept to three, so the figure for 8 cores is still to be measured. The placer's own share is small: the ten cells take well under a second, and the test netlists of the latch and the flip-flop take about 0.4 s and 9 s, the flip-flop after 120,534 candidates.

The sign-off run stays short because five of the fifteen cells and the latch and DFF benches are not built yet, and their items fail at once as pending. The budget is to be measured again as each part lands.
