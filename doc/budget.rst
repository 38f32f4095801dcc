CI budget
=========

``.ci/run`` prints each stage's time and runs each stage under a time-out that fails it. The plan allows 60 minutes on a machine of 2 cores as well as 8.

Measured times
--------------

Both runs are ``bash .ci/run`` on a clean clone of commit ``ad77ccc`` on 2026-12-22, with an empty HOME. The first ran on all 8 cores of this machine, the second under ``taskset -c 0,1``. The package step found make and python3-venv installed and so took no time.

.. list-table::
   :header-rows: 1

   * - stage
     - time-out (s)
     - 8 cores (s)
     - 2 cores (s)
   * - apt packages
     - 600
     - 0
     - 0
   * - virtual environment
     - 600
     - 17
     - 17
   * - build
     - 900
     - 3
     - 3
   * - make test (pytest and ``signoff run``)
     - 2400
     - 10
     - 17
   * - total
     -
     - 30
     - 37

The sign-off run is short because ten of the fifteen cells, the Liberty, the benches and the routed block are not built yet, and their items fail at once as pending. The budget is to be measured again as each part lands.
