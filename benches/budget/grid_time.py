# ------------------------------------------------------------------
#  grid_time.py : characterisation time per change, for the budget
# ------------------------------------------------------------------
"""Times one grid session of a cell over one slew row at every load, and
a session that only loads the models, on the cores it is given."""

import argparse
import json
import sys
import time
from pathlib import Path

from totalizer_gen.characterise import bench, corners, grid, ngspice, sessions, walks

CELLS = {
    "INV_1": (("A",), ("Y",), {"Y": "!A"}),
    "sky130_fd_sc_hd__fa_1": (("A", "B", "CIN"), ("COUT", "SUM"), {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}),
}


def load_only(corner, folder):
    deck = "\n".join([*ngspice.header(corner, "model load only"), "R1 vpwr 0 1k",
                      ".control", "op", f"echo {bench.DONE}", ".endc", ".end"]) + "\n"
    started = time.monotonic()
    ngspice.run(deck, folder, "load", bench.DONE)
    return time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("--rows", type=int, nargs="+", default=[3], help="slew indices of the rows")
    parser.add_argument("--size", type=int, default=7)
    parser.add_argument("--run-dir", type=Path, required=True)
    args = parser.parse_args()

    inputs, outputs, functions = CELLS[args.cell]
    cell = bench.Cell.from_netlist(args.cell, Path("build/extracted") / f"{args.cell}.spice", inputs, outputs, functions)
    corner = corners.find(args.corner)
    found = grid.grid(1, args.size)
    loading = load_only(corner, args.run_dir / "load")
    started = time.monotonic()
    sessions.grid_session(cell, corner, found, args.rows, args.run_dir / "grid")
    session = time.monotonic() - started
    changes = (len(walks.single_changes(len(inputs))) - 1) * len(found.loads) * len(args.rows)
    result = {"cell": args.cell, "corner": args.corner, "rows": args.rows, "size": args.size,
              "cores": sessions.cores(), "model_load_s": loading,
              "session_s": session, "changes": changes,
              "per_change_s": (session - loading) / changes}
    print(json.dumps(result, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
