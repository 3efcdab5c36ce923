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

``totalizer-gen study run`` (``make study``, not part of CI) draws every candidate from its committed placement, extracts them with ``signoff extract``, and measures them and the kit's extracted fa_1 at tt. Table 4 gives its run of 2026-12-20 11:34 UTC on cores 1 to 7, which drew the six candidates again from their committed placements with the figures of the search. FA_1 takes the candidate of least energy by definition (c) whose worst delay is within that of the kit's extracted fa_1 (``study.choose``; equal energies go to the faster). That was FA_1_T63_K3: the textbook form at Wn = 0.42 um, Wp = 0.63 um and k = 1/3. A candidate at k under 1 sizes its inner stages under the sizing rule, which sizes every stage at the drive, so the study's choice of k is withdrawn and the library's cells take k = 1 (section 4).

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

Every cell is sized by the series-stack rule with every stage at its drive (k = 1), at the unit pair Wn = Wp = 0.42 um and in the textbook form that the study's second round chose (section 7), and drawn by the own route. Table 6 gives the library's adders beside the kit's cells, from the report run of 2026-12-21 18:02 UTC. FA_1 draws 58.73 fJ at tt, 2.012 times the kit's fa_1 from its own SPICE, which carries no parasitics, and 1.294 times the kit's extracted fa_1, with a worst delay of 459 ps against the extracted fa_1's 601 ps. The first misses the specification row ``fa_1_energy_vs_kit`` (at most 1.0), which ``signoff run`` judged by the ``energy`` bench at 2.0123 in its run of 2026-12-21 18:24 UTC. The second leaves no margin, where finding F6 asks 5 %. Both misses stand in ``signoff/pending``. HA_1 draws 1.125 times the kit's extracted ha_1, with a worst delay of 345 ps against its 296 ps.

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
     - 25.89
     - 46.51
     - 728
     - fa_1
     - 2.055
     - 1.303
   * - FA_1
     - tt_025C_1v80
     - 32.11
     - 58.73
     - 459
     - fa_1
     - 2.012
     - 1.294
   * - HA_1
     - tt_025C_1v80
     - 25.67
     - 34.48
     - 345
     - ha_1
     - 1.520
     - 1.125

No drawing of either round of the study could meet the row (section 9). Before parasitics FA_1 at the sizing rule draws 43.72 fJ, 1.50 times the target (FA_1_T42_K1's schematic, table 10), so no layout of it can meet the row.

5. Hand calculation
-------------------

One change of FA_1's extracted netlist is compared with a hand calculation on every report run: A rises with B and CIN low, so SUM rises, SUMb falls, and COUT and COUTb hold. The hand figure is C V^2, with C the 5 fF load plus each extracted capacitor on SUM weighted by the move of its other plate against SUM's (1 for a plate that holds or is grounded, 2 for SUMb, which falls, 0 for A, which rises with it, and 0 for a plate on VPWR or VPB, which returns the charge it takes). It leaves out the drain junctions and overlap of SUM's inverter and its crowbar current, so the simulated VPWR energy of the change must lie between 1.0 and 1.2 times it, or the report fails. A factor of 2 either way falls outside. The same transient then runs the reverse change, A falling back so that SUM falls, whose VPWR energy must lie outside the band, so that the check tells the two edges apart. In the report run of 2026-12-21 18:02 UTC the change drew 20.16 fJ from VPWR against 17.26 fJ by the hand calculation, a ratio of 1.168, and the reverse change drew 35.53 fJ, a ratio of 2.059, because SUMb and the nodes of the sum stage's pfet stacks charge. FA_2 and FA_4 have bands of their own, 1.1 to 1.4 and 1.05 to 1.5, because their wider output inverters add junction and crowbar energy that the hand figure leaves out. In the same run FA_2 gave 1.277 and 1.150 at 5 and 10 fF and FA_4 1.320 and 1.097 at 5 and 20 fF, with every reverse change outside its band.

6. Drawings by the own route
----------------------------

The own generator draws any function of the topology module from its sized devices, with no seed and no placement file. It orders each stage's finger pairs along an Euler path of both rows, contacts each gate in the gap between the rows, where a column that shares an uncontacted node at the 0.36 um poly pitch has no room it contacts beside a row, and routes on li1 with met1 where nets cross. The fingers of one pair are placed in turn, gate pads of one gate side by side in the gap are one poly bar, and a net meeting both rows at more than one boundary crosses the gap in li1 at one of them, so that FA_4 at the sizing rule fits the template's 48 sites. Where the search of the whole cell passes its limit undecided, as for FA_4, each stage is ordered alone and the stages are joined with the most shared nodes, and the route tries the eight joined orders of least wiring in turn. In the first round every one of the twelve candidates was drawn by it, with HA_1 and FA_1 at the library's sizing; since the second round's pin rule FA_1_I63_K1 is not (section 7). FA_1_I63_K1 has been drawn again since the route began holding each pin's via pad clear while it routes (section 11). The drawings pass ``drc``, ``lvs``, ``pex``, ``lef`` and ``abutment`` in ``signoff run signoff/study.toml``, which CI runs on every build (``make study-signoff``), and a second carry-bar cut, planted in the own route's layout stage, is caught there by ``lvs`` on FA_1. The CI run of 2026-12-20 from 22:05 UTC on commit f79c139 passed all six of those checks in 73 s on two cores, on the thirteen drawings and TAP (budgets, section 1).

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

The own route draws each sizing at k = 1/2 and 1/3 in 18 or 19 sites, against 20 to 24 for lclayout and the repair step, and the two sizings with fingered pfets (Wp = 0.63 um, k = 1), which lclayout did not route, in 23 and 25. It brings FA_1_T63_K3 from 44.75 to 44.02 fJ, its parasitic share from 16.82 to 16.09 fJ and its CIN pin from 5.61 to 5.03 fF, and it is a little slower (597 against 575 ps). Of the sizings that lclayout did not draw, FA_1_T42_K3 and FA_1_I42_K3 draw the least energy of all (42.36 and 42.39 fJ), but their worst delays (613 and 617 ps) are over the kit's extracted fa_1 (601 ps). By the study's rule the least energy within that limit is therefore FA_1_T63_K3 by the own route, at 0.970 times the kit's extracted fa_1. The library kept FA_1 and HA_1 on their recorded routes in that round; the second round applied the one route rule of architecture section 5 to them (section 7).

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

7. Second round
---------------

The second round went after the parasitic share, the part of FA_1's energy that a layout can still remove. In the first round it was 16.82 fJ of FA_1's 44.75 fJ (FA_1_T63_K3 by lclayout and the repair step, table 7), about half of it on the three input nets. Each lever tried on either route is a row of table 9, with its figures or the reason it could not be used.

The own route gained one lever. Its column order is now the Euler path of least breaks whose input nets span the fewest columns (``generator.wiring``), so that the columns of one input sit side by side where the path allows, as architecture section 5 asks. A branch-and-bound search (``generator._search``) bounds each partial order by the least span its inputs can still reach, and keeps the least order found once 40,000 steps pass after its first (``IMPROVE_LIMIT``), so that the search ends within seconds. It ran to its end on none of the twelve sizings, and on ten of them it reached the least span that a search run to its end found in a probe, the other two being the sizings of 17 finger pairs. Of equal orders it keeps the first found, trying a column on the gate just placed first, then one of the same stage. Where that order does not route at any spread, or leaves a rule or a pin unmended, the route draws the first order the search meets without regard to wiring, which is the order of the first round. On FA_1_T63_K3 the input nets' span fell from 26 columns to 19, its A and B pins from 7.04 and 7.11 fF to 6.56 and 6.19 fF, and its energy from 44.02 to 42.05 fJ, with the worst delay from 597 to 556 ps (study runs of 18:39 and 20:42 UTC). HA_1 went from 12 sites to 11.

The first library rebuild at the new sizing routed no block. HA_1's B pin lay wholly under a met1 wire of its own cell, so OpenROAD's detailed router found no access point on it (``make block`` of 21:11 UTC, DRT-0073). A pin now needs room somewhere on its li1 for an mcon whose met1 pad, in one orientation or the other, keeps m1.2 to the cell's met1 and rails (``crossings.reachable``). A pin without it gets the least li1 bar to a track crossing that has such room, and an own-route drawing whose pins cannot be mended is drawn again at the next spread. ``lef.check_crossings`` fails every committed or built LEF whose signal pin lacks that room, as well as one whose pin covers no track crossing.

.. list-table:: Table 9. Wiring levers on FA_1_T63_K3, extracted, tt_025C_1v80
   :header-rows: 1

   * - lever
     - route
     - run
     - sites
     - A fF
     - B fF
     - CIN fF
     - (c) fJ
     - worst delay ps
     - parasitic (c) fJ
     - result
   * - rows against the inner band edges
     - own
     - study 18:39
     - 18
     - 7.04
     - 7.11
     - 5.03
     - 44.02
     - 597
     - 16.09
     - kept from issue 15
   * - column order of least input span
     - own
     - study 20:42
     - 18
     - 6.56
     - 6.19
     - 5.09
     - 42.05
     - 556
     - 14.12
     - taken into the route
   * - none: stored placement, the project's tech module
     - lclayout+repair
     - levers 20:51
     - 20
     - 7.25
     - 7.18
     - 5.61
     - 44.75
     - 575
     - 16.82
     - reference
   * - rows toward the well edge, offset 500 nm
     - lclayout+repair
     - levers 20:51
     - 20
     - 7.38
     - 7.25
     - 5.42
     - 44.89
     - 581
     - 16.97
     - no gain
   * - rows at the band edges, offset 1030 nm
     - lclayout+repair
     - levers 20:37
     - -
     - -
     - -
     - -
     - -
     - -
     - -
     - no route within 60 iterations
   * - routing costs by capacitance per um
     - lclayout+repair
     - levers 20:51
     - 20
     - 7.64
     - 7.16
     - 5.56
     - 46.03
     - 603
     - 18.10
     - worse
   * - placements by least input capacitance, seed 12
     - lclayout+repair
     - levers 20:51
     - 24
     - 8.29
     - 7.72
     - 6.09
     - 47.24
     - 600
     - 19.31
     - more input capacitance than the stored one
   * - placements, FA_1_T42_K1's placement adopted
     - lclayout+repair
     - levers 20:51
     - 24
     - 7.78
     - 7.16
     - 5.55
     - 45.84
     - 605
     - 17.91
     - more input capacitance than the stored one

lclayout gives one control over where its rows sit, ``transistor_offset_y``, which puts every nfet's bottom that far above the cell's lower edge and every pfet's top that far below its upper edge, and it gives each gate one terminal, on the end that faces the other row. Every gate contact must therefore fit on the row tracks between the rows, and moving the rows inward takes those tracks away. With the rows at the band edges, where the own route draws them, one track is left and lclayout found no route within 60 iterations. It found none at offsets of 580 and 495 nm either, nor, in probes run outside the product, at 835 and 920 nm or with a terminal at both ends of each gate. At 500 nm it routed, with less field poly (6.12 against 7.12 um2) but more met1 (13.93 against 11.57 um2) and 66 mcon against 54, so the energy did not change. The costs by capacitance take each layer's area and fringe capacitance to substrate from the kit's Magic tech file (``layout/wire_caps.py``): a minimum-width wire of poly, li1 and met1 has 126.46, 87.69 and 84.75 aF/um, which gives weights of 1.442, 1.000 and 0.966 against the module's 2, 1 and 2. They made the router take more met1 and drew 1.3 fJ more. Of the fresh placements from hash seeds 1 to 12 only seed 12 routed within 60 iterations, and of the other textbook candidates' stored placements only FA_1_T42_K1's, so the stored placement of seed 0 kept the least input capacitance (20.04 fF over the three pins). ``totalizer-gen study levers`` runs every trial (``levers.py``, with the tech modules ``sky130a_tech_rows.py``, ``sky130a_tech_rows_band.py`` and ``sky130a_tech_weighted.py``) and writes ``build/report/lclayout_levers.md``. Its figures in table 9 are from its runs of 20:37 and 20:51 to 21:19 UTC on cores 5 to 7. Its last run, of 21:21 to 21:49 UTC, came after the pin rule above and found FA_1_T63_K3 by lclayout failing it (pin SUM). In that last run HA_1 at the second round's sizing drew 29.89 fJ with the project's tech module, 29.34 fJ with the rows at 500 nm and 29.96 fJ with the weights, and found no route at the band edges, all above its own-route drawing (table 11).

Table 10 gives every drawing of the study by both routes, from the study run of 2026-12-20 21:43 UTC (``totalizer-gen study run`` on cores 0 to 2), with the conditions of table 1. The own route drew eleven of the twelve sizings. FA_1_I63_K1 stands in ``signoff/pending``: at none of its spreads, by either order, did the route give a drawing whose wiring converged, whose tidy step left no rule broken and whose every pin had room for a via, where before the pin rule it drew in 25 sites. Five other drawings took more sites to give their pins room: FA_1_T63_K2, FA_1_I42_K1, FA_1_I42_K3, FA_1_I63_K2 and FA_1_I63_K3 take 23 sites each, against 18 to 20 in the run of 20:42 UTC, before the pin rule. By lclayout and the repair step, FA_1_T63_K3 and FA_1_I63_K2 now fail the pin rule, so the run lists them as failed and measures the other four. The own route has since drawn FA_1_I63_K1 in 28 sites and FA_1_I42_K1 in 19, and FA_1_T42_K1 and FA_1_T63_K1 a little differently, as section 11 gives.

.. list-table:: Table 10. Drawings of the second round by both routes, extracted, tt_025C_1v80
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
     - parasitic (c) fJ
   * - FA_1_T42_K1
     - own
     - 19
     - 10.49
     - 10.24
     - 7.89
     - 58.38
     - 32.03
     - 462
     - 43.72
     - 14.66
   * - FA_1_T42_K1
     - lclayout+repair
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
     - 6.83
     - 6.51
     - 5.41
     - 42.77
     - 25.50
     - 604
     - 28.20
     - 14.57
   * - FA_1_T42_K2
     - lclayout+repair
     - 24
     - 7.84
     - 7.49
     - 5.87
     - 45.90
     - 26.36
     - 620
     - 28.20
     - 17.70
   * - FA_1_T42_K3
     - own
     - 18
     - 5.97
     - 6.13
     - 4.91
     - 40.27
     - 24.60
     - 574
     - 26.57
     - 13.70
   * - FA_1_T63_K1
     - own
     - 23
     - 13.04
     - 12.19
     - 9.16
     - 69.63
     - 38.06
     - 387
     - 50.99
     - 18.64
   * - FA_1_T63_K2
     - own
     - 23
     - 7.05
     - 7.25
     - 5.87
     - 46.74
     - 28.17
     - 477
     - 32.26
     - 14.48
   * - FA_1_T63_K2
     - lclayout+repair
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
     - 6.56
     - 6.19
     - 5.27
     - 42.22
     - 25.61
     - 556
     - 27.93
     - 14.29
   * - FA_1_I42_K1
     - own
     - 23
     - 10.79
     - 10.06
     - 7.37
     - 65.75
     - 39.77
     - 551
     - 46.28
     - 19.48
   * - FA_1_I42_K1
     - lclayout+repair
     - 24
     - 11.17
     - 10.43
     - 7.51
     - 64.88
     - 38.09
     - 503
     - 46.28
     - 18.61
   * - FA_1_I42_K2
     - own
     - 19
     - 7.14
     - 6.63
     - 4.27
     - 46.43
     - 29.86
     - 741
     - 29.47
     - 16.96
   * - FA_1_I42_K3
     - own
     - 23
     - 6.31
     - 5.88
     - 4.07
     - 44.36
     - 29.38
     - 733
     - 27.83
     - 16.54
   * - FA_1_I63_K2
     - own
     - 23
     - 7.75
     - 7.13
     - 5.37
     - 51.61
     - 32.95
     - 590
     - 33.80
     - 17.81
   * - FA_1_I63_K3
     - own
     - 23
     - 6.54
     - 6.07
     - 4.57
     - 46.22
     - 30.40
     - 711
     - 29.19
     - 17.03
   * - FA_1
     - own
     - 18
     - 5.97
     - 6.13
     - 4.91
     - 40.27
     - 24.60
     - 574
     - 26.57
     - 13.70

The least energy within the kit's extracted fa_1 (601 ps) is FA_1_T42_K3 by the own route, 40.27 fJ at 574 ps in 18 sites, every device at 0.42 um (``study.choose``). The library takes its unit pair, Wn = Wp = 0.42 um (``template.UNIT_PAIR``), and its textbook form, but not its k = 1/3, which sizes the inner stages under the sizing rule. At the rule's k = 1 FA_1 has FA_1_T42_K1's devices, which drew 58.38 fJ at 462 ps in 19 sites by the own route in this run, against 61.16 fJ in 24 sites by lclayout and the repair step, so FA_1 keeps the own route. The library's figures are those of section 4. Its parasitic share is 15.01 fJ (58.73 fJ extracted in the energy report run of 2026-12-21 18:02 UTC, against 43.72 fJ from its schematic in this run), against the round's aim of 8.4 fJ, half of the first round's 16.8 fJ, and it takes 19 sites against the aim of 16. Both misses stand in ``signoff/pending``. HA_1 at k = 1/3 drew less by the own route (28.24 fJ in 11 sites) than by lclayout and the repair step from its stored placement (29.89 fJ in 15 sites), as table 11 gives, and it keeps the own route at k = 1, where lclayout has not drawn it.

.. list-table:: Table 11. HA_1 at the second round's sizing, extracted, tt_025C_1v80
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
     - parasitic (c) fJ
   * - HA_1
     - own
     - 11
     - 2.49
     - 2.58
     - 28.24
     - 22.74
     - 351
     - 20.11
     - 8.13
   * - HA_1
     - lclayout+repair
     - 15
     - 3.41
     - 3.25
     - 29.89
     - 22.68
     - 345
     - 20.11
     - 9.78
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

FA_1's carry-bar fault moved with it. ``fa_1_carry_bar_cut`` in ``signoff/totalizer.toml`` now applies the own route's patch, which leaves out the poly contacts of the sum stage's carry-bar gates in the generator's layout stage, and ``lvs`` caught it in the ``signoff run`` of 2026-12-20 21:45 UTC. The lclayout patch, which cut them after the repair step, is gone with the route. INV_1, HA_1 and FA_1 passed every check but the specification row in that run, at both corners, and the routed block was placed and routed again on them (``make block``, 228 s on two cores).

8. Rival forms
--------------

Two rival forms of the full adder were set beside the mirror adder at schematic level, to learn whether either could beat it before any is drawn. The transmission-gate adder (``benches/probes/tg_fa.spice``) has 20 transistors. A is inverted, A xor B is made by a transmission gate and an inverting pass pair, SUMb by the same form on CIN, and COUTb by a transmission-gate multiplexer, with both outputs driven by inverters. It reaches 20 transistors by taking CIN's complement for the carry multiplexer from the SUM output, which equals it wherever A and B differ, in place of a CIN inverter, so its carry waits for SUM and SUM drives the multiplexer too. The hybrid adder (``benches/probes/hybrid_fa.spice``) has 24 transistors: an XOR of two pfets and an XNOR of two nfets restored to the rails by a cross-coupled pair, a CIN inverter, a transmission-gate multiplexer for SUMb, a static AOI22 for COUTb and static output inverters. Neither carries parasitics.

``totalizer-gen study rivals`` measures them with the energy bench of section 1, with FA_1's schematic from ``cells/`` beside them, and walks each through the eight input vectors once. A form passes full swing when COUT and SUM, at the end of each 2 ns vector, are on the right side of VDD / 2 and within 5 % of VDD (90 mV) of their rail. The forms were measured twice: at the first round's unit pair (every pfet 0.63 um, with FA_1 at Wp = 0.63 um), in the run of 2026-12-20 20:10 UTC, and at the second round's (every device 0.42 um), in the run of 21:58 UTC. Tables 12 and 13 give them. Every output of every form that was measured settled within 1 uV of its rail.

.. list-table:: Table 12. Rival forms from their schematics, pfets 0.63 um, tt_025C_1v80 (run of 20:10 UTC)
   :header-rows: 1

   * - form
     - (c) fJ
     - (a) fJ
     - worst delay ps
     - A fF
     - B fF
     - CIN fF
     - full swing
   * - mirror adder (FA_1)
     - 27.93
     - 18.15
     - 341
     - 4.10
     - 3.79
     - 2.74
     - pass
   * - transmission-gate adder
     - 28.79
     - 20.37
     - 322
     - 4.45
     - 3.63
     - 2.50
     - pass
   * - hybrid-CMOS adder
     - 33.84
     - 23.47
     - 1373
     - 5.09
     - 3.98
     - 4.21
     - pass

.. list-table:: Table 13. Rival forms from their schematics, every device 0.42 um, tt_025C_1v80 (run of 21:58 UTC)
   :header-rows: 1

   * - form
     - (c) fJ
     - (a) fJ
     - worst delay ps
     - A fF
     - B fF
     - CIN fF
     - full swing
   * - mirror adder (FA_1)
     - 26.57
     - 17.28
     - 355
     - 3.88
     - 3.62
     - 2.58
     - pass
   * - transmission-gate adder
     - 25.39
     - 18.51
     - 391
     - 3.58
     - 3.04
     - 2.05
     - pass
   * - hybrid-CMOS adder
     - not measured
     - not measured
     - not measured
     - -
     - -
     - -
     - pass

At the first round's pair neither rival drew less than the mirror adder. At the second round's pair the transmission-gate adder draws 25.39 fJ against the mirror adder's 26.57 fJ, 4.4 % less, with smaller pins and a worst delay of 391 against 355 ps, so it could beat the mirror adder before parasitics. Its pass devices put diffusion on the input and XOR nets, which the mirror adder does not, and only a drawing can tell whether the margin survives extraction. TGFA_1 is drawn in the next release (architecture section 13). The hybrid at 0.42 um did not settle within the 2 ns window when B fell with A and CIN low (SUM still at 1.706 V where it should fall to 0), so the bench refused to measure it, and at 0.63 um it was four times slower than the mirror adder (1373 ps), because its pfet XOR pulls its node only to about 0.9 V when A falls with B low and the XNOR node then rises slowly through the restoring pfet.

The swing check was compared with a second simulation. A copy of the hybrid with SUM driven high by one unrestored nfet (``tests/cases/rivals_pass_sum.spice``) fails it at 1.049 to 1.050 V, between the 1.016 V at which a sweep of that device passes 280 nA and the 1.200 V at which it passes 1 nA, and ``tests/test_rivals.py`` repeats the case in every run.

9. Attempts at the specification row
------------------------------------

The locked row ``fa_1_energy_vs_kit`` asks FA_1, from its extracted netlist, to draw at most as much as the kit's fa_1 from its own SPICE, 29.19 fJ by definition (c). Table 14 lists every attempt the study has recorded, with its best figure and the run that made it. The best drawn figure, 40.27 fJ, is at k = 1/3, under the sizing rule. The library's FA_1 at the rule draws 58.73 fJ, 2.012 times the target, which ``signoff/pending`` names as the row's reason, and its schematic alone draws 43.72 fJ. The only figure under the target is a schematic without parasitics, of a form not yet drawn. Every drawn adder of the study carries 13.7 fJ or more of parasitics, and the kit's fa_1 from its SPICE carries none.

.. list-table:: Table 14. Attempts at the specification row fa_1_energy_vs_kit, tt_025C_1v80
   :header-rows: 1

   * - attempt
     - best drawing
     - (c) fJ
     - over the kit's 29.19 fJ
     - run
   * - first round, lclayout and the repair step
     - FA_1_T63_K3
     - 44.70
     - 1.531
     - study run of 2026-12-20 11:34 UTC
   * - own generator as a general route
     - FA_1_T63_K3 by the own route
     - 44.02
     - 1.508
     - study run of 18:39 UTC
   * - second round, lclayout's tech-module levers
     - FA_1_T63_K3, stored placement, base tech module
     - 44.75
     - 1.533
     - levers run of 20:51 to 21:19 UTC
   * - second round, column order of least input span, twelve sizings
     - FA_1_T42_K3 by the own route
     - 40.27
     - 1.380
     - study run of 21:43 UTC
   * - second round, library FA_1 at k = 1/3
     - FA_1
     - 40.27
     - 1.380 (1.3796 by the energy bench)
     - energy report of 21:59 UTC, signoff run of 21:45 UTC
   * - library FA_1 at the sizing rule, k = 1
     - FA_1
     - 58.73
     - 2.012 (2.0123 by the energy bench)
     - energy report of 2026-12-21 18:02 UTC, signoff run of 18:24 UTC
   * - rival forms, schematic level only
     - transmission-gate adder, every device 0.42 um
     - 25.39
     - 0.870, with no parasitics
     - rivals run of 21:58 UTC

10. Not done
------------

The transmission-gate adder is measured at schematic level only and is drawn in the next release as TGFA_1. FA_1_I63_K1 is not drawn by the own route, and six of the twelve sizings are drawn by the own route only, because lclayout routed them from no placement tried (section 3); two more fail the pin rule by lclayout (section 7). The own route has since drawn FA_1_I63_K1 as well (section 11). CMPR42_1 is not built. The energy report gives FA_2 and FA_4 beside the kit's fa_2 and fa_4 at 5 fF and at their drive times 5 fF, and the series-multiplier fault is planted on FA_1 and caught by ``arcs`` (design review, table 3). FA_1 misses the second round's aims, with a parasitic share of 15.01 fJ against 8.4 fJ and 19 sites against 16 (``signoff/pending``). The study itself is outside CI, and its runs are named where their figures stand.

11. Pin pads held while routing
-------------------------------

The own route now holds each pin's via pad clear while it routes, in a cell whose widest finger leaves no li1 track free beside a device row (``generator.rows_closed``). The pad is the flat met1 pad of an mcon on the pin's track crossing. Every other net's met1 and the pin's own met1 must keep m1.2 from it, and a clash with it is negotiated like any other clash. Before, a pin was given room for its via only after routing, by the mending or the wider spread of section 7. The rule was added so that FA_4, with fingers of 1.12 um, can be drawn. In the study it applies to the four sizings at k = 1, whose widest fingers are 1.26 um, and to no other drawing.

A KLayout LayoutDiff of the own route's GDS of every study drawing, drawn at commit c103c38 and again with the rule, found FA_1_T42_K1, FA_1_T63_K1 and FA_1_I42_K1 changed and every other drawing (the other eight candidates, HA_1 and FA_1) geometrically identical. The comparison covered the own route's drawings only. FA_1_I63_K1, which no spread drew under the pin rule of section 7, is drawn in 28 sites with 240 nm added to every column pitch, and FA_1_I42_K1 now fits at its least pitches in 19 sites, where it took 23 with 240 nm added.

Table 15 gives the four drawings before the change, from the study run of 2026-12-20 21:43 UTC (table 10), and after it, from the study run of 2026-12-21 01:19 UTC (``totalizer-gen study run --workers 3``, into a build folder of its own), with the conditions of table 1. In the later run every other drawing of both routes gave the figures of tables 10 and 11 again to the last digit printed, and the same two drawings by lclayout and the repair step failed the pin rule. A ``signoff run`` of the four drawings and TAP alone, with ``--only drc,lvs,pex,lef,abutment``, passed every item.

.. list-table:: Table 15. Drawings changed by the pin pads, own route, extracted, tt_025C_1v80
   :header-rows: 1

   * - drawing
     - study run
     - sites
     - A fF
     - B fF
     - CIN fF
     - (c) fJ
     - (a) fJ
     - worst delay ps
     - parasitic (c) fJ
   * - FA_1_T42_K1
     - 2026-12-20 21:43 UTC
     - 19
     - 10.49
     - 10.24
     - 7.89
     - 58.38
     - 32.03
     - 462
     - 14.66
   * - FA_1_T42_K1
     - 2026-12-21 01:19 UTC
     - 19
     - 10.61
     - 10.24
     - 8.01
     - 58.58
     - 32.02
     - 462
     - 14.86
   * - FA_1_T63_K1
     - 2026-12-20 21:43 UTC
     - 23
     - 13.04
     - 12.19
     - 9.16
     - 69.63
     - 38.06
     - 387
     - 18.64
   * - FA_1_T63_K1
     - 2026-12-21 01:19 UTC
     - 23
     - 13.04
     - 12.23
     - 9.17
     - 69.68
     - 38.08
     - 387
     - 18.69
   * - FA_1_I42_K1
     - 2026-12-20 21:43 UTC
     - 23
     - 10.79
     - 10.06
     - 7.37
     - 65.75
     - 39.77
     - 551
     - 19.48
   * - FA_1_I42_K1
     - 2026-12-21 01:19 UTC
     - 19
     - 10.90
     - 10.72
     - 7.40
     - 66.06
     - 39.35
     - 536
     - 19.79
   * - FA_1_I63_K1
     - 2026-12-20 21:43 UTC
     - not drawn
     - -
     - -
     - -
     - -
     - -
     - -
     - -
   * - FA_1_I63_K1
     - 2026-12-21 01:19 UTC
     - 28
     - 12.51
     - 12.39
     - 9.10
     - 78.69
     - 47.40
     - 485
     - 24.61

By ``study.choose`` FA_1_T42_K3 by the own route is still the least energy within the kit's extracted fa_1, 40.27 fJ at 574 ps in 18 sites, a pick at k = 1/3 that the library does not take (section 7), and HA_1 drew least by the own route, 28.24 fJ in 11 sites. The least of the four changed drawings, FA_1_T42_K1, draws 58.58 fJ. FA_1_I63_K1 carries the largest parasitic share of the second round's drawings, 24.61 fJ, against 25.49 fJ for its drawing of the first round (table 7).
