Routed block
============

1. Design
---------

The block is the partial-product reduction of a signed 8 by 8 multiplier in the Baugh-Wooley form, and it uses every row cell of the library. ``totalizer_gen.block.reduction`` writes it as structural Verilog of eight generic modules, Yosys maps each module onto one cell, and the OpenROAD flow scripts place and route the result. ``make block`` (``totalizer-gen block``) runs every step into ``build/block/``. Table 1 gives the ports.

.. list-table:: Table 1. Ports of mul8_reduction
   :header-rows: 1

   * - port
     - direction
     - function
   * - ``pp[63:0]``
     - input
     - partial products, ``pp[8 i + j]`` = a[j] b[i] for operands a and b
   * - ``product[15:0]``
     - output
     - a b, two's complement

The products with exactly one sign bit are complemented by INV_1. The form adds a one in columns 8 and 15, and each one is the HI output of its own TIE cell, which joins its column as an ordinary bit. The LO outputs are left open. A Dadda tree reduces every column to two bits, and a ripple adder adds the last two rows: a half adder in column 1, full adders in columns 2 to 14, and in column 15 a half adder on the tie's one and the incoming carry, whose own carry is dropped.

Every product port is driven at drive 2 or more by a cell placed for it, as table 2 gives.

.. list-table:: Table 2. Drivers of the product ports
   :header-rows: 1

   * - bits
     - driver
     - reason
   * - ``product[0]``
     - INV_1, then INV_4
     - pp[0] would otherwise join an input port to an output port
   * - ``product[1]``, ``product[15]``
     - HA_1, then BUF_2
     - the library has no half adder above drive 1
   * - ``product[2]`` to ``product[13]``
     - FA_2
     - the ripple adder's carry chain, each carry driving the next full adder's CIN
   * - ``product[14]``
     - FA_4
     - the last full adder of the chain, whose carry drives the half adder of column 15

No load inside the block calls for drive 4. FA_2 would serve at ``product[14]``, and BUF_2 alone would serve at ``product[0]`` in 1.38 um less row. FA_4 and INV_4 stand there so that the block, and the sign-off check ``routed``, use every row cell.

Each input pin of FA_4 takes 29 to 41 fF, over the 40 fF max_capacitance of a drive-1 output, so the Dadda adder whose carry feeds FA_4 is placed as FA_2 too. Without it the resizer stopped after global routing, unable to buffer that net before a kept pin (RSZ-3006).

The generator names each module by its role, and ``block/cells_map.v`` maps each onto exactly one cell, so the mapped netlist holds every FA_2, FA_4, INV_4, BUF_2 and TIE under the instance name the generator gave it. The flow marks those 19 instances dont_touch before its first resizer step. Table 3 gives the cells of the mapped netlist, which a unit test counts before placement.

.. list-table:: Table 3. Cells of the mapped netlist
   :header-rows: 1

   * - module
     - cell
     - count
     - use
   * - ``full_adder``
     - FA_1
     - 35
     - Dadda stages
   * - ``full_adder_chain``
     - FA_2
     - 13
     - ripple adder, columns 2 to 13, and the Dadda adder whose carry feeds FA_4
   * - ``full_adder_port``
     - FA_4
     - 1
     - ripple adder, column 14
   * - ``half_adder``
     - HA_1
     - 8
     - 6 in the Dadda stages, 2 in the ripple adder (columns 1 and 15)
   * - ``inverter``
     - INV_1
     - 15
     - 14 complemented products, one on the path of ``product[0]``
   * - ``inverter_port``
     - INV_4
     - 1
     - ``product[0]``
   * - ``buffer``
     - BUF_2
     - 2
     - ``product[1]`` and ``product[15]``
   * - ``tie``
     - TIE
     - 2
     - the ones of columns 8 and 15

1.1 TIE against folding
~~~~~~~~~~~~~~~~~~~~~~~

Each constant one can instead be folded into its column, because x + 1 gives a sum of !x and a carry of x. The first block did so, and ``reduction.build(8, constants="fold")`` still writes that tree with the same port drivers. Table 4 gives both trees, with their areas from the cells' LEF sizes.

.. list-table:: Table 4. The constant ones tied and folded
   :header-rows: 1

   * - form
     - cells
     - area
   * - tied (the block)
     - 77: 35 FA_1, 13 FA_2, 1 FA_4, 8 HA_1, 15 INV_1, 1 INV_4, 2 BUF_2, 2 TIE
     - 2625.64 um²
   * - folded
     - 81: 34 FA_1, 13 FA_2, 1 FA_4, 15 HA_1, 15 INV_1, 2 INV_4, 1 BUF_2
     - 2719.48 um²

The tied tree is 4 cells and 93.84 um² (3.5 %) smaller, although it holds two TIE cells (15.01 um²). Folding column 8's one sends a bit up into column 9, which then holds 7 bits where the tied tree's holds 6, and the Dadda stages take 15 half adders where the tied tree takes 8. The figures are counts of the two generated trees, and the folded tree was not placed or routed.

2. Platform
-----------

``make block`` writes an OpenROAD flow platform into ``build/platform/`` from the committed LEF and tt Liberty of the listed cells, their built GDS, and the kit's ``sky130_fd_sc_hd__nom.tlef`` technology LEF. The layer map and layer resistances are copied at run time from the flow's own sky130hd platform. Table 5 gives the settings.

.. list-table:: Table 5. Platform and flow settings
   :header-rows: 1

   * - item
     - value
   * - site
     - ``totalizer_12t``, 0.46 by 4.08 um
   * - tracks
     - li1 at x = 0.23 + 0.46 k and y = 0.17 + 0.34 k um, met1 at 0.17 + 0.34 k um both ways, met2 to met5 as the kit's hd cells use them
   * - rails
     - met1 follow-pins, 0.48 um, with met4 and met5 straps
   * - routing layers
     - met1 to met5; signal pins are reached on li1 through mcon
   * - taps
     - TAP at the same sites of every row, the fewest a row needs, with the free sites shared so that each row end gets half the share of a stretch between two taps (``block/taps.py``, placed by ``block/tap_rows.tcl`` as the flow's tap step)
   * - fill
     - FILL1 and FILL2 in every gap left after routing (the flow's filler step), so no gap of one or two sites splits the nwell (rule nwell.2a)
   * - kept instances
     - dont_touch on every FA_2, FA_4, INV_4, BUF_2 and TIE instance, set before the floorplan's ``repair_timing`` (``block/keep.tcl``)
   * - core
     - whole rows and sites at a cell utilisation of 0.5, its lower left corner on the row and site grid, 10.12 um of margin at the sides and 12.24 um at top and bottom for the pins
   * - seed
     - ``OR_SEED`` = 1; every other step of the flow is deterministic
   * - cores
     - ``NUM_CORES`` from the machine's cores

The resizer runs at every step where the flow calls it: ``repair_timing`` in the floorplan, ``repair_design`` after global placement, ``repair_timing`` after the clock step, and ``repair_design`` and ``repair_timing`` after global routing. Port buffering runs on the outputs only (``buffer_ports -outputs``). The block's timing is not judged, and its constraints are a virtual clock of 10 ns with no input or output delay.

Four steps are not run, and the build prints a line for each. Each partial-product input drives one cell input, so input buffering would relieve no load; ``buffer_ports -inputs``, tried in an OpenROAD session on the global placement of the run of section 4, put 62 BUF_2 (465.45 um², 23 % of the logic) in front of them. Each TIE drives one adder input, so ``repair_tie_fanout`` has nothing to split. The block has no clock, so clock tree synthesis is replaced by a line saying so (``block/no_clock.tcl``). The library has no antenna diode, so antenna repair is not run. The detailed router's own antenna check is still run, and reported no violation in the run of section 4.

Global connection passes over dont_touch instances (OpenROAD's ODB-0383), which left the supply pins of the 18 kept instances open in a trial run, and LVS in ``routed`` failed on it. The platform's supply script therefore lifts the flag while the supplies are joined and sets it again after.

3. Checks
---------

Table 6 gives the checks of the block, in the order ``make block`` and ``make test`` run them. The build stops at the first that fails.

.. list-table:: Table 6. Checks
   :header-rows: 1

   * - check
     - judges
   * - master count (``tests/test_block.py``)
     - the mapped netlist holds the cells of table 3 and no other, and its FA_2, FA_4, INV_4, BUF_2 and TIE instances are exactly those the generator named; ``make block`` prints the count and fails on a cell outside the library
   * - gate-level simulation of the mapped netlist (``tests/test_block.py`` and ``make block``, Icarus Verilog, the library's Verilog models with their specify delays)
     - all 65,536 operand pairs, the partial products formed in the testbench, against a b, read 20 ns after each change
   * - routed netlist against the mapped one
     - every mapped instance is still there, and no kept instance has changed its cell. Instances the resizer added or resized are listed by cell and name, and the routed netlist may hold only the library's cells
   * - tap spacing, after the tap step and after fill
     - every TAP placed, at most 28 um between two taps in a row and 14 um from a row end to its first tap
   * - filled rows
     - every site of every row covered by a cell after fill
   * - gate-level simulation of the routed netlist
     - as for the mapped netlist
   * - ``routed`` in ``signoff run``
     - the block uses every row cell as now drawn, its GDS passes DRC (KLayout and Magic) and LVS

4. Results
----------

Table 7 gives the figures of ``totalizer-gen block`` run on cores 2 to 7 from 2026-12-21 17:58 UTC on the working tree of the sizing rule's change, as it and the flow's logs printed them, and the ``routed`` check of the ``signoff run`` of 18:24 UTC on the same build.

.. list-table:: Table 7. The block
   :header-rows: 1

   * - item
     - value
   * - core
     - 71.76 by 73.44 um, 18 rows of 156 sites
   * - logic cells
     - 77 (table 3), 2625.64 um², 50 % of the core (the flow's floorplan reports an effective utilisation of 0.498)
   * - TAP
     - 54, three a row at sites 26, 77 and 130
   * - tap spacing
     - 23.92 um at most between taps and 11.96 um at a row end, after the tap step and after fill
   * - fill
     - 63 FILL1 and 646 FILL2, every site covered
   * - instances
     - 840 in the final odb
   * - detailed route
     - 4 iterations, 9 violations after the first and none after the last, 3120 um of wire, 723 vias
   * - resizer
     - nothing added, resized or removed (section 4.1)
   * - gate-level simulation
     - 65,536 pairs, none wrong, for both netlists
   * - ``routed``
     - every row cell used, LVS and DRC in Magic and KLayout passed
   * - time
     - 78 s from the generator to the routed GDS and the second simulation, the flow on 6 cores

The tap plan's 23.92 um is 52 sites between two taps and its 11.96 um is 26 sites, as the hand calculation gives for 153 free sites shared over three taps. In that run ``routed`` passed all 14 of its items, one use for each of the 11 row cells, LVS and DRC in Magic and KLayout.

4.1 The resizer
~~~~~~~~~~~~~~~

Every resizer step ran and changed nothing, as the flow's logs of the same run give. ``repair_timing`` found no setup violation in the floorplan, and no setup or hold violation after the clock step or after global routing. ``repair_design`` resized no cell and inserted no buffer after global placement or after global routing. ``buffer_ports -outputs`` inserted no buffer, because every output's driver is a kept instance (RSZ-0084 for each of the 16 outputs). The routed netlist therefore holds the same 77 instances as the mapped one, and each later stage's hook found all 19 kept instances still marked dont_touch.

4.2 Against the kit's cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same 77 cells taken from the kit's hd library (fa_1, fa_2, fa_4, ha_1, inv_1, inv_4, buf_2 and conb_1 for TIE) would cover 1201.15 um² by the sizes in its LEF, so the block's logic takes 2.19 times the kit's area. The template's height of 4.08 um against the hd cells' 2.72 um gives 1.5 times, and the adders' inner stages, sized at the drive by the sizing rule where the kit's keep them narrow, give most of the rest. This is a calculation from the two LEF files, and the kit's cells were not placed or routed for it.
