CI budget
=========

``.ci/run`` prints each stage's time and runs each stage under a time-out that fails it. The plan allows 60 minutes on a machine of 2 cores as well as 8.

Measured times
--------------

Each run is ``bash .ci/run`` on a clean clone with an empty HOME, once on all 8 cores of this machine and once under ``taskset -c 0,1``. The package step found make and python3-venv installed and so took no time.

.. list-table::
   :header-rows: 1

   * - stage
     - time-out (s)
     - commit ``ad77ccc``, 8 cores (s)
     - ``ad77ccc``, 2 cores (s)
     - commit ``f3386ce``, 8 cores (s)
     - ``f3386ce``, 2 cores (s)
   * - apt packages
     - 600
     - 0
     - 0
     - 0
     - 0
   * - virtual environment
     - 600
     - 17
     - 17
     - 17
     - 20
   * - build
     - 900
     - 3
     - 3
     - 26
     - 37
   * - make test (pytest and ``signoff run``)
     - 2400
     - 10
     - 17
     - 17
     - 28
   * - total
     -
     - 30
     - 37
     - 60
     - 85

Commit ``ad77ccc`` drew the five central cells. Commit ``f3386ce`` added their characterisation at both corners: four arc tables of 49 points each, leakage runs and the three benches. The characteriser runs one ngspice process a job on a pool as large as the cores it is given.

The sign-off run stays short because ten of the fifteen cells, the latch and DFF benches and the routed block are not built yet, and their items fail at once as pending. The budget is to be measured again as each part lands.
