# ------------------------------------------------------------------
#  synth.py : the reduction mapped onto the library by Yosys
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from ..errors import CellError

MAP = Path(__file__).with_name("cells_map.v")
MASTERS = ("INV_1", "HA_1", "FA_1")

INSTANCE = re.compile(r"^\s*(\\?[A-Za-z_][\w$]*)\s+(\\?[^\s(]+)\s*\(")
KEYWORDS = {"module", "input", "output", "wire", "assign", "endmodule", "inout", "reg"}


def script(source, liberty, top, netlist):
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_verilog {source}",
        f"hierarchy -check -top {top}",
        f"techmap -map {MAP}",
        f"hierarchy -top {top}",
        "opt_clean -purge",
        "check -assert",
        f"stat -liberty {liberty}",
        f"write_verilog -noattr -noexpr -nohex -nodec {netlist}",
        ""])


def run(source, liberty, top, folder):
    """Maps the generic modules of `source` onto the library's cells; returns the netlist's path."""
    if not shutil.which("yosys"):
        raise CellError("block synthesis: yosys is not on PATH")
    for path in (source, liberty):
        if not Path(path).is_file():
            raise CellError(f"block synthesis: no file at {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{top}.mapped.v"
    netlist.unlink(missing_ok=True)
    (folder / "synth.ys").write_text(script(Path(source).resolve(), Path(liberty).resolve(), top, netlist.resolve()))
    done = subprocess.run(["yosys", "-q", "-l", "synth.log", "-s", "synth.ys"], cwd=folder,
                          capture_output=True, text=True)
    if done.returncode != 0 or not netlist.is_file():
        tail = (done.stderr or done.stdout).strip().splitlines()[-3:]
        raise CellError(f"block synthesis: yosys failed ({' '.join(tail)}); see {folder / 'synth.log'}")
    return netlist


def masters(netlist, top):
    """{master: count} of the top module's instances in a flat netlist written by Yosys."""
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise CellError(f"block netlist: {netlist} cannot be read ({error.strerror})") from None
    header = [number for number, line in enumerate(lines) if re.match(rf"^\s*module\s+{re.escape(top)}\s*\(", line)]
    if len(header) != 1:
        raise CellError(f"block netlist: {netlist} holds {len(header)} modules named {top}, not one")
    found, closed = {}, False
    for line in lines[header[0] + 1:]:
        if line.strip() == "endmodule":
            closed = True
            break
        match = INSTANCE.match(line)
        if match and match.group(1) not in KEYWORDS:
            found[match.group(1)] = found.get(match.group(1), 0) + 1
    if not closed:
        raise CellError(f"block netlist: module {top} in {netlist} has no endmodule")
    return found


def require_library(found, allowed=MASTERS):
    """The masters must be the library's cells and nothing else."""
    foreign = sorted(set(found) - set(allowed))
    if foreign:
        raise CellError(f"block netlist: masters outside the library: {', '.join(foreign)}")
    if not found:
        raise CellError("block netlist: no instance found")
    return found
