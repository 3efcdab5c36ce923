# ------------------------------------------------------------------
#  budget.py : characterisation time, measured and projected
# ------------------------------------------------------------------
"""Reads the timing.json of every session of a characterisation run and
projects the stage for the core cells at three corners. A cell that is not
built yet is costed by the measured time per change of the cell it is
likened to, times a factor for its size."""

import json
from dataclasses import dataclass
from pathlib import Path
from statistics import fmean

from ..errors import CellError
from .library import ROUND_FOLDER

CORNERS = 3


@dataclass(frozen=True)
class Measured:
    seconds: float
    changes: int

    @property
    def per_change(self):
        if self.changes <= 0:
            raise CellError("no change was measured, so no time per change can be formed")
        return self.seconds / self.changes


@dataclass(frozen=True)
class Planned:
    """A core cell: its grid and case-pass changes at one corner, and, where it is not built,
    the measured cell it is likened to and the factor on that cell's time per change."""
    name: str
    grid_changes: int
    case_changes: int
    like: str = None
    factor: float = 1.0


def read_times(folder):
    """(model loads in s, {(corner, cell, kind): Measured}) over every session of a run.
    A session folder without its timing, or a garbled one, fails."""
    folder = Path(folder)
    sessions = sorted(path for path in folder.glob("*/*") if path.is_dir() and ROUND_FOLDER.fullmatch(path.name))
    if not sessions:
        raise CellError(f"{folder}: no session folders")
    loads, found = [], {}
    for session in sessions:
        path = session / "timing.json"
        try:
            data = json.loads(path.read_text())
            corner, runs = data["corner"], data["runs"]
            loads.append(float(data["load_s"]))
            for run in runs:
                if run["kind"] not in ("grid", "cases"):
                    raise ValueError(f"run kind {run['kind']!r}")
                key = (corner, run["cell"], run["kind"])
                before = found.get(key, Measured(0.0, 0))
                found[key] = Measured(before.seconds + float(run["seconds"]), before.changes + int(run["changes"]))
        except OSError:
            raise CellError(f"{path}: missing, so the session's time is unknown") from None
        except (ValueError, KeyError, TypeError) as error:
            raise CellError(f"{path}: not a session timing ({error})") from None
    return loads, found


def per_change(found, cell, kind, corners):
    """Seconds a change of `cell` over the measured corners, and their mean for a corner not
    measured."""
    times = [found[(corner, cell, kind)].per_change for corner in corners if (corner, cell, kind) in found]
    if not times:
        raise CellError(f"no {kind} time of {cell} was measured")
    return fmean(times)


def project(found, loads, plan, corners, sessions_a_corner, cores=2, count=CORNERS):
    """{cell: CPU seconds at `count` corners} and the stage's seconds on `cores`: every
    planned cell at its measured time per change, or its likeness's times its factor, and a
    model load of the measured mean for every session."""
    if not loads:
        raise CellError("no model load was measured")
    cells = {}
    for cell in plan:
        source = cell.like or cell.name
        grid = per_change(found, source, "grid", corners) * cell.factor
        case = per_change(found, source, "cases", corners) * cell.factor
        cells[cell.name] = (grid * cell.grid_changes + case * cell.case_changes) * count
    total = sum(cells.values()) + fmean(loads) * sessions_a_corner * count
    return cells, total / cores
