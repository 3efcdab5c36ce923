# ------------------------------------------------------------------
#  library.py : every listed cell at every corner, into records
# ------------------------------------------------------------------

import json
import re
import time
from pathlib import Path

from .. import catalogue, sizing
from ..errors import CellError
from ..topology import function
from . import cases, corners, grid as grids, record, sessions
from .bench import Cell


def area_of(lef_path, name):
    """Cell area in um2 from the SIZE line of its LEF."""
    lef_path = Path(lef_path)
    if not lef_path.is_file():
        raise CellError(f"{name}: no LEF at {lef_path}, so its area is unknown")
    found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", lef_path.read_text(), re.MULTILINE)
    if not found:
        raise CellError(f"{lef_path}: no SIZE line")
    return round(float(found.group(1)) * float(found.group(2)), 6)


def logic_cells(cells_file, out, names=None):
    """(entry, function, Cell) of every listed cell with an output, or of those named.
    A cell whose characterisation waits for something is left out unless named."""
    entries = catalogue.read(cells_file)
    chosen = [catalogue.find(entries, name) for name in names] if names else \
        [entry for entry in entries if not entry.waits]
    found = []
    for entry in chosen:
        spec = function(entry.function)
        if not spec.outputs:
            continue
        netlist = Path(out) / "extracted" / f"{entry.name}.spice"
        cell = Cell.from_netlist(entry.name, netlist, spec.inputs, spec.outputs, spec.logic)
        found.append((entry, spec, cell))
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


def characterise(cells_file, out, names=None, corner_names=None, workers=None, size=grids.SIZE):
    """Records and case passes of the listed cells at every corner. Returns {stage: seconds}."""
    out = Path(out)
    started = time.monotonic()
    chosen = logic_cells(cells_file, out, names)
    found_corners = [corner for corner in corners.read() if not corner_names or corner["name"] in corner_names]
    workers = workers or sessions.cores()
    jobs, keys, plan = [], [], []
    for corner in found_corners:
        for entry, spec, cell in chosen:
            grid = grids.grid(entry.drive, size)
            folder = out / "char" / corner["name"] / entry.name
            plan.append((corner, entry, spec, cell, grid))
            for number, rows in enumerate(sessions.groups(len(grid.slews), workers)):
                jobs.append((sessions.grid_session, (cell, corner, grid, rows, folder / f"grid{number}")))
                keys.append((corner["name"], entry.name, "grid"))
            jobs.append((sessions.case_session, (cell, corner, *grid.datasheet, folder / "cases")))
            keys.append((corner["name"], entry.name, "cases"))
    grouped = {}
    for key, result in zip(keys, sessions.run_all(jobs, workers)):
        grouped.setdefault(key, []).append(result)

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
    return {"characterisation": time.monotonic() - started, "sessions": len(jobs), "workers": workers,
            "cases": written}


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
