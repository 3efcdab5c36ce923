# ------------------------------------------------------------------
#  step_bench.py : accuracy and time of the largest transient step
# ------------------------------------------------------------------
"""Runs a cell's whole grid at each corner at the characteriser's largest
step, at a tenth of it, and at the step rule it replaced, and reports the
greatest difference of every delay, slew and internal energy between the
first two, and each slew row's session time under both rules."""

import argparse
import sys
import time
from pathlib import Path

from totalizer_gen import catalogue
from totalizer_gen.characterise import accuracy, corners, grid, sessions
from totalizer_gen.characterise import bench
from totalizer_gen.characterise.bench import Cell, ramp_of
from totalizer_gen.errors import CellError
from totalizer_gen.topology import function

TENTH = 0.1
BEFORE = (0.0, bench.LONGEST_STEP, ())


def timed(corner, parts, folder, options):
    started = time.monotonic()
    found = sessions.session(corner, parts, folder, options)
    return found, time.monotonic() - started


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default="FA_1")
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--run-dir", type=Path, default=Path("build/step_bench"))
    parser.add_argument("--workers", type=int, default=sessions.cores())
    parser.add_argument("--report", type=Path, help="file to write the report to")
    parser.add_argument("--fastest", type=float, default=sessions.FASTEST_STEP, help="least largest step, s")
    parser.add_argument("--longest", type=float, default=sessions.LONGEST_STEP, help="greatest largest step, s")
    parser.add_argument("--options", nargs="*", default=list(sessions.OPTIONS), help="deck lines such as .option")
    parser.add_argument("--corner", action="append", help="one corner only (repeatable; default: every one)")
    parser.add_argument("--rows", type=int, nargs="*", help="slew rows only (default: the whole grid)")
    args = parser.parse_args()
    options = tuple(args.options)
    rules = {"chosen": (args.fastest, args.longest, options, 1.0), "tenth": (args.fastest, args.longest, options, TENTH),
             "before": (*BEFORE, 1.0)}

    entry = catalogue.find(catalogue.read("cells.toml"), args.cell)
    spec = function(entry.function)
    cell = Cell.from_netlist(entry.name, args.out / "extracted" / f"{entry.name}.spice", spec.inputs, spec.outputs, spec.logic)
    found_grid = grid.grid(entry.drive)
    chosen_corners = [corner for corner in corners.read() if not args.corner or corner["name"] in args.corner]
    rows = args.rows if args.rows is not None else list(range(len(found_grid.slews)))
    jobs, keys = [], []
    for corner in chosen_corners:
        for rule, (fastest, longest, lines, scale) in rules.items():
            for row in rows:
                part = sessions.Part(cell, entry.drive, found_grid, row, scale, fastest, longest)
                folder = args.run_dir.resolve() / corner["name"] / rule / f"s{row}"
                jobs.append((timed, (corner, [part], folder, lines)))
                keys.append((corner["name"], rule, row))
        folder = args.run_dir.resolve() / corner["name"] / "leakage"
        jobs.append((timed, (corner, [sessions.Part(cell, entry.drive, found_grid)], folder, ())))
        keys.append((corner["name"], "leakage", None))
    results = dict(zip(keys, sessions.run_all(jobs, args.workers)))

    loads = [load * 1e-12 for load in found_grid.loads]
    lines = [f"step bench: {cell.name}, {found_grid.label} grid, largest step 0.99 times a tenth of the ramp "
             f"held between {args.fastest * 1e12:g} and {args.longest * 1e12:g} ps"
             + (f" with {' '.join(options)}" if options else "") + ", against a tenth of it; the rule before "
             f"held it under {bench.LONGEST_STEP * 1e12:g} ps only",
             f"limits: delay and slew within {accuracy.TIME_FLOOR * 1e12:g} ps or {accuracy.TIME_SHARE:.0%}, "
             f"energy drawn from VPWR within {accuracy.ENERGY_SHARE:.0%}; internal energy shown, not judged", ""]
    failed = False
    for corner in chosen_corners:
        name = corner["name"]
        (((_, _, (_, leakage)),), _) = results[(name, "leakage", None)]
        worst_rows, against_before = [], []
        lines.append(f"{name}")
        lines.append(f"  {'row':>3} {'slew ns':>8} {'step ps':>8} {'delay':>22} {'slew':>22} {'energy':>22} "
                     f"{'internal':>22} {'session s':>10} {'before s':>9} {'saving':>7}")
        for row in rows:
            slew = found_grid.slews[row]
            chosen, seconds = results[(name, "chosen", row)]
            tenth, _ = results[(name, "tenth", row)]
            earlier, before = results[(name, "before", row)]
            worst = accuracy.compare(chosen[0][2], tenth[0][2], loads, corner["vdd"], leakage, f"{name} {cell.name}")
            worst_rows.append(worst)
            against_before.append(accuracy.compare(chosen[0][2], earlier[0][2], loads, corner["vdd"], leakage,
                                                   f"{name} {cell.name}"))
            step = sessions.largest_step(ramp_of(slew * 1e-9), args.fastest, 1.0, args.longest)
            cells = [f"{worst[what].difference * (1e15 if what in ('energy', 'internal') else 1e12):9.3f} "
                     f"{'fJ' if what in ('energy', 'internal') else 'ps'} ({worst[what].ratio:5.2f})" for what in ("delay", "slew", "energy", "internal")]
            lines.append(f"  {row:>3} {slew:>8g} {step * 1e12:>8.3f} {cells[0]:>22} {cells[1]:>22} {cells[2]:>22} "
                         f"{cells[3]:>22} {seconds:>10.1f} {before:>9.1f} {1 - seconds / before:>7.1%}")
        for what, entry in accuracy.merge(worst_rows).items():
            judged = what in accuracy.JUDGED
            verdict = ("pass" if entry.passed else "FAIL") if judged else "shown"
            failed |= judged and not entry.passed
            unit, factor = ("fJ", 1e15) if what in ("energy", "internal") else ("ps", 1e12)
            lines.append(f"  {verdict} {what}: greatest difference {entry.difference * factor:.3f} {unit} against "
                         f"{entry.limit * factor:.3f} {unit}, at {entry.where}")
        for what, entry in accuracy.merge(against_before).items():
            unit, factor = ("fJ", 1e15) if what in ("energy", "internal") else ("ps", 1e12)
            lines.append(f"  beside the rule before, {what}: greatest difference {entry.difference * factor:.3f} {unit} "
                         f"({entry.ratio:.2f} of the limit), at {entry.where}")
        lines.append("")
    lines.append("(ratios are each difference over its limit; session times are one session a row, "
                 f"{args.workers} at once)")
    text = "\n".join(lines) + "\n"
    print(text)
    if args.report:
        args.report.write_text("# Generated by benches/budget/step_bench.py\n" + text)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CellError as error:
        print(f"step bench: {error}", file=sys.stderr)
        sys.exit(1)
