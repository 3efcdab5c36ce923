# ------------------------------------------------------------------
#  tie.py : drive and leakage of a tie cell's held outputs
# ------------------------------------------------------------------

import json
from dataclasses import dataclass
from pathlib import Path

from ..errors import CellError
from . import grid as grids, logic, measure, ngspice
from .bench import LEAK_RAILS, RAILS, subckt_ports
from .sessions import OPTIONS

# Load ladder in pF, doubling, for every output at every corner
LOADS_PF = tuple(0.005 * 2 ** k for k in range(8))

# An output's transition limit is the library's slowest slew, the default_max_transition,
# because every input of the library is characterised up to that slew and no further.
MAX_TRANSITION_NS = grids.SLEW_RANGE[1]

# Current forced out of a high output and into a low one for its resistance. At 1 uA the
# drop stays under 20 mV, where the output device is deep in its linear region.
FORCED_CURRENT = 1e-6

# An output at DC with no load must sit this close to its rail
LEVEL_SHARE = 0.01

# Every device of a tie cell rests with no voltage across it, so its leakage in the models
# is below what ngspice resolves: a reading lies within a few 1e-17 A of zero, either side.
# The session tightens the current tolerance to LEAKAGE_FLOOR, and a reading within it is
# recorded as the floor times the supply, an upper bound.
LEAKAGE_FLOOR = 1e-15

# Window of each transient: a fixed part and a part per pF of load, near four times HI's
# time to 80 % at ss_100C_1v60 (52 ns a pF)
SETTLE_FIXED = 0.5e-9
SETTLE_PER_PF = 200e-9
STEPS = 2000

DONE = "TIE DONE"
FOLDER = "tie"


@dataclass(frozen=True)
class Tie:
    name: str
    netlist: Path
    ports: tuple
    outputs: tuple
    functions: dict

    @classmethod
    def from_netlist(cls, name, netlist, outputs, functions):
        ports = subckt_ports(netlist, name)
        unknown = [port for port in ports if port not in (*outputs, *RAILS)]
        missing = [port for port in outputs if port not in ports]
        if unknown or missing or not outputs:
            raise CellError(f"{name}: ports {ports} do not match the outputs {outputs} of a tie cell")
        for output in outputs:
            level(name, output, functions)
        return cls(name, Path(netlist), ports, tuple(outputs), dict(functions))

    def level(self, output):
        return level(self.name, output, self.functions)


def level(name, output, functions):
    """1 or 0, the constant that an output's function holds."""
    if output not in functions:
        raise CellError(f"{name}: output {output} has no function")
    tree = logic.parse(functions[output])
    if logic.names(tree):
        raise CellError(f"{name}: output {output} follows {functions[output]!r}, not a constant")
    return int(logic.evaluate(tree, {}))


# ------------------------------------------------------------------
#  Deck
# ------------------------------------------------------------------

def window(load_pf):
    return SETTLE_FIXED + SETTLE_PER_PF * load_pf


def instance(tie, name, nodes, rails=RAILS):
    mapped = [nodes[port] if port in tie.outputs else rails[port] for port in tie.ports]
    return f"{name} {' '.join(mapped)} {tie.name}"


def deck(tie, corner, loads=LOADS_PF, models=None):
    """One session: the leakage and levels with open outputs and the resistances at a forced
    current, at DC, then a transient at each load. Each output drives its load from the other
    rail on a copy of the cell of its own, the other outputs left open."""
    vdd = corner["vdd"]
    lines = [*ngspice.header(corner, f"tie: {tie.name} at {corner['name']}", models), *OPTIONS,
             f".option abstol={LEAKAGE_FLOOR:g}",
             f".include {tie.netlist.resolve()}", f".param load={loads[0] * 1e-12:.6e}"]

    # Leakage and levels
    lines.append(f"Vlpwr lpwr 0 {vdd:g}")
    lines.append(instance(tie, "Xleak", {output: f"l_{output.lower()}" for output in tie.outputs}, LEAK_RAILS))

    # Resistances
    lines.append(instance(tie, "Xforced", {output: f"r_{output.lower()}" for output in tie.outputs}))
    for output in tie.outputs:
        node = f"r_{output.lower()}"
        ends = f"{node} 0" if tie.level(output) else f"0 {node}"
        lines.append(f"I{node} {ends} {FORCED_CURRENT:g}")

    # Loads
    starts = []
    for output in tie.outputs:
        nodes = {other: f"o_{output.lower()}_{other.lower()}" for other in tie.outputs}
        nodes[output] = f"t_{output.lower()}"
        lines.append(instance(tie, f"Xdrive_{output.lower()}", nodes))
        lines.append(f"Cload_{output.lower()} t_{output.lower()} 0 {{load}}")
        starts.append(f"v(t_{output.lower()})={(1 - tie.level(output)) * vdd:g}")
    lines.append(f".ic {' '.join(starts)}")

    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
               f"echo {ngspice.MARK} {tie.name} dc", "op", f"let leak = -i(vlpwr)*{vdd:g}", "print leak"]
    for output in tie.outputs:
        name = output.lower()
        drop = f"{vdd:g}-v(r_{name})" if tie.level(output) else f"v(r_{name})"
        control += [f"let level_{name} = v(l_{name})", f"let drop_{name} = {drop}",
                    f"print level_{name} drop_{name}"]
    vectors = " ".join(f"v(t_{output.lower()})" for output in tie.outputs)
    for number, load in enumerate(loads):
        stop = window(load)
        most = stop / STEPS
        control += [f"alterparam load={load * 1e-12:.6e}", "reset", f"echo {ngspice.MARK} {tie.name} load{number}",
                    f"tran {most:.3e} {stop:.6e} 0 {most:.3e}", f"wrdata load{number}.txt {vectors}"]
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


# ------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------

def limit_load(loads, times, limit=MAX_TRANSITION_NS):
    """Load in pF at which the transition reaches `limit`, interpolated on a straight line
    between the two ladder points around it. The ladder may come in any order but its
    transitions must rise with load, and a limit outside the ladder is not extrapolated."""
    if len(loads) != len(times) or len(loads) < 2:
        raise CellError(f"{len(loads)} loads and {len(times)} transitions make no ladder")
    points = sorted(zip(loads, times))
    for (load, slow), (heavier, slower) in zip(points, points[1:]):
        if heavier == load or slower <= slow:
            raise CellError(f"transition {slower:.4g} ns at {heavier:.4g} pF does not rise "
                            f"from {slow:.4g} ns at {load:.4g} pF")
    if not points[0][1] <= limit <= points[-1][1]:
        raise CellError(f"transitions from {points[0][1]:.4g} to {points[-1][1]:.4g} ns over "
                        f"{points[0][0]:.4g} to {points[-1][0]:.4g} pF do not reach {limit:g} ns")
    for (load, slow), (heavier, slower) in zip(points, points[1:]):
        if slow <= limit <= slower:
            return load + (heavier - load) * (limit - slow) / (slower - slow)


def transition(table, output, high, vdd, stop):
    """20 to 80 % time in ns of an output driven high (or low) from the other rail."""
    return measure.edge(table["time"], table[f"v(t_{output.lower()})"], vdd, bool(high), 0.0, stop,
                        what=output)[1] * 1e9


def at_rest(tie, corner, log):
    """({output: level, resistance and forced current}, the leakage reading in W) from the
    operating point of a session's log. An output away from its rail fails."""
    vdd = corner["vdd"]
    names = ["leak"] + [f"{kind}_{output.lower()}" for output in tie.outputs for kind in ("level", "drop")]
    values = ngspice.read_values(log, names)
    found = {}
    for output in tie.outputs:
        held = tie.level(output) * vdd
        rest = values[f"level_{output.lower()}"]
        if abs(rest - held) > LEVEL_SHARE * vdd:
            raise CellError(f"{tie.name} at {corner['name']}: {output} sits at {rest:.4g} V, "
                            f"not within {LEVEL_SHARE:.0%} of {held:g} V")
        drop = values[f"drop_{output.lower()}"]
        if drop <= 0:
            raise CellError(f"{tie.name} at {corner['name']}: {output} moved {drop:.4g} V towards its "
                            f"rail under a {FORCED_CURRENT:g} A load away from it")
        found[output] = {"level_v": rest, "resistance_ohm": drop / FORCED_CURRENT, "forced_current_a": FORCED_CURRENT}
    return found, values["leak"]


def transitions(tie, corner, folder, loads):
    """{output: [20 to 80 % time in ns at each load]} from a session's waveforms."""
    found = {output: [] for output in tie.outputs}
    for number, load in enumerate(loads):
        table = ngspice.read_table(Path(folder) / f"load{number}.txt")
        for output in tie.outputs:
            try:
                found[output].append(transition(table, output, tie.level(output), corner["vdd"], window(load)))
            except CellError as error:
                raise CellError(f"{tie.name} at {corner['name']}, {load:g} pF: {error}") from None
    return found


def read(tie, corner, folder, log, loads=LOADS_PF):
    """({output: figures}, (leakage in W, resolved)) from a session's log and waveforms."""
    drive, reading = at_rest(tie, corner, log)
    for output, times in transitions(tie, corner, folder, loads).items():
        drive[output].update({"loads_pf": list(loads), "transition_ns": times})
        try:
            drive[output]["max_capacitance_pf"] = limit_load(loads, times)
        except CellError as error:
            raise CellError(f"{tie.name} at {corner['name']}, {output}: {error}") from None
    return drive, leakage(reading, corner["vdd"], f"{tie.name} at {corner['name']}")


def leakage(reading, vdd, where="tie"):
    """(leakage in W, whether it was resolved): a reading within the floor gives the floor."""
    floor = LEAKAGE_FLOOR * vdd
    if reading < -floor:
        raise CellError(f"{where}: VPWR gives {reading:.3e} W, a negative leakage beyond the {floor:.1e} W floor")
    return (reading, True) if reading > floor else (floor, False)


def run(tie, corner, folder, loads=LOADS_PF, models=None):
    """The session's log. `models` is a file of model and temperature lines in place of the
    corner's own."""
    try:
        return ngspice.run(deck(tie, corner, loads, models), folder, "tie", DONE)
    except CellError as error:
        raise CellError(f"{corner['name']}: {error}") from None


def session(tie, corner, folder, loads=LOADS_PF):
    return read(tie, corner, folder, run(tie, corner, folder, loads), loads)


def assemble(tie, corner, drive, leaked, area):
    return {
        "generator": "totalizer_gen.characterise.tie",
        "kind": "tie",
        "cell": tie.name,
        "corner": dict(corner),
        "netlist": str(tie.netlist),
        "area_um2": area,
        "inputs": [],
        "outputs": list(tie.outputs),
        "functions": dict(tie.functions),
        "ports": list(tie.ports),
        "max_transition_ns": MAX_TRANSITION_NS,
        "drive": drive,
        "leakage": [{"when": "", "nw": leaked[0] * 1e9}],
        "leakage_resolved": leaked[1],
    }


def write(record, folder):
    path = Path(folder) / f"{record['cell']}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def describe(record):
    """Datasheet lines of one record."""
    bound = "" if record["leakage_resolved"] else "under "
    lines = [f"tie: {record['cell']} at {record['corner']['name']}, leakage {bound}{record['leakage'][0]['nw']:.3g} nW"]
    for output, figures in record["drive"].items():
        lines.append(f"  {output}: {round(figures['level_v'], 4) + 0.0:.4f} V, {figures['resistance_ohm'] / 1e3:.3f} kohm at "
                     f"{figures['forced_current_a'] * 1e6:g} uA, max_capacitance {figures['max_capacitance_pf'] * 1e3:.2f} fF "
                     f"at {record['max_transition_ns']:g} ns")
    return lines
