# ------------------------------------------------------------------
#  projection.py : the characterisation stage for every core cell
# ------------------------------------------------------------------
"""Projects the characterisation of the core cells at three corners on two
cores from the session times of a run (build/char). Cells not built yet are
costed by a measured cell's time per change: CMPR42_1 at twice FA_1's
(two adders in one cell), walking all of its 160 single-input changes at
every grid point, since the side states
that its slowest arcs take can't be known before it is drawn. The energy
report's walks that CMPR42_1 brings are printed beside the stage, for the
line that holds the energy check, case pass and reports."""

import argparse
import sys
from pathlib import Path

from totalizer_gen.characterise import budget, grid
from totalizer_gen.errors import CellError

MEASURED = ("INV_1", "INV_4", "BUF_2", "HA_1", "FA_1", "FA_2", "FA_4")
POINTS = grid.SIZE * grid.SIZE
LIKENED = (
    budget.Planned("CMPR42_1", 160 * POINTS, 992, like="FA_1", factor=2.0),
)
ROUNDS = 2
# The energy report's walks that CMPR42_1 brings at tt: its own 992 changes, and as many on
# the pair of fa_1 beside it from the kit's SPICE and extracted, each pair two adders
ENERGY_WALKS = (("CMPR42_1", 992, 2.0), ("two fa_1, kit SPICE", 992, 2.0), ("two fa_1, extracted", 992, 2.0))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--char", type=Path, default=Path("build/char"))
    parser.add_argument("--workers", type=int, default=2, help="sessions a corner and round, and cores")
    args = parser.parse_args()

    loads, found = budget.read_times(args.char)
    corners = sorted({corner for corner, _, _ in found})
    measured = []
    for name in MEASURED:
        grid_changes = [found[(corner, name, "grid")].changes for corner in corners if (corner, name, "grid") in found]
        case_changes = [found[(corner, name, "cases")].changes for corner in corners if (corner, name, "cases") in found]
        if not grid_changes or not case_changes:
            raise CellError(f"{args.char}: {name} was not characterised in this run")
        measured.append(budget.Planned(name, max(grid_changes), max(case_changes)))
    plan = measured + list(LIKENED)
    cells, stage = budget.project(found, loads, plan, corners, ROUNDS * args.workers, cores=args.workers)
    print(f"characterisation projected from {args.char} ({', '.join(corners)} measured), three corners, "
          f"{args.workers} cores")
    for cell in plan:
        origin = "measured" if cell.like is None else f"{cell.factor:g} times {cell.like}'s time a change"
        print(f"  {cell.name:9} {cell.grid_changes:6d} grid and {cell.case_changes:4d} case changes a corner, "
              f"{cells[cell.name]:8.1f} s of CPU ({origin})")
    load = sum(loads) / len(loads)
    print(f"  model loads: {ROUNDS * args.workers} sessions a corner at {load:.1f} s")
    print(f"projected stage: {stage:.0f} s ({stage / 60:.1f} min) on {args.workers} cores")
    case = budget.per_change(found, "FA_1", "cases", [corner for corner in corners if corner.startswith("tt")])
    walks = [(name, changes * factor * case) for name, changes, factor in ENERGY_WALKS]
    spent = sum(seconds for _, seconds in walks)
    print(f"energy report walks that CMPR42_1 brings, at FA_1's case-pass time a change at tt: "
          + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in walks)
          + f"; {spent:.0f} s of CPU, {spent / args.workers:.0f} s on {args.workers} cores")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CellError as error:
        print(f"projection: {error}", file=sys.stderr)
        sys.exit(1)
