# ------------------------------------------------------------------
#  library.py : every listed cell at every corner, into records
# ------------------------------------------------------------------

import json
import re
import shutil
import time
from pathlib import Path

from .. import catalogue, sizing
from ..errors import CellError
from ..topology import function
from . import cases, corners, grid as grids, record, sessions, side_states, tie
from .bench import Cell


# Session folders of a run, cleared before the next so that no stale timing is read
ROUND_FOLDER = re.compile(r"(first|second)\d+")


def size_of(lef_path, name):
    """(width, height) in um from the SIZE line of a cell's LEF."""
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise CellError(f"{name}: no LEF at {lef_path}, so its size is unknown")
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_path.read_text(), re.MULTILINE)
    if not found:
        raise CellError(f"{lef_path}: no SIZE line")
    return float(found.group(1)), float(found.group(2))


def area_of(lef_path, name):
    """Cell area in um2 from the SIZE line of its LEF."""
    width, height = size_of(lef_path, name)
    return round(width * height, 6)


def chosen_entries(cells_file, names=None):
    """Entries of the named cells, or of every listed cell whose characterisation waits for
    nothing."""
    entries = catalogue.read(cells_file)
    if names:
        return [catalogue.find(entries, name) for name in names]
    return [entry for entry in entries if not entry.waits]


def logic_cells(cells_file, out, names=None):
    """(entry, function, Cell) of every listed cell with an output but a tie cell, or of those
    named. A cell whose characterisation waits for something is left out unless named."""
    found = []
    for entry in chosen_entries(cells_file, names):
        spec = function(entry.function)
        if not spec.outputs or spec.role == "tie":
            continue
        netlist = Path(out) / "extracted" / f"{entry.name}.spice"
        cell = Cell.from_netlist(entry.name, netlist, spec.inputs, spec.outputs, spec.logic)
        found.append((entry, spec, cell))
    return found


def tie_cells(cells_file, out, names=None):
    """(entry, Tie) of every listed tie cell, or of those named."""
    found = []
    for entry in chosen_entries(cells_file, names):
        spec = function(entry.function)
        if spec.role == "tie":
            netlist = Path(out) / "extracted" / f"{entry.name}.spice"
            found.append((entry, tie.Tie.from_netlist(entry.name, netlist, spec.outputs, spec.logic)))
    return found


def physical_cells(cells_file, out):
    """(name, area, supply ports) of every listed cell without an output."""
    found = []
    for entry in catalogue.read(cells_file):
        spec = function(entry.function)
        if not spec.outputs:
            supplies = tuple(port for port in spec.ports if port not in spec.inputs)
            found.append((entry.name, area_of(Path(out) / "lef" / f"{entry.name}.lef", entry.name), supplies))
    return found


def characterise(cells_file, out, names=None, corner_names=None, workers=None, size=grids.SIZE, scheduler=None):
    """Records and case passes of the listed cells at every corner, in two rounds. The first
    walks every side state at the points of the power template and runs the case passes, the
    second walks the rest of the timing grid through the slowest side states that the first
    found, where that walk is shorter than the walk of every single change. Each round shares
    a corner's work among as many sessions as there are workers, each loading the models once.
    Tie cells take a session of their own at each corner. Returns {stage: seconds}."""
    out = Path(out)
    started = time.monotonic()
    client = None
    if scheduler:
        from . import cluster
        client = cluster.connect(scheduler)
    try:
        chosen = logic_cells(cells_file, out, names)
        ties = tie_cells(cells_file, out, names)
        found_corners = [corner for corner in corners.read() if not corner_names or corner["name"] in corner_names]
        workers = workers or sessions.cores()
        plan = [(corner, entry, spec, cell, grids.grid(entry.drive, size))
                for corner in found_corners for entry, spec, cell in chosen]
        grouped, count, walked = _logic(plan, found_corners, out, size, workers, client) if plan else ({}, 0, {})
        tied = _ties(ties, found_corners, out, workers, client)
        count += len(tied)
    finally:
        if client is not None:
            client.close()

    written = []
    for corner, entry, spec, cell, grid in plan:
        points = {}
        for found in grouped[(corner["name"], entry.name, "grid")]:
            points.update(found)
        (case_changes, leakage), = grouped[(corner["name"], entry.name, "cases")]
        area = area_of(out / "lef" / f"{entry.name}.lef", entry.name)
        folder = out / "char" / corner["name"]
        found = record.assemble(cell, corner, grid, points, leakage, area)
        (folder / f"{entry.name}.json").write_text(json.dumps(found, indent=1) + "\n")
        picked = cases.picks(spec, sizing.size(spec, entry.drive, name=entry.name), case_changes)
        lines = [f"case pass: {entry.name} at {corner['name']}, slew {grid.datasheet[0]} ns, "
                 f"load {grid.datasheet[1]} pF", *cases.describe(spec, picked, cases.extremes(case_changes))]
        written.append(folder / f"{entry.name}.cases.txt")
        written[-1].write_text("\n".join(lines) + "\n")
    tie_lines = []
    for corner, entry, cell, (drive, leaked) in tied:
        area = area_of(out / "lef" / f"{entry.name}.lef", entry.name)
        found = tie.assemble(cell, corner, drive, leaked, area)
        tie.write(found, out / "char" / corner["name"])
        tie_lines += tie.describe(found)
    return {"characterisation": time.monotonic() - started, "sessions": count, "workers": workers,
            "cases": written, "walks": walked, "ties": tie_lines}


def _logic(plan, found_corners, out, size, workers, client):
    """Both rounds of the planned logic cells. Returns ({(corner, cell, kind): [result]}, the
    number of sessions, {(corner, cell): changes a point off the power template})."""
    for corner in found_corners:
        for folder in sorted((out / "char" / corner["name"]).glob("*")):
            if folder.is_dir() and ROUND_FOLDER.fullmatch(folder.name):
                shutil.rmtree(folder)
    template = side_states.template(size)

    def first(corner, entry, cell, grid):
        return [*(sessions.Part(cell, entry.drive, grid, row, columns=tuple(template)) for row in template),
                sessions.Part(cell, entry.drive, grid)]

    grouped, count = _round(plan, first, out, "first", workers, client)

    walked = {}

    def second(corner, entry, cell, grid):
        points = {}
        for found in grouped[(corner["name"], entry.name, "grid")]:
            points.update(found)
        walk = tuple(side_states.reduced_walk(points, cell))
        if len(walk) >= len(side_states.full_walk(cell)):
            walk = None
        walked[(corner["name"], entry.name)] = len(walk or side_states.full_walk(cell)) - 1
        parts = []
        for row in range(len(grid.slews)):
            columns = tuple(column for column in range(len(grid.loads))
                            if not side_states.is_template((row, column), size))
            if columns:
                parts.append(sessions.Part(cell, entry.drive, grid, row, columns=columns, walk=walk))
        return parts

    rest, more = _round(plan, second, out, "second", workers, client)
    for key, found in rest.items():
        grouped.setdefault(key, []).extend(found)
    return grouped, count + more, walked


def _ties(ties, found_corners, out, workers, client):
    """[(corner, entry, Tie, (drive, leakage))] of every tie cell at every corner, a session
    each, in a folder of its own that is cleared first."""
    plan = [(corner, entry, cell) for corner in found_corners for entry, cell in ties]
    jobs = []
    for corner, entry, cell in plan:
        folder = out.resolve() / "char" / corner["name"] / tie.FOLDER / entry.name
        shutil.rmtree(folder, ignore_errors=True)
        jobs.append((tie.session, (cell, corner, folder)))
    results = sessions.run_all(jobs, workers, client) if jobs else []
    return [(*planned, result) for planned, result in zip(plan, results)]


def _round(plan, parts_of, out, name, workers, client):
    """Runs the parts that `parts_of(corner, entry, cell, grid)` gives every planned cell,
    each corner's shared among `workers` sessions. Returns ({(corner, cell, kind): [result]},
    the number of sessions)."""
    jobs = []
    for corner in dict.fromkeys(corner["name"] for corner, *_ in plan):
        parts = [part for own, entry, spec, cell, grid in plan if own["name"] == corner
                 for part in parts_of(own, entry, cell, grid)]
        corner_entry = next(own for own, *_ in plan if own["name"] == corner)
        for number, dealt in enumerate(sessions.share(parts, workers)):
            jobs.append((sessions.session, (corner_entry, dealt, out.resolve() / "char" / corner / f"{name}{number}")))
    grouped = {}
    for (corner, _, _), results in zip((arguments for _, arguments in jobs), sessions.run_all(jobs, workers, client)):
        for kind, cell, result in results:
            grouped.setdefault((corner["name"], cell, kind), []).append(result)
    return grouped, len(jobs)


def read_records(out, corner_name):
    folder = Path(out) / "char" / corner_name
    paths = sorted(folder.glob("*.json"))
    if not paths:
        raise CellError(f"no characterisation records in {folder}")
    found = []
    for path in paths:
        try:
            found.append(json.loads(path.read_text()))
        except ValueError as error:
            raise CellError(f"{path}: not a record ({error})") from None
    return found
