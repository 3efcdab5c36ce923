# ------------------------------------------------------------------
#  rivals.py : rival full-adder forms beside the mirror adder
# ------------------------------------------------------------------

import math
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import energy, template, topology
from .characterise import bench, ngspice, sessions
from .errors import CellError

ROOT = Path(__file__).resolve().parents[2]
PROBES = ROOT / "benches" / "probes"

# A settled output must lie within this share of the supply of the rail its logic asks for,
# at the end of the vector's window (the energy bench's 2 ns).
SWING_LIMIT = 0.05

# Every vector is entered once by a change and held a full window before it is judged
SWING_PATH = (0, 1, 2, 3, 4, 5, 6, 7, 0)

KINDS = {template.NFET: "n", template.PFET: "p"}
LENGTH = template.LENGTH / 1000
LEAST_WIDTH = template.LEAST_WIDTH / 1000


@dataclass(frozen=True)
class Form:
    key: str
    title: str
    name: str
    netlist: Path
    transistors: int


FORMS = (
    Form("mirror", "mirror adder (FA_1)", "FA_1", ROOT / "cells" / "FA_1.spice", 28),
    Form("tg", "transmission-gate adder", "totalizer_tg_fa", PROBES / "tg_fa.spice", 20),
    Form("hybrid", "hybrid-CMOS adder", "totalizer_hybrid_fa", PROBES / "hybrid_fa.spice", 24),
)


def form(key):
    for found in FORMS:
        if found.key == key:
            return found
    raise CellError(f"{key} is no form of the rival study")


# ------------------------------------------------------------------
#  Schematic decks
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Transistor:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    width: float     # um
    length: float    # um


def transistors(path, name):
    """The devices of subcircuit `name`. Each must be a kit device with w and l alone, in plain
    microns, at the template's length and no narrower than its least width."""
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{name}: no schematic at {path}")
    found, inside, closed = [], False, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == name
            continue
        if not inside:
            continue
        if word == ".ends":
            closed = True
            break
        where = f"{path}, line {number}"
        if word[0] != "x" or len(fields) < 6 or fields[5] not in KINDS:
            raise CellError(f"{where}: {line.strip()!r} is no {template.NFET} or {template.PFET}")
        values = dict(field.lower().partition("=")[::2] for field in fields[6:])
        if sorted(values) != ["l", "w"]:
            raise CellError(f"{where}: {fields[0]} must give w and l and nothing else")
        try:
            width, length = float(values["w"]), float(values["l"])
        except ValueError:
            raise CellError(f"{where}: {fields[0]} gives w={values['w']} l={values['l']}, "
                            "not plain microns") from None
        if not math.isclose(length, LENGTH):
            raise CellError(f"{where}: {fields[0]} is {length:g} um long, not {LENGTH:g} um")
        if width < LEAST_WIDTH - 1e-9:
            raise CellError(f"{where}: {fields[0]} is {width:g} um wide, under the kit's least bin of "
                            f"{LEAST_WIDTH:g} um")
        found.append(Transistor(fields[0], KINDS[fields[5]], *fields[1:5], width, length))
    if not closed:
        raise CellError(f"{path}: no closed subcircuit {name}")
    if not found:
        raise CellError(f"{path}: subcircuit {name} holds no transistor")
    return found


def checked(chosen):
    """The form's transistors, once its ports are in the kit's full-adder order and its count
    is the one stated."""
    ports = bench.subckt_ports(chosen.netlist, chosen.name)
    wanted = topology.function("FA").ports
    if ports != wanted:
        raise CellError(f"{chosen.name}: ports {' '.join(ports)}, not {' '.join(wanted)}")
    found = transistors(chosen.netlist, chosen.name)
    if len(found) != chosen.transistors:
        raise CellError(f"{chosen.name}: {len(found)} transistors, not {chosen.transistors}")
    return found


def cell(chosen):
    checked(chosen)
    return energy.cell_of(chosen.name, chosen.netlist, "FA")


# ------------------------------------------------------------------
#  Full swing
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Level:
    vector: int
    output: str
    expected: int
    volts: float

    def off_rail(self, vdd):
        """Distance from the rail the logic asks for, in volts."""
        return abs(self.volts - self.expected * vdd)

    def right(self, vdd):
        return (self.volts > vdd / 2) == bool(self.expected)


@dataclass(frozen=True)
class Swing:
    levels: tuple
    vdd: float
    limit: float = SWING_LIMIT

    def within(self, level):
        return level.off_rail(self.vdd) <= self.limit * self.vdd

    @property
    def failed(self):
        return [level for level in self.levels if not self.within(level)]

    @property
    def wrong(self):
        return [level for level in self.levels if not level.right(self.vdd)]

    @property
    def passed(self):
        return not self.failed

    @property
    def worst(self):
        return max(self.levels, key=lambda level: level.off_rail(self.vdd))


def judge(table, cell, path, run, vdd, limit=SWING_LIMIT):
    """Every output's level at the end of each window of the walk, beside the rail its logic
    asks for. A missing column, a level that is no number, or a transient that stops short fails."""
    vectors = 1 << len(cell.inputs)
    if set(path[1:]) != set(range(vectors)):
        raise CellError(f"{cell.name}: the swing walk must enter each of the {vectors} vectors")
    names = ["time", *(f"v({bench.node(output)})" for output in cell.outputs)]
    missing = [name for name in names if name not in table]
    if missing:
        raise CellError(f"{cell.name}: the swing waveforms lack {', '.join(missing)}")
    times = np.asarray(table["time"], dtype=float)
    last = bench.start_of(len(path) - 2, run.step) + run.step
    if not np.all(np.isfinite(times)) or times[-1] < last * (1 - 1e-9):
        raise CellError(f"{cell.name}: the swing transient stops before {last:.3e} s")

    levels = []
    for change, vector in enumerate(path[1:]):
        end = bench.start_of(change, run.step) + run.step
        for output, expected in cell.expected(vector).items():
            volts = float(np.interp(end, times, np.asarray(table[f"v({bench.node(output)})"], dtype=float)))
            if not math.isfinite(volts):
                raise CellError(f"{cell.name}: {output} at vector {vector:03b} is {volts}, no level")
            levels.append(Level(vector, output, expected, volts))
    return Swing(tuple(levels), vdd, limit)


def ganged(output, index, count):
    """Port name of a cell's output in a gang of `count`; a lone cell keeps its own."""
    return output if count == 1 else f"{output}_{index}"


def gang(cells, folder):
    """One subcircuit holding every cell, inputs and rails shared and each output on its own
    port, written to folder/gang.spice."""
    inputs = cells[0].inputs
    if any(cell.inputs != inputs for cell in cells):
        raise CellError("cells walked in one session must share their inputs")
    names = [cell.name for cell in cells]
    if len(set(names)) != len(names):
        raise CellError(f"cells walked in one session must differ in name, not {' '.join(names)}")

    outputs, functions, lines = [], {}, []
    for index, cell in enumerate(cells):
        for output in cell.outputs:
            outputs.append(ganged(output, index, len(cells)))
            functions[outputs[-1]] = cell.functions[output]
        mapped = [ganged(port, index, len(cells)) if port in cell.outputs else port for port in cell.ports]
        lines.append(f"X{index} {' '.join(mapped)} {cell.name}")
    ports = [*inputs, *bench.RAILS, *outputs]
    netlists = dict.fromkeys(Path(cell.netlist).resolve() for cell in cells)

    text = ["* Rival forms walked in one session", *(f".include {netlist}" for netlist in netlists),
            f".subckt rivals_gang {' '.join(ports)}", *lines, ".ends"]
    path = Path(folder) / "gang.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(text) + "\n")
    return bench.Cell.from_netlist("rivals_gang", path, inputs, tuple(outputs), functions)


def swing_deck(cells, corner, folder, path=SWING_PATH):
    """(deck, run) of one transient of the energy bench's ramps, load and window that walks
    every cell at once, so the kit's models load once for all of them."""
    run = energy.transient("swing")
    walked = cells[0] if len(cells) == 1 else gang(cells, folder)
    title = f"full swing: {', '.join(cell.name for cell in cells)} at {corner['name']}"
    (Path(folder) / f"{run.label}.txt").unlink(missing_ok=True)
    return bench.walk_deck(walked, corner, list(path), [run], title), run


def read_swings(folder, cells, run, vdd, path=SWING_PATH):
    """The judgement of each cell of a session, from its own output columns."""
    table = ngspice.read_table(Path(folder) / f"{run.label}.txt")
    found = []
    for index, cell in enumerate(cells):
        own = {"time": table["time"]}
        for output in cell.outputs:
            column = f"v({bench.node(ganged(output, index, len(cells)))})"
            if column in table:
                own[f"v({bench.node(output)})"] = table[column]
        found.append(judge(own, cell, path, run, vdd))
    return found


def read_swing(folder, cell, run, vdd, path=SWING_PATH):
    return read_swings(folder, [cell], run, vdd, path)[0]


def swings(cells, corner, folder, path=SWING_PATH):
    """The full-swing judgement of every cell, from one ngspice session."""
    deck, run = swing_deck(cells, corner, folder, path)
    ngspice.run(deck, folder, run.label, bench.DONE)
    return read_swings(folder, cells, run, corner["vdd"], path)


def swing(cell, corner, folder, path=SWING_PATH):
    return swings([cell], corner, folder, path)[0]


# ------------------------------------------------------------------
#  Measurement
# ------------------------------------------------------------------

def attempt(function, *arguments):
    """The result, or the error that stopped it, so one failed form still lets the others report."""
    try:
        return function(*arguments)
    except CellError as error:
        return error


def run(out, corner, workers=None):
    """Energy, delay, pin capacitance and full swing of every form at one corner, two ngspice
    runs a form. Writes out/report/rival_forms.md; returns (lines, failed)."""
    stamp = time.strftime("%Y-%m-%d %H:%M:%S UTC", time.gmtime())
    base = Path(out) / "rivals"
    results, keys, jobs = {}, [], []
    for chosen in FORMS:
        found = attempt(cell, chosen)
        if isinstance(found, CellError):
            results[(chosen.key, "energy")] = results[(chosen.key, "swing")] = found
            continue
        # old waveforms go first, so a run that writes none is never read from them
        if (base / chosen.key).exists():
            shutil.rmtree(base / chosen.key)
        keys += [(chosen.key, "energy"), (chosen.key, "swing")]
        jobs += [(attempt, (energy.measure, found, corner, base / chosen.key / "energy", "schematic")),
                 (attempt, (swing, found, corner, base / chosen.key / "swing"))]
    results.update(zip(keys, sessions.run_all(jobs, workers or sessions.cores())))

    lines = report(results, corner, stamp)
    target = Path(out) / "report" / "rival_forms.md"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"Generated by totalizer_gen.rivals from the run of {stamp}; "
                      "rebuilt by `totalizer-gen study rivals`.\n\n" + "\n".join(lines) + "\n")
    failed = any(isinstance(value, CellError) or (isinstance(value, Swing) and not value.passed)
                 for value in results.values())
    return lines, failed


# ------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------

def _fj(value):
    return f"{value * 1e15:.2f}"


def _widths(found, kind):
    return ", ".join(f"{width:g}" for width in sorted({device.width for device in found if device.kind == kind}))


def _verdict(swing_found):
    if isinstance(swing_found, CellError):
        return "not judged"
    return "pass" if swing_found.passed else "FAIL"


def report(results, corner, stamp):
    vdd = corner["vdd"]
    pins = topology.function("FA").inputs
    limit_mv = SWING_LIMIT * vdd * 1e3
    lines = ["# Rival full-adder forms", "",
             f"The library's mirror adder (FA_1) is set beside two rival forms at schematic level, in the run of "
             f"{stamp} (`totalizer-gen study rivals`) at {corner['name']}. Every figure comes from the energy "
             f"bench, with {energy.LOAD * 1e15:g} fF on each output, {energy.RAMP * 1e12:g} ps input ramps and "
             f"{energy.STEP * 1e9:g} ns a vector. None of the forms carries layout parasitics.", "",
             "## 1. Forms", "",
             "Table 1 lists the forms and their devices. Every nfet is sky130_fd_pr__nfet_01v8 and every pfet "
             "sky130_fd_pr__pfet_01v8_hvt, at L = 0.15 um.", "",
             "| form | subcircuit | schematic | transistors | nfet W um | pfet W um |",
             "|------|------------|-----------|-------------|-----------|-----------|"]
    for chosen in FORMS:
        netlist = chosen.netlist.relative_to(ROOT) if chosen.netlist.is_relative_to(ROOT) else chosen.netlist
        try:
            found = transistors(chosen.netlist, chosen.name)
            count, nfets, pfets = str(len(found)), _widths(found, "n"), _widths(found, "p")
        except CellError:
            count, nfets, pfets = "unreadable", "-", "-"
        lines.append(f"| {chosen.title} | {chosen.name} | {netlist} | {count} | {nfets} | {pfets} |")

    names = ["form", "(c) fJ", "(a) fJ", "worst delay ps", *(f"{pin} fF" for pin in pins), "full swing"]
    lines += ["", "## 2. Energy and delay", "",
              "Table 2 gives definition (c), definition (a), the worst delay and the pin capacitances of each "
              "form, as the energy report defines them.", "",
              "| " + " | ".join(names) + " |", "|" + "|".join("-" * (len(name) + 2) for name in names) + "|"]
    problems = []
    for chosen in FORMS:
        figures, swing_found = results[(chosen.key, "energy")], results[(chosen.key, "swing")]
        if isinstance(figures, CellError):
            cells = ["not measured"] * 3 + ["-"] * len(pins)
            problems.append(f"{chosen.title} was not measured: {figures}")
        else:
            missing = [pin for pin in pins if pin not in figures.pin_capacitance]
            cells = [_fj(figures.per_operation), _fj(figures.supply_only), f"{figures.worst_delay * 1e12:.0f}",
                     *("-" if pin in missing else _fj(figures.pin_capacitance[pin]) for pin in pins)]
        lines.append("| " + " | ".join([chosen.title, *cells, _verdict(swing_found)]) + " |")

    lines += ["", "## 3. Full swing", "",
              f"Each form is walked once through the eight input vectors (A B CIN, in binary order and back to "
              f"000), and COUT and SUM are read at the end of each vector's {energy.STEP * 1e9:g} ns window. A form "
              f"passes when every level is on its logic's side of VDD / 2 and within {SWING_LIMIT:.0%} of VDD "
              f"({limit_mv:.0f} mV) of the rail its logic asks for. Table 3 gives the level farthest from its "
              "rail in each form.", "",
              "| form | verdict | worst output | vector | level V | from its rail mV | levels past the limit |",
              "|------|---------|--------------|--------|---------|------------------|-----------------------|"]
    for chosen in FORMS:
        swing_found = results[(chosen.key, "swing")]
        if isinstance(swing_found, CellError):
            lines.append(f"| {chosen.title} | not judged | - | - | - | - | - |")
            problems.append(f"{chosen.title} was not judged for full swing: {swing_found}")
            continue
        worst = swing_found.worst
        lines.append(f"| {chosen.title} | {_verdict(swing_found)} | {worst.output} | {worst.vector:03b} | "
                     f"{worst.volts:.4f} | {worst.off_rail(vdd) * 1e3:.3f} | {len(swing_found.failed)} of "
                     f"{len(swing_found.levels)} |")
        for level in swing_found.failed:
            sense = "the wrong logic level" if not level.right(vdd) else "short of its rail"
            problems.append(f"{chosen.title} fails full swing: {level.output} at vector {level.vector:03b} "
                            f"settles at {level.volts:.4f} V, {sense} ({level.off_rail(vdd) * 1e3:.0f} mV "
                            f"from {level.expected * vdd:g} V).")

    lines += ["", "## 4. Failures", ""]
    lines += problems or ["Every form was measured and every form passes full swing."]
    return lines
