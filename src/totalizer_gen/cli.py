# ------------------------------------------------------------------
#  cli.py : the totalizer-gen command
# ------------------------------------------------------------------

import argparse
import sys
import time

from . import build, catalogue, report
from .errors import CellError
from .topology import cell_name, function


def parser():
    top = argparse.ArgumentParser(prog="totalizer-gen", description="Standard cells for sky130A.")
    commands = top.add_subparsers(dest="command", required=True)

    one = commands.add_parser("cell", help="build one listed cell into the build folder")
    one.add_argument("function")
    one.add_argument("--drive", type=int, default=1)

    every = commands.add_parser("library", help="build every cell of cells.toml and the site LEF")
    every.add_argument("--workers", type=int, help="cells built at once (default: the cores)")

    place = commands.add_parser("place", help="a fresh lclayout placement of a listed cell, for review")
    place.add_argument("name", metavar="CELL")
    place.add_argument("--seed", type=int, default=0, help="lclayout's hash seed")

    timing = commands.add_parser("characterise", help="characterise the listed cells at every corner")
    timing.add_argument("names", nargs="*", metavar="CELL")
    timing.add_argument("--corner", action="append", help="one corner only (repeatable)")
    timing.add_argument("--workers", type=int, help="parallel ngspice sessions (default: the cores)")
    timing.add_argument("--scheduler", metavar="ADDRESS",
                        help="a running dask.distributed scheduler to send the jobs to (default: the local executor)")

    views = commands.add_parser("views", help="write Liberty and Verilog from the characterisation records")

    check = commands.add_parser("check", help="run an own check")
    check.add_argument("kind", choices=["energy"])

    made = commands.add_parser("report", help="write a report")
    made.add_argument("kind", choices=["routes", "lab", "energy"])
    made.add_argument("--workers", type=int, help="parallel ngspice runs (default: the cores)")
    made.add_argument("--signoff", default="build/signoff/totalizer/report.json",
                      help="sign-off report whose figures are quoted")

    studied = commands.add_parser("study", help="the energy study of FA_1's form and sizing")
    studied.add_argument("action", choices=["place", "draw", "run", "levers", "rivals"])
    studied.add_argument("names", nargs="*", metavar="NAME",
                         help="for place: the candidate; for draw: the drawings (default: every one of the route); "
                              "for levers: the lever trials (default: every one)")
    studied.add_argument("--route", choices=["own", "lclayout+repair"], help="for draw: the route (default: own)")
    studied.add_argument("--seed", type=int, default=0, help="for place: lclayout's hash seed")
    studied.add_argument("--adopt", metavar="PLACEMENT", help="for place: another candidate's placement file of the same form")
    studied.add_argument("--workers", type=int, help="parallel runs (default: the cores)")

    block = commands.add_parser("block", help="the multiplier reduction, mapped, placed, routed and simulated")
    block.add_argument("--cores", type=int, help="cores for the flow (default: the machine's)")

    measured = commands.add_parser("bench", help="a sign-off bench, run by signoff")
    measured.add_argument("kind", choices=["energy", "tie", "fill"])
    measured.add_argument("--lib", default="lib", help="for tie: the folder of the Liberty files judged (default: lib)")

    for command in (one, every, place, timing, views, check, made, studied, block, measured):
        command.add_argument("--kit", default=build.KIT)
        command.add_argument("--cells", default="cells.toml")
        command.add_argument("--out", default="build")
    return top


def run(arguments):
    if arguments.command == "cell":
        build.check_kit(arguments.kit)
        name = cell_name(function(arguments.function).name, arguments.drive)
        entry = catalogue.find(catalogue.read(arguments.cells), name)
        seconds = build.cell(entry, arguments.out, arguments.kit)
        print(f"{name:8} {entry.route:8} {seconds:6.2f} s")
    elif arguments.command == "library":
        started = time.monotonic()
        for name, seconds in build.library(arguments.cells, arguments.out, arguments.kit,
                                           workers=arguments.workers).items():
            print(f"{name:8} {seconds:6.2f} s")
        print(f"layout of the listed cells: {time.monotonic() - started:.1f} s")
    elif arguments.command == "place":
        build.check_kit(arguments.kit)
        entry = catalogue.find(catalogue.read(arguments.cells), arguments.name)
        placement, record = build.place(entry, arguments.out, arguments.seed)
        print(f"{entry.name}: placement with seed {arguments.seed} in {placement}; {record}")
    elif arguments.command == "characterise":
        from .characterise import library
        build.check_kit(arguments.kit)
        found = library.characterise(arguments.cells, arguments.out, arguments.names or None,
                                     arguments.corner, arguments.workers, scheduler=arguments.scheduler)
        for path in found["cases"]:
            print(path.read_text())
        for (corner, name), changes in found["walks"].items():
            print(f"{name} at {corner}: {changes} changes a point off the power template")
        for line in found["ties"]:
            print(line)
        print(f"characterisation: {found['sessions']} ngspice sessions on {found['workers']} workers, "
              f"{found['characterisation']:.1f} s")
    elif arguments.command == "views":
        from . import views
        for path in views.write(arguments.cells, arguments.out):
            print(f"wrote {path}")
    elif arguments.command == "check":
        from . import energy_check
        build.check_kit(arguments.kit)
        lines, failed = energy_check.run(f"{arguments.out}/lib", f"{arguments.out}/extracted",
                                         f"{arguments.out}/energy_check")
        print("\n".join(lines))
        return 1 if failed else 0
    elif arguments.command == "report" and arguments.kind == "lab":
        from . import lab
        build.check_kit(arguments.kit)
        lines, _ = lab.report(f"{arguments.out}/lab")
        target = report.write_lab(lines, arguments.out)
        print("\n".join(lines))
        print(f"wrote {target}")
    elif arguments.command == "report" and arguments.kind == "energy":
        from . import energy_report
        build.check_kit(arguments.kit)
        lines, failed = energy_report.run(arguments.cells, arguments.out, workers=arguments.workers)
        print("\n".join(lines))
        print(f"wrote {arguments.out}/report/energy.md")
        return 1 if failed else 0
    elif arguments.command == "study":
        from . import study
        from .characterise import corners
        if arguments.route and arguments.action != "draw":
            raise CellError(f"study {arguments.action} takes no route")
        if arguments.action == "place":
            if len(arguments.names) != 1:
                raise CellError("study place takes exactly one candidate's name")
            candidate = study.find(arguments.names[0])
            build.check_kit(arguments.kit)
            seconds = study.placed(candidate, arguments.out, arguments.seed, arguments.adopt)
            print(f"{candidate.name}: placed with seed {arguments.seed}, routed and mended in {seconds:.0f} s; "
                  f"placement in {arguments.out}/study/placements")
        elif arguments.action == "draw":
            chosen = study.named(arguments.names, arguments.route or "own")
            build.check_kit(arguments.kit)
            for drawing, seconds in study.draw(chosen, arguments.out, arguments.workers).items():
                print(f"{drawing.name:12} {drawing.route:16} {seconds:6.1f} s")
        elif arguments.action == "levers":
            from . import levers
            build.check_kit(arguments.kit)
            command = " ".join(["totalizer-gen study levers", *arguments.names])
            lines, failed = levers.run(arguments.names, arguments.out, corners.find(levers.CORNER),
                                       arguments.workers, command)
            print("\n".join(lines))
            return 1 if failed else 0
        elif arguments.action == "rivals":
            from . import rivals
            if arguments.names:
                raise CellError("study rivals takes no names; it measures every form")
            build.check_kit(arguments.kit)
            lines, failed = rivals.run(arguments.out, corners.find("tt_025C_1v80"), arguments.workers)
            print("\n".join(lines))
            print(f"wrote {arguments.out}/report/rival_forms.md")
            return 1 if failed else 0
        else:
            if arguments.names:
                raise CellError("study run takes no names; it draws every drawing of the study")
            build.check_kit(arguments.kit)
            lines, pick = study.run(arguments.out, corners.find("tt_025C_1v80"), arguments.workers)
            print("\n".join(lines))
    elif arguments.command == "block":
        from .block import flow
        build.check_kit(arguments.kit)
        flow.build(arguments.cells, arguments.out, cores=arguments.cores)
    elif arguments.command == "bench" and arguments.kind == "energy":
        from . import energy_report
        build.check_kit(arguments.kit)
        print("\n".join(energy_report.bench()))
    elif arguments.command == "bench":
        from .characterise import static_benches
        build.check_kit(arguments.kit)
        lines = static_benches.tie_bench(arguments.lib) if arguments.kind == "tie" else static_benches.fill_bench()
        print("\n".join(lines))
    elif arguments.command == "report":
        path = report.routes(arguments.cells, arguments.out, arguments.signoff)
        print(f"wrote {path}")
    return 0


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return run(arguments)
    except CellError as error:
        print(f"totalizer-gen: error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
