# ------------------------------------------------------------------
#  lab.py : the reference lab's inverter and AOI21, simulated again
# ------------------------------------------------------------------
"""Figures of ECE334 Lab 3 (sections L1 and L2), compared only and never
used as pass marks."""

from pathlib import Path

import numpy as np

from . import sizing, spice
from .characterise import bench, cases, corners, measure, ngspice, walks
from .characterise.bench import Run
from .characterise.changes import measure_walk
from .characterise.sessions import step_of
from .topology import Function, Stage, function, parallel, series

MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
LENGTH = 500
UNIT = (1000, 3000)
AOI21 = Function("AOI21", ("A", "B", "C"), ("Y",), (1, 5), (Stage("Y", parallel("A", series("B", "C"))),),
                 {"Y": "!(A|(B&C))"})
CORNER = "tt_025C_1v80"

# Bench
SLEW_NS = 0.06
WINDOW = 15e-9
TRANSITION = (0.1, 0.9)

# Lab figures, ps
INVERTER = {"load_pf": 0.3, "drive": 1, "tr": 3906, "tf": 2397}
AOI21_LOAD_PF = 1.5
AOI21_DRIVE = 5
CASES = {
    ("fall", "worst"): ("001", "011", 2078),
    ("fall", "best"): ("000", "111", 1092),
    ("rise", "worst"): ("011", "001", 4150),
    ("rise", "best"): ("100", "000", 3231),
}


def netlist(found, drive, folder):
    devices = sizing.size(found, drive, unit=UNIT, name=f"LAB_{found.name}", drawn=False)
    name = f"LAB_{found.name}"
    path = Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(spice.subcircuit(name, found.ports, devices, models=MODELS, length=LENGTH))
    return bench.Cell.from_netlist(name, path, found.inputs, found.outputs, found.logic), devices


def simulate(circuits, folder):
    """[(cell, devices, changes, waveforms)] of every ordered change of each (function, drive,
    load) at the lab's load, in one session."""
    folder = Path(folder)
    corner = corners.find(CORNER)
    built, benches = [], []
    for found, drive, load_pf in circuits:
        cell, devices = netlist(found, drive, folder)
        run = Run(f"{cell.name}_cases", SLEW_NS * 1e-9, load_pf * 1e-12, step_of(SLEW_NS, load_pf, WINDOW, 0))
        built.append((cell, devices, run))
        benches.append(bench.Bench(cell, tuple(walks.all_pairs(len(cell.inputs))), (run,)))
    ngspice.run(bench.session_deck(corner, benches, "lab circuits at tt"), folder, "lab", bench.DONE)
    found = []
    for (cell, devices, run), tested in zip(built, benches):
        table = ngspice.read_table(folder / f"{run.label}.txt")
        found.append((cell, devices, measure_walk(table, cell, tested.path, run, corner["vdd"]), table))
    return found


def transition(cell, changes, table, start, end, vdd):
    """10 to 90 % time of the output in the change from `start` to `end` (vectors as bit text)."""
    first, second = int(start, 2), int(end, 2)
    path = walks.all_pairs(len(cell.inputs))
    number = next(k for k, pair in enumerate(zip(path, path[1:])) if pair == (first, second))
    change = changes[number]
    (output, found), = change.outputs.items()
    step = change.window
    begin = bench.start_of(number, step)
    _, time = measure.edge(np.asarray(table["time"]), np.asarray(table[f"v({bench.node(output)})"]), vdd,
                           found["edge"] == "rise", begin, begin + step, f"{cell.name} {start} -> {end}",
                           points=TRANSITION)
    return time


def report(folder):
    """Printable lines and the AOI21 picks."""
    folder = Path(folder)
    vdd = corners.find(CORNER)["vdd"]
    inverter = function("INV")
    inverter = Function("INV", inverter.inputs, inverter.outputs, (1,), inverter.stages, inverter.logic)
    (cell, _, changes, table), aoi21 = simulate([(inverter, INVERTER["drive"], INVERTER["load_pf"]),
                                                 (AOI21, AOI21_DRIVE, AOI21_LOAD_PF)], folder)
    tr = transition(cell, changes, table, "1", "0", vdd) * 1e12
    tf = transition(cell, changes, table, "0", "1", vdd) * 1e12
    lines = ["Reference lab (ECE334 Lab 3), simulated again at tt, 1.8 V, 25 C with nfet_01v8 and pfet_01v8 "
             f"at L = 0.5 um; input ramps of {SLEW_NS * 1000:g} ps from 20 to 80 %; times 10 to 90 %.", "",
             f"{'circuit':<28}{'case':<14}{'pattern':<12}{'simulated':>12}{'lab':>10}{'ratio':>8}"]

    def row(circuit, case, pattern, simulated, lab):
        lines.append(f"{circuit:<28}{case:<14}{pattern:<12}{simulated:10.0f} ps{lab:7d} ps{simulated / lab:8.3f}")

    row(f"unit inverter, {INVERTER['load_pf']} pF", "tr", "1 -> 0", tr, INVERTER["tr"])
    row(f"unit inverter, {INVERTER['load_pf']} pF", "tf", "0 -> 1", tf, INVERTER["tf"])
    cell, devices, changes, table = aoi21
    for (edge, kind), (start, end, lab) in CASES.items():
        simulated = transition(cell, changes, table, start, end, vdd) * 1e12
        row(f"AOI21, {AOI21_LOAD_PF} pF", f"{kind} {edge}", f"{start} -> {end}", simulated, lab)
    picked = cases.picks(AOI21, devices, changes)
    lines += ["", "Case pass on the AOI21 (delays 50 % to 50 %):",
              *cases.describe(AOI21, picked, cases.extremes(changes))]
    return lines, picked
