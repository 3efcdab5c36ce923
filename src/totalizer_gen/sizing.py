# ------------------------------------------------------------------
#  sizing.py : series-stack sizing rule and the template's width cap
# ------------------------------------------------------------------
"""Each device is the unit width times its series count times its stage's
factor, rounded up to the grid and raised to the least width. Every stage,
inner or output, takes the cell's drive as its factor (architecture,
section 3, with the inner factor k = 1).
An nfet and the pfet on the same gate share poly columns, so both are drawn
in the larger of their two finger counts."""

import math
from dataclasses import asdict, dataclass, replace
from fractions import Fraction

from . import template
from .errors import CellError
from .topology import ADDER_FORM, Device
from .topology import devices as wired

# The sizing rule's inner factor. The energy study's drawings at k < 1 are off the rule.
INNER_FACTOR = Fraction(1)
CHOICE = "the energy study of FA_1, second round, run of 2026-12-20 21:43 UTC"


@dataclass(frozen=True)
class Sized(Device):
    width: int
    fingers: int

    @property
    def finger_width(self):
        return max(round_up(self.width / self.fingers), template.LEAST_WIDTH)


def round_up(value):
    return math.ceil(round(value, 6) / template.GRID) * template.GRID


def width_of(unit, series, factor):
    return max(round_up(unit * series * factor), template.LEAST_WIDTH)


def fingers_of(kind, width):
    """Equal fingers, none wider than the template's widest."""
    return math.ceil(width / template.WIDEST_FINGER[kind])


def stage_factor(found, number, drive, inner=INNER_FACTOR):
    """A tie cell's devices, held or holding, all take the drive."""
    if found.held:
        return drive
    output = found.stages[number].output in found.outputs
    return drive if output else inner * drive


def pairs(devices, name="the cell"):
    """(nfet, pfet) pairs that share poly: the k-th nfet and k-th pfet on a gate net within a stage."""
    trees = {}
    for device in devices:
        trees.setdefault((device.stage, device.gate), {"n": [], "p": []})[device.kind].append(device)

    found = []
    for (stage, gate), tree in sorted(trees.items()):
        nfets, pfets = tree["n"], tree["p"]
        if len(nfets) != len(pfets):
            raise CellError(f"{name} stage {stage} has {len(nfets)} nfets but {len(pfets)} pfets "
                            f"gated by {gate}, so they cannot share poly columns")
        found += zip(nfets, pfets)
    return found


def fold(devices, name="the cell"):
    """Both devices of every pair in the larger of their finger counts.

    Each finger is still raised to the least width, so a narrow device folded
    into many fingers comes out wider in total than its rule width."""
    fingers = {}
    for nfet, pfet in pairs(devices, name):
        fingers[nfet.name] = fingers[pfet.name] = max(nfet.fingers, pfet.fingers)
    return [replace(device, fingers=fingers[device.name]) for device in devices]


def columns(devices):
    """Poly columns each stage needs, one a finger pair."""
    by_stage = {}
    for nfet, pfet in pairs(devices):
        by_stage[nfet.stage] = by_stage.get(nfet.stage, 0) + max(nfet.fingers, pfet.fingers)
    return [count for _, count in sorted(by_stage.items())]


def sites_needed(devices):
    """Sites of the drawn cell: a column a site, a site between stages, a site at each end."""
    stages = columns(devices)
    if not stages:
        return 1
    return sum(stages) + len(stages) - 1 + 2


def fit(name, sites):
    if sites > template.MAX_SITES:
        raise CellError(f"{name} needs {sites} sites, over the template's cap of {template.MAX_SITES} "
                        f"({template.um(template.width_of(template.MAX_SITES))} um)")
    return sites


def header(found, unit=template.UNIT_PAIR, inner=INNER_FACTOR, form=None):
    """Schematic comment lines that state the sizing a cell was built with; none for a cell
    with no devices."""
    if not found.stages and not found.held:
        return []
    lines = [f"* sized by the series-stack rule at Wn = {template.um(unit[0])} um, Wp = {template.um(unit[1])} um "
             f"and inner factor k = {Fraction(inner)}"]
    if (unit, inner, form) == (template.UNIT_PAIR, INNER_FACTOR, None):
        lines.append(f"* the library's unit pair and adder form, chosen by {CHOICE}")
    if any(stage.mirror for stage in found.stages):
        lines.append(f"* sum stage in the {(form or ADDER_FORM).replace('_', ' ')} form of the mirror adder")
    return lines


def size(found, drive, unit=template.UNIT_PAIR, name=None, drawn=True, inner=INNER_FACTOR):
    """Sized devices of a function at a drive factor. A cell to be drawn has its finger pairs folded
    alike and is refused past the width cap; the lab's undrawn cells keep the rule's fingers."""
    name = name or f"{found.name}_{drive}"
    units = {"n": unit[0], "p": unit[1]}
    result = []
    for device in wired(found):
        factor = stage_factor(found, device.stage, drive, inner)
        width = width_of(units[device.kind], device.series, factor)
        fingers = fingers_of(device.kind, width)
        result.append(Sized(**asdict(device), width=width, fingers=fingers))
    if drawn:
        result = fold(result, name)
        fit(name, sites_needed(result))
    return result
