# ------------------------------------------------------------------
#  topology.py : cell functions as series-parallel transistor networks
# ------------------------------------------------------------------
"""A stage's pull-down network is a series-parallel expression of gate
inputs; its pull-up network is the dual, or in a mirror stage the same
network again. Series lists run from the output node towards the rail."""

from dataclasses import dataclass, field, replace

from .errors import CellError


@dataclass(frozen=True)
class Series:
    parts: tuple


@dataclass(frozen=True)
class Parallel:
    parts: tuple


def series(*parts):
    return Series(tuple(parts))


def parallel(*parts):
    return Parallel(tuple(parts))


def dual(network):
    if isinstance(network, str):
        return network
    if isinstance(network, Series):
        return Parallel(tuple(dual(part) for part in network.parts))
    return Series(tuple(dual(part) for part in network.parts))


@dataclass(frozen=True)
class Stage:
    """One inverting stage, sized at the cell's drive."""
    output: str
    pull_down: object
    mirror: bool = False

    @property
    def pull_up(self):
        """The dual of the pull-down, or for a self-dual function (majority,
        three-input parity) drawn as a mirror stage, the same network."""
        return self.pull_down if self.mirror else dual(self.pull_down)


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    series: int
    stage: int


@dataclass(frozen=True)
class Function:
    name: str
    inputs: tuple
    outputs: tuple
    drives: tuple
    stages: tuple = ()
    logic: dict = field(default_factory=dict)
    role: str = "logic"
    held: tuple = ()     # a tie cell's devices, each (kind, drain, gate, source), in place of stages
    sites: int = 0       # a fill's width in sites

    @property
    def ports(self):
        """Ports in the kit's order: inputs, supplies, outputs. A cell with no device has no
        body port, because only a tap ties the wells."""
        supplies = ("VGND", "VPWR") if self.role in DEVICELESS else ("VGND", "VNB", "VPB", "VPWR")
        return (*self.inputs, *supplies, *self.outputs)


# Roles of cells with no device, and of cells named without their drive
DEVICELESS = ("tap", "fill")
UNDRIVEN = ("tap", "fill", "tie")


# ------------------------------------------------------------------
#  Functions of the plan
# ------------------------------------------------------------------

# Half adder: a NAND gives the carry-bar, an OAI21 on it gives the sum-bar
# (A ^ B = !(A B) (A + B)), and an inverter restores each output.
HALF_ADDER = (
    Stage("COUTb", series("A", "B")),
    Stage("SUMb", series("COUTb", parallel("A", "B"))),
    Stage("COUT", "COUTb"),
    Stage("SUM", "SUMb"),
)

# Mirror full adder, 28 transistors. CIN is nearest the output in the
# carry stage's second branch and in the sum stage's three-high stack. The
# two forms differ in the sum stage's second branch only: the textbook form
# puts the COUTb device next to SUMb with A, B and CIN in parallel on the
# rail side, the other puts that group next to SUMb.
def mirror_adder(form):
    group = parallel("A", "B", "CIN")
    branch = {"textbook": series("COUTb", group), "inputs_next": series(group, "COUTb")}
    if form not in branch:
        raise CellError(f"the mirror adder has no form {form!r}; it has {', '.join(ADDER_FORMS)}")
    return (
        Stage("COUTb", parallel(series("B", "A"), series("CIN", parallel("A", "B"))), mirror=True),
        Stage("SUMb", parallel(series("CIN", "B", "A"), branch[form]), mirror=True),
        Stage("COUT", "COUTb"),
        Stage("SUM", "SUMb"),
    )


ADDER_FORMS = ("textbook", "inputs_next")

# FA_1's form, chosen by the energy study
ADDER_FORM = "textbook"
MIRROR_ADDER = mirror_adder(ADDER_FORM)

# Buffer: an inner inverter, then the output inverter, both at the drive.
BUFFER = (
    Stage("Xb", "A"),
    Stage("X", "Xb"),
)

# Tie: each output is driven by one device whose gate is held by a diode-connected
# device, so no gate is tied to a rail. HIb is held low by an nfet whose gate and drain
# it is, and turns on HI's pfet; LOb is held high by a pfet alike, and turns on LO's nfet.
# Each gate's nfet and pfet share one poly column.
TIE_DEVICES = (
    ("n", "HIb", "HIb", "VGND"),
    ("p", "HI", "HIb", "VPWR"),
    ("n", "LO", "LOb", "VGND"),
    ("p", "LOb", "LOb", "VPWR"),
)

FUNCTIONS = {
    "INV": Function("INV", ("A",), ("Y",), (1, 4), (Stage("Y", "A"),), {"Y": "!A"}),
    "BUF": Function("BUF", ("A",), ("X",), (2,), BUFFER, {"X": "A"}),
    "TIE": Function("TIE", (), ("HI", "LO"), (1,), logic={"HI": "1", "LO": "0"}, role="tie", held=TIE_DEVICES),
    "TAP": Function("TAP", (), (), (1,), role="tap"),
    "FILL1": Function("FILL1", (), (), (1,), role="fill", sites=1),
    "FILL2": Function("FILL2", (), (), (1,), role="fill", sites=2),
    "HA": Function("HA", ("A", "B"), ("COUT", "SUM"), (1,), HALF_ADDER,
                   {"COUT": "A&B", "SUM": "A^B"}),
    "FA": Function("FA", ("A", "B", "CIN"), ("COUT", "SUM"), (1, 2, 4), MIRROR_ADDER,
                   {"COUT": "(A&B)|(A&CIN)|(B&CIN)", "SUM": "A^B^CIN"}),
}


def adder(form):
    """The full adder in one of its forms, for the energy study."""
    return replace(FUNCTIONS["FA"], stages=mirror_adder(form))


def function(name):
    if name not in FUNCTIONS:
        raise CellError(f"unknown function {name!r}; the library offers {', '.join(sorted(FUNCTIONS))}")
    return FUNCTIONS[name]


def drive_of(name):
    """The drive that ends a library or kit cell's name (FA_4, fa_2)."""
    base, _, drive = name.rpartition("_")
    if not base or not drive.isdigit() or int(drive) < 1:
        raise CellError(f"{name} does not end in its drive")
    return int(drive)


def cell_name(name, drive):
    found = function(name)
    if not isinstance(drive, int) or isinstance(drive, bool) or drive not in found.drives:
        offered = ", ".join(map(str, found.drives))
        raise CellError(f"{name} has no drive {drive!r}; it offers {offered}")
    return name if found.role in UNDRIVEN else f"{name}_{drive}"


# ------------------------------------------------------------------
#  Series counts
# ------------------------------------------------------------------

def longest(network):
    """Devices in the longest conducting path through the network."""
    if isinstance(network, str):
        return 1
    if isinstance(network, Series):
        return sum(longest(part) for part in network.parts)
    return max(longest(part) for part in network.parts)


def leaves(network, path=()):
    """(gate, position path) of every device, in drawing order."""
    if isinstance(network, str):
        yield network, path
        return
    for index, part in enumerate(network.parts):
        yield from leaves(part, (*path, index))


def series_count(network, path):
    """Devices in the longest conducting path that holds the device at `path`."""
    if isinstance(network, str):
        return 1
    index, rest = path[0], path[1:]
    through = series_count(network.parts[index], rest)
    if isinstance(network, Series):
        return through + sum(longest(part) for number, part in enumerate(network.parts) if number != index)
    return through


def _wire(network, top, bottom, make, kind, stage, names):
    """Devices of the network between nodes top and bottom."""
    if isinstance(network, str):
        return [make(network, top, bottom)]
    devices = []
    if isinstance(network, Parallel):
        for part in network.parts:
            devices += _wire(part, top, bottom, make, kind, stage, names)
        return devices
    nodes = [top] + [names(kind, stage) for _ in network.parts[1:]] + [bottom]
    for part, upper, lower in zip(network.parts, nodes, nodes[1:]):
        devices += _wire(part, upper, lower, make, kind, stage, names)
    return devices


def devices(found):
    """Every transistor of the function, with its series count, stage by stage. A tie cell's
    held devices form one stage, each alone between its nodes."""
    if found.held:
        counter = {"n": 0, "p": 0}
        result = []
        for kind, drain, gate, source in found.held:
            counter[kind] += 1
            result.append(Device(f"M{kind.upper()}{counter[kind] - 1}", kind, drain, gate, source,
                                 "VNB" if kind == "n" else "VPB", 1, 0))
        return result
    result, counter = [], {"n": 0, "p": 0, "node": 0}

    def names(kind, stage):
        counter["node"] += 1
        return f"{kind}{stage}_{counter['node']}"

    for number, stage in enumerate(found.stages):
        for kind, network, rail in (("n", stage.pull_down, "VGND"), ("p", stage.pull_up, "VPWR")):
            counts = iter([series_count(network, path) for _, path in leaves(network)])
            body = "VNB" if kind == "n" else "VPB"

            def make(gate, top, bottom, kind=kind, body=body, counts=counts, number=number):
                counter[kind] += 1
                name = f"M{kind.upper()}{counter[kind] - 1}"
                return Device(name, kind, top, gate, bottom, body, next(counts), number)

            result += _wire(network, stage.output, rail, make, kind, number, names)
    return result
