# Energy probes for the second plan review

Three cases raised by a reviewer of the plan were simulated in ngspice 45 with the kit's models (`libs.tech/combined/sky130.lib.spice`, corner tt) at 1.8 V and 25 C. The runs were made on Sat Dec 19 2026 between 21:18 and 21:35 UTC, as `date` gave it, and each figure below names the deck and the command that made it. Every run used one ngspice thread (`set num_threads=1` in the run folder's `.spiceinit`) and its scratch files were kept in a run folder of its own outside the repository.

## 1. Testbench

The full-adder testbench (`walk56.py`) drives A, B and CIN from ideal sources with 50 ps linear ramps (0 to 100 %), loads COUT and SUM with 5 fF each, and walks an Eulerian circuit of the eight input vectors, so every one of the 56 ordered pairs of distinct vectors is applied exactly once in one transient. Each vector is held for 2 ns. The energy of a change is integrated over its whole window, from the start of its ramp to the start of the next one, with `.meas tran ... integ` on behavioural sources that carry each source's delivered power (-v i, because ngspice gives a source that delivers current a negative i). Body terminals are tied to their rails, so well and substrate currents are counted in VPWR.

Table 1 gives the three definitions of energy per operation that are reported. Each is the mean over the 56 changes.

Table 1. Definitions

| label | energy per change                                                                                              |
|-------|----------------------------------------------------------------------------------------------------------------|
| (a)   | energy drawn from VPWR                                                                                         |
| (b)   | (a) plus the net energy delivered by the three input sources (the plan's definition, section 8)                |
| (c)   | (a) plus, for every input that rises in the change, 1.8 V times the charge its source delivers (the reviewer's) |

The energy integration was checked against a hand calculation in `rc_check.cir`, where a 1.8 V step charges 10 fF through 10 kOhm, and a 50 ps ramp drives a second 10 fF straight, as the testbench drives its inputs. Table 2 shows the result; the last two rows were added on 2026-12-19 at 21:39 UTC by the command below.

Table 2. Integration check

| quantity                 | expected | simulated | error   |
|--------------------------|----------|-----------|---------|
| energy from the source   | 32.40 fJ | 32.350 fJ | -0.15 % |
| energy stored in the cap | 16.20 fJ | 16.200 fJ | 0.00 %  |
| ramp's charge over 1.8 V (pin capacitance) | 10.00 fF | 10.000 fF | 0.00 % |
| ramp's net energy (definition (b) of a pin) | 16.20 fJ | 16.216 fJ | +0.10 % |

The unit test `tests/test_probes.py` repeats this check in every CI run, within 2 %, together with the walk's coverage of the 56 pairs and the driver's failure on an ngspice error, a measure that never triggers and a garbled value.

## 2. Case 2, internal energy of a two-output change

`fa1_case2.cir` holds the kit's `sky130_fd_sc_hd__fa_1` at B = 1 and CIN = 0 with 40 fF on COUT and on SUM, and raises A with a 50 ps ramp. COUT rises (387 ps, 50 % to 50 %) and SUM falls (401 ps). The supply energy is integrated over 4 ns from the start of the ramp. Leakage is taken from the settled start state and from a static copy of the cell held in the end state (36.4 pW and 33.8 pW), and comes to 0.00014 fJ over the window.

Table 3 gives the measured change.

Table 3. fa_1, A rising, B = 1, CIN = 0, 40 fF loads

| quantity                                       | value      |
|------------------------------------------------|------------|
| E_supply, 2 ns window                          | 140.436 fJ |
| E_supply, 4 ns window (used below)             | 140.455 fJ |
| E_supply, 8 ns window                          | 140.462 fJ |
| leakage over 4 ns                              | 0.00014 fJ |
| load energy of COUT, 40 fF x 1.8 V^2           | 129.600 fJ |
| internal energy E = E_supply - 129.6 - leakage | 10.855 fJ  |

Table 7 of the plan subtracts the load's C V^2 only when the arc's own output rises. Table 4 shows what that stores for the two arcs of this change, and what a power tool then reports when it adds both arcs' internal energy to the switching energy of both nets (1/2 C V^2 a toggle, 64.8 fJ each).

Table 4. Arc tables as stored by the plan's rule and by the reviewer's fix

| item                                         | plan's table 7 | reviewer's fix |
|----------------------------------------------|----------------|----------------|
| A to COUT, rise                              | 10.855 fJ      | 5.428 fJ       |
| A to SUM, fall                               | 140.455 fJ     | 5.428 fJ       |
| sum of the two tables                        | 151.310 fJ     | 10.855 fJ      |
| switching energy of COUT and SUM             | 129.600 fJ     | 129.600 fJ     |
| tool's total for the change                  | 280.910 fJ     | 140.455 fJ     |
| energy actually drawn (E_supply - leakage)   | 140.455 fJ     | 140.455 fJ     |
| overcount                                    | 140.455 fJ     | 0.000 fJ       |
| overcount as a share of the energy drawn     | 100 %          | 0 %            |

The case holds. Under the plan's rule the tool counts the change twice. The overcount is E itself (counted in both tables) plus the 129.6 fJ of COUT's load, which the SUM fall table keeps because nothing is subtracted from a falling arc. The fix subtracts the load energy of every output that rises in the change from every arc of that change and shares what is left between the switching outputs (equally here), so the two tables add up to the measured 10.855 fJ. The tool's total then equals the energy drawn for this change. That equality is exact here only because the rising and falling loads are equal, and holds in general over a full cycle of the input.

Command, from the repository's root (its output is in the run folder's `case2.log`):

```
mkdir -p build/probes/case2 && cd build/probes/case2 && printf 'set num_threads=1\n' > .spiceinit && ngspice -b -o case2.log ../../../benches/probes/fa1_case2.cir
```

## 3. Case 3, input pin charging

The kit's fa_1 was walked through the 56 changes as in section 1, then again with 1 fF added from each of A, B and CIN to VGND inside the cell. Each input rises in 16 of the 56 changes, so definition (c) should grow by 3 x 16/56 x 1 fF x 1.8 V^2 = 2.777 fJ, while (b) should not move, because a linear capacitor returns over a closed walk all the energy it takes. Table 5 gives the results.

Table 5. Kit fa_1, 5 fF loads, 50 ps ramps, mean of 56 changes

| quantity                                  | kit fa_1  | with 1 fF on each input | change     |
|-------------------------------------------|-----------|-------------------------|------------|
| (a) VPWR                                  | 19.883 fJ | 19.883 fJ               | 0.000 fJ   |
| net energy of the input sources           | 0.644 fJ  | 0.660 fJ                | +0.015 fJ  |
| (b) plan's definition                     | 20.527 fJ | 20.542 fJ               | +0.015 fJ  |
| 1.8 V times charge on rising inputs       | 9.282 fJ  | 12.056 fJ               | +2.774 fJ  |
| (c) reviewer's definition                 | 29.165 fJ | 31.939 fJ               | +2.774 fJ  |

Definition (a) matches the plan's 19.9 fJ (table 4) and definition (b) is 0.6 % above its 20.4 fJ (table 10), inside the 5 % agreement the plan allows. The case holds. The plan's definition is blind to input capacitance (the 0.015 fJ it moved is integration error, halved to 0.008 fJ at a 1 ps step), while the reviewer's definition charges it at the expected 2.774 fJ against 2.777 fJ. Inputs held high over a change deliver a net -0.0015 fJ a change, which (c) leaves out.

The input pin capacitance implied by each rise (charge delivered over the 1.8 V swing, mean and range of the 16 rises of each pin) is given in table 6. The kit's own tt Liberty, which is characterised from the laid-out cell, gives 6.729, 6.026 and 4.523 fF for A, B and CIN, so the kit's SPICE carries a little over half the real pin capacitance.

Table 6. Implied pin capacitance of the kit's fa_1 SPICE

| pin | mean     | range            | with 1 fF added |
|-----|----------|------------------|-----------------|
| A   | 3.868 fF | 3.806 to 3.952 fF | 4.867 fF       |
| B   | 3.578 fF | 2.935 to 4.009 fF | 4.577 fF       |
| CIN | 2.581 fF | 2.351 to 3.207 fF | 3.579 fF       |

Commands, from the repository's root with the project's venv active:

```
python benches/probes/walk56.py --cell kit --run-dir build/probes/kit_2ns
python benches/probes/walk56.py --cell kit --pin-cap 1 --run-dir build/probes/kit_pin1f
```

## 4. Case 1, room for parasitics in the mirror adder

The 28-transistor mirror adder was written with the plan's sizing (unit 0.42/0.42, inner factor 1/2). Every carry and sum device is 0.42 um, the three-high A, B, CIN stacks of the sum stage are 0.63 um in both networks, and the output inverters are 0.42/0.42. CIN is the device nearest the output in every series stack. The plan does not say where the COUTb device of the sum stage sits, so both orders were drawn:

- `mirror_fa.spice` puts the parallel A, B, CIN group at SUMb and the COUTb device at the rail.
- `mirror_fa_rail.spice` puts the group at the rail and the COUTb device at SUMb, as in the textbook adder.

Each was run in three forms, and table 7 lists them.

Table 7. Parasitic forms

| form          | content                                                                                                       |
|---------------|---------------------------------------------------------------------------------------------------------------|
| none          | no diffusion geometry and no wiring                                                                           |
| diffusion     | every contacted region 0.27 um long (AS = AD = W x 0.27 um^2, PS = PD = 2 (W + 0.27) um), every region shared by exactly two series devices 0.31 um long and split between them (W x 0.155 um^2, W + 0.31 um each) |
| wiring        | diffusion, plus 0.2 fF to VGND on each of the 11 other internal nodes and 0.5 fF on COUTb (2.7 fF in all)      |

A node counts as shared only when it joins exactly two source or drain terminals of one device type and nothing else. Geometry is passed in plain microns as `ad`, `as`, `pd` and `ps` instance parameters. ngspice takes them, because `show` reports AS = 1.134e-13 m^2 and PS = 1.38e-06 m for a 0.42 um device, and the energy moves by 2.5 to 3.4 fJ when they are added. Both forms with parasitics are estimates from a layout rule and a guessed wiring load, not extraction.

Table 8 gives the energies beside the kit's fa_1 SPICE and the plan's figures. The locked limit is 20.4 fJ by definition (b), and the kit's fa_1 by definition (c) is 29.165 fJ.

Table 8. Mirror adder energy per operation, 5 fF loads, 50 ps ramps, mean of 56 changes

| circuit                                  | (a) VPWR  | (b) plan  | (b) against 20.4 fJ | (c) reviewer | (c) against kit |
|------------------------------------------|-----------|-----------|---------------------|--------------|-----------------|
| kit fa_1, kit SPICE                      | 19.883 fJ | 20.527 fJ | +0.6 %              | 29.165 fJ    | 0.0 %           |
| mirror, COUTb at SUMb, none              | 17.775 fJ | 18.515 fJ | -9.2 %              | 28.181 fJ    | -3.4 %          |
| mirror, COUTb at SUMb, diffusion         | 20.317 fJ | 20.918 fJ | +2.5 %              | 30.747 fJ    | +5.4 %          |
| mirror, COUTb at SUMb, wiring            | 21.519 fJ | 22.075 fJ | +8.2 %              | 31.967 fJ    | +9.6 %          |
| mirror, group at SUMb, none              | 19.752 fJ | 20.459 fJ | +0.3 %              | 29.462 fJ    | +1.0 %          |
| mirror, group at SUMb, diffusion         | 23.107 fJ | 23.623 fJ | +15.8 %             | 32.846 fJ    | +12.6 %         |
| mirror, group at SUMb, wiring            | 24.401 fJ | 24.866 fJ | +21.9 %             | 34.161 fJ    | +17.1 %         |
| plan, table 4, inner factor 1/2 (VPWR)   | 17.8 fJ   |           |                     |              |                 |

Only the order with the COUTb device at SUMb reproduces the plan's 17.8 fJ, so that is the order the plan's probe used and the order section 4 of the plan should state. The other order is already at the limit without any parasitics. The case holds for both orders. The 1.9 fJ (9 %) of room the plan's schematic figure shows is used up by the estimated diffusion alone (20.918 fJ, 0.5 fJ over the limit), and the estimated wiring takes it 1.7 fJ (8 %) over. By definition (c) the mirror adder starts only 3.4 % below the kit, because its inputs are heavier (table 9), and ends 5 to 10 % above it.

Table 9 gives the implied pin capacitance of the mirror adder with the COUTb device at SUMb, as table 6 does for the kit.

Table 9. Implied pin capacitance, mirror adder, COUTb at SUMb

| pin | none     | diffusion | wiring   | kit fa_1 SPICE |
|-----|----------|-----------|----------|----------------|
| A   | 4.352 fF | 4.353 fF  | 4.355 fF | 3.868 fF       |
| B   | 3.952 fF | 3.969 fF  | 3.981 fF | 3.578 fF       |
| CIN | 2.937 fF | 2.945 fF  | 2.951 fF | 2.581 fF       |

Commands, from the repository's root with the project's venv active, one at a time:

```
python benches/probes/walk56.py --cell mirror_rail --parasitics none      --run-dir build/probes/mirror_rail_none
python benches/probes/walk56.py --cell mirror_rail --parasitics diffusion --run-dir build/probes/mirror_rail_diffusion
python benches/probes/walk56.py --cell mirror_rail --parasitics wiring    --run-dir build/probes/mirror_rail_wiring
python benches/probes/walk56.py --cell mirror      --parasitics none      --run-dir build/probes/mirror_none
python benches/probes/walk56.py --cell mirror      --parasitics diffusion --run-dir build/probes/mirror_diffusion
python benches/probes/walk56.py --cell mirror      --parasitics wiring    --run-dir build/probes/mirror_wiring
```

## 5. Settling and numerical checks

At the end of every window both outputs of every run were within 10 mV of the rail that the truth table asks for, which also confirms the logic of both mirror schematics. The supply current has not reached leakage by then. Stack nodes left floating by a change charge by subthreshold conduction with a tail near 1/t (in the kit's fa_1 at most 41.8 nA after 2 ns and 8.0 nA after 8 ns, against tens of pA of leakage, and up to 109 nA after 2 ns in the mirror adder with wiring), so each doubling of the hold time adds a little energy. Table 10 shows how much, with the effect of the time step and tolerance.

Table 10. Sensitivity of definition (b)

| run                                      | kit fa_1  | mirror, COUTb at SUMb, none | mirror, COUTb at SUMb, wiring |
|------------------------------------------|-----------|-----------------------------|-------------------------------|
| 2 ns a vector, 2 ps step (reported)      | 20.527 fJ | 18.515 fJ                   | 22.075 fJ                     |
| 4 ns a vector                            | 20.570 fJ | 18.567 fJ                   | 22.157 fJ                     |
| 8 ns a vector                            | 20.602 fJ |                             |                               |
| 1 ps step                                | 20.510 fJ |                             |                               |
| reltol 1e-4                              | 20.527 fJ |                             |                               |

The tail adds 0.2 to 0.4 % a doubling and moves the kit and the mirror adder alike, so it does not change any conclusion above. The time step matters only for the input sources' share of (b), whose net energy comes from small differences of large rise and fall terms.

Commands for table 10, from the repository's root:

```
python benches/probes/walk56.py --cell kit --settle 4e-9 --run-dir build/probes/kit_4ns
python benches/probes/walk56.py --cell kit --settle 8e-9 --run-dir build/probes/kit_8ns
python benches/probes/walk56.py --cell kit --max-step 1e-12 --run-dir build/probes/kit_step1p
python benches/probes/walk56.py --cell kit --pin-cap 1 --max-step 1e-12 --run-dir build/probes/kit_pin1f_step1p
python benches/probes/walk56.py --cell kit --reltol 1e-4 --run-dir build/probes/kit_tight
python benches/probes/walk56.py --cell mirror_rail --parasitics none   --settle 4e-9 --run-dir build/probes/mirror_rail_none_4ns
python benches/probes/walk56.py --cell mirror_rail --parasitics wiring --settle 4e-9 --run-dir build/probes/mirror_rail_wiring_4ns
```

Command for table 2:

```
mkdir -p build/probes/rc && cd build/probes/rc && printf 'set num_threads=1\n' > .spiceinit && ngspice -b -o rc.log ../../../benches/probes/rc_check.cir
```

## 6. Files

Table 11 lists the files of this folder.

Table 11. Files

| file                   | content                                                                                    |
|------------------------|--------------------------------------------------------------------------------------------|
| `walk56.py`            | writes the 56-change deck to `RUN/walk.cir`, runs it and prints the three energies, pin capacitance and settle check, with every window in `RUN/summary.json` |
| `mirror_fa.spice`      | mirror adder, A, B, CIN group at SUMb                                                      |
| `mirror_fa_rail.spice` | mirror adder, COUTb device at SUMb                                                         |
| `fa1_case2.cir`        | case 2 deck                                                                                |
| `rc_check.cir`         | integration check                                                                          |

The generated decks are not kept in the repository. Each starts with a comment line holding the `walk56.py` arguments that rebuild it. The kit cell is read from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice`, whose widths (`w=420000u`) load under the combined library's `scale=1u` as 0.42 um, as `show` confirms.
