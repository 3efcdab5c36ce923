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

    made = commands.add_parser("report", help="write a report")
    made.add_argument("kind", choices=["routes"])
    made.add_argument("--signoff", default="build/signoff/totalizer/report.json",
                      help="sign-off report whose figures are quoted")

    for command in (one, every, made):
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
        for name, seconds in build.library(arguments.cells, arguments.out, arguments.kit).items():
            print(f"{name:8} {seconds:6.2f} s")
        print(f"layout of the listed cells: {time.monotonic() - started:.1f} s")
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
