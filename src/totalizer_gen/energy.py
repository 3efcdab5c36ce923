# ------------------------------------------------------------------
#  energy.py : energy per operation and worst delay
# ------------------------------------------------------------------
"""Definition (c): the mean over every ordered pair of distinct input
vectors of the energy of one change, which is the energy drawn from VPWR
over its window plus, for each input that rises, the corner's supply
voltage times the charge its source delivers. Definition (a) is the VPWR
part alone."""

import math
import os
from dataclasses import dataclass
from pathlib import Path
from statistics import fmean

from .characterise import bench, ngspice, walks
from .characterise.bench import Cell, Run
from .characterise.changes import measure_walk
from .characterise.measure import SLEW_POINTS
from .errors import CellError
from .topology import function

LOAD = 5e-15
RAMP = 50e-12
STEP = 2e-9

KIT_LIBRARY = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_FUNCTIONS = {"fa": "FA", "ha": "HA", "inv": "INV", "buf": "BUF"}


@dataclass(frozen=True)
class Figures:
    cell: str
    corner: str
    source: str
    per_operation: float     # J, definition (c)
    supply_only: float       # J, definition (a)
    worst_delay: float       # s, slowest single-input change to an output
    pin_capacitance: dict    # F, charge over swing on the input's rises
    changes: int
    load: float = LOAD       # F, on each output


# ------------------------------------------------------------------
#  Figures of measured changes
# ------------------------------------------------------------------

def change_energy(change, vdd):
    """Energy of one change by definition (c)."""
    rising = [pin for pin, edge in change.edges.items() if edge == "rise"]
    missing = [pin for pin in rising if pin not in change.charge]
    if missing:
        raise CellError(f"change {change.start} to {change.end}: no source charge for {', '.join(missing)}")
    return change.energy + vdd * sum(change.charge[pin] for pin in rising)


def per_operation(changes, vdd):
    """(definition (c), definition (a)) in joules, means over the changes."""
    if not changes:
        raise CellError("no changes to average")
    return fmean(change_energy(change, vdd) for change in changes), fmean(change.energy for change in changes)


def worst_delay(changes):
    """The slowest output of any change of one input."""
    delays = [found["delay"] for change in changes if len(change.edges) == 1 for found in change.outputs.values()]
    if not delays:
        raise CellError("no change of one input switched an output, so there is no delay")
    return max(delays)


def pin_capacitance(changes, vdd):
    """{input: F}, the mean charge its source delivers on its rises as the only change, over the swing."""
    found = {}
    for change in changes:
        if len(change.edges) == 1:
            (pin, edge), = change.edges.items()
            if edge == "rise":
                found.setdefault(pin, []).append(change.charge[pin] / vdd)
    return {pin: fmean(values) for pin, values in found.items()}


# ------------------------------------------------------------------
#  Cells and runs
# ------------------------------------------------------------------

def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CellError("PDK_ROOT is not set, so the kit's SPICE can't be found")
    path = Path(root) / ngspice.KIT / KIT_LIBRARY
    if not path.is_file():
        raise CellError(f"no kit SPICE at {path}")
    return path


def cell_of(name, netlist, function_name):
    found = function(function_name)
    return Cell.from_netlist(name, netlist, found.inputs, found.outputs, found.logic)


def kit_cell(name, netlist=None):
    """A kit cell such as sky130_fd_sc_hd__fa_1, from the kit's SPICE or the netlist given."""
    base = name.removeprefix("sky130_fd_sc_hd__").rsplit("_", 1)[0]
    if base not in KIT_FUNCTIONS:
        raise CellError(f"{name} is no kit cell that the energy bench knows")
    return cell_of(name, netlist or kit_library(), KIT_FUNCTIONS[base])


def transient(label, load=LOAD):
    """The bench's run: 50 ps full ramps (given as their 20 to 80 % slew), `load` on each
    output, 2 ns a vector."""
    if not isinstance(load, (int, float)) or not load > 0:
        raise CellError(f"the energy bench's load must be a positive capacitance in farads, not {load!r}")
    return Run(label, RAMP * (SLEW_POINTS[1] - SLEW_POINTS[0]), float(load), STEP)


def deck(cell, corner, header=None, load=LOAD):
    """One transient over every ordered pair of vectors. `header` is a file of model and
    temperature lines to include in place of the corner's own."""
    run = transient("energy", load)
    path = walks.all_pairs(len(cell.inputs))
    title = f"energy per operation: {cell.name} at {corner['name']}"
    return bench.walk_deck(cell, corner, path, [run], title, models=header), path, run


def measure(cell, corner, folder, source, header=None, load=LOAD):
    """Figures of one cell at one corner and load, from one ngspice run in `folder`."""
    text, path, run = deck(cell, corner, header, load)
    ngspice.run(text, folder, "energy", bench.DONE)
    return figures_of(cell, corner, source, Path(folder) / "energy.txt", path, run)


def figures_of(cell, corner, source, waveforms, path, run):
    supply = corner["vdd"]
    changes = measure_walk(ngspice.read_table(waveforms), cell, path, run, supply)
    c, a = per_operation(changes, supply)
    return Figures(cell.name, corner["name"], source, c, a, worst_delay(changes),
                   pin_capacitance(changes, supply), len(changes), run.load)


def measure_together(items, corner, folder, header=None):
    """{key: Figures} of (key, cell, source, load) items at one corner, in one ngspice session
    that loads the models once. Cells of one name must come from one netlist."""
    cells, runs, labels = {}, {}, {}
    for number, (key, cell, source, load) in enumerate(items):
        if cells.setdefault(cell.name, cell) != cell:
            raise CellError(f"{cell.name} comes from two netlists, which one session can't hold")
        labels[key] = transient(f"energy{number}", load)
        runs.setdefault(cell.name, []).append(labels[key])
    benches = [bench.Bench(cell, tuple(walks.all_pairs(len(cell.inputs))), tuple(runs[name]))
               for name, cell in cells.items()]
    title = f"energy per operation: {', '.join(cells)} at {corner['name']}"
    ngspice.run(bench.session_deck(corner, benches, title, header), folder, "energy", bench.DONE)
    return {key: figures_of(cell, corner, source, Path(folder) / f"{labels[key].label}.txt",
                            walks.all_pairs(len(cell.inputs)), labels[key])
            for key, cell, source, load in items}


# ------------------------------------------------------------------
#  Hand calculation of one change
# ------------------------------------------------------------------

SUPPLY_PLATES = ("VPWR", "VPB")   # tied to the measured source, so what it gives one plate comes back
GROUND_PLATES = ("VGND", "VNB")

# The change of the hand calculation: A rises with B and CIN low, so SUM rises and SUMb
# falls, COUT and COUTb hold. Simulated over hand must lie within this band, which holds the
# drain junctions, overlap and crowbar current that the hand figure leaves out. The
# reverse change, SUM falling, runs beside it and must land outside. In the energy report's
# run of 2026-12-21 17:50 UTC FA_1 drew 1.168 times the hand figure and its reverse 2.059.
HAND_CHANGE = {"FA": (0b000, 0b100, "SUM", {"SUM": 1, "sumb": -1, "A": 1})}
HAND_BAND = (1.0, 1.2)

# The wider output inverters of FA_2 and FA_4 add junction and crowbar energy that the hand
# figure leaves out, 5 to 6.5 fJ at either load, so each cell has a band of its own over both
# its loads. Each top is under twice its bottom, so a factor of 2 lands outside.
HAND_BANDS = {
    # In the energy report's run of 2026-12-21 17:50 UTC the ratios were 1.277 at 5 fF and 1.150 at 10 fF, reverses 4.237 and 2.196.
    "FA_2": (1.1, 1.4),
    # In the energy report's run of 2026-12-21 17:50 UTC the ratios were 1.320 at 5 fF and 1.097 at 20 fF, reverses 7.699 and 2.045.
    "FA_4": (1.05, 1.5),
}


def hand_band(name):
    return HAND_BANDS.get(name, HAND_BAND)


def capacitors(netlist):
    """[(net, net, F)] of the capacitor lines of an extracted netlist."""
    path = Path(netlist)
    if not path.is_file():
        raise CellError(f"no extracted netlist at {path}")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        try:
            value = float(fields[3])
        except (IndexError, ValueError):
            raise CellError(f"{path}, line {number}: capacitor line {line.strip()!r} gives no value in farads") from None
        if len(fields) != 4 or value <= 0:
            raise CellError(f"{path}, line {number}: capacitor line {line.strip()!r} is not NAME NET NET VALUE")
        found.append((fields[1], fields[2], value))
    if not found:
        raise CellError(f"{path}: holds no capacitor, so it is no extracted netlist")
    return found


def hand_supply_energy(caps, output, moves, load, vdd):
    """VPWR energy of charging `output` from 0 to vdd through its pull-up: C V^2 for the load and
    for each capacitor on the output, weighted by 1 less the other plate's move over the output's
    (0 where it rises with it, 2 where it falls). Plates on the supply return what they take.
    A moving net with no capacitor in the netlist fails, since a renamed net would weigh 1."""
    nets = {net for first, second, _ in caps for net in (first, second)}
    absent = sorted(set(moves) - nets)
    if absent:
        raise CellError(f"the extracted netlist has no capacitor on {', '.join(absent)}, "
                        f"which the hand calculation expects to move")
    total = load
    for first, second, value in caps:
        if output not in (first, second) or first == second:
            continue
        other = second if first == output else first
        if other in SUPPLY_PLATES:
            continue
        total += value * (1 - (0 if other in GROUND_PLATES else moves.get(other, 0)))
    return total * vdd ** 2


def hand_checks(items, corner, folder):
    """{key: (VPWR energy of the hand change, of the reverse change, hand figure)} of
    (key, name, netlist, function, load) items, each change and its reverse in one transient,
    every item in one ngspice session."""
    benches, read = [], []
    for number, (key, name, netlist, function_name, load) in enumerate(items):
        if function_name not in HAND_CHANGE:
            raise CellError(f"no hand change is written for function {function_name}")
        start, end, output, moves = HAND_CHANGE[function_name]
        cell = cell_of(name, netlist, function_name)
        run = transient(f"hand{number}", load)
        benches.append(bench.Bench(cell, (start, end, start), (run,)))
        read.append((key, name, netlist, cell, run, output, moves))
    names = ", ".join(dict.fromkeys(name for _, name, *_ in items))
    title = f"hand changes and their reverses: {names} at {corner['name']}"
    ngspice.run(bench.session_deck(corner, benches, title), folder, "hand", bench.DONE)
    found = {}
    for (key, name, netlist, cell, run, output, moves), tested in zip(read, benches):
        table = ngspice.read_table(Path(folder) / f"{run.label}.txt")
        change, reverse = measure_walk(table, cell, tested.path, run, corner["vdd"])
        if change.outputs.get(output, {}).get("edge") != "rise":
            raise CellError(f"{name}: {output} does not rise in the hand change")
        found[key] = (change.energy, reverse.energy,
                      hand_supply_energy(capacitors(netlist), output, moves, run.load, corner["vdd"]))
    return found


def hand_verdict(simulated, hand, band=HAND_BAND):
    ratio = simulated / hand
    return band[0] <= ratio <= band[1], ratio


def hand_judged(simulated, reverse, hand, band=HAND_BAND):
    """(passed, ratio, reverse ratio): the change within the band, and its reverse outside it,
    so that the check tells the two edges apart."""
    inside, ratio = hand_verdict(simulated, hand, band)
    reverse_inside, reverse_ratio = hand_verdict(reverse, hand, band)
    return inside and not reverse_inside, ratio, reverse_ratio


# ------------------------------------------------------------------
#  Second simulation of a cell of one input
# ------------------------------------------------------------------

# The deck is written here from nothing but the cell's ports and the corner's models, and
# read through ngspice's own measurements, so that it shares no stimulus, window or
# arithmetic with the bench. Its vectors start later and are held longer than the bench's,
# so that a window error on either side shows as a difference.
SECOND_LEAD = 1e-9
SECOND_HOLD = 3e-9
SECOND_STEP = 1e-12
SECOND_DONE = "SECOND DONE"
SECOND_VALUES = ("supply_rise", "supply_fall", "input_rise", "input_fall",
                 "delay_rise", "delay_fall", "end_rise", "end_fall")


@dataclass(frozen=True)
class Second:
    cell: str
    corner: str
    load: float
    per_operation: float     # J, definition (c)
    supply_only: float       # J, definition (a)
    delays: dict             # s, by the input's edge

    @property
    def worst_delay(self):
        return max(self.delays.values())


def second_deck(cell, corner, load=LOAD):
    """The input rises once and falls once, each held SECOND_HOLD, with `load` on the output."""
    if len(cell.inputs) != 1 or len(cell.outputs) != 1:
        raise CellError(f"{cell.name}: the second simulation takes a cell of one input and one output")
    if not isinstance(load, (int, float)) or not load > 0:
        raise CellError(f"the second simulation's load must be a positive capacitance in farads, not {load!r}")
    vdd = corner["vdd"]
    rise, fall = SECOND_LEAD, SECOND_LEAD + SECOND_HOLD
    stop = fall + SECOND_HOLD
    nodes = {cell.inputs[0]: "in", cell.outputs[0]: "out", "VPWR": "supply", "VPB": "supply", "VGND": "0", "VNB": "0"}
    half = vdd / 2
    return "\n".join([
        f"* second simulation: {cell.name} at {corner['name']}, {load * 1e15:g} fF",
        *ngspice.corner_lines(corner),
        f".include {Path(cell.netlist).resolve()}",
        f"Vsupply supply 0 {vdd:g}",
        f"Vin in 0 pwl(0 0 {rise:g} 0 {rise + RAMP:g} {vdd:g} {fall:g} {vdd:g} {fall + RAMP:g} 0)",
        f"Xcell {' '.join(nodes[port] for port in cell.ports)} {cell.name}",
        f"Cload out 0 {load:g}",
        ".control",
        f"tran {SECOND_STEP:g} {stop:g} 0 {SECOND_STEP:g}",
        f"meas tran supply_rise integ i(vsupply) from={rise:g} to={fall:g}",
        f"meas tran supply_fall integ i(vsupply) from={fall:g} to={stop:g}",
        f"meas tran input_rise integ i(vin) from={rise:g} to={fall:g}",
        f"meas tran input_fall integ i(vin) from={fall:g} to={stop:g}",
        f"meas tran delay_rise trig v(in) val={half:g} rise=1 targ v(out) val={half:g} cross=1",
        f"meas tran delay_fall trig v(in) val={half:g} fall=1 targ v(out) val={half:g} cross=2",
        f"meas tran end_rise find v(out) at={fall:g}",
        f"meas tran end_fall find v(out) at={stop:g}",
        f"echo {SECOND_DONE}",
        ".endc",
        ".end",
    ]) + "\n"


def second_figures(values, cell, corner, load):
    """Second of the values that the deck printed. A source current is positive into its
    plus node, so the energy a source gives is minus its voltage times its charge."""
    vdd = corner["vdd"]
    garbled = [name for name in SECOND_VALUES if not math.isfinite(values.get(name, math.nan))]
    if garbled:
        raise CellError(f"{cell.name}: the second simulation gave no number for {', '.join(garbled)}")
    (pin,), (output,) = cell.inputs, cell.outputs
    for edge, bit in (("rise", 1), ("fall", 0)):
        settled = cell.expected(bit)[output] * vdd
        if abs(values[f"end_{edge}"] - settled) > 0.05 * vdd:
            raise CellError(f"{cell.name}: {output} ends at {values[f'end_{edge}']:.3f} V after {pin} "
                            f"{edge}s in the second simulation, not at {settled:g} V")
        if not values[f"delay_{edge}"] > 0:
            raise CellError(f"{cell.name}: the second simulation's delay as {pin} {edge}s is not positive")
    charge = -values["input_rise"]
    if not charge > 0:
        raise CellError(f"{cell.name}: the input drew no charge as it rose in the second simulation")
    rise, fall = -vdd * values["supply_rise"], -vdd * values["supply_fall"]
    return Second(cell.name, corner["name"], load, (rise + vdd * charge + fall) / 2, (rise + fall) / 2,
                  {"rise": values["delay_rise"], "fall": values["delay_fall"]})


def second_simulation(name, netlist, function_name, corner, folder, load=LOAD):
    cell = cell_of(name, netlist, function_name)
    log = ngspice.run(second_deck(cell, corner, load), folder, "second", SECOND_DONE)
    return second_figures(ngspice.read_values(log, SECOND_VALUES), cell, corner, load)
