# lclayout on INV_1

## 1. Route

The lclayout route runs LibreCell's `lclayout` 0.0.18 (PyPI) once per cell as a subprocess, in a run folder of its own. It reads the project's tech module `src/totalizer_gen/layout/sky130a_tech.py`, whose lengths come from `totalizer_gen.template` and whose rule values come from `totalizer_gen.layout.rules`. The runner is `src/totalizer_gen/layout/lclayout_route.py`. It writes the cell's netlist with alias model names, passes the counted limits and a stored placement file, and returns the GDS that lclayout wrote. Any other outcome raises `CellError` naming the cell.

Table 1 gives the runner's limits.

Table 1. Runner limits

| limit                    | value  | flag                      |
|--------------------------|--------|---------------------------|
| route iterations         | 20     | `--route-max-iter`        |
| placement candidates     | 1      | `--place-max-candidates`  |
| wall-clock guard         | 240 s  | none, fails the cell      |

INV_1 needs two passes of the router (passes 0 and 1). Twenty leaves room for small cells and keeps a negotiation that cannot converge short (200 passes on INV_1 took 10 s). One candidate is enough because the placement is stored. Once the JSON file exists lclayout reads exactly that placement and tries no other. The guard stays under the build's own 300 s layout guard. It fails the cell and never switches route.

The tools were lclayout 0.0.18, the `klayout` Python module 0.30.12 (KLayout 0.30.8 for the DRC runs), z3 5.5.0 and Magic 8.3.629, with the default placer (`meta`) and signal router (`dijkstra`).

## 2. Tech module

lclayout's layers map onto the kit's as follows: diffusion onto diff 65/20, poly onto 66/20, the three contact layers onto licon1 66/44, metal1 onto li1 67/20 (pins 67/16, labels 67/5), via1 onto mcon 67/44 and metal2 onto met1 68/20 (pins 68/16, labels 68/5). The outline goes to prBoundary 235/4. Wells, implants and tap markers are not written, because the post-processing step draws them on the template.

Table 2 lists the template values the module takes.

Table 2. Template values in the tech module

| lclayout name                         | value                   | from                    |
|---------------------------------------|-------------------------|-------------------------|
| `unit_cell_height`                    | 4080 nm                 | `HEIGHT`                |
| `unit_cell_width`                     | 460 nm                  | `SITE_WIDTH`            |
| `grid_ys`                             | 170 + 340 k nm          | `row_tracks()`          |
| `grid_offset_x`, `routing_grid_pitch_x` | 230 nm, 230 nm        | `COLUMN_TRACK_FIRST`, half the site |
| `transistor_offset_y`                 | 235 nm                  | `N_BAND`, mirrored by `P_BAND` |
| `power_rail_width`                    | 480 nm                  | `RAIL_WIDTH`            |
| `gate_length`                         | 150 nm                  | `LENGTH`                |
| `minimum_gate_width_nfet`, `_pfet`    | 420 nm                  | `LEAST_WIDTH`           |

The x grid is half a site because lclayout centres each gate on a grid line at 460 k nm, so the template's li1 columns at 230 + 460 k nm fall between the gates.

lclayout 0.0.18 reads `grid_ys` (and appends device rows to it, so it must be a list), iterates over `power_layer`, and needs `obstruction_layers` for its `LefWriter`. It does not read `power_vias`. The module defines it as one rail mcon at each site centre, for the post-processing step.

Several settings differ from a plain transcription of the rules, because of how lclayout 0.0.18 uses them. Table 3 lists them.

Table 3. Settings shaped by lclayout

| setting | value | reason |
|---------|-------|--------|
| every spacing | rule less 1 nm | lclayout counts two routing nodes exactly at the rule distance as a conflict, which blocks every second 340 nm track. All shapes are on the 5 nm grid, so no gap below the rule can result. |
| poly.4 (poly to diff) | left out | lclayout adds it to the diffusion enclosure of a contact, so every diffusion contact must keep 0.27 um from the gate end's routing node. Its negotiation charges only the gate node and never moves the contact, so routing never converges. |
| diff enclosure of licon | 60 nm | licon.5c. With 40 nm (licon.5a) every diffusion contact landed on a row that fails licon.5c. |
| li1 enclosure of licon | 0 | li.5 asks 80 nm on two opposite sides. lclayout draws square enclosures, and 80 nm on every side puts a device's source and drain pads 130 nm apart (li.3 needs 170 nm). |
| met1 enclosure of mcon | 30 nm | m1.4. With 60 nm (m1.5) the output's met1 pad on the contact row ended 125 nm from the VGND rail (m1.2 needs 140 nm). |
| rails | li1 only | Drawn on met1 too, lclayout stacked mcon on the rail contacts and left 25 nm met1 notches beside the rail (m1.2). At a 460 nm unit it draws no rail mcon of its own. |
| notch filling | off | Release 0.0.18 fills notches with `Region += shape`, which KLayout 0.30 refuses for `PolygonWithProperties`, and the run stops. |
| taps | none | The well enclosure of a tap site is set to the cell height, so no tap site fits, as the template asks. |
| model aliases | `nmos`, `pmos` | See below. |

The plan named the aliases `nfet` and `pfet`. lclayout tells the kinds apart by the first letter, which both spellings satisfy, but its own LVS names the extracted devices NMOS and PMOS and compares device classes by name. With `nfet` and `pfet` the drawn inverter was correct and still failed lclayout's LVS (attempt a5), so the runner uses `nmos` and `pmos` and maps them back to `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`. The aliased netlist also carries widths with a `u` suffix, because KLayout's SPICE reader takes a plain number as metres.

## 3. Attempts

Runs a0 to a7 called the `lclayout` command directly on a netlist written for the trial while the tech module was being corrected. Runs run1 to run8 and fin1 to fin4 went through `lclayout_route.run` with the project's `cells/INV_1.spice`. Every run used the default placer. All were on one core, each in a scratch run folder of its own outside the repository. Table 4 gives each run and its outcome. The limits are given as route iterations / placement candidates.

Table 4. Runs on INV_1

| run  | limits | change from the run before | outcome | wall time |
|------|--------|----------------------------|---------|-----------|
| a0   | 10 / 1 | first tech module, aliases `nfet`/`pfet` | no layout: "Graph has been disconnected by removal of reserved nodes (Y)" | 1.5 s |
| a1   | 10 / 1 | spacings 1 nm short | no layout: iteration limit reached | 2.0 s |
| a2   | 200 / 1 | more iterations | no layout: limit reached. Gate-end poly nodes of A collided with Y's diffusion contacts in every pass | 10 s |
| a3   | 20 / 1 | diff enclosure 40 nm | no layout: same collision at rows 0.53 and 3.55 um | 2.6 s |
| a4   | 20 / 1 | poly.4 left out | routed in 2 passes, then crashed in notch filling (KLayout `RuntimeError`, `Region.__iadd__`) | 2.3 s |
| a5   | 20 / 1 | notch filling off | GDS not written: lclayout's LVS failed, NMOS/PMOS against NFET/PFET | 2.8 s |
| a6   | 20 / 1 | aliases `nmos`/`pmos` | GDS, LVS passed. All four diffusion contacts fail licon.5c | 2.3 s |
| a7   | 20 / 1 | diff enclosure back to 60 nm | GDS, LVS passed | 2.7 s |
| run1 | 5 / 1  | runner, rails on li1 and met1 | GDS, LVS passed | 2.4 s |
| run2 | 1 / 1  | one pass | `CellError`: no layout within 1 route iteration and 1 candidate. The new placement file was removed | 1.5 s |
| run3 | 20 / 1 | none | GDS. The placer chose the mirrored orientation of run1 | 2.2 s |
| run4 | 20 / 3 | three candidates | GDS identical to run1 (first candidate routed) | 2.2 s |
| run5 | 5 / 1  | run1's placement file | GDS identical to run1 | 2.4 s |
| run6 | 20 / 1 | rails on li1 only | GDS | 2.4 s |
| run7 | 20 / 1 | met1 enclosure 60 nm | GDS | 1.8 s |
| run8 | 20 / 1 | as run7, rails on li1 and met1 | GDS | 2.2 s |
| fin1 | 20 / 1 | final module (run6 settings) | GDS, LVS passed | 2.1 s |
| fin2 | 5 / 1  | none | GDS, mirror image of fin1 | 2.1 s |
| fin3 | 20 / 1 | fin1's placement file | GDS identical to fin1 | 1.7 s |
| fin4 | 1 / 1  | one pass | `CellError`: no layout within 1 route iteration and 1 candidate | 1.5 s |

No run came near the wall-clock guard. The guard was exercised only by the unit test with a fake command. Without a stored placement the placer's choice of source and drain sides varied between runs (run1 against run3, fin1 against fin2), so a stored placement is what makes reruns identical (run5, fin3). In every run that reached post-processing, lclayout's minimum-area fixer reported "UNSAT: Constraints not satisfiable" and carried on.

## 4. Result

fin1 is the result of the final tech module. It holds diff, poly, licon1, li1, mcon and met1 shapes, li1 pins and labels for A and Y, and the outline. lclayout also writes each net's name as text on the drawing layers. `lclayout_route.raw_cell` keeps only the shapes of the six drawn layers, takes the pin points from the li1 labels and hands them to `post.finish`, which added the wells, implants, hvtp, npc, the met1 rails with their mcon, the outline and the pins.

Table 5 compares the cell with the template.

Table 5. fin1 against the template

| item | fin1 | template |
|------|------|----------|
| outline | 0.92 by 4.08 um (2 sites) | whole sites, 4.08 um |
| devices | W 0.42, L 0.15 um | 0.42 um least width, L 0.15 um |
| gate column | x = 0.46 um | on 0.46 um pitch |
| n diffusion | y 0.235 to 0.655 um | band 0.235 to 1.50 um |
| p diffusion | y 3.425 to 3.845 um | band 2.42 to 3.845 um |
| diffusion to side edge | 0.085 um | 0.135 um (half of difftap.3) |
| li1 rails | 0.48 um, centred on the edges | li1 under the met1 rails |
| Y pin | li1 pad over (0.69, 0.51) | covers a track crossing |
| A pin | li1 pad 0.17 um square at (0.46, 1.19) | covers a track crossing. x = 0.46 is no li1 column, so it covers none |
| Y routing | li1, then a met1 strap past A's contact pad, then li1 | li1, met1 where tracks cross |

## 5. Checks

The kit's KLayout deck was run as `klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=GDS -rd report=REPORT -rd feol=true -rd beol=true -rd offgrid=true -rd thr=1`. Without `feol` and `beol` the deck skips most rules. Magic's full DRC (`drc style drc(full)`, `sky130A.magicrc`) was run once on the finished fin1. Table 6 gives the violations. KLayout counts are markers and Magic's are tiles. The abutment row places three finished copies side by side, the third mirrored.

Table 6. DRC of INV_1

| layout | tool | violations |
|--------|------|------------|
| run1 finished (rails on li1 and met1) | KLayout | li.5 5, li.6 2, m1.2 4, m1.5 4 |
| run6 finished (rails on li1 only) | KLayout | li.5 5, li.6 2, m1.5 2 |
| run7 finished (met1 enclosure 60 nm) | KLayout | li.5 5, li.6 2, m1.2 1 (Y pad to VGND rail, 0.125 um) |
| fin1 raw | KLayout | li.5 5, li.6 2, m1.5 2 |
| fin1 finished | KLayout | li.5 5, li.6 2, m1.5 2 |
| fin1 finished, abutted | KLayout | as above, and difftap.3 4 (diffusion 0.17 um apart across the edge) |
| fin1 finished | Magic | li.5, met1.5, li.6, diff/tap.8, nwell.4, LU.2, LU.3 |

li.5 comes from the li1 pads without enclosure, li.6 from the isolated li1 pads of A's contact and Y's n-side contact (0.029 um² each), and m1.5 from Y's met1 pads. Magic's nwell.4, LU.2 and LU.3 are expected of a cell without taps. Its diff/tap.8 comes from the nwell, which `post.finish` ends at the cell's sides, 0.085 um from the p diffusion. The kit's cells run the nwell 0.19 um past both sides.

lclayout's own LVS passed in every run that wrote a GDS. No LVS other than lclayout's, and no `signoff` check, was run on these layouts.

## 6. Verdict

lclayout 0.0.18 with this tech module draws an INV_1 that is LVS-clean and fits the template's height, site width, bands and gate pitch. It does so in about 2 s within 20 route iterations and one placement candidate. It does not give a DRC-clean INV_1, so by the plan's failure rule (a DRC error after post-processing) INV_1 fails the lclayout route.

The plain reason is that lclayout draws square via enclosures and a fixed diffusion length of one pitch plus a contact with its enclosures. At the template's 0.46 um gate pitch this puts the outer diffusion contacts on x = 0.23 um from the cell edge. licon.5a then holds the diffusion edge within 0.105 um of the cell edge, and two abutting cells break difftap.3 (0.27 um). Post-processing cannot fix that without moving lclayout's contacts. The in-cell violations could be patched in post-processing: li1 stretched 80 nm past each licon on two opposite sides and up to 0.0561 um² (li.5, li.6), and met1 pads widened to 60 nm past mcon in x (m1.5). The A pin would also need an li1 strap to a track crossing. None of this was built or tried here.
