# ------------------------------------------------------------------
#  gate_nets.py : every gate net reaches an input, drain or source
# ------------------------------------------------------------------
"""Net names are compared without regard to case, as ngspice reads them."""

from dataclasses import dataclass
from pathlib import Path

from . import catalogue
from .errors import CellError
from .topology import devices as wired
from .topology import function

FIELDS = 6


@dataclass(frozen=True)
class Schematic:
    name: str
    ports: tuple
    devices: tuple


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str


# ------------------------------------------------------------------
#  Reading
# ------------------------------------------------------------------

def parse(text, where="schematic"):
    """The one subcircuit of a flat schematic, with its transistors."""
    if not any(line.lower().split()[:1] == [".subckt"] for line in text.splitlines()):
        raise CellError(f"{where}: holds no .subckt")

    name, ports, devices, ended = None, (), [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        at = f"{where}, line {number}"
        fields = line.split()
        keyword = fields[0].lower()

        if line.startswith("+"):
            raise CellError(f"{at}: continuation lines are not read, so the device cannot be checked")
        if keyword == ".subckt":
            if name is not None:
                raise CellError(f"{at}: a second .subckt, but one cell per schematic is read")
            if len(fields) < 2:
                raise CellError(f"{at}: .subckt without a name")
            name, ports = fields[1], tuple(fields[2:])
            continue
        if name is None or ended:
            raise CellError(f"{at}: {fields[0]!r} lies outside the .subckt")
        if keyword == ".ends":
            ended = True
            continue

        # devices
        if keyword[0] not in "xm" or len(fields) < FIELDS or any("=" in field for field in fields[:FIELDS]):
            raise CellError(f"{at}: {line!r} is not a device line 'X drain gate source body model ...'")
        devices.append(Transistor(*fields[:4]))

    if not ended:
        raise CellError(f"{where}: .subckt {name} has no .ends")
    return Schematic(name, ports, tuple(devices))


# ------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------

def unreached(schematic, inputs):
    """Gate nets of a read schematic that no input port, drain or source reaches.

    An input counts only when the .subckt also lists it as a port.
    Supplies and outputs count only through a drain or source."""
    ports = {port.lower() for port in schematic.ports}
    reached = {name.lower() for name in inputs if name.lower() in ports}
    for device in schematic.devices:
        reached |= {device.drain.lower(), device.source.lower()}
    return sorted({device.gate for device in schematic.devices if device.gate.lower() not in reached})


def floating(text, inputs, where="schematic"):
    return unreached(parse(text, where), inputs)


def check_file(path, inputs, devices=None):
    """The cell name, once every gate net of the schematic is reached. Where `devices`
    is given, the schematic must hold exactly that many transistors."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise CellError(f"{path}: is not text") from None
    schematic = parse(text, str(path))
    if devices is not None and len(schematic.devices) != devices:
        raise CellError(f"{schematic.name} ({path}): {len(schematic.devices)} transistors, "
                        f"where its function has {devices}")
    loose = unreached(schematic, inputs)
    if loose:
        nets, verb = ("net", "reaches") if len(loose) == 1 else ("nets", "reach")
        raise CellError(f"{schematic.name} ({path}): gate {nets} {', '.join(loose)} "
                        f"{verb} no input port, drain or source")
    return schematic.name


def check_library(cells_folder, cells_file):
    """Every cell of cells.toml, by its own schematic; returns their names. A schematic
    must also hold every transistor of its function, so one that lost its devices fails."""
    checked = []
    for entry in catalogue.read(cells_file):
        path = Path(cells_folder) / f"{entry.name}.spice"
        found = function(entry.function)
        cell = check_file(path, found.inputs, len(wired(found)))
        if cell != entry.name:
            raise CellError(f"{path}: holds .subckt {cell}, not {entry.name}")
        checked.append(entry.name)
    return checked
