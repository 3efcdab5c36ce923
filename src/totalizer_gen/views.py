# ------------------------------------------------------------------
#  views.py : Liberty and Verilog from the characterisation records
# ------------------------------------------------------------------

from pathlib import Path

from . import liberty, verilog
from .characterise import corners, library
from .errors import CellError

TYPICAL = "tt_025C_1v80"


def write(cells_file, out):
    """Liberty of every corner, then each cell's Verilog from the tt Liberty. Returns the paths."""
    out = Path(out)
    written = []
    physical = library.physical_cells(cells_file, out)
    for corner in corners.read():
        records = library.read_records(out, corner["name"])
        path = out / "lib" / f"totalizer__{corner['name']}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        liberty.write(records, corner, path, physical)
        written.append(path)
    typical = out / "lib" / f"totalizer__{TYPICAL}.lib"
    if not typical.is_file():
        raise CellError(f"no {TYPICAL} Liberty to read the Verilog delays from")
    tree = liberty.read(typical)
    for record in library.read_records(out, TYPICAL):
        path = out / "verilog" / f"{record['cell']}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        verilog.write(record["cell"], tree, record["inputs"], record["outputs"], path)
        written.append(path)
    return written
