# ------------------------------------------------------------------
#  static_benches.py : sign-off benches of the tie and fill cells
# ------------------------------------------------------------------

import os
from pathlib import Path

from .. import liberty
from ..errors import CellError
from ..topology import function
from . import ngspice, tie
from .bench import RAILS

FILL_DONE = "FILL DONE"
# Element letters of a device in a netlist: transistors and kit devices (X), diodes, bipolars
DEVICE_LETTERS = "xmdq"


def signoff_inputs(what):
    """(corner, run folder, header, netlist) that signoff gives a command bench."""
    try:
        corner = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ["SIGNOFF_PROCESS"],
                  "vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
    except KeyError as error:
        raise CellError(f"the {what} bench runs under signoff, and {error.args[0]} is not set") from None
    except ValueError as error:
        raise CellError(f"the {what} bench can't read the corner from signoff ({error})") from None
    header, netlist = (os.environ.get(name, "") for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not header or not netlist or not Path(header).is_file() or not Path(netlist).is_file():
        raise CellError(f"the {what} bench needs SIGNOFF_HEADER and SIGNOFF_NETLIST, and one of them is no file")
    return corner, Path(os.environ.get("SIGNOFF_DIR", ".")), Path(header), Path(netlist)


def subckt(netlist):
    """(name, ports, element lines) of the first subcircuit of a netlist."""
    name, ports, body = None, (), []
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and name is None:
            if len(fields) < 2:
                raise CellError(f"{netlist}: a .subckt line without a name")
            name, ports = fields[1], tuple(fields[2:])
        elif fields[0].lower() == ".ends" and name is not None:
            return name, ports, body
        elif name is not None:
            body.append(line)
    raise CellError(f"{netlist}: no whole subcircuit")


# ------------------------------------------------------------------
#  Tie
# ------------------------------------------------------------------

def liberty_limits(path, name, outputs):
    """({output: (max_capacitance pF, max_transition ns)}, cell_leakage_power nW) of a tie cell."""
    cells = liberty.cells(liberty.read(path))
    if name not in cells:
        raise CellError(f"{path}: no cell {name}")
    group = cells[name]
    pins = {pin.argument: pin for pin in group.children("pin")}
    limits = {}
    try:
        for output in outputs:
            if output not in pins:
                raise CellError(f"{path}: cell {name} has no pin {output}")
            attributes = pins[output].attributes
            limits[output] = (float(attributes["max_capacitance"]), float(attributes["max_transition"]))
        leakage = float(group.attributes["cell_leakage_power"])
    except (KeyError, ValueError) as error:
        raise CellError(f"{path}: cell {name} lacks or garbles {error}") from None
    if leakage <= 0:
        raise CellError(f"{path}: cell {name} gives a leakage of {leakage} nW, so no ratio can be formed")
    return limits, leakage


def tie_bench(lib_folder="lib", name="TIE"):
    """Each output of the tie cell from signoff's netlist: its level while FORCED_CURRENT is
    drawn, its transition at the Liberty's max_capacitance over the Liberty's max_transition,
    and its resistance; the leakage reading over the Liberty's. Returns the printed lines."""
    corner, folder, header, netlist = signoff_inputs("tie")
    spec = function("TIE")
    cell = tie.Tie.from_netlist(name, netlist, spec.outputs, spec.logic)
    path = Path(lib_folder) / f"totalizer__{corner['name']}.lib"
    limits, leakage = liberty_limits(path, name, cell.outputs)
    loads = sorted({load for load, _ in limits.values()})
    log = tie.run(cell, corner, folder, loads, models=header)
    rest, reading = tie.at_rest(cell, corner, log)
    times = tie.transitions(cell, corner, folder, loads)

    vdd = corner["vdd"]
    lines = [f"{name} from {netlist} at {corner['name']}, limits from {path}"]
    for output in cell.outputs:
        load, limit = limits[output]
        found = times[output][loads.index(load)]
        drop = rest[output]["resistance_ohm"] * tie.FORCED_CURRENT
        level = vdd - drop if cell.level(output) else drop
        key = output.lower()
        lines += [f"{key}_level_share = {level / vdd:.5f}",
                  f"{key}_transition_over_limit = {found / limit:.4f}",
                  f"{key}_resistance_kohm = {rest[output]['resistance_ohm'] / 1e3:.4f}"]
    lines.append(f"leakage_over_liberty = {abs(reading) * 1e9 / leakage:.4f}")
    return lines


# ------------------------------------------------------------------
#  Fill
# ------------------------------------------------------------------

def devices(body):
    """Element lines of a subcircuit that are devices, not wiring."""
    return [line for line in body if line.split()[0][0].lower() in DEVICE_LETTERS]


def fill_bench():
    """The devices of a fill cell from signoff's netlist, and the current that VPWR gives it
    at DC with every port on its rail. Returns the printed lines."""
    corner, folder, header, netlist = signoff_inputs("fill")
    name, ports, body = subckt(netlist)
    stray = [port for port in ports if port not in RAILS]
    if stray:
        raise CellError(f"{netlist}: {name} has ports {', '.join(stray)}, which are no supply")
    lines = [*ngspice.header(corner, f"fill: {name} at {corner['name']}", header),
             f".include {Path(netlist).resolve()}",
             f"Xfill {' '.join(RAILS[port] for port in ports)} {name}",
             ".control", "op", "let supply = -i(vvpwr)", "print supply", f"echo {FILL_DONE}", ".endc", ".end"]
    log = ngspice.run("\n".join(lines) + "\n", folder, "fill", FILL_DONE)
    supply = ngspice.read_values(log, ["supply"])["supply"]
    return [f"{name} from {netlist} at {corner['name']}",
            f"devices = {len(devices(body))}",
            f"supply_na = {abs(supply) * 1e9:.6g}"]
