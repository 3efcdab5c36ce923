Design review
=============

1. Findings of the plan's review
--------------------------------

Before any cell was drawn, a review of the plan found fifteen failing cases (F1 to F15). Table 1 keeps each case with its severity, the fix taken into the plan and the test or run that covers it. A case whose part is not built yet is covered by nothing so far, and its part stands in ``signoff/pending``.

.. list-table:: Table 1. Findings F1 to F15
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The simulated slowest and fastest changes of the lab's AOI21 are not the lab's four cases, so picking by simulation alone misses them.
     - high
     - The case pass picks by the conducting network's resistance, deeper series worse at a tie, and prints the simulated extremes beside the picks.
     - ``tests/test_cases.py`` (the lab's AOI21 picks are the lab's networks and hold its four patterns; the picker with unequal values in both orders, a depth tie and a full tie); characterisation document, sections 5 and 6
   * - F2
     - A halved internal-power table passes a comparison of two records made before the Liberty writer runs, and passes ``arcs``, which bounds rise plus fall only to a factor of 1.35.
     - high
     - The energy check reads each table back from the written Liberty and compares it with a separate transient within 5 %.
     - the ``[[fault]]`` ``internal_power_halved`` in ``signoff/totalizer.toml``, with ``totalizer-gen check energy`` as its command, caught in ``signoff run``
   * - F3
     - FA_1's carry-bar cut in the topology floats a gate in schematic and layout alike; ``lvs`` passes and ngspice stops on a singular matrix.
     - high
     - The cut is planted in the layout stage, and a product test requires every gate net to reach a port, drain or source.
     - ``tests/test_gate_nets.py`` (the schematic in ``cells/`` of every cell listed in ``cells.toml`` holds all its function's transistors and has each gate net on an input port, a drain or a source, and a case with a floating gate fails naming the net); the ``[[fault]]`` ``fa_1_carry_bar_cut``, which removes the poly contacts of the sum stage's carry-bar gates after the repair step and is caught by ``lvs`` in CI's ``signoff run``
   * - F4
     - A 7 by 7 grid over every single-input change takes about 22 min on two cores.
     - high
     - The grid is split by slew across the cores, and its size is fixed from a two-core measurement.
     - the two-core measurements in ``doc/budgets.rst``, section 2, which fixed the 5 by 5 grid; the projection still misses its line and is listed in ``signoff/pending``
   * - F5
     - A fault build through Make re-characterises the library, and the new Liberty then matches the faulty cell.
     - high
     - A fault's build remakes only its cell, up to ``signoff extract``; the committed Liberty is judged against it.
     - the ``internal_power_halved`` fault rewrites only the Liberty from the stored records, and ``fa_1_carry_bar_cut`` remakes FA_1 alone (``totalizer-gen cell FA``); neither characterises anything again. ``series_multiplier_one`` remakes FA_4 alone (``totalizer-gen cell FA --drive 4``, then ``signoff extract``), so the committed Liberty is judged against the narrowed cell, and ``arcs`` catches it (59 of 333 items failed in the ``signoff run`` of 2026-12-21 01:54 UTC)
   * - F6
     - At the 0.42/0.63 unit pair FA_1's margin on the kit's fa_1 (1.5 %) is under the 5 % agreement of the energy runs.
     - high
     - The default unit pair is 0.42/0.42; the report prints the margin beside the runs' agreement.
     - the energy report, section 4, which prints FA_1's margin on the kit's fa_1 from both netlists and lists a margin under 5 % as a miss. The study's second round chose the pair 0.42/0.42, at which the margin on the extracted fa_1 is 11.3 % (energy report run of 2026-12-21 03:18 UTC); the margin on the kit's fa_1 from its SPICE stands in ``signoff/pending`` under the specification row
   * - F7
     - No net of the reduction tree calls for FA_2 or FA_4, so ``routed`` misses them.
     - high
     - The block generator places FA_2, FA_4, BUF_2 and INV_4 by name, marked dont_touch.
     - ``tests/test_block.py`` (the mapped netlist's masters, 35 FA_1, 13 FA_2, 1 FA_4, 8 HA_1, 15 INV_1, 1 INV_4, 2 BUF_2 and 2 TIE, and the instances of FA_2, FA_4, INV_4, BUF_2 and TIE exactly those the generator named); ``make block``, which marks those 19 instances dont_touch before the flow's first resizer step, finds them kept at each later stage, and fails on a mapped instance missing from the routed netlist or a kept one whose cell changed; ``routed`` in the ``signoff run`` of the CI run of 2026-12-21 from 18:26 UTC on commit efabed4 (every row cell used, DRC and LVS of the routed block). FA_4 and INV_4 stand on product outputs that FA_2 and BUF_2 would serve, so that the block uses them (routed block document, section 1)
   * - F8
     - The first block has no filler and no TIE; narrow gaps split the nwell (nwell.2a) and the constants have no source.
     - high
     - TAP fills the first block's rows, and each constant one is folded into its column. Since step 8, TIE supplies each constant one, FILL1 and FILL2 fill every gap after routing, and TAP stands only at the sites the 28 um tap rule needs.
     - the first block: ``routed`` in CI's ``signoff run`` (DRC in KLayout and Magic, LVS, every row cell used). The block of step 8: ``routed`` in the ``signoff run`` of the CI run of 2026-12-21 from 18:26 UTC on commit efabed4, on a block with 2 TIE, 54 TAP, 63 FILL1 and 646 FILL2; ``make block``, which fails on a stretch of a row that no cell covers after fill and on a stretch past the tap rule; ``tests/test_block.py`` (every signed product of the generated reduction at widths 2 to 5 and 8 with the ones tied and folded, the tap plan and the fill check just inside and past their limits); the routed block document, section 4
   * - F9
     - CMPR42_1 with CIN on the fastest input slows the cell to make the CIN and X4 swap visible.
     - medium
     - S1 takes the fastest input, CIN the middle of the stack, X4 the rail position; the swap is planted in the layout stage.
     - not built yet (CMPR42_1)
   * - F10
     - A wall-clock fallback from lclayout lets a slow machine draw a cell by the other route, so its LEF differs from the committed one.
     - medium
     - Each cell's route is recorded in ``cells.toml``; the build draws by that route only, and a time-out fails the build naming the cell.
     - ``rebuilt`` on ``lef/*.lef`` in CI's ``signoff run``; ``tests/test_cli.py`` (guard time-out names the cell); ``doc/layout_routes.md``
   * - F11
     - A cell over 59 sites can't lie within 14 um of a tap with taps 28 um apart.
     - medium
     - The template caps a cell at 48 sites, and ``sizing`` refuses a wider one naming it.
     - ``tests/test_sizing.py`` (48 sites taken, 49 refused); ``drc``, which places each row cell between TAP cells
   * - F12
     - Schematics written straight into ``cells/`` leave ``rebuilt`` nothing to compare.
     - medium
     - Schematics are built in ``build/spice/`` and copied by ``make views``, with a ``[[rebuilt]]`` entry.
     - ``rebuilt`` on ``cells/*.spice`` in CI's ``signoff run``
   * - F13
     - The budget lines left 2 minutes for steps that need about 8.
     - medium
     - Every step has its budget line and a 10 minute reserve, measured on two cores.
     - ``doc/budgets.rst`` (this release's stages only)
   * - F14
     - 152 internal-power check decks reload the models 152 times.
     - medium
     - All check decks of a corner run in one ngspice session.
     - the energy check's time in ``doc/budgets.rst``, section 1 (one session a corner, the corners in parallel)
   * - F15
     - The installed models have no bin for ``nfet_01v8`` or ``pfet_01v8_hvt`` under 0.42 um at L = 0.15 um.
     - medium
     - The least width is 0.42 um for both kinds.
     - ``tests/test_sizing.py`` (no width under 0.42 um sized or written)

2. Cases of the second review
-----------------------------

A second review of the plan raised three cases by reading alone. Each was simulated once at tt, 1.8 V, 25 C with the kit's models, on 2026-12-19, by the decks and commands of the energy probes in ``benches/probes`` (their README gives every figure with its command). All three held. None of the parts they bear on is built yet, so each rule below is the requirement that part is built to, and each case stands in ``signoff/pending`` until it is. Table 2 gives the cases.

.. list-table:: Table 2. Second review, cases R1 to R3
   :header-rows: 1
   :widths: 6 36 30 30

   * - id
     - case, as simulated
     - rule for the part when built
     - state
   * - R1
     - The 28-transistor mirror adder at unit 0.42/0.42, inner factor 1/2, draws 18.5 fJ per operation by the plan's definition without parasitics (17.8 fJ from VPWR, as in the plan), against the limit of 20.4 fJ. Diffusion areas estimated for a 0.46 um poly pitch raise it to 20.9 fJ, and an estimated 2.7 fF of wiring to 22.1 fJ. With the parallel A, B, CIN group at SUMb instead of the COUTb device, it is 20.5 fJ before any parasitic. The parasitic figures are estimates, not extraction.
     - Before FA_1 is characterised, the competing adder topologies, the transmission-gate adder among them, are drawn and extracted, and FA_1's topology is chosen by extracted energy against 20.4 fJ. A mirror adder keeps the COUTb device next to SUMb in the sum stage.
     - holds. FA_1's form and sizing were chosen by extracted energy among the mirror adder's forms and sizings, and FA_1 keeps the COUTb device next to SUMb (energy document, section 3). The transmission-gate adder is not drawn, so this row stands in part in ``signoff/pending``
   * - R2
     - In the kit's fa_1 with B = 1, CIN = 0 and 40 fF on both outputs, A rising draws 140.5 fJ from VPWR, of which 129.6 fJ charges COUT's load and 10.9 fJ is internal. The plan's rule stores 10.9 fJ in the A to COUT rise table and 140.5 fJ in the A to SUM fall table, so a power tool that adds both tables and both nets' switching energy reports 280.9 fJ, twice what is drawn.
     - The characteriser subtracts the load energy of every output that rises in the change, shares the remainder among the switching outputs' tables by side state (``when``), and a test requires the tables of one change to add up to its measured internal energy. The split is checked against the bound of sign-off's ``arcs`` on each pin's rise plus fall energy once it runs.
     - holds; built in the characteriser (characterisation document, section 3), with ``tests/test_characterise.py`` requiring the shares of one two-output change to add up to its internal energy and ``tests/test_record.py`` requiring the same of the tables written for it. Sign-off's ``arcs`` judges the split on HA_1 and FA_1, which have two outputs, at both corners in CI
   * - R3
     - Over the 56 changes of the kit's fa_1, 1 fF added to each input moves the plan's energy per operation by 0.015 fJ (integration error) and moves VPWR plus VDD times the charge each input source delivers on its rises by 2.774 fJ, against 2.777 fJ expected. By that definition the kit's fa_1 draws 29.2 fJ, not 20.5 fJ.
     - The energy report and the ``energy`` bench count, for both cells, VPWR energy plus VDD times the charge each input source delivers on a rise and nothing on a fall. The kit's figures of the plan's table 10 are recomputed by that definition before the study is run.
     - holds. The energy report and the ``energy`` bench count VPWR energy plus the supply times each input source's charge on a rise and nothing on a fall (``tests/test_energy.py``), and table 10 is recomputed by that definition (energy document, section 2)

3. Findings on the changed plan
-------------------------------

A review of the plan's changed sections raised rows R4 to R8 by reading and small calculations. Table 3 keeps each row with the test or run that now covers it. A row whose part is not built, or not met, also stands in ``signoff/pending``.

.. list-table:: Table 3. Findings on the changed plan
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - R4
     - high
     - At k = 1/3 every device of FA_1 and HA_1 sits on the 0.42 um clamp, so the series multiplier patched to 1 changes no width there, and with inner stages not scaled by drive FA_2 and FA_4 would change only in their output inverters.
     - Inner stages are sized at k d. The fault's entry targets a cell whose slowest arc runs through a narrowed stack, and stays pending until that cell is built. No width is raised so that the fault shows.
     - ``tests/test_sizing.py`` (every listed cell's committed schematic against the unit pair times series count times drive, and FA_4 device by device against a table worked from the rule). With every stage at the drive (k = 1) FA_1's stacks stand above the clamp, so the ``[[fault]]`` ``series_multiplier_one`` now narrows FA_1's 0.84 and 1.26 um paths to 0.42 um and is caught by ``arcs`` in CI's ``signoff run``. FA_4 narrowed the same way is not drawn by the own route (no order routes), so the fault left it
   * - R5
     - medium
     - The inner factor was defined as a load in unit-inverter inputs and also called 1 for FA_1, so the definition and table 4 disagreed.
     - k = 1, the sizing rule as the statement of work gives it, so every stage is sized at the drive. CMPR42_1's S1 inverter is sized for the gate width it drives.
     - ``sizing.INNER_FACTOR`` = 1, ``tests/test_sizing.py`` (every listed cell's schematic on the rule) and ``tests/test_catalogue.py`` (the sizing stated in ``cells.toml`` is the one built). CMPR42_1 is not built, so its S1 inverter stands in ``signoff/pending``
   * - R6
     - medium
     - A cell whose lclayout output needs KLayout repairs would be reported as drawn by lclayout, although lclayout failed on it, so the route report would hide which cells took another route.
     - Such a cell is recorded under the route ``lclayout+repair`` and listed among the cells lclayout did not draw clean, with the rules mended. Rules that the tech module can meet are met there first.
     - ``doc/layout_routes.md``, section 2, which listed HA_1 and FA_1 until the study's second round moved them to the own route and now lists no cell; ``tests/test_catalogue.py`` (a repaired cell of a test list is listed with its markers and mends, one without its build record fails, and a list with no lclayout cell says so); ``tests/test_repair.py`` (``require_clean`` refuses a plain ``lclayout`` route for a cell that needs mending, and the repair refuses a cell that needs none)
   * - R7
     - medium
     - Definition (c) charged the inputs at 1.8 V at every corner, which overstates the input part by 12.5 % at ss.
     - The input term uses the corner's supply voltage.
     - ``tests/test_energy.py`` (a change at ss is charged 1.6 V times its input charge, not 1.8 V); the energy report's fa_1 and FA_1 rows at ss_100C_1v60
   * - R8
     - medium
     - Under (c) the default sizing's schematic margin over the kit is 3.4 %, under the 5 % of F6, before any parasitic.
     - The default stands only until the study, which must find its margin in the unit pair, the sum stage's order and the layout's parasitics. A margin under 5 % is printed and listed as a miss.
     - the energy report, section 4. With every stage at the drive FA_1 draws 1.294 times the kit's extracted fa_1 (energy report run of 2026-12-21 18:02 UTC), no margin, and the miss stands in ``signoff/pending``; its margin on the kit's fa_1 from its SPICE stands there under the specification row


4. Third round
--------------

The first drawn adders changed the plan's template, sizing, layout, studies and order of work. A review of those sections raised rows R9 to R13, all of which held on checking. Table 4 keeps each row with the test or run that covers it. R9's step 8 part is built: the characteriser's budget is measured on a projection that counts CMPR42_1's own changes, and a block with every cell drawn so far is routed. The projection is over the line, so R9 stands in ``signoff/pending`` with that figure and with step 9 (CMPR42_1 and the full block). R11 is covered since FA_4 was built.

.. list-table:: Table 4. Third-round findings
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - R9
     - high
     - The order of work put the characterisation budget and the full block before CMPR42_1, which takes 80 % of the projected characterisation time and is needed for a block that uses every core cell.
     - Step 8 brings the characteriser within its budget on a projection that counts CMPR42_1's own changes and routes a block with every cell drawn so far; step 9 measures CMPR42_1 and routes the full block.
     - in part: the CI run of 2026-12-21 from 18:26 UTC on commit efabed4, whose characterisation stage took 279 s on two cores for the eight cells built (INV_1, INV_4, BUF_2, TIE, HA_1, FA_1, FA_2 and FA_4), whose projection for every core cell at three corners, CMPR42_1 at its 160 single-input changes at every grid point and its 992 case changes, is 22.1 min against 12 min (budgets document, section 2), and whose ``routed`` passed on the block with every row cell drawn so far (routed block document, section 4). The projection is over its line and CMPR42_1 and the full block wait for step 9, so the row stands in ``signoff/pending``
   * - R10
     - high
     - Three rules gave a repaired cell's route, so FA_1 could take a different route under each.
     - One rule: ``lclayout`` for a cell lclayout draws clean, else ``lclayout+repair`` or ``own``, whichever draws less energy by (c) within the delay limit, and ``own`` where the repair cannot make it clean.
     - the study's rows for both routes (energy document, sections 6 and 7), which give each drawing's (c) energy, delay, sites and pin capacitances from one run; ``tests/test_study.py`` (the choice over both routes' drawings, ties in both orders, and HA_1's drawing of least energy in both orders). The second round chose the own route for FA_1 and HA_1, as ``cells.toml`` records with its figures
   * - R11
     - high
     - The carry-bar fault is planted in the repair stage of the lclayout route, so a move of FA_1 to the own route would leave it unplanted and missed.
     - A planted fault whose cell changes route is planted again in the new route's layout stage. FA_4 is drawn by the own route, or its patched build is shown to route.
     - FA_1 moved to the own route in the study's second round, and the ``[[fault]]`` ``fa_1_carry_bar_cut`` in ``signoff/totalizer.toml`` now applies the own route's patch, which leaves out the contacts of the sum stage's carry-bar gates in that route's layout stage and is caught by ``lvs`` in CI's ``signoff run``; ``fa_1_carry_bar_cut_own`` in ``signoff/study.toml`` plants the same patch on the study's drawing. FA_4 is drawn by the own route and passes every check of its own at both corners, and the series-multiplier fault's build redraws the narrowed FA_4 by the own route, which routes in 20 sites, and is caught by ``arcs``, in the ``signoff run`` of 2026-12-21 01:54 UTC and again in the CI run of 2026-12-21 from 02:09 UTC on commit e8473cb (budgets document, section 1)
   * - R12
     - medium
     - FA_4's carry-stage gates have a 1.12 um nfet in one finger beside a 1.68 um pfet in two, so one poly column cannot hold each gate's pair.
     - A gate's nfet and pfet are folded into the same finger count, the larger of the two.
     - ``sizing.fold`` and ``tests/test_sizing.py`` (FA at drive 4 at the first round's unit pair gives two fingers of 0.56 and 0.84 um, pairs folded in both orders, a garbled stage fails); ``tests/test_generator.py`` (a pair of unequal finger counts is refused naming both devices); the folded sum-stage nfets of FA_1_T63_K1, drawn and signed off in the study sign-off, with FA_1_I63_K1's since the own route keeps pin pads clear while routing (energy document, section 11); FA_4, whose three-high stack and output inverters each fold into two fingers of 0.84 um on shared columns, passes ``lvs`` in the ``signoff run`` of 2026-12-21 01:54 UTC
   * - R13
     - low
     - The mirror adder's pull-down has four nodes of odd degree, so each row needs a break, and at a 0.46 um pitch throughout the cell needs more than 16 sites.
     - Columns that share an uncontacted node sit at 0.36 um, contacted ones at 0.46 um. 16 sites stays the aim, and a miss is listed with its figure.
     - ``tests/test_generator.py`` (every candidate's rows break exactly where their odd nodes require, the half adder with the least breaks and each input on adjacent columns); the study's site counts (energy document, section 6). FA_1's sizing takes 18 sites, a miss listed in ``signoff/pending``

5. Fourth round
---------------

The plan changed again for step 8 (FA_2 and FA_4, the characteriser's cost, the small cells and the block with every cell so far). A review of the whole plan, by reading and small calculations from the measured figures, raised rows R14 to R18. Three held and changed the plan, one was refuted by a CI run, and one asks for what the project's own rule forbids. Table 5 keeps each row with the test or run that covers it.

.. list-table:: Table 5. Fourth-round findings
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix in the plan
     - covered by
   * - R14
     - high (refuted)
     - The halved internal-power fault's build runs only the Liberty writer. If the fault's copy held no characterisation records, the writer could not run and the energy check would read an unpatched or missing Liberty, a false catch or a miss.
     - None needed. The fault's copy carries the built records, and a test keeps the energy check failing on a missing Liberty with its path named.
     - ``faults`` in the ``signoff run`` of the CI run of 2026-12-21 from 06:07 UTC on commit 8abb12a, which lists ``internal_power_halved`` as caught with the Liberty's power tables now on the power template (the patch was written again for the writer's new lines); ``tests/test_energy_check.py`` (a missing Liberty fails naming its path)
   * - R15
     - high
     - The 4 min line for the energy check, case pass, reports and datasheets cannot hold CMPR42_1, whose case pass and energy walks come to about 5,450 changes.
     - The case pass runs at the energy report's point, which is also the datasheet point, so its walk at tt gives the energy per operation too. The projection of step 8 counts the case pass, the energy walks and the energy check beside the grid, and table 11 is split again from a measurement at step 9.
     - in part: the projection of the CI run of 2026-12-21 from 06:07 UTC on commit 8abb12a counts every core cell's case pass (CMPR42_1's 992 changes a corner) with the grid, and prints beside it the energy report's walks that CMPR42_1 brings, 1260 s of CPU (budgets document, section 2). The case pass still runs at the grid's middle point and the energy report walks its own changes, so the row stands in ``signoff/pending``
   * - R16
     - medium
     - One largest step over the whole grid, set at the fastest ramp, gives the slow-slew rows many times today's points and saves at most about 27 %.
     - The largest step is max(S, ramp/10) with S set at the fastest ramp, each slew row's saving is recorded, and the main cut comes from running the timing grid for each arc's slowest side state alone, with internal power by side state on a coarser table whose points are all simulated.
     - the step bench of 2026-12-21 from 05:07 UTC (characterisation document, section 2, and ``benches/budget/step_bench.txt``), which holds FA_1's every delay and slew within 1 ps or 1 % and every change's VPWR energy within 1 % at both corners with S = 20 ps, a longest step of 200 ps and ngspice's charge and truncation tolerances tightened, and gives each row's saving; the characterisation stage of the CI run of 2026-12-21 from 06:07 UTC on commit 8abb12a and its runs by cell (budgets document, sections 1 and 2). The side-state walk runs for FA_2 and FA_4 (23 changes a point against 24) and saves nothing for FA_1, HA_1 and INV_1, whose chosen changes with their predecessors make no shorter walk
   * - R17
     - medium
     - The plan named the transmission-gate adder the third attempt at FA_1's row, yet TGFA_1 has no carry-bar node and cannot take FA_1's place, and of FA_1's 13.7 fJ parasitic share 6.3 fJ is input wiring.
     - Only FA_1 candidates with the carry-bar node, measured by the ``energy`` bench, count as attempts. A third round of the study goes after the input wiring and prints each pin's schematic and extracted capacitance. TGFA_1 stays a comparison row.
     - not yet: the study's third round is a later issue of step 8 (``signoff/pending``)
   * - R18
     - medium (not taken)
     - FA_1's specification row is out of reach, so ``signoff/pending`` can never be empty and no release can be cut; the review proposed a second list of measured misses that does not block a release.
     - None. The project keeps one list of what is unmet, and no release is cut while it holds a row. The row's records can go into the lock as ``out_of_reach`` after three attempts.
     - ``signoff/pending``, printed at the end of every CI run


6. Findings after step 8
------------------------

Table 6 keeps each finding raised against the built library after the fourth round, with the test that now covers it.

.. list-table:: Table 6. Findings after step 8
   :header-rows: 1
   :widths: 6 8 32 28 26

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R19
     - high
     - Inner stages sat at k = 1/3 of the sizing rule, leaving FA_1 and HA_1 at the least width.
     - k = 1. Every cell redrawn and characterised again.
     - ``tests/test_sizing.py`` (schematics on the rule)
