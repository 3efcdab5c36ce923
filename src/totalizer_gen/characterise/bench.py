# ------------------------------------------------------------------
#  bench.py : the cell under test and its walk decks
# ------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from ..errors import CellError
from . import logic, ngspice, switch, walks
from .measure import SLEW_POINTS

RAILS = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
LEAK_RAILS = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "lpwr", "VPWR": "lpwr"}
DONE = "SESSION DONE"


def ramp_of(slew):
    """Full straight ramp whose 20 to 80 % time is `slew`."""
    return slew / (SLEW_POINTS[1] - SLEW_POINTS[0])


def subckt_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise CellError(f"{name}: no netlist at {path}")
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return tuple(fields[2:])
    raise CellError(f"{path}: no subcircuit {name}")


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple
    functions: dict

    @classmethod
    def from_netlist(cls, name, netlist, inputs, outputs, functions):
        ports = subckt_ports(netlist, name)
        unknown = [port for port in ports if port not in (*inputs, *outputs, *RAILS)]
        missing = [port for port in (*inputs, *outputs) if port not in ports]
        if unknown or missing:
            raise CellError(f"{name}: ports {ports} do not match inputs {inputs} and outputs {outputs}")
        for output in outputs:
            if output not in functions:
                raise CellError(f"{name}: output {output} has no function")
            extra = logic.names(logic.parse(functions[output])) - set(inputs)
            if extra:
                raise CellError(f"{name}: function of {output} names {', '.join(sorted(extra))}, which are no inputs")
        return cls(name, Path(netlist), ports, tuple(inputs), tuple(outputs), dict(functions))

    def values(self, vector):
        return dict(zip(self.inputs, walks.bits(vector, len(self.inputs))))

    def expected(self, vector):
        values = self.values(vector)
        return {output: int(logic.evaluate(logic.parse(self.functions[output]), values)) for output in self.outputs}


def node(port):
    return f"n_{port.lower()}"


def source(port):
    return f"v_{port.lower()}"


@dataclass(frozen=True)
class Run:
    """One transient of a walk: its label, 20 to 80 % slew and load (s and F), window, and
    largest step (None for the rule of `largest_step`)."""
    label: str
    slew: float
    load: float
    step: float
    most: float = None

    @property
    def ramp(self):
        return ramp_of(self.slew)

    @property
    def largest(self):
        return largest_step(self.ramp) if self.most is None else self.most


@dataclass(frozen=True)
class Bench:
    """One cell on one walk: its transients and, where asked, the leakage of every input state."""
    cell: Cell
    path: tuple
    runs: tuple
    leakage: bool = False


LEAD = 0.5e-9
LONGEST_STEP = 10e-12
# The largest step is kept 1 % short of a tenth of the ramp and of LONGEST_STEP, so that no
# ramp is a whole number of largest steps. ngspice 45 otherwise can land a few ulps short of
# a ramp's end, where it fails with "timestep too small" (FA_2 at tt_025C_1v80, 1.5 ns slew,
# 26.75 fF).
STEP_SHORTFALL = 0.99


def largest_step(ramp):
    return STEP_SHORTFALL * min(ramp / 10, LONGEST_STEP)


def start_of(change, step):
    return LEAD + change * step


def walk_deck(cell, corner, path, runs, title, leakage=False, models=None):
    """A session that runs every transient of `runs` over the walk `path`, each written with
    wrdata to LABEL.txt, and, where asked, the leakage of every input state first."""
    return session_deck(corner, [Bench(cell, tuple(path), tuple(runs), leakage)], title, models)


def _circuit(bench, vdd):
    cell, path = bench.cell, bench.path
    lines = []
    for pin in cell.inputs:
        points = [f"0 {cell.values(path[0])[pin] * vdd:g}"]
        for change, (first, second) in enumerate(zip(path, path[1:])):
            old = cell.values(first)[pin] * vdd
            new = cell.values(second)[pin] * vdd
            if old != new:
                at = f"{LEAD:.6e}+{change}*step"
                points.append(f"{{{at}}} {old:g} {{{at}+ramp}} {new:g}")
        lines.append(f"{source(pin)} {node(pin)} 0 pwl({' '.join(points)})")
    mapped = [node(port) if port in (*cell.inputs, *cell.outputs) else RAILS[port] for port in cell.ports]
    lines.append(f"Xdut {' '.join(mapped)} {cell.name}")
    lines += [f"Cload_{output.lower()} {node(output)} 0 {{load}}" for output in cell.outputs]
    if bench.leakage:
        lines.append(f"Vlpwr lpwr 0 {vdd:g}")
        lines += [f"Vl_{pin.lower()} l_{pin.lower()} 0 {{lk_{pin.lower()}}}" for pin in cell.inputs]
        leak_nodes = [f"l_{port.lower()}" if port in cell.inputs else
                      f"lo_{port.lower()}" if port in cell.outputs else LEAK_RAILS[port] for port in cell.ports]
        lines.append(f"Xleak {' '.join(leak_nodes)} {cell.name}")
    return lines


def _control(bench, vdd, tag):
    cell = bench.cell
    lines = []
    if bench.leakage:
        lines.append(f"echo {ngspice.MARK} {cell.name} leakage")
        for state in range(1 << len(cell.inputs)):
            for pin, bit in cell.values(state).items():
                lines.append(f"alterparam lk_{pin.lower()}={bit * vdd:g}")
            lines += ["reset", "op", f"let leak{tag}{state} = -i(vlpwr)*{vdd:g}", f"print leak{tag}{state}"]
        lines.append("rusage totalcputime")
    vectors = [f"v({node(port)})" for port in (*cell.inputs, *cell.outputs)]
    vectors += ["i(vvpwr)"] + [f"i({source(pin)})" for pin in cell.inputs]
    changes = len(bench.path) - 1
    for run in bench.runs:
        stop = LEAD + changes * run.step
        most = run.largest
        lines += [f"alterparam ramp={run.ramp:.6e}", f"alterparam step={run.step:.9e}",
                  f"alterparam load={run.load:.6e}", "reset", f"echo {ngspice.MARK} {cell.name} {run.label}",
                  f"tran {most:.3e} {stop:.9e} 0 {most:.3e}",
                  f"wrdata {run.label}.txt {' '.join(vectors)}", "rusage totalcputime"]
    return lines


def session_deck(corner, benches, title, models=None, options=()):
    """One ngspice session over several benches of one corner. With more than one, each
    bench's circuit sits in its own branch of an `.if` on the parameter `cell`, and the
    control script switches the branch with alterparam and reset, so the models are loaded
    once and each transient simulates one cell alone."""
    if not benches:
        raise CellError(f"{title}: a session needs at least one bench")
    labels = [run.label for bench in benches for run in bench.runs]
    if len(set(labels)) != len(labels):
        raise CellError(f"{title}: two transients share a label")
    vdd = corner["vdd"]
    several = len(benches) > 1
    first = benches[0].runs[0]
    lines = [*ngspice.header(corner, title, models), *options]
    if several:
        lines.append(switch.unset_line())
    netlists = dict.fromkeys(Path(bench.cell.netlist).resolve() for bench in benches)
    lines += [f".include {netlist}" for netlist in netlists]
    lines.append(f".param ramp={first.ramp:.6e} step={first.step:.6e} load={first.load:.6e}")
    pins = dict.fromkeys(pin.lower() for bench in benches if bench.leakage for pin in bench.cell.inputs)
    lines += [f".param lk_{pin}=0" for pin in pins]
    if several:
        lines.append(".param cell=0")
    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "rusage totalcputime"]
    for number, (bench, tag) in enumerate(zip(benches, tags(len(benches)))):
        if several:
            lines.append(f"{'.if' if number == 0 else '.elseif'} (cell == {number})")
            control.append(f"alterparam cell={number}")
        lines += _circuit(bench, vdd)
        control += _control(bench, vdd, tag)
    if several:
        lines.append(".endif")
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def tags(count):
    """Prefixes of each bench's printed values in a session of `count` benches."""
    return [f"c{number}_" if count > 1 else "" for number in range(count)]


def leakages(log, cell, tag=""):
    """{state: watts} printed by a session run with leakage; `tag` is the bench's in a
    session of several."""
    names = [f"leak{tag}{state}" for state in range(1 << len(cell.inputs))]
    values = ngspice.read_values(log, names)
    return {state: values[name] for state, name in enumerate(names)}


def columns_of(cell):
    return ([f"v({node(port)})" for port in (*cell.inputs, *cell.outputs)], "i(vvpwr)",
            {pin: f"i({source(pin)})" for pin in cell.inputs})

