# ------------------------------------------------------------------
#  energy_check.py : internal-power tables against separate transients
# ------------------------------------------------------------------
"""Every internal-power table of the written Liberty is read back and
compared, at the datasheet point and at a second point, with its change
simulated again by a deck of its own. The deck walks every single change in the characteriser's order,
so that charge held on floating inner nodes before the change is the same
as when the table was measured."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import liberty
from .characterise import bench, corners, logic, measure, ngspice, sessions, walks
from .errors import CellError
from .topology import drive_of

TOLERANCE = 0.05
DONE = "CHECKS DONE"


@dataclass(frozen=True)
class Check:
    number: int
    cell: str
    pin: str
    output: str
    when: str
    edge: str
    slew: float
    load: float
    table: float
    inputs: tuple
    outputs: tuple
    ports: tuple
    functions: dict
    leakage: dict

    @property
    def label(self):
        arc = f"{self.pin} to {self.output}" if self.output else f"{self.pin} alone"
        return f"{self.cell} {arc} {self.edge}" + (f" when {self.when}" if self.when else "")


def side_values(check):
    """Values of every input but the check's own pin, from its `when`."""
    values = {}
    for term in filter(None, check.when.split("&")):
        name = term.lstrip("!")
        if name not in check.inputs or name == check.pin:
            raise CellError(f"{check.label}: when {check.when!r} names {name}, which is no side input")
        values[name] = 0 if term.startswith("!") else 1
    missing = [name for name in check.inputs if name != check.pin and name not in values]
    if missing:
        raise CellError(f"{check.label}: when {check.when!r} leaves {', '.join(missing)} unset")
    return values


def input_edge(check):
    """The edge of the related pin that makes the table's output edge."""
    if not check.output:
        return check.edge
    side = side_values(check)
    tree = logic.parse(check.functions[check.output])
    low, high = (logic.evaluate(tree, {**side, check.pin: value}) for value in (0, 1))
    if low == high:
        raise CellError(f"{check.label}: {check.output} does not follow {check.pin} in that state")
    return check.edge if high > low else ("fall" if check.edge == "rise" else "rise")


def states(check):
    """(start, end) input values of the check's change."""
    rising = input_edge(check) == "rise"
    start = {**side_values(check), check.pin: int(not rising)}
    end = {**start, check.pin: int(rising)}
    return {name: start[name] for name in check.inputs}, {name: end[name] for name in check.inputs}


def leakage_of(cell, group):
    found = {}
    for entry in group.children("leakage_power"):
        try:
            found[entry.attributes.get("when", "")] = float(entry.attributes["value"]) * 1e-9
        except (KeyError, ValueError):
            raise CellError(f"{entry.where()}: leakage_power of {cell} has no value") from None
    return found


def state_leakage(check, values):
    text = logic.condition({name: values[name] for name in check.inputs})
    if text not in check.leakage:
        raise CellError(f"{check.label}: the Liberty has no leakage_power when {text}")
    return check.leakage[text]


def grid_middle_load(path, name, tables):
    """Middle load of the cell's grid, at which the input tables were taken."""
    loads = [table["index_2"] for table in tables if table["index_2"] is not None]
    if not loads:
        raise CellError(f"{path}: {name} has no output power table to give its grid's loads")
    return loads[0][len(loads[0]) // 2]


def points_of(table):
    """(row, column) of the datasheet point, the middle of both indices, and of a second point:
    the middle slew at the lightest load, whose walk is no longer than the datasheet point's
    and needs no finer step. A table of the input alone, at the middle load, takes its second
    point at the slowest slew."""
    rows = len(table["index_1"])
    if table["index_2"] is None:
        return [(rows // 2, None), (rows - 1, None)]
    columns = len(table["index_2"])
    return [(rows // 2, columns // 2), (rows // 2, 0)]


def checks_of(path, netlists):
    """Every internal-power table of one Liberty file, at its datasheet point and a second point."""
    tree = liberty.read(path)
    found = []
    for name, group in liberty.cells(tree).items():
        tables = liberty.power_tables(group)
        pins = {pin.argument: pin for pin in group.children("pin")}
        inputs = tuple(pin for pin, entry in pins.items() if entry.attributes.get("direction") == "input")
        if not tables and inputs:
            raise CellError(f"{path}: {name} has inputs but no internal-power table")
        if not tables:
            continue
        outputs = tuple(pin for pin, entry in pins.items() if entry.attributes.get("direction") == "output")
        functions = {pin: pins[pin].attributes["function"] for pin in outputs if "function" in pins[pin].attributes}
        if set(functions) != set(outputs):
            raise CellError(f"{path}: an output of {name} has no function")
        middle_load = grid_middle_load(path, name, tables)
        ports = bench.subckt_ports(netlists / f"{name}.spice", name)
        for table in tables:
            for row, column in points_of(table):
                if column is None:
                    value, load = table["values"][0][row], middle_load
                    pin, output = table["pin"], ""
                else:
                    value, load = table["values"][row][column], table["index_2"][column]
                    pin, output = table["related_pin"], table["pin"]
                    if not pin:
                        raise CellError(f"{path}: a power table of {name}/{output} has no related_pin")
                found.append(Check(len(found), name, pin, output, table["when"], table["edge"],
                                   table["index_1"][row], load, value, inputs, outputs, ports, functions,
                                   leakage_of(name, group)))
    if not found:
        raise CellError(f"{path}: no internal-power table to check")
    return found


def inputless(path):
    """Cells of a Liberty file with no input pin, which switch nothing and so carry no table."""
    return [name for name, group in liberty.cells(liberty.read(path)).items()
            if not any(pin.attributes.get("direction") == "input" for pin in group.children("pin"))]


def place(check):
    """Index of the check's change in the characteriser's walk of single changes."""
    start, end = states(check)
    path = walks.single_changes(len(check.inputs))
    first, second = (walks.vector(values[name] for name in check.inputs) for values in (start, end))
    for index, step in enumerate(zip(path, path[1:])):
        if step == (first, second):
            return index
    raise CellError(f"{check.label}: the change is not in the characteriser's walk")


def key_of(check):
    """Checks of one cell at one slew and load share one walk."""
    return check.cell, check.slew, check.load


def circuit(number, check, vdd, netlists):
    """One walk's circuit: supply, inputs walking every single change from vector 0, the cell
    and its loads, as a subcircuit file. `check` gives the cell, slew and load."""
    path = walks.single_changes(len(check.inputs))
    ramp, span = bench.ramp_of(check.slew * 1e-9), window(check)
    lines = [f"* walk {number}: {check.cell}, slew {check.slew} ns, load {check.load} pF",
             f".subckt walk{number}", f"Vvpwr vpwr 0 {vdd:g}", "Vvgnd vgnd 0 0"]
    for position, pin in enumerate(check.inputs):
        values = [walks.bits(vertex, len(check.inputs))[position] for vertex in path]
        points = [(0.0, values[0])]
        for index, value in enumerate(values[1:]):
            if value != points[-1][1]:
                at = bench.LEAD + index * span
                points += [(at, points[-1][1]), (at + ramp, value)]
        wave = " ".join(f"{at:.6e} {value * vdd:g}" for at, value in points)
        lines.append(f"V{pin.lower()} {bench.node(pin)} 0 " + (f"pwl({wave})" if len(points) > 1 else f"{values[0] * vdd:g}"))
    mapped = [bench.node(port) if port in (*check.inputs, *check.outputs) else bench.RAILS[port] for port in check.ports]
    lines.append(f"Xdut {' '.join(mapped)} {check.cell}")
    lines += [f"Cload_{output.lower()} {bench.node(output)} 0 {check.load * 1e-12:.6e}" for output in check.outputs]
    lines += [".ends", ""]
    return "\n".join(lines)


def window(check):
    return sessions.step_of(check.slew, check.load, drive=drive_of(check.cell))


def session(checks, corner, folder, netlists):
    """One ngspice session holding a walk for each cell, slew and load of the checks, in one
    transient. Returns (table, {key: walk number})."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    walked = {}
    for check in checks:
        walked.setdefault(key_of(check), (len(walked), check))
    # The characteriser's charge and truncation tolerances: with ngspice's own, entries near
    # zero moved by over 5 % (FA_4 B to SUM rise when A&CIN at ss, 2 fF: 0.0520 fJ against the
    # table's 0.0426 fJ, and 0.0412 fJ with these).
    lines = [f"energy check at {corner['name']}", *ngspice.corner_lines(corner), *sessions.OPTIONS]
    for cell in sorted({check.cell for check in checks}):
        lines.append(f".include {(netlists / f'{cell}.spice').resolve()}")
    for number, check in walked.values():
        deck = folder / f"walk{number}.cir"
        deck.write_text(circuit(number, check, corner["vdd"], netlists))
        lines += [f".include {deck.name}", f"Xwalk{number} walk{number}"]
    stop = max(bench.LEAD + (len(walks.single_changes(len(check.inputs))) - 1) * window(check)
               for _, check in walked.values())
    most = min(min(bench.ramp_of(check.slew * 1e-9) for check in checks) / 10, 10e-12)
    vectors = []
    for number, check in walked.values():
        vectors.append(f"i(v.xwalk{number}.vvpwr)")
        vectors += [f"v(xwalk{number}.{bench.node(output)})" for output in check.outputs]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"tran {most:.3e} {stop:.6e} 0 {most:.3e}", f"wrdata checks.txt {' '.join(vectors)}",
              f"echo {DONE}", ".endc", ".end"]
    ngspice.run("\n".join(lines) + "\n", folder, "checks", DONE)
    return ngspice.read_table(folder / "checks.txt"), {key: number for key, (number, _) in walked.items()}


def simulated(check, table, vdd, number):
    """Internal energy of the check's change in walk `number`, by the characteriser's rule, in pJ."""
    start, end = states(check)
    time = np.asarray(table["time"])
    span = window(check)
    begin = bench.LEAD + place(check) * span
    power = -vdd * np.asarray(table[f"i(v.xwalk{number}.vvpwr)"])
    energy = measure.energy(time, power, begin, begin + span)
    before, after, switching, rising = {}, {}, [], 0
    for output in check.outputs:
        tree = logic.parse(check.functions[output])
        before[output], after[output] = int(logic.evaluate(tree, start)), int(logic.evaluate(tree, end))
        wave = np.asarray(table[f"v(xwalk{number}.{bench.node(output)})"])
        for at, want in ((begin, before[output]), (begin + span, after[output])):
            if abs(np.interp(at, time, wave) - want * vdd) > 0.05 * vdd:
                raise CellError(f"{check.label}: {output} is not at {want} at {at:.3e} s")
        if before[output] != after[output]:
            switching.append(output)
            rising += after[output]
    if check.output and check.output not in switching:
        raise CellError(f"{check.label}: {check.output} does not switch in the check's change")
    if not check.output and switching:
        raise CellError(f"{check.label}: an input table's change switches {', '.join(switching)}")
    leak = (state_leakage(check, start) + state_leakage(check, end)) / 2 * span
    internal = energy - rising * check.load * 1e-12 * vdd ** 2 - leak
    return internal / max(1, len(switching)) * 1e12


def compare(table_value, simulated_value, tolerance=TOLERANCE):
    """Relative error of the table against the simulation; a simulated zero can't be compared."""
    if simulated_value == 0:
        raise CellError("the simulated energy is exactly zero, so no relative error can be formed")
    error = (table_value - simulated_value) / abs(simulated_value)
    return error, abs(error) <= tolerance


def run(lib_folder, netlists, out, corner_names=None):
    """Report lines and the count of failed tables over every corner's Liberty, one
    session a corner, the corners in parallel."""
    lib_folder, netlists, out = Path(lib_folder), Path(netlists), Path(out)
    chosen = [corner for corner in corners.read() if not corner_names or corner["name"] in corner_names]
    paths = [lib_folder / f"totalizer__{corner['name']}.lib" for corner in chosen]
    found = [checks_of(path, netlists) for path in paths]
    tables = sessions.run_all([(session, (checks, corner, out / corner["name"], netlists))
                               for checks, corner in zip(found, chosen)])
    lines, failed, total = [], 0, 0
    for corner, path, checks, (table, numbers) in zip(chosen, paths, found, tables):
        lines.append(f"{path}: {len(checks)} internal-power tables at {corner['name']}")
        quiet = inputless(path)
        if quiet:
            lines.append(f"  note  no input, so no table to check: {', '.join(quiet)}")
        for check in checks:
            value = simulated(check, table, corner["vdd"], numbers[key_of(check)])
            error, good = compare(check.table, value)
            failed += not good
            total += 1
            lines.append(f"  {'PASS' if good else 'FAIL'}  {check.label:<40} slew {check.slew:<8g} load {check.load:<10g}"
                         f" table {check.table * 1e3:9.4f} fJ  simulated {value * 1e3:9.4f} fJ  {error * 100:+7.2f} %")
    lines.append(f"energy check: {total - failed} of {total} table entries within {TOLERANCE * 100:g} %")
    return lines, failed
