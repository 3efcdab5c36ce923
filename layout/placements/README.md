# Stored placements

Each JSON file here is lclayout's transistor placement of one cell, written by lclayout 0.0.18 with the project's tech module when `totalizer-gen place CELL --seed N` is run, and copied here from `build/placements/CELL.seedN.json` under the cell's own name (`CELL.json`). The tech module widens every diffusion break to two columns before lclayout stores a placement, so a file holds the widened placement. `cells.toml` names each file and the hash seed it was made with, and the build routes the cell from it with that seed.

A placement is committed only from a run in which lclayout routed the cell, passed its own LVS and the repair step mended it without leaving a broken rule.
