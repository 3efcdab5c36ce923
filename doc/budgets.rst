Budgets
=======

1. Measured stage times
-----------------------

CI runs ``.ci/run`` on a clean clone with an empty HOME. Each stage prints its own time. Table 1 gives the times of one such run on two cores (``taskset -c 0,1``, ``nproc`` = 2) of an Intel Xeon at 2.0 GHz with 23 GB, on 2026-12-19 at 21:37 UTC, on a clean clone of commit 2f38b4c, beside the plan's budget for each stage. The library then held INV_1 and TAP.

.. list-table:: Table 1. Stage times, two cores
   :header-rows: 1
   :widths: 40 15 15

   * - stage
     - measured
     - budget
   * - installs (venv, lclayout, gdstk, klayout, numpy, pytest)
     - 63 s
     - 3 min
   * - layout of the listed cells (INV_1, TAP)
     - under 1 s
     - 4 min
   * - extraction (``signoff extract``)
     - 3 s
     - 1 min
   * - unit tests (71 tests)
     - 4 s
     - 2 min
   * - ``signoff run`` without faults
     - 15 s
     - 14 min
   * - whole ``.ci/run``
     - 85 s
     - 60 min

An earlier run of the same stages on all eight cores of the machine, at 21:29 UTC on the first commit, took 76 s in all, of which 60 s were installs and 9 s ``signoff run``. Characterisation, the energy check, the block and the fault builds are not built yet, so they have no measured time.

2. lclayout
-----------

One lclayout run on INV_1 took about 2 s on one core, within 20 route iterations and one placement candidate. No cell is drawn by lclayout, so CI runs none.
