Budgets
=======

1. Measured stage times
-----------------------

CI runs ``.ci/run`` on a clean clone with an empty HOME. Each stage prints its own time. Table 1 gives the times of one such run on two cores (``taskset -c 0,1``, ``nproc`` = 2) of an Intel Xeon at 2.0 GHz with 23 GB, on 2026-12-19 at 21:32 UTC, beside the plan's budget for each stage. The library then held INV_1 and TAP.

.. list-table:: Table 1. Stage times, two cores
   :header-rows: 1
   :widths: 40 15 15

   * - stage
     - measured
     - budget
   * - installs (venv, lclayout, gdstk, klayout, numpy, pytest)
     - 65 s
     - 3 min
   * - layout of the listed cells (INV_1, TAP)
     - 1 s
     - 4 min
   * - extraction (``signoff extract``)
     - 2 s
     - 1 min
   * - unit tests (65 tests)
     - 4 s
     - 2 min
   * - ``signoff run`` without faults
     - 14 s
     - 14 min
   * - whole ``.ci/run``
     - 86 s
     - 60 min

The same run on all eight cores of the machine took 76 s in all, of which 60 s were installs and 9 s ``signoff run``. Characterisation, the energy check, the block and the fault builds are not built yet, so they have no measured time.

2. lclayout
-----------

One lclayout run on INV_1 took about 2 s on one core, within 20 route iterations and one placement candidate. No cell is drawn by lclayout, so CI runs none.
