Budgets
=======

1. Measured stage times
-----------------------

CI runs ``.ci/run`` on a clean clone with an empty HOME. Each stage prints its own time. Table 1 gives the times of one such run on two cores (``taskset -c 0,1``, ``nproc`` = 2) of an Intel Xeon at 2.0 GHz with 23 GB, on 2026-12-21 from 02:09 to 02:48 UTC, on a clean clone of commit e8473cb, beside the plan's budget for each stage. The library then held INV_1, TAP, HA_1, FA_1, FA_2 and FA_4, every one drawn by the own generator and every one with an output characterised, the first routed block, and the energy study's fourteen drawings by the own generator.

.. list-table:: Table 1. Stage times, two cores
   :header-rows: 1
   :widths: 40 15 15

   * - stage
     - measured
     - budget
   * - installs (venv, lclayout, gdstk, klayout, numpy, pytest)
     - 60 s
     - 3 min
   * - layout of the listed cells (every one by the own generator)
     - 97 s
     - 4 min
   * - extraction (``signoff extract``)
     - 4 s
     - 1 min
   * - characterisation, INV_1, HA_1, FA_1, FA_2 and FA_4 at both corners with their case passes (30 ngspice sessions on 2 workers)
     - 1076 s
     - 12 min
   * - Liberty and Verilog
     - 1 s
     - (in characterisation)
   * - unit tests (683 tests)
     - 167 s
     - 2 min
   * - energy check (244 tables, one session a corner), lab comparison and energy report (26 ngspice runs, five of them hand checks, and the kit's extraction)
     - 27 s, 26 s and 175 s
     - 4 min with the case pass, reports and datasheets
   * - block, from the generator to the routed GDS, with both gate-level simulations (``make block``, the flow on 2 cores)
     - 177 s
     - 4 min
   * - ``signoff run`` with its three faults and ``routed`` (the faults 167 s of it)
     - 249 s
     - 14 min plus 6 min for fault builds
   * - the study's 14 drawings by the own generator, 2 workers (``make study-signoff``)
     - 209 s
     - none of its own (reserve of 10 min)
   * - ``signoff run signoff/study.toml`` on DRC, LVS, extraction, LEF, abutment and the own route's fault
     - 93 s
     - none of its own (reserve of 10 min)
   * - whole ``.ci/run``
     - 2362 s
     - 60 min

The whole run takes 39.4 minutes against 60, up from 19.5 minutes in the run of 2026-12-20 from 22:05 UTC on commit f79c139 (1168 s). Most of the rise is the characterisation of FA_2 and FA_4, which section 2 gives. The characterisation takes 1076 s against its line of 12 minutes, a miss that stands in ``signoff/pending``, and most of its time is spent in transients whose windows grow with the load, which reaches 80 fF for FA_2 and 160 fF for FA_4. The unit tests took 167 s against their line of 2 minutes, down from 190 s. The rival forms' tests load the models in four ngspice sessions, and the generator's tests draw the half and full adders with the column search of least input span and the pin rule. The miss stands in ``signoff/pending``. The energy report took 175 s, up from 83 s, because it now measures FA_2, FA_4, fa_2 and fa_4 at the drive times 5 fF too and runs five hand checks in place of one, so the 4 minute line holds 228 s of the energy check, lab comparison and energy report. The case pass runs inside the characterisation stage. The block took 177 s against its line of 4 minutes. The series-multiplier fault redraws FA_4 at the narrowed widths (9 s) and runs ``arcs`` on the library, which is most of the 167 s of the faults. Of the study's drawings, FA_1_I63_K1, drawn since the own route holds pin pads clear (energy document, section 11), takes the longest (125 s), then FA_1_I63_K2 (87 s) and FA_1_T63_K2 (42 s), because their wiring or their pins fit only at wider pitches, which the generator tries in turn, and every other drawing takes under 30 s. The two study stages take 302 s of the plan's 10 min reserve.

2. Characterisation time and grid size
--------------------------------------

The grid size was fixed from a measurement, as the plan's finding F4 asks. ``benches/budget/grid_time.py`` times one grid session of a cell on the core it is given, and a session that only loads the models, and reports the time a change takes beyond the load. It was run on 2026-12-20 between 01:27 and 01:38 UTC, with each run pinned to one core by ``taskset`` while other runs used other cores of the same machine, on the kit's ``sky130_fd_sc_hd__fa_1`` as extracted by ``signoff extract`` (a 28-transistor mirror adder, the size of FA_1) and on INV_1. Table 2 gives the results.

.. list-table:: Table 2. Grid sessions, one core
   :header-rows: 1

   * - cell
     - corner
     - grid
     - changes
     - session
     - model load
     - per change
   * - fa_1
     - tt
     - 7 by 7
     - 1176
     - 191.4 s
     - 9.4 s
     - 155 ms
   * - fa_1
     - ss
     - 7 by 7
     - 1176
     - 202.7 s
     - 10.0 s
     - 164 ms
   * - fa_1
     - tt
     - 5 by 5
     - 600
     - 126.1 s
     - 8.5 s
     - 196 ms
   * - fa_1
     - ss
     - 5 by 5
     - 600
     - 129.3 s
     - 9.9 s
     - 199 ms
   * - INV_1
     - tt
     - 5 by 5
     - 50
     - 9.8 s
     - 7.1 s
     - 54 ms

A change costs more on the 5 by 5 grid because the slow slews and heavy loads, whose windows are longest, are a larger share of it. About a tenth of each session is the Python measurement of the waveforms (18 s of the 191 s). A looser time step was tried on three rows of fa_1 at tt: a 100 ps step saved 18 % of the time but moved delays by up to 3.4 % and slews by up to 177 %, so the largest step stayed at 10 ps. It is now 1 % under that, and 1 % under a tenth of a fast ramp, so that no ramp is a whole number of steps (characterisation document, table 1).

The projection counts the single-input changes of each core cell at every grid point and both corners, at the measured time per change, with CMPR42_1 at twice an adder's (two adders in one cell), and adds 9 s of model load for each of two grid sessions a cell and corner. Table 3 gives it for the core cells (INV_1, INV_4, BUF_2, HA_1, FA_1, FA_2, FA_4, CMPR42_1).

.. list-table:: Table 3. Projected characterisation of the core cells, both corners, two cores
   :header-rows: 1

   * - grid
     - per adder change
     - CPU time
     - on two cores
     - CMPR42_1's share
     - budget
   * - 7 by 7
     - 159 ms
     - 6565 s
     - 54.7 min
     - 80 %
     - 12 min
   * - 5 by 5
     - 198 ms
     - 4256 s
     - 35.5 min
     - 80 %
     - 12 min

The 7 by 7 grid does not fit, so the library uses 5 by 5 over the same range, which each Liberty names in its header. The 5 by 5 grid does not fit its line either. The miss stands in ``signoff/pending`` as ``project:budget:characterisation``. FA_2 and FA_4 have longer windows for their heavier loads, which this projection does not count. The CI run of table 1 measured them, as table 4 gives.

The case pass of the same cells, every ordered pair of vectors at the datasheet point, is projected at 4.7 min on two cores at both corners (992 changes for CMPR42_1 at 191 ms, 56 for each adder at 96 ms, the per-change time of fa_1's middle slew row), over the 4 minutes that the plan gives it together with the energy check, reports and datasheets. It is part of the same pending row.

The CI run of table 1 characterised INV_1, HA_1, FA_1, FA_2 and FA_4 at both corners in 1076 s on two workers. Table 4 gives each cell's sessions (its grid sessions and its case pass, summed over both corners), timed from each session's deck to its last waveform file in that run's build folder, beside what the method of table 3 gives each adder: 600 changes a corner at 198 ms and two model loads of 9 s, 273.6 s at both corners, and a case pass of 56 changes at 96 ms with one model load, 28.8 s, so 302 s in all.

.. list-table:: Table 4. Characterisation sessions by cell, both corners, CI run of table 1
   :header-rows: 1

   * - cell
     - loads
     - sessions
     - measured
     - by the method of table 3
   * - INV_1
     - 0.5 to 40 fF
     - 6
     - 54 s
     -
   * - HA_1
     - 0.5 to 40 fF
     - 6
     - 88 s
     -
   * - FA_1
     - 0.5 to 40 fF
     - 6
     - 357 s
     - 302 s
   * - FA_2
     - 1 to 80 fF
     - 6
     - 498 s
     - 302 s
   * - FA_4
     - 2 to 160 fF
     - 6
     - 900 s
     - 302 s
   * - all five, on two workers
     -
     - 30
     - 1076 s
     -

FA_2 takes 1.6 times the method's figure and FA_4 3.0 times, because each change's window holds 100 ns per pF of load and their loads scale with the drive. The sessions add up to 1896 s of the 2152 s that two workers had over the stage. The rest is the Python measurement after each session, which these spans leave out, and the last 74 s, in which FA_4's grid session of three slews at ss_100C_1v60 (307 s) ran alone. A cell's grid is split by slew into interleaved groups, so that session holds the 1.5 ns row and FA_4's other grid session, of two slews, took 108 s. Taking FA_2 and FA_4 at their measured 498 and 900 s in place of the 302 s each that table 3 gave them, the core cells' projection at both corners rises from 40.2 minutes (35.5 for the grid and 4.7 for the case pass) to 46.8 minutes on two cores, against the 12 minutes of the plan. The stage is measured here only, and bringing it within its line is the work of the characteriser's budget issue of step 8.

3. Layout
---------

The cells are laid out one a worker. Every cell of the library is drawn by the own generator since the energy study's second round, which takes no seed and no placement file, so a cell's time is set by its column search and by the spreads it tries before its wiring and pins fit. Table 5 gives the layout stage of the CI run of table 1, from a clean build folder.

.. list-table:: Table 5. Layout of the listed cells, two cores
   :header-rows: 1

   * - cell
     - route
     - time
   * - FA_4
     - own generator
     - 87.3 s
   * - FA_1
     - own generator
     - 12.3 s
   * - FA_2
     - own generator
     - 5.6 s
   * - HA_1
     - own generator
     - 2.6 s
   * - INV_1, TAP
     - own generator
     - under 0.1 s
   * - stage, two workers
     -
     - 97 s

The stage takes 97 s against its line of 4 minutes, up from 16 s before FA_2 and FA_4. FA_4 sets it. Its rows leave no li1 track beside them, so its pins hold their via pads clear while it routes, and its wiring converges only at the widest of the four spreads, after three narrower ones each run 40 routing passes without converging. A guard of 660 s still fails a cell rather than switch its route.

Finding an lclayout placement is not part of the build, and no library cell needs one now. ``totalizer-gen place`` and ``totalizer-gen study place`` try one hash seed at a time. In the first round FA_1 was drawn by lclayout from the energy study's placement for its chosen candidate, made with seed 0. Routed with seed 0 from that placement, FA_1 took 45 iterations and 249 s alone on one core, and 254 s in the layout stage of a CI run on 2026-12-20 from 11:54 UTC, over its line. Of the route seeds 1 to 6, tried six at once on cores 2 to 7 at 12:00 UTC, seed 2 routed and was mended clean in 122 s, so FA_1 was routed with seed 2 until the second round.
