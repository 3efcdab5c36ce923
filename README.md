# totalizer_gen

totalizer_gen generates standard cells for the SkyWater 130 nm process (sky130A). From a function and a drive it sizes a cell by the series-stack rule, draws it on one 12-track template, extracts it, characterises the extracted netlist in ngspice at tt and ss, and writes its SPICE schematic, GDS, LEF, Liberty and Verilog. Datasheets follow in a later release. The library is aimed at adders (half adder, full adder, 4:2 compressor) tuned for the least energy per operation at 1.8 V, with the inverters, buffer, tie, fills and tap needed to place and route them.

## 1. Set-up

The machine must provide Python 3.11, GNU Make, `setarch` (util-linux), Magic, Netgen, KLayout, ngspice 45, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `FLOW_HOME`, the sky130A kit under `PDK_ROOT`, and the `signoff` command. `signoff` is the project's sign-off tool, and the project needs it to build and test. A run is signed off only when the last line that `signoff run` prints is `SIGNOFF PASS`.

Two commands build and test the library:

    make library     # every cell of cells.toml into build/, extraction, characterisation, Liberty and Verilog
    make test        # rebuilds the library, runs the unit tests, the energy check, the lab comparison, the energy report, the routed block, signoff run, and the study's drawings through signoff

The first call of either creates `.venv` with the Python packages of `pyproject.toml`. `make test` prints `signoff/pending`, the list of what is not met or not built yet.

## 2. Commands

Table 1 lists the make targets.

| target       | action                                                                         |
|--------------|--------------------------------------------------------------------------------|
| `library`    | builds every listed cell (schematic, GDS, LEF), the site LEF, extraction, characterisation, Liberty, Verilog and the route report |
| `cell`       | builds one listed cell, as in `make cell CELL=INV DRIVE=1`                     |
| `characterise` | characterises the extracted cells at both corners into `build/char/`, with the case pass, and prints the stage's projection for every core cell at three corners |
| `liberty`    | writes `build/lib/totalizer__CORNER.lib` and `build/verilog/CELL.v` from the records |
| `energy-check` | compares every internal-power table of the written Liberty with its change in a separate transient that walks the changes as the characteriser does |
| `lab`        | simulates the reference lab's inverter and AOI21 and prints them beside the lab's figures |
| `energy`     | energy per operation and worst delay of the library's adders, INV_4 and BUF_2 beside the kit's, into `build/report/energy.md` |
| `block`      | the routed block: the multiplier reduction generated, mapped onto every row cell of the library, simulated, placed and routed into `build/block/`, and simulated again |
| `study`      | the energy study: draws every candidate of FA_1 by the own route and, where a placement is committed, by lclayout and the repair step, with HA_1 by both routes and FA_1 by the own route, then extracts and measures them (not run in CI) |
| `study-signoff` | draws the study's own-route drawings and runs `signoff run signoff/study.toml` on DRC, LVS, extraction, LEF, abutment and the own route's planted fault |
| `views`      | copies the built schematics, LEF, Liberty, Verilog and route report to `cells/`, `lef/`, `lib/`, `verilog/` and `doc/` |
| `test`       | `library`, then the unit tests, the energy check, the lab comparison, the energy report, `block`, `signoff run` and `study-signoff` |
| `clean`      | removes `build/`                                                               |

The command `totalizer-gen` does the same work from the shell: `totalizer-gen cell INV --drive 1`, `totalizer-gen library`, `totalizer-gen characterise`, `totalizer-gen views`, `totalizer-gen check energy`, `totalizer-gen report routes`, `totalizer-gen report lab`, `totalizer-gen report energy`, `totalizer-gen study run` and `totalizer-gen block`. `totalizer-gen study draw [NAME ...] [--route own|lclayout+repair]` draws the named drawings of the study, or every one of the route (own by default), one a worker into `build/study/own/` or `build/study/`, and fails naming each drawing that failed. `totalizer-gen study place FA_1_T63_K3 --seed 2` draws one candidate of the energy study from a fresh placement under `build/study/placements/`, or with `--adopt PLACEMENT` from another drawn candidate's placement of the same form, and keeps it only if the route and the repair pass. `totalizer-gen characterise --scheduler ADDRESS` sends the characterisation's sessions to a running dask.distributed scheduler in place of the local executor. `totalizer-gen bench energy`, `totalizer-gen bench tie` and `totalizer-gen bench fill` are the commands of the sign-off benches `energy`, `tie`, and `tap`, `fill1` and `fill2`, and run only under `signoff`. `totalizer-gen place CELL --seed 3` makes a fresh lclayout placement of a listed cell on an lclayout route under `build/placements/`, routes and mends it as the build would, and keeps it only if all of that passes (no listed cell is on an lclayout route at present). `totalizer-gen study rivals` measures the rival full-adder forms of `benches/probes/` beside FA_1 at schematic level, and `totalizer-gen study levers` draws FA_1_T63_K3 and HA_1 by lclayout and the repair step with each of the tech module's wiring levers. An unknown function, a drive the function does not offer, a cell past the template's 48 sites or a kit that is not installed stops it with an error naming the cause, and nothing is written.

## 3. Layout

| item                   | value                                            |
|------------------------|--------------------------------------------------|
| height                 | 4.08 um, 12 tracks of 0.34 um                    |
| site                   | `totalizer_12t`, 0.46 by 4.08 um                 |
| rails                  | met1, 0.48 um, VGND at the bottom, VPWR at the top |
| pins                   | li1, each over a track crossing                  |
| devices                | `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8_hvt`, L = 0.15 um, W of 0.42 um or more |
| widest cell            | 48 sites                                         |

Each cell is drawn by the route recorded in `cells.toml`: LibreCell's lclayout with the project's sky130A technology file (`lclayout`), lclayout followed by the project's KLayout repair step (`lclayout+repair`), or the project's own generator (`own`). The own generator draws any function of the topology module from its sized devices, with no seed and no placement file. It orders each gate's nfet and pfet finger pair on one poly column so that diffusion is shared along an Euler path of both rows, breaking only where the rows' odd nodes demand it and, among such orders, keeping each input's columns as close together as the search finds, places the rows against the inner edges of their bands, contacts each gate in the gap between them (or beside the rows where a 0.36 um pitch leaves no room there), and routes the nets on li1 with met1 where they cross, by negotiated rip-up and reroute. The fingers of one pair are placed in turn, side by side gate pads of one gate in the gap are drawn as one poly bar, and a net meeting both rows crosses the gap in li1 at one boundary. Where the search of the whole cell passes its step limit undecided (FA_4), each stage is ordered alone and the stages are joined with the most shared nodes, and the route tries the joined orders of least wiring in turn. Where a row's widest finger leaves no li1 track free beside it (FA_2 and FA_4, whose wiring must cross the rows in met1), each pin's via pad is kept clear of every met1 wire, the pin's own included, while the cell is routed. A cell on an lclayout route is drawn from its committed placement, with lclayout's hash seed and address randomisation fixed so that every run routes it the same way. The repair step extends li1 and met1 past their contacts (li.5, m1.5), fills notches (poly.2, li.3, m1.2), pads small pieces (li.6, m1.6) and adds a site where diffusion lies too near a side (difftap.3), and it fails the cell rather than join two pieces. A KLayout step then adds wells, implants, hvtp, npc, rails and pins. A cell whose `cells.toml` row has `waits` is drawn, extracted and signed off for its layout but not characterised; no cell waits now. Every cell is sized by the series-stack rule at the unit pair Wn = Wp = 0.42 um, every device the unit width times its series count times the cell's drive, in every stage. The full adders (FA_1 in 19 sites, FA_2 in 41 and FA_4 in 48, the template's cap) are in the textbook form of the mirror adder, which the energy study chose with the unit pair in its second round, together with the own route for FA_1 and HA_1 (energy document, section 7), so every cell of the library is drawn by the own generator. INV_4 (two finger pairs of 0.84 um), BUF_2 (two inverters of 0.84 um) and TIE are drawn by the own generator too, and FILL1 and FILL2 carry only the rails, the nwell and the implants of a logic cell, with no device. TIE drives HI through a pfet whose gate a diode-connected nfet holds low, and LO through an nfet whose gate a diode-connected pfet holds high, so no gate is tied to a rail. Each signal pin lands on a track crossing and has room for a via whose met1 clears the cell's own met1. `doc/layout_routes.md` gives each cell's route, the reason for it, and what the repair step found and mended.

## 4. Routed block

`make block` routes the partial-product reduction of a signed 8 by 8 multiplier (Baugh-Wooley, a Dadda tree and a ripple adder) on every row cell of the library. The generator writes it from generic modules named by their role, and Yosys maps each onto one cell: FA_1 and HA_1 in the Dadda stages, FA_2 on the ripple adder's carry chain and on each adder that feeds FA_4 (whose input pins are over a drive-1 output's max_capacitance), FA_4, INV_4 and BUF_2 on product outputs, and TIE for the two constant ones of the Baugh-Wooley form. The OpenROAD flow scripts keep those cells by name (dont_touch) and place and route the block on a platform written from the library's views and the kit's hd technology LEF, with TAP only where the 28 um tap rule needs it, and FILL1 and FILL2 in every gap after routing. Both the mapped and the routed netlist are simulated over all 65,536 operand pairs. `signoff run` judges the final odb and GDS with its check `routed`. The routed block document gives the design, the flow's settings and the steps it leaves out.

## 5. Folders

| folder        | content                                                        |
|---------------|----------------------------------------------------------------|
| `src/totalizer_gen/` | template, topology, sizing, SPICE, LEF, Liberty and Verilog writers, layout routes, characteriser, energy check, energy report and study, lab comparison, and in `block/` the routed block |
| `cells/`, `lef/`, `lib/`, `verilog/` | committed schematics, abstracts, Liberty and Verilog, copies of the built ones |
| `layout/placements/` | lclayout placements, in `study/` those of the energy study's drawings, named NAME.seedN.json; no library cell is on an lclayout route at present |
| `benches/`    | probes for the plan's review, and in `budget/` the characterisation time bench, the largest-step bench and the stage's projection |
| `signoff/`    | sign-off configurations of the library and of the study's own-route drawings, the locked limits, the pending list |
| `tests/`      | unit tests, `cases/` for inputs written here, `faults/` for planted faults |
| `doc/`        | layout routes, characterisation, energy, routed block, design review, budgets |
