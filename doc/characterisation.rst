Characterisation
================

1. Method
---------

Every listed cell with an output is characterised on the netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``), with the kit's models from ``libs.tech/combined/sky130.lib.spice``, at the two corners of the specification. ``totalizer-gen characterise`` (``make characterise``) writes one record a cell and corner to ``build/char/CORNER/CELL.json``, and ``totalizer-gen views`` (``make liberty``) writes the Liberty of each corner and each cell's Verilog from those records. Table 1 gives the corners, which are read from the specification's limits file.

.. list-table:: Table 1. Corners
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
   * - tt_025C_1v80
     - tt
     - 1.80 V
     - 25 C
   * - ss_100C_1v60
     - ss
     - 1.60 V
     - 100 C

At ss and 1.6 V the cells are slower at 25 C and at -40 C than at 100 C (temperature inversion), so ss_100C_1v60 does not bound their delay at lower temperatures. No cold corner is characterised.

Table 2 gives the measurement conventions, which are written into the Liberty header.

.. list-table:: Table 2. Conventions
   :header-rows: 1

   * - item
     - value
   * - delay
     - 50 % of the input to 50 % of the output
   * - slew
     - 20 % to 80 %, slew derate 1.0
   * - input waveform
     - straight ramp from rail to rail, lasting the slew divided by 0.6
   * - grid
     - 5 slews, 0.01 to 1.5 ns, by 5 loads, 0.5 to 40 fF times the drive, both geometric, rounded to 5 significant figures. The size was fixed from the measurement in the budgets document, section 2
   * - datasheet point
     - the middle of both axes, 0.12247 ns and 4.4721 fF times the drive, a grid point at any odd size
   * - output load
     - the grid's load on every output at once
   * - wells
     - VPB tied to VPWR and VNB to VGND, so well currents count in VPWR
   * - time step
     - largest step 0.99 times a tenth of the input ramp, held between 20 and 200 ps, with ngspice's charge tolerance at 1e-18 C (from 1e-14 C) and its truncation factor at 1 (from 7), so that the step shrinks on every edge and grows where the cell is still. The step bench of section 2 sets the three figures. The factor of 0.99 keeps every ramp off a whole number of largest steps, at which ngspice 45 stopped with "timestep too small" a few ulps short of a ramp's end (FA_2 at tt_025C_1v80, 1.5 ns slew, 26.75 fF)
   * - crossings
     - each output crossing is the root of the cubic through the four samples around it, or the straight line's where there are no four. Input crossings, on straight ramps, take the straight line
   * - simulator
     - ngspice 45 in batch mode, one thread (``set num_threads=1``), one run folder a session

2. Sessions
-----------

Each corner's work is dealt among as many ngspice sessions as there are workers, largest first by an estimate of simulated time over largest step times devices, and every session loads the models once. A session holds several cells. Every cell's circuit, on its walk, sits in its own branch of an ``.if`` on a parameter, and the control script selects a branch with ``alterparam`` and ``reset`` before that cell's transients, so each transient simulates one cell alone. With an ``.if`` in the deck, ngspice 45 keeps every model of the kit instead of dropping the unused ones, and some of the kit's unused resistor and capacitor models name parameters that neither the tt nor the ss section defines. A session of several cells therefore sets those 89 names to 0 first (``characterise/switch.py``). No model that a cell uses reads them, which ``tests/test_sessions.py`` checks against the kit's files for both corners. In a probe of 2026-12-21 a transient of INV_1 or FA_1 switched in this way wrote waveforms identical byte for byte to those of a deck holding that cell alone.

A transient walks an Eulerian circuit over every change of a single input (2 changes for INV_1, 24 for a three-input cell, 160 for a five-input one), so every output change of every side state is measured. Each change holds a window of the full ramp plus 2 ns plus 100 ns per pF of load divided by the drive, since a cell's loads scale with its drive (1 ns left FA_1 at ss_100C_1v60 10 % short of its rail after A fell with CIN high). At the end of its window every output must lie within 5 % of the supply of the value that the cell's function gives, or the session fails naming the change, so a window too short for a slow corner, or a netlist that does not do what its function says, stops the build.

The grid is run in two rounds. The first walks every single change at the nine points of the power template (the first, middle and last slew by the first, middle and last load) and runs each cell's case pass and leakage. For every arc and edge it then takes, at each template point, the change with the greatest delay and the change with the greatest output slew. The second round walks the other sixteen points through those changes alone, each after the change that precedes it in the full walk, so that the charge left on floating inner nodes is as it was there, and where the walk is not at that predecessor's start every differing input moves at once. A cell whose chosen changes make a walk no shorter than the full one takes the full walk in the second round too. Without the predecessor, HA_1's A falling with B high took 273.4 ps at the fastest slew and a light load against 281.2 ps in the full walk, since its sum stage holds charge from the change before.

Every control script announces each run and prints ngspice's elapsed time after the model load and after each run. A session's folder (``build/char/CORNER/firstN`` or ``secondN``) keeps its deck, log, waveforms and ``timing.json``. Waveforms are written with ``wrdata`` and measured in Python. A crossing that is not there, a waveform line that does not parse, an ngspice error line, a non-zero exit, and a control script that stops before its last line each fail the run, naming the corner, the deck and the cell and run it was in, and none of them gives a zero.

Jobs go to a ``concurrent.futures`` thread pool sized to the cores. ``totalizer-gen characterise --scheduler ADDRESS`` sends the same jobs to a running dask.distributed scheduler, and a scheduler that can't be reached fails with its address named before anything is written. Without the option nothing of dask is imported.

The step bench (``benches/budget/step_bench.py``) runs FA_1's whole grid at both corners at the characteriser's largest step, at a tenth of it, and at the rule it replaced (a tenth of the ramp, at most 10 ps, ngspice's own tolerances). It reports the greatest difference of every delay, slew and energy between the first two runs, change by change. Delays and slews must lie within 1 ps or 1 %, whichever is larger, and the energy each change draws from VPWR within 1 %. Its internal energy, which is the supply energy less the load's C V\ :sup:`2` and leakage, is printed beside it and not judged. Where a change puts nearly all of its energy into the load, its internal energy is near zero, and no step tried held it within 1 % of itself (FA_1's B rising alone at 13 fF drew 0.02 fJ of internal energy out of 43 fJ). The run of 2026-12-21 from 05:07 to 05:12 UTC passed at both corners (``benches/budget/step_bench.txt``). The greatest delay difference was 0.59 ps against a limit of 6.2 ps, the greatest slew difference 1.15 ps against 1.24 ps (FA_1's SUM falling at 0.43 ns and 4.5 fF at ss_100C_1v60), and the greatest energy difference 0.004 fJ against 0.010 fJ. Against the rule before, delays moved by at most 0.58 ps and slews by at most 1.08 ps. Internal energies moved by up to 0.005 fJ against either run, up to 13.6 times 1 % of their own value, on a change of FA_1 whose internal energy is near zero (B rising with A and CIN low, 0.02 to 0.06 fJ).

Four settings were tried in the same bench on rows of the tt grid before this one was chosen. Table 3 gives them, with the time that FA_1's five slew rows at tt took in one session on one core for each.

.. list-table:: Table 3. Largest step settings tried on FA_1 (step bench, 2026-12-21, tt_025C_1v80)
   :header-rows: 1

   * - largest step
     - tolerances
     - result against a tenth of the step
     - FA_1's five rows, one core
   * - 0.99 times a tenth of the ramp, at most 10 ps (the rule before)
     - ngspice's own
     - reference for the others
     - 235 s
   * - the same, at least 5 ps
     - ngspice's own
     - delays and slews within their limits, the supply energy not compared in that run; at least 7.5 or 10 ps, the fastest row's supply energy was 1.7 to 3.0 times its limit
     - 191 s
   * - 0.99 times a tenth of the ramp, 5 to 200 ps
     - charge 1e-18 C, truncation factor 1
     - within every limit on rows 0, 2 and 4
     - 166 s
   * - 198 ps throughout
     - charge 1e-18 C, truncation factor 1
     - delays and slews within their limits, the fastest row's energy 1.8 times its limit
     - 110 s
   * - 0.99 times a tenth of the ramp, 20 to 200 ps (chosen)
     - charge 1e-18 C, truncation factor 1
     - within every limit over the whole grid at both corners
     - 133 s

With ngspice's own charge tolerance, a largest step of 250 ps on the slowest row moved slews by up to 240 times their limit against a run at 1 ps, even with the truncation factor at 1, since the truncation error then never held the step on an output edge (probe of 2026-12-21). On the 0.12 ns row at 0.5 fF and a 10 ps step, the straight-line crossing put FA_1's 20 to 80 % times up to 1.07 ps from a run at 2 ps, and the cubic crossing within 0.37 ps.

3. Tables
---------

The delay of an arc (input, output, output edge) at a grid point is that of the slowest side state measured there, so the Liberty carries no ``when`` on timing. The slew table holds the largest slew over the same side states, which need not be the slowest delay's. Every entry is simulated at its grid point. Interpolation between grid points is not checked, and it gives less than the simulated delay by more than 5 % at some points, most for INV_1 and INV_4 between the two largest slews, where their delay is not monotonic in slew.

Internal energy follows the plan's table 7 and finding R2. For each change, the energy drawn from VPWR over its window is reduced by C V\ :sup:`2` of the load of every output that rises, and by leakage over the window (the mean of the start and end states' leakage). What is left is shared equally among the outputs that switch and stored in each one's table for that input, side state (``when``) and edge, so the tables of one change add up to its measured internal energy. Internal power is kept on the power template only, where every side state was walked, so the Liberty's power tables are 3 by 3 (``power_3x3``, and ``power_inputs_3`` for an input alone) against 5 by 5 for timing, and every entry of either is simulated. A change that switches no output is stored in the input pin's own table, taken at the middle load. Energies are in pJ (pF times V squared).

Leakage is the VPWR power of a separate instance of the cell, held at each input state by DC sources, from an operating point in the case session, and stored as ``leakage_power`` with ``when``. Pin capacitance is the charge that the input's source delivers over its window, divided by the supply, at the datasheet point, as the mean over the side states, for the rise and the fall apart. ``capacitance`` is the mean of the two.

4. Energy check
---------------

``totalizer-gen check energy`` (``make energy-check``) reads every internal-power table back from the written Liberty files in ``build/lib`` and compares two entries of each, at the datasheet point (the middle of both indices) and at the middle slew and lightest load, with its change simulated again by a deck of the check's own. The side inputs and the start state are taken from the Liberty's ``when`` and function, the edge of the related pin from the function. Each cell at each slew and load of the checks gets one subcircuit deck, walking with the characteriser's windows for the cell's drive, (``build/energy_check/CORNER/walkN.cir``) holding its own supply, input sources that walk every single change in the characteriser's order one window apart, the cell and the loads, and each table's change is measured at its place in that walk. The walk matters for the mirror adder, whose floating stack nodes carry charge from one change to the next. Started from a settled state instead, FA_1's B to SUM rise with A and CIN low drew -0.53 fJ of internal energy against the table's -0.37 fJ, and -0.20 to -1.20 fJ after each other single change tried before it, so the first energy check after the study's second round failed three tables, by 9 to 190 %, while every table of INV_1 agreed to 0.01 %. Walked as the characteriser walks, every table agreed within 0.21 % (check of 2026-12-20 21:42 UTC). The check's transient takes the characteriser's charge and truncation tolerances (section 2), because with every stage at the drive two entries whose internal energy is near zero moved by more than 5 % under ngspice's own (FA_4's B to SUM rise with A and CIN high at ss and 2 fF, 0.0520 fJ against the table's 0.0426 fJ, and 0.0412 fJ with the tighter tolerances). The corner's session includes every walk deck and runs them in one transient, so the models are loaded once a corner, and the two corners run in parallel. The simulated internal energy follows the rule of section 3, with the leakage read back from the Liberty. A table passes when it lies within 5 % of the simulation. A Liberty file that is missing, holds no internal-power table or cannot be parsed fails the check.

The planted fault ``internal_power_halved`` (``tests/faults/internal_power_halved.patch``) halves INV_1's A to Y rise table in the Liberty writer. Its build rewrites the Liberty from the stored records only, and the energy check is its command.

5. Case pass
------------

The case pass runs at the datasheet point, in one session a cell and corner, and walks every ordered pair of distinct input vectors, several inputs changing together where the pair asks it. It picks the worst and best case of each output edge by the lab's method (ECE334 Lab 3, section P2(a)). A change is classed by the network that conducts at its end in the stage that drives the output. The network's resistance is the sum of 1/W over series devices, combined as conductances over parallel ones, from the sized widths. The worst case ends on the highest resistance, a deeper series path counting as worse at a tie, and the best on the lowest. Networks equal in both are returned together. Each pick is returned as its network with every change that ends on it and each change's simulated delay (50 % of the inputs, which switch together, to 50 % of the output). The simulated slowest and fastest changes are printed beside the picks, in ``build/char/CORNER/CELL.cases.txt`` and on the console.

For INV_1 each edge has one network and one change, so worst and best coincide. At the datasheet point the fall takes 73.0 ps at tt and 105.0 ps at ss, and the rise 158.4 ps and 226.9 ps (``make characterise``, 2026-12-20).

For a cell with inner stages the stage that drives the output is an inverter, so every change of an edge ends on the same network. Classing the inner stages comes with HA_1 and FA_1, and stands in the pending list until then.

6. The lab's AOI21
------------------

The lab's AOI21 (Y = !(A + B C), ``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8`` at L = 0.5 um, widths 5, 10, 10 and 30, 30, 30 um by the sizing rule, 1.5 pF) was walked through all 56 ordered changes at tt, with 60 ps input slews, by ``totalizer-gen report lab`` on 2026-12-20. Table 4 gives the picks. Vectors are written as A B C.

.. list-table:: Table 4. AOI21 picks by the lab's method
   :header-rows: 1

   * - pick
     - network (sum of 1/W per um, depth)
     - changes ending on it, simulated 50 % delay
     - lab's pattern
   * - worst fall
     - B-C (0.2, 2), beating A alone (0.2, 1) at the tie
     - 000 to 011 1366.9 ps, 001 to 011 1317.4 ps, 010 to 011 1331.9 ps
     - 001 to 011 (a = 0, c = 1, b rising)
   * - best fall
     - A | B-C (0.1, 2)
     - 000 to 111 680.7 ps, 001 to 111 671.0 ps, 010 to 111 678.6 ps
     - 000 to 111 (all rising together)
   * - worst rise
     - A-B and A-C, tied (0.0667, 2)
     - to 001 from 011, 100, 101, 110, 111: 2353.4, 2247.2, 2263.1, 2337.5, 2360.6 ps; to 010 from the same: 2405.0, 2225.0, 2299.4, 2336.6, 2413.0 ps
     - 011 to 001 (c = 1, b falling)
   * - best rise
     - A-(B | C) (0.05, 2)
     - to 000 from 011, 100, 101, 110, 111: 1766.2, 1673.6, 1695.8, 1749.5, 1776.8 ps
     - 100 to 000 (b = c = 0, a falling)

Each of the lab's four patterns is among the changes returned for its pick, which ``tests/test_cases.py`` requires. The simulated extremes are other changes in three of the four cases. Table 5 sets them beside the lab's patterns.

.. list-table:: Table 5. Simulated extremes beside the lab's patterns
   :header-rows: 1

   * - edge
     - lab's pattern
     - simulated slowest
     - simulated fastest
   * - fall
     - worst 001 to 011, 1317.4 ps; best 000 to 111, 680.7 ps
     - 000 to 011, 1366.9 ps
     - 001 to 111, 671.0 ps
   * - rise
     - worst 011 to 001, 2353.4 ps; best 100 to 000, 1673.6 ps
     - 111 to 010, 2413.0 ps
     - 100 to 000, 1673.6 ps

The resistance model leaves out the charge that the starting vector leaves on the node between series devices, and the coupling of the switching gates to the output. Neither effect was separated in this run. In this run A alone rising (000 to 100, 1338.6 ps) is slower than B rising with C = 1 (001 to 011, 1317.4 ps), although B-C is the deeper network. 001 to 111 is faster than 000 to 111, and 111 to 001 slower than 011 to 001. The plan's probe (architecture section 6) found the same three orders with other input edges (1537 against 1238 ps, 724 against 782 ps, 2683 against 2606 ps). Its fourth, 011 to 000 faster than 100 to 000 (2030 against 2066 ps), is reversed here (1766.2 against 1673.6 ps). The gaps are a few percent and differ between the two benches, so a pick made from the simulated extremes would move with the bench, while the network picks do not.

7. Lab comparison
-----------------

``totalizer-gen report lab`` (``make lab``, in every CI run) simulates the lab's unit inverter (Wn = 1, Wp = 3, L = 0.5 um) at 0.3 pF and the AOI21 at 1.5 pF, and prints the 10 to 90 % output transitions beside the lab's figures (ECE334 Lab 3, sections L1 and L2). They are compared only and set no pass mark. Table 6 gives the run of 2026-12-20.

.. list-table:: Table 6. Lab comparison, tt, 1.8 V, 25 C, 60 ps input slews
   :header-rows: 1

   * - circuit
     - case
     - pattern
     - simulated
     - lab
     - ratio
   * - unit inverter, 0.3 pF
     - tr
     - 1 to 0
     - 3785 ps
     - 3906 ps
     - 0.969
   * - unit inverter, 0.3 pF
     - tf
     - 0 to 1
     - 2465 ps
     - 2397 ps
     - 1.028
   * - AOI21, 1.5 pF
     - worst fall
     - 001 to 011
     - 2392 ps
     - 2078 ps
     - 1.151
   * - AOI21, 1.5 pF
     - best fall
     - 000 to 111
     - 1196 ps
     - 1092 ps
     - 1.095
   * - AOI21, 1.5 pF
     - worst rise
     - 011 to 001
     - 4104 ps
     - 4150 ps
     - 0.989
   * - AOI21, 1.5 pF
     - best rise
     - 100 to 000
     - 3029 ps
     - 3231 ps
     - 0.938

The lab does not state its input edges, and its figures come from its own reference extraction, so agreement within about 15 % is what can be expected.

8. Tie and fill cells
---------------------

TIE holds HI at VPWR through a pfet whose gate HIb is held low by a diode-connected nfet, and LO at VGND through an nfet whose gate LOb is held high by a diode-connected pfet, so no gate is tied to a rail. It has no input, and so no timing arc, internal power or pin capacitance. What a user needs of it is the load each output can drive and its leakage. ``totalizer-gen characterise`` gives it a session of its own at each corner (``characterise/tie.py``, in ``build/char/CORNER/tie/TIE``) on the extracted netlist, after the logic cells, and writes its record to ``build/char/CORNER/TIE.json`` with ``"kind": "tie"``. ``totalizer-gen characterise TIE`` runs it alone and leaves the logic cells' session folders as they are.

Table 7 gives what the session measures. Each figure comes from its own copy of the cell in the same deck.

.. list-table:: Table 7. Tie cell measurements
   :header-rows: 1

   * - figure
     - method
   * - level
     - operating point with the outputs open. An output further than 1 % of the supply from its rail fails the session
   * - resistance
     - 1 uA drawn from HI and driven into LO by current sources, at DC. The resistance is the output's drop from its rail over that current. The drop stays under 20 mV, where the output device is in its linear region
   * - transition
     - each output drives a capacitor that ``.ic`` starts at the other rail, the other output open, and the 20 to 80 % time is measured as in section 1. The loads are 5 fF to 640 fF, doubling, each run for 0.5 ns plus 200 ns per pF with a largest step of a 2000th of that
   * - max_capacitance
     - the load at which the transition reaches the library's ``default_max_transition``, 1.5 ns, on a straight line between the two loads around it. The transitions must rise with load, and a limit outside the loads fails rather than being extrapolated
   * - leakage
     - VPWR power of a copy with the outputs open and VPB on the same supply, at DC, with ngspice's current tolerance at 1e-15 A

The transition limit is the grid's slowest slew, 1.5 ns, because every input of the library is characterised up to that slew and no further, so a net driven by TIE stays inside the tables of the cells it feeds. The kit's ``conb_1`` states 1 ns. The transition grows in proportion to the load, so at 1 ns each limit would be two thirds of the figure below.

Every device of TIE rests with no voltage across it, drain to source and at each junction, so its leakage in the kit's models is zero apart from the wells, which the extracted netlist does not hold. The operating point reads a few 1e-17 A from VPWR, of either sign, which is rounding in the solution. A reading within 1e-15 A times the supply of zero is written to the record and the Liberty as that bound (``leakage_resolved`` false), and a reading more negative than it fails.

The Liberty cell carries the area from the LEF, the four supply pins as every logic cell does, one ``leakage_power`` without ``when``, and each output with ``function`` "1" or "0", its ``max_capacitance`` and ``max_transition``. The Verilog model assigns ``1'b1`` and ``1'b0`` and has no ``specify`` block. Table 8 gives the figures of the run of 2026-12-21 from 07:53:05 UTC (``totalizer-gen characterise TIE --workers 2``, 11.1 s for both corners on two cores).

.. list-table:: Table 8. TIE figures
   :header-rows: 1

   * - figure
     - tt_025C_1v80
     - ss_100C_1v60
   * - HI resistance at 1 uA
     - 10.49 kOhm
     - 15.77 kOhm
   * - LO resistance at 1 uA
     - 2.300 kOhm
     - 3.900 kOhm
   * - HI ``max_capacitance``
     - 57.56 fF
     - 36.20 fF
   * - LO ``max_capacitance``
     - 203.04 fF
     - 118.73 fF
   * - leakage (bound)
     - 1.8e-6 nW
     - 1.6e-6 nW

Both outputs sat on their rails to within 3 pV in that run. HI is the weaker output because its pfet is the library's high-threshold device at the unit width of 0.42 um. Table 9 gives the 20 to 80 % times of the same run at each load.

.. list-table:: Table 9. TIE transitions (ns)
   :header-rows: 1

   * - load
     - HI, tt
     - LO, tt
     - HI, ss
     - LO, ss
   * - 5 fF
     - 0.1382
     - 0.0397
     - 0.2196
     - 0.0682
   * - 10 fF
     - 0.2678
     - 0.0766
     - 0.4248
     - 0.1311
   * - 20 fF
     - 0.5268
     - 0.1503
     - 0.8352
     - 0.2570
   * - 40 fF
     - 1.0450
     - 0.2978
     - 1.6560
     - 0.5088
   * - 80 fF
     - 2.0813
     - 0.5927
     - 3.2976
     - 1.0124
   * - 160 fF
     - 4.1538
     - 1.1826
     - 6.5808
     - 2.0197
   * - 320 fF
     - 8.2990
     - 2.3625
     - 13.1472
     - 4.0341
   * - 640 fF
     - 16.5894
     - 4.7221
     - 26.2799
     - 8.0629

Each transient is compared with a second simulation at one point, each output's tt limit. A DC sweep of the output over the rails, on the same netlist, gives the current I(V) that the output sources or sinks with its gate at rest, and the quasi-static 20 to 80 % time is C times the integral of dV / I(V) over that range. Table 10 gives a probe of 2026-12-21 from 07:52:26 UTC on the extracted netlist, which ran the ladder again and then one transient at each limit with the sweeps.

.. list-table:: Table 10. Transition at the tt limit against the quasi-static charging time
   :header-rows: 1

   * - output
     - load
     - transient
     - quasi-static
     - ratio
     - R C ln 4
   * - HI
     - 57.56 fF
     - 1.5000 ns
     - 1.4332 ns
     - 1.047
     - 0.837 ns
   * - LO
     - 203.04 fF
     - 1.5000 ns
     - 1.3719 ns
     - 1.093
     - 0.648 ns

The transient at the interpolated limit gives the limit itself to four figures, so the straight line between two loads a factor of two apart is exact enough. The transient is slower than the quasi-static time because the output's edge pushes the held gate through the output device's gate-drain capacitance, and the diode-connected device restores it only by subthreshold current. In the probe HIb rose from 0 to 0.120 V and LOb fell from 1.800 to 1.597 V, and neither had recovered at the end of its window (12 ns and 41 ns). The resistance at the rail gives no estimate of the edge (R C ln 4 in table 10), because the output device is saturated over most of the swing. ``tests/test_tie.py`` runs the same comparison on the schematic (``cells/TIE.spice``) at every test run, where the gates carry less capacitance and the ratios were 1.054 for HI and 1.138 for LO (test run of 2026-12-21 07:44:42 UTC), and requires a ratio from 1.0 to 1.2. HI and LO differ by 3.5 times at equal load, so a swapped edge or a factor of 2 falls outside. The same tests require the resistance to match the swept current at 1 uA within 1 %, and the leakage reading to lie within its bound.

In a sign-off run of 2026-12-21 07:53:21 UTC (logic, liberty and arcs, on a copy of the configuration listing TIE, FILL1 and FILL2 with the Liberty of the run above), the logic check simulated TIE's one state at both corners and found HI and LO at the levels that the Verilog and the Liberty function give. The liberty check passed its pins, area and function and found no arc missing. The arcs check had no arc of TIE to simulate and noted it, so its ``max_capacitance`` and leakage are not simulated by sign-off. ``totalizer-gen bench tie`` simulates them again under signoff, with the characteriser's deck on signoff's netlist and models at the corner that signoff sets, and reads the limits from ``lib/totalizer__CORNER.lib`` (``--lib`` names another folder). It checks that the written figures hold, while the method itself is checked by the tests above. It prints each output's level with 1 uA drawn, as a share of the supply (``hi_level_share``, ``lo_level_share``), its 20 to 80 % time at the Liberty's ``max_capacitance`` over the Liberty's ``max_transition`` (``hi_transition_over_limit``, ``lo_transition_over_limit``), its resistance in kOhm, and the size of the leakage reading over ``cell_leakage_power`` (``leakage_over_liberty``).

FILL1 and FILL2 hold no device, and like TAP carry only their area from the LEF and the VGND and VPWR supply pins in the Liberty, and no Verilog model. ``totalizer-gen bench fill`` counts the devices in signoff's netlist of a fill (``devices``) and prints the current that VPWR gives it at DC (``supply_na``, in nA). The library's sign-off configuration names this bench for TAP, FILL1 and FILL2 as the stated bench that stands in for logic and arcs of a cell with no logic, with rows of no device and at most 1 pA from VPWR, and the tie bench with rows on TIE's levels at 1 uA, its transition at each ``max_capacitance`` within 5 % of ``max_transition``, and its leakage reading under the Liberty's bound. In the ``signoff run`` of the CI run of 2026-12-21 from 08:09 UTC on commit a4eef0b every one of those rows passed at both corners, logic passed TIE at both corners, and arcs noted that TIE has no arc to simulate.

The energy check of section 4 finds no internal-power table in TIE, TAP, FILL1 or FILL2 and names them in a note line, since none has an input. A cell with an input but no internal-power table fails the check. The check of 2026-12-21 from 07:45:43 UTC passed 504 of 504 table entries with TIE in the library.
