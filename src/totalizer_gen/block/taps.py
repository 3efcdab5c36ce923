# ------------------------------------------------------------------
#  taps.py : tap spacing in every row of a placed block
# ------------------------------------------------------------------
"""Between two taps a row may run at most TAP_PITCH_MAX; from a row's end
to its first tap at most half of that, so that no point of a row lies
farther than half the pitch from a tap. After fill, every site of every
row must be covered, because a gap of one or two sites would split the
nwell under its minimum width (nwell.2a)."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import template
from ..characterise.library import size_of
from ..errors import CellError

ROW = re.compile(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)\s+BY\s+1\s+STEP\s+(\d+)\s+0\s*;$")
COMPONENT = re.compile(r"^-\s+(\S+)\s+(\S+)\s+.*\+\s+(?:PLACED|FIXED)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)\s*;$")
UNPLACED = re.compile(r"^-\s+\S+\s+\S+(\s+\+\s+SOURCE\s+\S+)?\s*;$")
UNITS = re.compile(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;$")


@dataclass(frozen=True)
class Row:
    name: str
    x: int
    y: int
    length: int


def read(path, placed=True):
    """(rows, [(name, master, x, y)]) of the placed components of a DEF, in nm. Every component line
    must be understood, and with `placed` every component must be placed."""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise CellError(f"tap check: {path} cannot be read ({error.strerror})") from None
    units = [UNITS.match(line) for line in lines if line.startswith("UNITS")]
    if len(units) != 1 or not units[0]:
        raise CellError(f"tap check: {path} has no UNITS DISTANCE MICRONS line")
    scale = 1000 / int(units[0].group(1))
    rows, components, inside, pending = [], [], False, ""
    for line in lines:
        if line.startswith("ROW "):
            match = ROW.match(line)
            if not match:
                raise CellError(f"tap check: {path}: unread row {line!r}")
            name, _, x, y, _, count, step = match.groups()
            rows.append(Row(name, round(int(x) * scale), round(int(y) * scale), round(int(count) * int(step) * scale)))
        elif line.startswith("COMPONENTS "):
            inside = True
        elif line.startswith("END COMPONENTS"):
            inside = False
            if pending:
                raise CellError(f"tap check: {path}: unfinished component {pending!r}")
        elif inside:
            pending = f"{pending} {line}".strip()
            if not pending.endswith(";"):
                continue
            match = COMPONENT.match(pending)
            if match:
                name, master, x, y, _ = match.groups()
                components.append((name, master, round(int(x) * scale), round(int(y) * scale)))
            elif not UNPLACED.match(pending):
                raise CellError(f"tap check: {path}: unread component {pending!r}")
            elif placed:
                raise CellError(f"tap check: {path}: component {pending.split()[1]} is not placed")
            pending = ""
    if not rows:
        raise CellError(f"tap check: {path} has no ROW")
    if not components:
        raise CellError(f"tap check: {path} has no placed component")
    return rows, components


def gaps(rows, components, tap="TAP", tap_width=template.SITE_WIDTH):
    """Per row: (row, [(kind, start, end)]) of every stretch without a tap, kind 'end' or 'between'."""
    found = []
    for row in rows:
        taps = sorted(x for _, master, x, y in components if master == tap and y == row.y
                      and row.x <= x < row.x + row.length)
        if not taps:
            found.append((row, [("end", row.x, row.x + row.length)]))
            continue
        stretches = [("end", row.x, taps[0])]
        stretches += [("between", left + tap_width, right) for left, right in zip(taps, taps[1:])]
        stretches.append(("end", taps[-1] + tap_width, row.x + row.length))
        found.append((row, [stretch for stretch in stretches if stretch[2] > stretch[1]]))
    return found


def check(path, pitch=template.TAP_PITCH_MAX, tap="TAP", tap_width=template.SITE_WIDTH, placed=True):
    """Lines naming each stretch past its limit, and the widest stretch of each kind; an empty list of
    faults passes. Without `placed`, unplaced components are passed over (rows after the tap step)."""
    rows, components = read(path, placed)
    faults, widest = [], {"end": 0, "between": 0}
    limits = {"end": pitch // 2, "between": pitch}
    for row, stretches in gaps(rows, components, tap, tap_width):
        for kind, start, end in stretches:
            widest[kind] = max(widest[kind], end - start)
            if end - start > limits[kind]:
                faults.append(f"row {row.name}: {template.um(end - start)} um without a tap "
                              f"from x = {template.um(start)} to {template.um(end)} um, over the "
                              f"{template.um(limits[kind])} um allowed {'at a row end' if kind == 'end' else 'between taps'}")
    return faults, widest


# ------------------------------------------------------------------
#  Tap plan
# ------------------------------------------------------------------

def plan(sites, pitch=template.TAP_PITCH_MAX, site=template.SITE_WIDTH):
    """Site indices of the fewest one-site taps that hold a row of `sites` sites within the limits,
    the free sites shared out with half shares at the row ends."""
    if sites < 1:
        raise CellError(f"tap plan: a row of {sites} sites")
    limits = {"end": pitch // 2 // site, "between": pitch // site}
    count = max(1, math.ceil(sites * site / (pitch + site)))
    while count <= sites:
        free = sites - count
        places = [round(free * (2 * index + 1) / (2 * count)) + index for index in range(count)]
        stretches = [("end", places[0])] + [("between", right - left - 1) for left, right in zip(places, places[1:])]
        stretches.append(("end", sites - places[-1] - 1))
        if all(length <= limits[kind] for kind, length in stretches):
            return places
        count += 1
    raise CellError(f"tap plan: no plan holds a row of {sites} sites")


# ------------------------------------------------------------------
#  Filled rows
# ------------------------------------------------------------------

def widths(lef_folder, masters):
    """{master: width in nm} from each master's LEF SIZE line."""
    return {master: round(1000 * size_of(Path(lef_folder) / f"{master}.lef", master)[0]) for master in masters}


def empty(path, lef_folder):
    """(stretches, {master: count}): every stretch of a row that no component covers, as
    (row, start, end) in nm, and the count of each master in the DEF."""
    rows, components = read(path, placed=True)
    masters = {master for _, master, _, _ in components}
    size = widths(lef_folder, sorted(masters))
    counts = {master: sum(1 for _, each, _, _ in components if each == master) for master in sorted(masters)}
    found = []
    for row in rows:
        spans = sorted((x, x + size[master]) for _, master, x, y in components
                       if y == row.y and row.x <= x < row.x + row.length)
        reached = row.x
        for start, end in spans:
            if start > reached:
                found.append((row.name, reached, start))
            reached = max(reached, end)
        if reached < row.x + row.length:
            found.append((row.name, reached, row.x + row.length))
    return found, counts
