# ------------------------------------------------------------------
#  sessions.py : grid and case sessions, run in parallel
# ------------------------------------------------------------------

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import bench, ngspice, walks
from .changes import measure_walk
from .bench import Run

# Window after each ramp: a fixed part and a part per pF of load. FA_1 at
# ss_100C_1v60 was still 10 % short of its rail 1 ns after A fell with CIN
# high, so the fixed part is 2 ns.
SETTLE_FIXED = 2e-9
SETTLE_PER_PF = 100e-9


def cores():
    return len(os.sched_getaffinity(0))


def step_of(slew_ns, load_pf, fixed=SETTLE_FIXED, per_pf=SETTLE_PER_PF):
    return bench.ramp_of(slew_ns * 1e-9) + fixed + per_pf * load_pf


def groups(count, parts):
    """Indices 0..count-1 in `parts` interleaved groups, none empty."""
    parts = max(1, min(parts, count))
    return [list(range(start, count, parts)) for start in range(parts)]


def grid_session(cell, corner, grid, rows, folder):
    """{(i, j): changes} for the slews of `rows` at every load, in one ngspice session."""
    path = walks.single_changes(len(cell.inputs))
    runs = [Run(f"s{i}_l{j}", grid.slews[i] * 1e-9, grid.loads[j] * 1e-12, step_of(grid.slews[i], grid.loads[j]))
            for i in rows for j in range(len(grid.loads))]
    title = f"grid session: {cell.name} at {corner['name']}, slews {rows}"
    ngspice.run(bench.walk_deck(cell, corner, path, runs, title), folder, "grid", bench.DONE)
    found = {}
    for run in runs:
        i, j = (int(part[1:]) for part in run.label.split("_"))
        table = ngspice.read_table(Path(folder) / f"{run.label}.txt")
        found[(i, j)] = measure_walk(table, cell, path, run, corner["vdd"])
    return found


def case_session(cell, corner, slew_ns, load_pf, folder, fixed=SETTLE_FIXED, per_pf=SETTLE_PER_PF, leakage=True):
    """(changes over every ordered pair of vectors, leakage of every state or None)."""
    path = walks.all_pairs(len(cell.inputs))
    run = Run("cases", slew_ns * 1e-9, load_pf * 1e-12, step_of(slew_ns, load_pf, fixed, per_pf))
    title = f"case session: {cell.name} at {corner['name']}"
    log = ngspice.run(bench.walk_deck(cell, corner, path, [run], title, leakage=leakage), folder, "cases", bench.DONE)
    table = ngspice.read_table(Path(folder) / "cases.txt")
    changes = measure_walk(table, cell, path, run, corner["vdd"])
    return changes, (bench.leakages(log, cell) if leakage else None)


def run_all(jobs, workers=None):
    """Runs (function, arguments) jobs over the cores; returns their results in order.
    The first failure is raised once every job has ended."""
    with ThreadPoolExecutor(max_workers=workers or cores()) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in jobs]
        return [future.result() for future in futures]
