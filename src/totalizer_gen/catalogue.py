# ------------------------------------------------------------------
#  catalogue.py : reads cells.toml, the library's cell list
# ------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from .errors import CellError
from .topology import cell_name, function

ROUTES = ("lclayout", "own")
KEYS = {"name", "function", "drive", "route", "reason"}


@dataclass(frozen=True)
class Entry:
    name: str
    function: str
    drive: int
    route: str
    reason: str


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
        if set(row) != KEYS:
            missing, extra = sorted(KEYS - set(row)), sorted(set(row) - KEYS)
            raise CellError(f"{where}: missing {missing or 'nothing'}, unknown {extra or 'nothing'}")
        if not all(isinstance(row[key], str) for key in KEYS - {"drive"}):
            raise CellError(f"{where}: name, function, route and reason must be text")
        if row["route"] not in ROUTES:
            raise CellError(f"{where}: route {row['route']!r} is neither of {', '.join(ROUTES)}")
        if not row["reason"].strip():
            raise CellError(f"{where}: the route has no reason")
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
