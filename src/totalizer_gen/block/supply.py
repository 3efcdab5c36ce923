# ------------------------------------------------------------------
#  supply.py : supply pins of every placed cell on the rails
# ------------------------------------------------------------------

import re
from pathlib import Path

from ..errors import CellError
from . import taps

PIN = re.compile(r"^\s*PIN\s+(\S+)\s*$")
USE = re.compile(r"^\s*USE\s+(\S+)\s*;")
END_PIN = re.compile(r"^\s*END\s+(\S+)\s*$")
CONNECTION = re.compile(r"\(\s*(\S+)\s+(\S+)\s*\)")
NET_USE = re.compile(r"\+\s+USE\s+(POWER|GROUND)\b")


def pins(lef_folder, master):
    """{pin: 'POWER' or 'GROUND'} of a master's supply pins, from its LEF."""
    path = Path(lef_folder) / f"{master}.lef"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CellError(f"supply check: {path} cannot be read ({error.strerror})") from None
    found, current = {}, None
    for line in lines:
        if PIN.match(line):
            current = PIN.match(line).group(1)
        elif current and END_PIN.match(line) and END_PIN.match(line).group(1) == current:
            current = None
        elif current and USE.match(line) and USE.match(line).group(1) in ("POWER", "GROUND"):
            found[current] = USE.match(line).group(1)
    return found


def special_nets(path):
    """[(use, [(instance, pin)])] of the SPECIALNETS section of a DEF; instance '*' stands for every one."""
    text = Path(path).read_text()
    start, end = text.find("\nSPECIALNETS "), text.find("\nEND SPECIALNETS")
    if start < 0 or end < start:
        raise CellError(f"supply check: {path} has no whole SPECIALNETS section")
    nets = []
    for statement in re.split(r"\n\s*-\s+", text[start:end])[1:]:
        use = NET_USE.search(statement)
        if not use:
            raise CellError(f"supply check: {path}: special net {statement.split()[0]} has no USE POWER or GROUND")
        head = re.split(r"\s\+\s", statement, maxsplit=1)[0]
        nets.append((use.group(1), [(instance, pin) for instance, pin in CONNECTION.findall(head) if instance != "PIN"]))
    if not nets:
        raise CellError(f"supply check: {path} has no special net")
    return nets


def open_pins(path, lef_folder):
    """[(instance, pin)] of every supply pin of a placed component not joined to a special net of its use."""
    _, components = taps.read(path, placed=True)
    nets = special_nets(path)
    every = {(use, pin) for use, connections in nets for instance, pin in connections if instance == "*"}
    joined = {(use, instance, pin) for use, connections in nets for instance, pin in connections}
    supplies = {master: pins(lef_folder, master) for master in sorted({master for _, master, _, _ in components})}
    return [(name, pin) for name, master, _, _ in components for pin, use in supplies[master].items()
            if (use, pin) not in every and (use, name, pin) not in joined]
