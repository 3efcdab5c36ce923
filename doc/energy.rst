Energy
======

1. Energy per operation
-----------------------

The library is tuned for the least energy per operation, measured by definition (c) of the plan. Energy per operation is the mean, over every ordered pair of distinct input vectors, of the energy of one change (56 changes for a full adder, 12 for a half adder). The energy of a change is the energy drawn from VPWR over its window plus, for every input that rises in the change, the corner's supply voltage times the charge its source delivers. A falling input counts nothing. Definition (a), VPWR alone, is printed beside it as a check. ``totalizer_gen.energy`` measures both in one ngspice transient a cell and corner, whose inputs walk an Eulerian circuit over the ordered pairs. Table 1 gives the conditions.

.. list-table:: Table 1. Conditions of the energy bench
   :header-rows: 1

   * - item
     - value
   * - load
     - 5 fF on each output
   * - inputs
     - straight ramps of 50 ps from rail to rail, each vector held 2 ns
   * - supplies
     - VPWR and VPB from one source, VGND and VNB at 0 V
   * - input energy
     - the corner's supply (1.8 V at tt_025C_1v80, 1.6 V at ss_100C_1v60) times the charge of each rising input's source
   * - worst delay
     - the slowest output of any change of one input, 50 % to 50 %
   * - pin capacitance
     - the charge of an input's source on its rises as the only change, over the swing, mean of the side states
   * - netlists
     - the library's cells from ``signoff extract``; the kit's cells from its own SPICE and from ``signoff extract``

``totalizer-gen report energy`` (``make energy``, part of ``make test``) runs the kit's cells of table 2 and the library's adders, in parallel, one ngspice thread a run, and writes ``build/report/energy.md``, which ``make views`` copies to ``doc/energy_report.md``. The sign-off bench ``energy`` runs FA_1 from the netlist that ``signoff`` gives it and the kit's ``sky130_fd_sc_hd__fa_1`` from its own SPICE, both under the header that ``signoff`` writes, and prints ``FA_1_over_fa_1`` for the specification row ``fa_1_energy_vs_kit``.

2. The kit's cells
------------------

Table 2 gives the kit's figures by definition (c) from both netlists, from the report run of 2026-12-20 12:15 UTC (``totalizer-gen report energy`` on cores 2 to 7), whose figures a run at 12:54 UTC on all eight cores gave again to the last digit printed. From its own SPICE the kit's fa_1 draws 29.19 fJ at tt, the plan's 29.2 fJ, with a worst delay of 369 ps against the plan's 374 ps. Extracted, its worst delay is 601 ps against the plan's 605 ps. The plan's extracted column was by definition (b), which does not charge the input pins; by (c) the extracted fa_1 draws 45.40 fJ, 1.56 times its figure from the kit's SPICE.

.. list-table:: Table 2. Kit cells by definition (c), 5 fF, 50 ps ramps
   :header-rows: 1

   * - cell
     - corner
     - SPICE (a) fJ
     - SPICE (c) fJ
     - SPICE worst delay ps
     - extracted (a) fJ
     - extracted (c) fJ
     - extracted worst delay ps
   * - fa_1
     - tt_025C_1v80
     - 19.90
     - 29.19
     - 369
     - 28.25
     - 45.40
     - 601
   * - fa_1
     - ss_100C_1v60
     - 15.60
     - 22.63
     - 623
     - 22.45
     - 35.69
     - 1042
   * - fa_2
     - tt_025C_1v80
     - 26.39
     - 37.76
     - 393
     - 35.58
     - 54.68
     - 575
   * - fa_4
     - tt_025C_1v80
     - 37.69
     - 49.08
     - 586
     - 50.41
     - 69.55
     - 805
   * - ha_1
     - tt_025C_1v80
     - 18.63
     - 22.69
     - 222
     - 23.89
     - 30.65
     - 296

3. The study
------------

FA_1's form and sizing were chosen on extracted netlists. The candidates are the 28-transistor mirror adder in its two forms, with the unit pfet width and the inner factor k swept, the unit nfet width staying at 0.42 um. In the textbook form the COUTb device meets SUMb in the sum stage's second branch, with A, B and CIN in parallel on the rail side; in the other form that group meets SUMb. Each candidate is named ``FA_1_`` plus T (textbook) or I (inputs next), the unit pfet width in hundredths of a micron, and K with the denominator of k.

Every candidate was drawn by the layout route (lclayout and the repair step), at most 60 route iterations and one placement candidate a run, from a fresh placement made with lclayout's hash seed, or from the placement of a drawn candidate of the same form (``totalizer-gen study place NAME --seed N [--adopt PLACEMENT]``). Seven such runs went at once on the machine's cores 1 to 7, from 10:05 to 11:35 UTC on 2026-12-20. A placement is kept only when lclayout routes the cell, passes its own LVS and the repair step leaves no rule broken, and the kept ones are committed in ``layout/placements/study/``. Table 3 gives the attempts. A run counted under "no route" ended with lclayout's router still finding colliding nets after 60 iterations. Six candidates were drawn. For the other six no placement tried gave a clean cell: the router did not converge from the fresh placements of the seeds in the table (a seed run twice routes the same), nor from the placements of drawn candidates of the same form, nor in the runs at seeds 20 and 21, which let lclayout try four placements each. In a few runs the repair step left an li.3 marker, or lclayout's own LVS failed. The two candidates with fingered pfets (Wp = 0.63 um, k = 1) have more devices than any drawn placement, so none could be adopted. One further probe routed FA_1_T42_K3 from FA_1_T63_K3's placement with 200 iterations allowed, and was stopped by the 600 s guard after more than 110 iterations.

.. list-table:: Table 3. Placement search
   :header-rows: 1

   * - candidate
     - runs
     - fresh seeds
     - of them adopted
     - no route
     - repair left a marker
     - lclayout's LVS failed
     - drawn from
   * - FA_1_T42_K1
     - 11
     - 0 to 5, 8, 9
     - 3
     - 10
     - 0
     - 0
     - fresh placement, seed 8
   * - FA_1_T42_K2
     - 2
     - 0, 1
     - 0
     - 1
     - 0
     - 0
     - fresh placement, seed 1
   * - FA_1_T42_K3
     - 19
     - 0 to 5, 8 to 15, 20, 21
     - 3
     - 19
     - 0
     - 0
     - not drawn
   * - FA_1_T63_K1
     - 18
     - 0 to 15
     - 0
     - 17
     - 0
     - 1
     - not drawn
   * - FA_1_T63_K2
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - fresh placement, seed 0
   * - FA_1_T63_K3
     - 1
     - 0
     - 0
     - 0
     - 0
     - 0
     - fresh placement, seed 0
   * - FA_1_I42_K1
     - 9
     - 0 to 4, 6 to 9
     - 0
     - 8
     - 0
     - 0
     - fresh placement, seed 8
   * - FA_1_I42_K2
     - 14
     - 0 to 4, 6 to 10, 20, 21
     - 2
     - 12
     - 2
     - 0
     - not drawn
   * - FA_1_I42_K3
     - 14
     - 0 to 4, 6 to 10, 20, 21
     - 2
     - 14
     - 0
     - 0
     - not drawn
   * - FA_1_I63_K1
     - 18
     - 0 to 15
     - 0
     - 17
     - 0
     - 1
     - not drawn
   * - FA_1_I63_K2
     - 7
     - 0 to 4, 6, 7
     - 0
     - 4
     - 2
     - 0
     - fresh placement, seed 6
   * - FA_1_I63_K3
     - 14
     - 0 to 4, 6 to 10, 20, 21
     - 2
     - 14
     - 0
     - 0
     - not drawn

``totalizer-gen study run`` (``make study``, not part of CI) draws every candidate from its committed placement, extracts them with ``signoff extract``, and measures them and the kit's extracted fa_1 at tt. Table 4 gives its run of 2026-12-20 11:34 UTC on cores 1 to 7, which drew the six candidates again from their committed placements with the figures of the search. FA_1 takes the candidate of least energy by definition (c) whose worst delay is within that of the kit's extracted fa_1 (``study.choose``; equal energies go to the faster). That is FA_1_T63_K3: the textbook form at Wn = 0.42 um, Wp = 0.63 um and k = 1/3. Its choice is stated in ``cells.toml`` and in the header of ``cells/FA_1.spice``, and the same unit pair and k size every other cell (``template.UNIT_PAIR``, ``sizing.INNER_FACTOR``), so INV_1 and HA_1 were rebuilt with 0.63 um output pfets. FA_1 is drawn from FA_1_T63_K3's committed placement, but routed with lclayout's hash seed 2, which converged in 19 iterations where seed 0 took 45 (budgets, section 3). Its figures in section 4 are therefore its own, a little below the candidate's row (44.62 against 44.70 fJ, 573 against 575 ps).

.. list-table:: Table 4. Drawn candidates, extracted, tt_025C_1v80
   :header-rows: 1

   * - candidate
     - form
     - Wp um
     - k
     - seed
     - area um2
     - (c) fJ
     - (a) fJ
     - worst delay ps
     - A fF
     - B fF
     - CIN fF
   * - FA_1_T42_K1
     - textbook
     - 0.42
     - 1
     - 8
     - 45.04
     - 61.08
     - 32.73
     - 467
     - 11.77
     - 10.88
     - 8.14
   * - FA_1_T42_K2
     - textbook
     - 0.42
     - 1/2
     - 1
     - 45.04
     - 45.75
     - 26.29
     - 619
     - 7.80
     - 7.48
     - 5.83
   * - FA_1_T63_K2
     - textbook
     - 0.63
     - 1/2
     - 0
     - 41.29
     - 49.85
     - 28.90
     - 502
     - 8.40
     - 8.32
     - 6.01
   * - FA_1_T63_K3
     - textbook
     - 0.63
     - 1/3
     - 0
     - 37.54
     - 44.70
     - 26.21
     - 575
     - 7.25
     - 7.18
     - 5.61
   * - FA_1_I42_K1
     - inputs next
     - 0.42
     - 1
     - 8
     - 45.04
     - 64.72
     - 38.00
     - 502
     - 11.17
     - 10.41
     - 7.45
   * - FA_1_I63_K2
     - inputs next
     - 0.63
     - 1/2
     - 6
     - 41.29
     - 53.13
     - 32.18
     - 534
     - 8.63
     - 8.01
     - 6.08

Table 5 gives every candidate from its schematic, with no parasitics, from the same study run (``study.schematics``). These figures are not used for the choice. They show that the undrawn FA_1_T42_K3, with every device at 0.42 um, would draw the least energy before parasitics, and that the schematic delays are about 60 % of the extracted ones. Drawn by the own route (section 6), it takes 613 ps after extraction, over the kit's extracted fa_1.

.. list-table:: Table 5. Every candidate from its schematic, tt_025C_1v80
   :header-rows: 1

   * - candidate
     - drawn
     - (c) fJ
     - (a) fJ
     - worst delay ps
     - A fF
     - B fF
     - CIN fF
   * - FA_1_T42_K1
     - yes
     - 43.72
     - 22.97
     - 319
     - 8.72
     - 7.97
     - 5.85
   * - FA_1_T42_K2
     - yes
     - 28.20
     - 17.79
     - 364
     - 4.38
     - 4.00
     - 2.93
   * - FA_1_T42_K3
     - no
     - 26.57
     - 17.28
     - 355
     - 3.88
     - 3.62
     - 2.58
   * - FA_1_T63_K1
     - no
     - 51.01
     - 25.81
     - 258
     - 10.59
     - 9.67
     - 7.11
   * - FA_1_T63_K2
     - yes
     - 32.26
     - 19.58
     - 298
     - 5.33
     - 4.87
     - 3.57
   * - FA_1_T63_K3
     - yes
     - 27.93
     - 18.15
     - 341
     - 4.10
     - 3.79
     - 2.74
   * - FA_1_I42_K1
     - yes
     - 46.28
     - 26.91
     - 344
     - 8.22
     - 7.47
     - 5.34
   * - FA_1_I42_K2
     - no
     - 29.47
     - 19.75
     - 390
     - 4.13
     - 3.75
     - 2.68
   * - FA_1_I42_K3
     - no
     - 27.83
     - 19.24
     - 383
     - 3.63
     - 3.37
     - 2.33
   * - FA_1_I63_K1
     - no
     - 54.09
     - 30.58
     - 286
     - 9.99
     - 9.07
     - 6.49
   * - FA_1_I63_K2
     - yes
     - 33.80
     - 21.98
     - 327
     - 5.02
     - 4.56
     - 3.26
   * - FA_1_I63_K3
     - no
     - 29.19
     - 20.10
     - 369
     - 3.85
     - 3.54
     - 2.49

4. The library against the kit
-------------------------------

Table 6 gives the library's adders beside the kit's cells, from the report run of 2026-12-20 18:40 UTC, made after INV_1 was redrawn by the own generator's general route and HA_1's and FA_1's pins were brought over track crossings. FA_1 draws 44.64 fJ at tt, 1.530 times the kit's fa_1 from its own SPICE, which carries no parasitics, and 0.983 times the kit's extracted fa_1. The first misses the specification row ``fa_1_energy_vs_kit`` (at most 1.0), which ``signoff run`` judged by the ``energy`` bench at 1.5296 in its run of 18:45 UTC. The second is a margin of 1.7 %, under the 5 % of finding F6. Both misses stand in ``signoff/pending``. HA_1 draws 0.998 times the kit's extracted ha_1 with a worst delay of 316 ps against its 296 ps.

.. list-table:: Table 6. Library cells by definition (c), extracted
   :header-rows: 1

   * - cell
     - corner
     - (a) fJ
     - (c) fJ
     - worst delay ps
     - kit cell
     - over kit SPICE
     - over kit extracted
   * - FA_1
     - ss_100C_1v60
     - 20.84
     - 35.07
     - 989
     - fa_1
     - 1.550
     - 0.983
   * - FA_1
     - tt_025C_1v80
     - 26.26
     - 44.64
     - 573
     - fa_1
     - 1.530
     - 0.983
   * - HA_1
     - tt_025C_1v80
     - 23.45
     - 30.59
     - 316
     - ha_1
     - 1.348
     - 0.998

No candidate drawn in the first round could meet the row: the least energy among them is 44.70 fJ, against 29.19 fJ for the kit's fa_1 before parasitics. Before parasitics the same adders draw 26.57 to 29.19 fJ at k = 1/3 (table 5), so the row's comparison sets an extracted cell against a schematic one.

5. Hand calculation
-------------------

One change of FA_1's extracted netlist is compared with a hand calculation on every report run: A rises with B and CIN low, so SUM rises, SUMb falls, and COUT and COUTb hold. The hand figure is C V^2, with C the 5 fF load plus each extracted capacitor on SUM weighted by the move of its other plate against SUM's (1 for a plate that holds or is grounded, 2 for SUMb, which falls, 0 for A, which rises with it, and 0 for a plate on VPWR or VPB, which returns the charge it takes). It leaves out the drain junctions and overlap of SUM's inverter and its crowbar current, so the simulated VPWR energy of the change must lie between 1.0 and 1.3 times it, or the report fails. A factor of 2 either way falls outside. The same transient then runs the reverse change, A falling back so that SUM falls, whose VPWR energy must lie outside the band, so that the check tells the two edges apart. In the report run of 18:40 UTC the change drew 19.28 fJ from VPWR against 17.60 fJ by the hand calculation, a ratio of 1.095, and the reverse change drew 25.62 fJ, a ratio of 1.455, because SUMb and the nodes of the sum stage's pfet stacks charge.

6. Drawings by the own route
----------------------------

The own generator draws any function of the topology module from its sized devices, with no seed and no placement file. It orders each stage's finger pairs along an Euler path of both rows, contacts each gate in the gap between the rows, where a column that shares an uncontacted node at the 0.36 um poly pitch has no room it contacts beside a row, and routes on li1 with met1 where nets cross. Every one of the twelve candidates is drawn by it, with HA_1 and FA_1 at the library's sizing. Their layouts pass ``drc``, ``lvs``, ``pex``, ``lef`` and ``abutment`` in ``signoff run signoff/study.toml``, which CI runs on every build (``make study-signoff``), and a second carry-bar cut, planted in the own route's layout stage, is caught there by ``lvs`` on FA_1. The CI run of 2026-12-20 from 18:49 to 19:07 UTC on commit 7dc0a93 passed all six of those checks in 81 s on two cores (budgets, section 1).

Table 7 gives every drawing of both routes, from the study run of 2026-12-20 18:39 UTC (``totalizer-gen study run`` on the machine's eight cores), at tt_025C_1v80 with the conditions of table 1. Pin capacitances are from the extracted netlist, and the schematic's (c) energy is that of the drawing's own netlist with no parasitics, whose pin capacitances table 5 gives. The parasitic share is the extracted (c) energy less the schematic's. FA_1 by the own route has FA_1_T63_K3's devices and the same figures.

.. list-table:: Table 7. Drawings of the study by both routes, extracted, tt_025C_1v80
   :header-rows: 1

   * - drawing
     - route
     - sites
     - A fF
     - B fF
     - CIN fF
     - (c) fJ
     - (a) fJ
     - worst delay ps
     - schematic (c) fJ
     - parasitic fJ
   * - FA_1_T42_K1
     - own
     - 19
     - 11.19
     - 11.30
     - 7.99
     - 61.33
     - 33.28
     - 493
     - 43.72
     - 17.61
   * - FA_1_T42_K1
     - lclayout and repair
     - 24
     - 11.77
     - 10.88
     - 8.14
     - 61.16
     - 32.81
     - 468
     - 43.72
     - 17.44
   * - FA_1_T42_K2
     - own
     - 18
     - 7.04
     - 7.25
     - 5.22
     - 44.68
     - 26.68
     - 659
     - 28.20
     - 16.47
   * - FA_1_T42_K2
     - lclayout and repair
     - 24
     - 7.80
     - 7.48
     - 5.83
     - 45.80
     - 26.34
     - 620
     - 28.20
     - 17.60
   * - FA_1_T42_K3
     - own
     - 18
     - 6.81
     - 6.95
     - 4.87
     - 42.36
     - 25.18
     - 613
     - 26.57
     - 15.79
   * - FA_1_T63_K1
     - own
     - 23
     - 12.59
     - 13.35
     - 10.31
     - 71.91
     - 38.58
     - 388
     - 50.99
     - 20.92
   * - FA_1_T63_K2
     - own
     - 18
     - 8.11
     - 8.05
     - 5.81
     - 49.13
     - 28.88
     - 511
     - 32.26
     - 16.87
   * - FA_1_T63_K2
     - lclayout and repair
     - 22
     - 8.40
     - 8.32
     - 6.01
     - 49.93
     - 28.98
     - 503
     - 32.26
     - 17.68
   * - FA_1_T63_K3
     - own
     - 18
     - 7.04
     - 7.11
     - 5.03
     - 44.02
     - 26.34
     - 597
     - 27.93
     - 16.09
   * - FA_1_T63_K3
     - lclayout and repair
     - 20
     - 7.25
     - 7.18
     - 5.61
     - 44.75
     - 26.27
     - 575
     - 27.93
     - 16.82
   * - FA_1_I42_K1
     - own
     - 19
     - 10.88
     - 10.30
     - 7.08
     - 63.54
     - 37.55
     - 502
     - 46.28
     - 17.27
   * - FA_1_I42_K1
     - lclayout and repair
     - 24
     - 11.17
     - 10.41
     - 7.45
     - 64.81
     - 38.09
     - 503
     - 46.28
     - 18.54
   * - FA_1_I42_K2
     - own
     - 19
     - 6.56
     - 6.55
     - 4.48
     - 44.25
     - 28.03
     - 644
     - 29.47
     - 14.79
   * - FA_1_I42_K3
     - own
     - 18
     - 6.20
     - 6.34
     - 4.06
     - 42.39
     - 27.08
     - 617
     - 27.83
     - 14.56
   * - FA_1_I63_K1
     - own
     - 25
     - 14.38
     - 12.41
     - 9.22
     - 79.57
     - 46.44
     - 457
     - 54.08
     - 25.49
   * - FA_1_I63_K2
     - own
     - 19
     - 7.67
     - 7.35
     - 5.06
     - 49.43
     - 30.93
     - 517
     - 33.80
     - 15.63
   * - FA_1_I63_K2
     - lclayout and repair
     - 22
     - 8.63
     - 8.01
     - 6.08
     - 53.18
     - 32.23
     - 535
     - 33.80
     - 19.38
   * - FA_1_I63_K3
     - own
     - 18
     - 6.43
     - 6.49
     - 4.23
     - 44.04
     - 28.22
     - 599
     - 29.19
     - 14.85
   * - FA_1
     - own
     - 18
     - 7.04
     - 7.11
     - 5.03
     - 44.02
     - 26.34
     - 597
     - 27.93
     - 16.09

The own route draws each sizing at k = 1/2 and 1/3 in 18 or 19 sites, against 20 to 24 for lclayout and the repair step, and the two sizings with fingered pfets (Wp = 0.63 um, k = 1), which lclayout did not route, in 23 and 25. It brings FA_1_T63_K3 from 44.75 to 44.02 fJ, its parasitic share from 16.82 to 16.09 fJ and its CIN pin from 5.61 to 5.03 fF, and it is a little slower (597 against 575 ps). Of the sizings that lclayout did not draw, FA_1_T42_K3 and FA_1_I42_K3 draw the least energy of all (42.36 and 42.39 fJ), but their worst delays (613 and 617 ps) are over the kit's extracted fa_1 (601 ps). By the study's rule the least energy within that limit is therefore FA_1_T63_K3 by the own route, at 0.970 times the kit's extracted fa_1. The library keeps FA_1 and HA_1 on their recorded routes in this round; the second round applies the one route rule of architecture section 5 to them (``signoff/pending``).

The own route draws FA_1's sizing in 18 sites, not the kit's 16 that the third review keeps as the aim. A gate contacted in the gap needs a 0.48 um pitch to its neighbour's contact, and a net that crosses the gap in li1 needs 0.34 um on each side of it to the gate contacts, which makes 0.68 um at its boundary. Table 8 gives HA_1 by the own route beside the library's HA_1 and the kit's ha_1, from the same run.

.. list-table:: Table 8. HA_1 by the own route, tt_025C_1v80
   :header-rows: 1

   * - cell
     - route
     - sites
     - A fF
     - B fF
     - (c) fJ
     - (a) fJ
     - worst delay ps
     - schematic (c) fJ
     - parasitic fJ
   * - HA_1
     - own
     - 12
     - 3.10
     - 3.23
     - 30.47
     - 23.62
     - 333
     - 20.80
     - 9.67
   * - HA_1
     - library
     - 15
     - 3.36
     - 3.24
     - 30.59
     - 23.45
     - 316
     - 20.80
     - 9.79
   * - ha_1
     - kit
     - -
     - 3.26
     - 3.03
     - 30.65
     - 23.89
     - 296
     - -
     - -

7. Not done
-----------

The transmission-gate adder, among the rivals of the design review's table 2, is not drawn (next release). Six of the twelve candidates are drawn by the own route only, because lclayout routed them from no placement tried (section 3). The series-multiplier fault could not be planted on FA_1, because lclayout does not route the narrowed widths from FA_1's placement, and it waits for FA_4 (``signoff/pending``). FA_2, FA_4 and CMPR42_1 are not built, so the report gives FA_1 and HA_1 only. FA_1's 18 sites by the own route miss the 16-site aim (``signoff/pending``).
