# ------------------------------------------------------------------
#  bench.py : the cell under test and its walk decks
# ------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from ..errors import CellError
from . import logic, ngspice, walks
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
    """One transient of a walk: its label, 20 to 80 % slew and load (s and F), and window."""
    label: str
    slew: float
    load: float
    step: float

    @property
    def ramp(self):
        return ramp_of(self.slew)


LEAD = 0.5e-9
LONGEST_STEP = 10e-12
# The largest step is kept 1 % short of a tenth of the ramp and of LONGEST_STEP, so that no
# ramp is a whole number of largest steps. ngspice 45 otherwise can land a few ulps short of
# a ramp's end, where it fails with "timestep too small" (FA_2 at tt_025C_1v80, 1.5 ns slew,
# 26.75 fF).
STEP_SHORTFALL = 0.99


def start_of(change, step):
    return LEAD + change * step


def walk_deck(cell, corner, path, runs, title, leakage=False, models=None):
    """A session that runs every transient of `runs` over the walk `path`, each written with
    wrdata to LABEL.txt, and, where asked, the leakage of every input state first."""
    vdd = corner["vdd"]
    lines = [*ngspice.header(corner, title, models),
             f".include {Path(cell.netlist).resolve()}",
             f".param ramp={runs[0].ramp:.6e} step={runs[0].step:.6e} load={runs[0].load:.6e}"]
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

    states = range(1 << len(cell.inputs)) if leakage else []
    if leakage:
        lines.append(f"Vlpwr lpwr 0 {vdd:g}")
        lines += [f".param lk_{pin.lower()}=0" for pin in cell.inputs]
        lines += [f"Vl_{pin.lower()} l_{pin.lower()} 0 {{lk_{pin.lower()}}}" for pin in cell.inputs]
        leak_nodes = [f"l_{port.lower()}" if port in cell.inputs else
                      f"lo_{port.lower()}" if port in cell.outputs else LEAK_RAILS[port] for port in cell.ports]
        lines.append(f"Xleak {' '.join(leak_nodes)} {cell.name}")

    control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for state in states:
        for pin, bit in cell.values(state).items():
            control.append(f"alterparam lk_{pin.lower()}={bit * vdd:g}")
        control += ["reset", "op", f"let leak{state} = -i(vlpwr)*{vdd:g}", f"print leak{state}"]
    vectors = [f"v({node(port)})" for port in (*cell.inputs, *cell.outputs)]
    vectors += ["i(vvpwr)"] + [f"i({source(pin)})" for pin in cell.inputs]
    changes = len(path) - 1
    for run in runs:
        stop = LEAD + changes * run.step
        most = STEP_SHORTFALL * min(run.ramp / 10, LONGEST_STEP)
        control += [f"alterparam ramp={run.ramp:.6e}", f"alterparam step={run.step:.9e}",
                    f"alterparam load={run.load:.6e}", "reset",
                    f"tran {most:.3e} {stop:.9e} 0 {most:.3e}",
                    f"wrdata {run.label}.txt {' '.join(vectors)}"]
    control += [f"echo {DONE}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def leakages(log, cell):
    """{state: watts} printed by a session run with leakage."""
    names = [f"leak{state}" for state in range(1 << len(cell.inputs))]
    values = ngspice.read_values(log, names)
    return {state: values[f"leak{state}"] for state in range(1 << len(cell.inputs))}


def columns_of(cell):
    return ([f"v({node(port)})" for port in (*cell.inputs, *cell.outputs)], "i(vvpwr)",
            {pin: f"i({source(pin)})" for pin in cell.inputs})

