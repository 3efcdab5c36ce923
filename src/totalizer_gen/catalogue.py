# ------------------------------------------------------------------
#  catalogue.py : reads cells.toml, the library's cell list
# ------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import CellError
from .topology import cell_name, function

ROUTES = ("lclayout", "lclayout+repair", "own")
PLACED = ("lclayout", "lclayout+repair")
KEYS = {"name", "function", "drive", "route", "reason"}
OPTIONAL = {"placement", "seed", "area_um2", "wiring_fF", "measured", "waits", "sizing"}


@dataclass(frozen=True)
class Entry:
    name: str
    function: str
    drive: int
    route: str
    reason: str
    placement: str = ""
    seed: int = 0        # lclayout's string-hash seed, with which the placement was made and routes
    area_um2: float = None
    wiring_fF: float = None
    measured: str = ""
    waits: str = ""      # why the cell is drawn but not characterised yet
    sizing: str = ""     # the sizing chosen for the cell, and by what


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CellError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: not valid TOML ({error})") from None
    if set(data) != {"cell"} or not isinstance(data["cell"], list) or not data["cell"]:
        raise CellError(f"{path}: holds no [[cell]] list, or keys besides it")
    entries = []
    for number, row in enumerate(data["cell"], 1):
        where = f"{path}, cell {number}"
        if not KEYS <= set(row) <= KEYS | OPTIONAL:
            missing, extra = sorted(KEYS - set(row)), sorted(set(row) - KEYS - OPTIONAL)
            raise CellError(f"{where}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
        if not all(isinstance(row[key], str) for key in KEYS - {"drive"}):
            raise CellError(f"{where}: name, function, route and reason must be text")
        if row["route"] not in ROUTES:
            raise CellError(f"{where}: route {row['route']!r} is none of {', '.join(ROUTES)}")
        if not row["reason"].strip():
            raise CellError(f"{where}: the route has no reason")
        if row["route"] in PLACED and not row.get("placement"):
            raise CellError(f"{where}: route {row['route']} needs the stored placement file")
        if not isinstance(row.get("seed", 0), int) or isinstance(row.get("seed"), bool) or row.get("seed", 0) < 0:
            raise CellError(f"{where}: seed must be a whole number, 0 or more")
        if row["route"] not in PLACED and (row.get("placement") or "seed" in row):
            raise CellError(f"{where}: route {row['route']} places nothing, so it takes no placement file or seed")
        figures = [row.get("area_um2"), row.get("wiring_fF")]
        if any(value is not None for value in figures) or row.get("measured"):
            if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                       for value in figures) or not str(row.get("measured", "")).strip():
                raise CellError(f"{where}: area_um2 and wiring_fF must both be positive numbers, "
                                f"with the run that measured them")
        if "waits" in row and not (isinstance(row["waits"], str) and row["waits"].strip()):
            raise CellError(f"{where}: waits must say what the characterisation waits for")
        if "sizing" in row and not (isinstance(row["sizing"], str) and row["sizing"].strip()):
            raise CellError(f"{where}: sizing must state the sizing chosen and by what")
        function(row["function"])
        if cell_name(row["function"], row["drive"]) != row["name"]:
            raise CellError(f"{where}: {row['function']} at drive {row['drive']} is named "
                            f"{cell_name(row['function'], row['drive'])}, not {row['name']}")
        entries.append(Entry(**row))
    names = [entry.name for entry in entries]
    if len(set(names)) != len(names):
        raise CellError(f"{path}: a cell is listed twice")
    return entries


def find(entries, name):
    for entry in entries:
        if entry.name == name:
            return entry
    raise CellError(f"{name} has no row in cells.toml, so no layout route is recorded for it")
