# ------------------------------------------------------------------
#  corners.py : corners from the specification's limits file
# ------------------------------------------------------------------

import tomllib
from pathlib import Path

from ..errors import CellError

LIMITS = Path("signoff/totalizer.limits.toml")
KEYS = ("name", "process", "vdd", "temp")


def read(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CellError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: not valid TOML ({error})") from None
    found = data.get("corner")
    if not isinstance(found, list) or not found:
        raise CellError(f"{path}: no [[corner]] is given")
    corners = []
    for row in found:
        missing = [key for key in KEYS if key not in row]
        if missing:
            raise CellError(f"{path}: corner {row.get('name', '?')} has no {', '.join(missing)}")
        corners.append({key: row[key] for key in KEYS})
    return corners


def find(name, path=LIMITS):
    for corner in read(path):
        if corner["name"] == name:
            return corner
    raise CellError(f"no corner {name!r} in {path}")
