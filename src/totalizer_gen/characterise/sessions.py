# ------------------------------------------------------------------
#  sessions.py : grid and case sessions, run in parallel
# ------------------------------------------------------------------

import functools
import json
import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..errors import CellError
from . import bench, ngspice, walks
from .bench import Bench, Run
from .changes import measure_walk

# Window after each ramp: a fixed part and a part per pF of load at drive 1. FA_1 at
# ss_100C_1v60 was still 10 % short of its rail 1 ns after A fell with CIN high, so the
# fixed part is 2 ns. The part per pF is divided by the drive, whose loads scale with it.
SETTLE_FIXED = 2e-9
SETTLE_PER_PF = 100e-9

# Largest transient step of the characteriser's sessions: a tenth of the ramp, held between
# FASTEST_STEP and LONGEST_STEP, then 1 % short (bench.STEP_SHORTFALL). ngspice's charge
# tolerance is cut from 1e-14 C, more than a 5 fF load holds, to 1e-18 C and its truncation
# factor from 7 to 1, so that the step shrinks on every edge and grows where the cell is
# still. The three figures are set by the step bench (benches/budget/step_bench.py).
FASTEST_STEP = 20e-12
LONGEST_STEP = 200e-12
OPTIONS = (".option chgtol=1e-18 trtol=1",)


def cores():
    return len(os.sched_getaffinity(0))


def step_of(slew_ns, load_pf, fixed=SETTLE_FIXED, per_pf=SETTLE_PER_PF, drive=1):
    return bench.ramp_of(slew_ns * 1e-9) + fixed + per_pf * load_pf / drive


def largest_step(ramp, fastest=FASTEST_STEP, scale=1.0, longest=LONGEST_STEP):
    """The characteriser's largest step for a ramp; `scale` shrinks it for the step bench."""
    return bench.STEP_SHORTFALL * min(max(fastest, ramp / 10), longest) * scale


def groups(count, parts):
    """Indices 0..count-1 in `parts` interleaved groups, none empty."""
    parts = max(1, min(parts, count))
    return [list(range(start, count, parts)) for start in range(parts)]


# ------------------------------------------------------------------
#  Work of one cell in a session
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    """Loads of one slew row of a cell's grid over a walk, or its case pass and leakage
    (row None). `columns` None takes every load, `walk` None every single change."""
    cell: object
    drive: int
    grid: object
    row: int = None
    scale: float = 1.0
    fastest: float = FASTEST_STEP
    longest: float = LONGEST_STEP
    columns: tuple = None
    walk: tuple = None

    @property
    def kind(self):
        return "cases" if self.row is None else "grid"

    def label(self, column=None):
        name = self.cell.name
        return f"{name}_cases" if self.row is None else f"{name}_s{self.row}_l{column}"

    def runs(self):
        if self.row is None:
            slew, load = self.grid.datasheet
            return [Run(self.label(), slew * 1e-9, load * 1e-12, step_of(slew, load, drive=self.drive),
                        largest_step(bench.ramp_of(slew * 1e-9), self.fastest, self.scale, self.longest))]
        slew = self.grid.slews[self.row]
        return [Run(self.label(column), slew * 1e-9, self.grid.loads[column] * 1e-12,
                    step_of(slew, self.grid.loads[column], drive=self.drive),
                    largest_step(bench.ramp_of(slew * 1e-9), self.fastest, self.scale, self.longest))
                for column in self.loads()]

    def loads(self):
        return tuple(range(len(self.grid.loads))) if self.columns is None else tuple(self.columns)

    def path(self):
        inputs = len(self.cell.inputs)
        if self.row is None:
            return walks.all_pairs(inputs)
        return walks.single_changes(inputs) if self.walk is None else list(self.walk)

    def cost(self):
        """Simulated time over largest step, times the devices simulated: a measure for
        sharing parts among sessions, not a time."""
        changes = len(self.path()) - 1
        devices = device_count(self.cell.netlist)
        return sum(changes * run.step / run.largest for run in self.runs()) * devices


@functools.lru_cache(maxsize=None)
def device_count(netlist):
    text = Path(netlist).read_text().lower()
    return max(1, sum(1 for line in text.splitlines() if line[:1] in "xm" and "fet" in line))


def share(parts, sessions):
    """Parts dealt into at most `sessions` lists of near equal cost, largest first."""
    bins = [[] for _ in range(max(1, sessions))]
    loads = [0.0] * len(bins)
    for part in sorted(parts, key=lambda part: -part.cost()):
        lightest = loads.index(min(loads))
        bins[lightest].append(part)
        loads[lightest] += part.cost()
    return [found for found in bins if found]


# ------------------------------------------------------------------
#  Sessions
# ------------------------------------------------------------------

def session(corner, parts, folder, options=OPTIONS):
    """Runs the parts of one corner in one ngspice session, so the models load once.
    Returns [(kind, cell name, result)]: for a grid row {(i, j): changes}, for a case
    pass (changes, leakage)."""
    benches, owners = [], []
    for kind in ("grid", "cases"):
        keyed = [((part.cell.name, tuple(part.path())), part) for part in parts if part.kind == kind]
        for key in dict.fromkeys(key for key, _ in keyed):
            mine = [part for own, part in keyed if own == key]
            path = key[1]
            runs = tuple(run for part in mine for run in part.runs())
            benches.append(Bench(mine[0].cell, path, runs, leakage=(kind == "cases")))
            owners.append(mine)
    names = ", ".join(dict.fromkeys(part.cell.name for part in parts))
    title = f"session: {names} at {corner['name']}"
    try:
        deck = bench.session_deck(corner, benches, title, options=options)
        log = ngspice.run(deck, folder, "session", bench.DONE)
    except CellError as error:
        raise CellError(f"{corner['name']}: {error}") from None
    write_times(folder, corner, log, benches)

    found = []
    for tested, mine, tag in zip(benches, owners, bench.tags(len(benches))):
        cell = tested.cell
        try:
            measured = {}
            for run in tested.runs:
                table = ngspice.read_table(Path(folder) / f"{run.label}.txt")
                measured[run.label] = measure_walk(table, cell, tested.path, run, corner["vdd"])
            if tested.leakage:
                found.append(("cases", cell.name, (measured[mine[0].label()], bench.leakages(log, cell, tag))))
                continue
            for part in mine:
                points = {(part.row, column): measured[part.label(column)] for column in part.loads()}
                found.append(("grid", cell.name, points))
        except CellError as error:
            raise CellError(f"{corner['name']}, session in {folder}: {error}") from None
    return found


def write_times(folder, corner, log, benches):
    """The session's model load and each run's time, changes and kind, as timing.json. The
    leakage operating points count with their cell's case pass."""
    load, runs = ngspice.run_times(log)
    changes = {run.label: len(tested.path) - 1 for tested in benches for run in tested.runs}
    kinds = {(tested.cell.name, run.label): "cases" if tested.leakage else "grid"
             for tested in benches for run in tested.runs}
    kinds.update({(tested.cell.name, "leakage"): "cases" for tested in benches if tested.leakage})
    entries = [{"cell": cell, "label": label, "kind": kinds[(cell, label)], "seconds": seconds,
                "changes": changes.get(label, 0)} for cell, label, seconds in runs]
    text = json.dumps({"corner": corner["name"], "load_s": load, "runs": entries}, indent=1)
    (Path(folder) / "timing.json").write_text(text + "\n")


def grid_session(cell, corner, grid, rows, folder, drive=1):
    """{(i, j): changes} for the slews of `rows` at every load, in one ngspice session."""
    points = {}
    for _, _, found in session(corner, [Part(cell, drive, grid, row) for row in rows], folder):
        points.update(found)
    return points


def run_all(jobs, workers=None, client=None):
    """Runs (function, arguments) jobs over the cores, or on a dask client's workers; returns
    their results in order. The first failure is raised once every job has ended."""
    if client is not None:
        from . import cluster
        return cluster.run_all(client, jobs)
    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        for future in futures:
            future.exception()
        return [future.result() for future in futures]
