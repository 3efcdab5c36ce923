Budgets
=======

1. Measured stage times
-----------------------

CI runs ``.ci/run`` on a clean clone with an empty HOME. Each stage prints its own time. Table 1 gives the times of one such run on two cores (``taskset -c 0,1``, ``nproc`` = 2) of an Intel Xeon at 2.0 GHz with 23 GB, on 2026-12-21 from 18:26 to 18:46 UTC, on a clean clone of commit efabed4, beside the plan's budget for each stage. The library then held INV_1, INV_4, BUF_2, TIE, TAP, FILL1, FILL2, HA_1, FA_1, FA_2 and FA_4, every one drawn by the own generator with every stage at its drive, and the block with every row cell. A session loaded the kit's models in 4.7 s on average.

.. list-table:: Table 1. Stage times, two cores
   :header-rows: 1
   :widths: 40 15 15

   * - stage
     - measured
     - budget
   * - installs (venv, lclayout, gdstk, klayout, numpy, dask, distributed, pytest)
     - 33 s
     - 3 min
   * - layout of the listed cells (every one by the own generator)
     - 205 s
     - 4 min
   * - extraction (``signoff extract``)
     - 4 s
     - 1 min
   * - characterisation, INV_1, INV_4, BUF_2, HA_1, FA_1, FA_2 and FA_4 at both corners with their case passes (8 ngspice sessions on 2 workers), and TIE (a session a corner)
     - 279 s
     - 12 min
   * - Liberty and Verilog
     - 1 s
     - (in characterisation)
   * - unit tests (917 tests)
     - 52 s
     - 2 min
   * - energy check (every internal-power table at two points, one session a corner), lab comparison (one session) and energy report (eight sessions, one of them the hand checks and one the second simulation, and the kit's extraction)
     - 60 s, 8 s and 75 s
     - 4 min with the case pass, reports and datasheets
   * - block, from the generator to the routed GDS, with both gate-level simulations (``make block``, the flow on 2 cores)
     - 60 s
     - 4 min
   * - ``signoff run`` with its three faults and ``routed`` (the faults 197 s of it)
     - 252 s
     - 14 min plus 6 min for fault builds
   * - the study's 14 drawings by the own generator, 2 workers (``make study-signoff``)
     - 104 s
     - none of its own (reserve of 10 min)
   * - ``signoff run signoff/study.toml`` on DRC, LVS, extraction, LEF, abutment and the own route's fault
     - 55 s
     - none of its own (reserve of 10 min)
   * - whole ``.ci/run``
     - 1186 s
     - 60 min

The whole run takes 19.8 minutes against 60, against 25.0 minutes in the CI run of 2026-12-21 from 08:09 UTC on commit a4eef0b (1499 s), before every stage was sized at its drive, on a machine that loaded the models in 9.1 s against 4.7 s here. The characterisation stage, which section 2 gives, took 279 s, within its line of 12 minutes, with the two tie sessions after the logic cells. The unit tests took 52 s, within their line of 2 minutes. The energy check, the lab comparison and the energy report take 143 s of their 4 minutes. The layout stage took 205 s of its 4 minutes, FA_2 and FA_4 side by side setting it (section 3). The fault builds took 197 s, the series-multiplier fault now redrawing FA_1 where it redrew FA_4.

2. Characterisation time and grid size
--------------------------------------

2.1 The grid
~~~~~~~~~~~~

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

The 7 by 7 grid does not fit, so the library uses 5 by 5 over the same range, which each Liberty names in its header. FA_2 and FA_4 had longer windows for their heavier loads, which this projection did not count. The CI run of 2026-12-21 from 02:09 UTC on commit e8473cb measured the five cells at 1076 s on two workers (INV_1 54 s, HA_1 88 s, FA_1 357 s, FA_2 498 s and FA_4 900 s, each summed over both corners with its model loads), and the core cells were projected at 46.8 minutes.

2.2 The characteriser of step 8
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Four levers brought the stage down (characterisation document, section 2). Each corner's work is shared among as many sessions as there are workers, each holding several cells and loading the models once, so the five cells now take 8 sessions at two corners where they took 30. Each change's window holds 100 ns per pF of load divided by the drive, since FA_2's and FA_4's loads are twice and four times FA_1's. The largest step is 0.99 times a tenth of the ramp held between 20 and 200 ps, with ngspice's charge and truncation tolerances tightened so that the step shrinks on each edge, which the step bench holds within 1 ps or 1 % on every delay and slew and within 1 % on every change's energy. And the timing grid off the power template is walked through the slowest side states alone, which shortens FA_2's and FA_4's walks from 24 changes to 23 and leaves the others' whole. Table 4 gives each slew row's session in the step bench of 2026-12-21 from 05:07 UTC (``benches/budget/step_bench.txt``), FA_1's five loads in one session each, seven sessions at once on eight cores, against the rule before. Each time holds one model load.

.. list-table:: Table 4. FA_1's slew rows under the largest step chosen and under the rule before (step bench)
   :header-rows: 1

   * - slew
     - step before
     - step now
     - tt_025C_1v80, now and before
     - saving
     - ss_100C_1v60, now and before
     - saving
   * - 0.01 ns
     - 1.65 ps
     - 19.8 ps
     - 21.2 s, 88.0 s
     - 76 %
     - 23.4 s, 84.3 s
     - 72 %
   * - 0.035 ns
     - 5.77 ps
     - 19.8 ps
     - 20.9 s, 27.3 s
     - 23 %
     - 21.6 s, 35.6 s
     - 39 %
   * - 0.12 ns
     - 9.9 ps
     - 20.2 ps
     - 18.5 s, 24.9 s
     - 26 %
     - 19.1 s, 23.0 s
     - 17 %
   * - 0.43 ns
     - 9.9 ps
     - 70.7 ps
     - 14.5 s, 27.6 s
     - 47 %
     - 19.1 s, 31.8 s
     - 40 %
   * - 1.5 ns
     - 9.9 ps
     - 198 ps
     - 17.3 s, 34.4 s
     - 50 %
     - 16.6 s, 38.6 s
     - 57 %

Every session of a run writes its model load and each run's time, as ngspice prints them, to ``timing.json`` in its folder. Table 5 gives each cell's runs in the CI run of table 1, summed over both corners, beside the same cells in the CI run of 2026-12-21 from 08:09 UTC on commit a4eef0b, the run of this table before every stage was sized at its drive, on a machine that loaded the models 94 % slower.

.. list-table:: Table 5. Characterisation by cell, both corners, two cores
   :header-rows: 1

   * - cell
     - changes a corner (grid and case pass)
     - runs, this run
     - runs, run of commit a4eef0b
   * - INV_1
     - 50 and 2
     - 4.6 s
     - 6.5 s
   * - INV_4
     - 50 and 2
     - 5.0 s
     - 7.2 s
   * - BUF_2
     - 50 and 2
     - 5.2 s
     - 6.7 s
   * - HA_1
     - 200 and 12
     - 14.5 s
     - 24.4 s
   * - FA_1
     - 600 and 56
     - 71.0 s
     - 116.0 s
   * - FA_2
     - 600 and 56 (584 before)
     - 143.5 s
     - 116.9 s
   * - FA_4
     - 600 and 56 (584 before)
     - 234.9 s
     - 175.7 s
   * - model loads
     - 
     - 8 of 4.7 s on average, 37.9 s
     - 8 of 9.1 s on average, 72.8 s
   * - TIE, a session a corner with its own model load
     - 
     - not timed apart in this run
     - 8.3 s each, side by side
   * - stage on two workers
     -
     - 279 s
     - 297 s

The logic cells' runs and loads add up to 517 s of the 557 s that two workers had in the stage. FA_2 and FA_4 take longer than before on a faster machine, because their folded stages hold more devices and their grids walk 600 changes a corner against 584. The rest is the Python measurement of the waveforms and the wait of the first round's last session before the second round starts.

``make characterise`` prints the stage projected from the run's own timings (``benches/budget/projection.py``) for every core cell at three corners on two cores. A measured cell takes its measured time per change at each corner, and the ff corner the mean of tt and ss. CMPR42_1, not built yet, is likened to FA_1 at twice its time a change, walking all of its 160 single-input changes at every grid point, since the side states of its slowest arcs can't be known before it is drawn, and its 992 case changes. Every corner takes four sessions, two a round, at the run's mean model load. TIE's two sessions, under 10 s a corner, are not counted. Table 6 gives the projection of the CI run of table 1.

.. list-table:: Table 6. Projected characterisation of the core cells, three corners, two cores (CI run of table 1)
   :header-rows: 1

   * - cell
     - changes a corner
     - CPU time, three corners
   * - INV_1, measured
     - 50 and 2
     - 6.9 s
   * - INV_4, measured
     - 50 and 2
     - 7.5 s
   * - BUF_2, measured
     - 50 and 2
     - 7.8 s
   * - HA_1, measured
     - 200 and 12
     - 21.7 s
   * - FA_1, measured
     - 600 and 56
     - 106.5 s
   * - FA_2, measured
     - 600 and 56
     - 217.5 s
   * - FA_4, measured
     - 600 and 56
     - 356.2 s
   * - CMPR42_1, at twice FA_1's time a change
     - 4000 and 992
     - 1875.8 s
   * - model loads, 12 at 4.7 s
     -
     - 56 s
   * - stage on two cores
     -
     - 1328 s (22.1 min), against 12 min

The projection misses its line by 1.8 times, and CMPR42_1 takes 71 % of it. The CI run of commit a4eef0b gave 31.8 minutes by the same method on a machine that loaded the models in 9.1 s; most of the difference is the machine's speed in the two runs. The miss stands in ``signoff/pending`` with this run's figure. The energy report's walks that CMPR42_1 brings, its own 992 changes and as many on the kit's pair of fa_1 from its SPICE and extracted, come to 769 s of CPU at FA_1's case-pass time a change at tt, 385 s on two cores, which alone is over the 4 minutes of the line that holds them. Finding R15 of the design review moves the case pass to the energy report's point so that CMPR42_1's 992 changes are walked once, which is not built yet.

3. Layout
---------

The cells are laid out one a worker. Every cell of the library is drawn by the own generator since the energy study's second round, which takes no seed and no placement file, so a cell's time is set by its column search and by the spreads it tries before its wiring and pins fit. Table 7 gives the layout stage of the CI run of table 1, from a clean build folder.

.. list-table:: Table 7. Layout of the listed cells, two cores
   :header-rows: 1

   * - cell
     - route
     - time
   * - FA_2
     - own generator
     - 204.7 s
   * - FA_4
     - own generator
     - 184.6 s
   * - FA_1
     - own generator
     - 2.7 s
   * - HA_1
     - own generator
     - 0.4 s
   * - INV_1, INV_4, BUF_2, TIE, TAP, FILL1, FILL2
     - own generator
     - under 0.1 s each
   * - stage, two workers
     -
     - 205 s

The stage takes 205 s against its line of 4 minutes, FA_2 and FA_4 side by side setting it. Their rows leave no li1 track beside them, so their pins hold their via pads clear while they route. FA_2's wiring converges only at the widest of the four spreads, by its second order, after seven tries of 40 routing passes each. FA_4's search of the whole cell passes its limit undecided, so it is ordered stage by stage, and the fifth of those orders routes at the least pitch, in the template's 48 sites, after four that do not converge. A guard of 660 s still fails a cell rather than switch its route.

Finding an lclayout placement is not part of the build, and no library cell needs one now. ``totalizer-gen place`` and ``totalizer-gen study place`` try one hash seed at a time. In the first round FA_1 was drawn by lclayout from the energy study's placement for its chosen candidate, made with seed 0. Routed with seed 0 from that placement, FA_1 took 45 iterations and 249 s alone on one core, and 254 s in the layout stage of a CI run on 2026-12-20 from 11:54 UTC, over its line. Of the route seeds 1 to 6, tried six at once on cores 2 to 7 at 12:00 UTC, seed 2 routed and was mended clean in 122 s, so FA_1 was routed with seed 2 until the second round.

4. Block
--------

Table 8 gives the block stage of the CI run of table 1 (``make block``, the flow on 2 cores), as ``totalizer-gen block`` and the flow's logs printed them. The routed block document, section 4, gives the figures of a run of the same block on six cores, which placed and routed it alike, with the checks behind them.

.. list-table:: Table 8. The block, CI run of table 1
   :header-rows: 1

   * - item
     - value
   * - core
     - 71.76 by 73.44 um, 18 rows of 156 sites, 50 % of it logic
   * - cells by master
     - 35 FA_1, 13 FA_2, 1 FA_4, 8 HA_1, 15 INV_1, 1 INV_4, 2 BUF_2, 2 TIE, the same in the mapped and the routed netlist
   * - taps and fills
     - 54 TAP, 23.92 um at most between taps and 11.96 um at a row end; 63 FILL1 and 646 FILL2, every site covered
   * - detailed route
     - 4 iterations, 9 violations after the first and none after the last, 3120 um of wire, 723 vias
   * - time
     - 2 s to the mapped netlist and its gate-level simulation, 55 s in the flow, 60 s to the routed netlist's gate-level simulation, against 4 min
