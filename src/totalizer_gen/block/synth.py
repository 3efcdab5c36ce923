# ------------------------------------------------------------------
#  synth.py : the reduction mapped onto the library by Yosys
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

from ..errors import CellError

MAP = Path(__file__).with_name("cells_map.v")
MASTERS = ("INV_1", "INV_4", "BUF_2", "TIE", "HA_1", "FA_1", "FA_2", "FA_4")
# Masters the generator places by name; the flow keeps those instances as they are
NAMED = ("INV_4", "BUF_2", "TIE", "FA_2", "FA_4")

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


def instances(netlist, top):
    """{instance: master} of the top module's instances in a flat netlist written by Yosys or OpenROAD."""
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
            name = match.group(2).lstrip("\\")
            if name in found:
                raise CellError(f"block netlist: instance {name} appears twice in {netlist}")
            found[name] = match.group(1)
    if not closed:
        raise CellError(f"block netlist: module {top} in {netlist} has no endmodule")
    return found


def masters(netlist, top):
    """{master: count} of the top module's instances."""
    return tally(instances(netlist, top))


def tally(found):
    counts = {}
    for master in found.values():
        counts[master] = counts.get(master, 0) + 1
    return counts


def require_library(found, allowed=MASTERS):
    """The masters must be the library's cells and nothing else."""
    foreign = sorted(set(found) - set(allowed))
    if foreign:
        raise CellError(f"block netlist: masters outside the library: {', '.join(foreign)}")
    if not found:
        raise CellError("block netlist: no instance found")
    return found


def compare(mapped, routed, named=NAMED):
    """What the flow changed between two {instance: master} tables: (lines, faults). Instances the
    resizer added or resized are listed. A mapped instance that is gone, or an instance placed by
    name whose master changed, is a fault."""
    added, resized, faults = {}, [], []
    gone = sorted(set(mapped) - set(routed))
    if gone:
        faults.append(f"{len(gone)} mapped instances are not in the routed netlist: {', '.join(gone[:5])}")
    for name, master in sorted(routed.items()):
        if name not in mapped:
            added.setdefault(master, []).append(name)
        elif mapped[name] != master:
            resized.append(f"{name} {mapped[name]} to {master}")
            if mapped[name] in named:
                faults.append(f"{name} changed from {mapped[name]} to {master}, though placed by name")
    lines = [f"added {len(names)} {master} ({shortened(names)})" for master, names in sorted(added.items())]
    if resized:
        lines.append(f"resized {len(resized)} ({shortened(resized)})")
    return lines or ["nothing added, resized or removed"], faults


def shortened(items, shown=4):
    return ", ".join(items[:shown]) + (", ..." if len(items) > shown else "")
