# ------------------------------------------------------------------
#  accuracy.py : differences between two runs of the same grid
# ------------------------------------------------------------------
"""A run at the characteriser's largest step against one at a tenth of it.
Every change of every grid point is paired by its place in the walk, and
each output's delay and slew and the change's energy compared. The energy
judged is what the change draws from VPWR, which the step can move. Its
internal energy, the supply energy less the load's C V^2 and leakage, is
compared too and reported beside it, but it is not judged: where nearly all
of a change's energy charges the load, its internal energy is near zero and
no step holds it within 1 % of itself (FA_1's B rising alone at 13 fF, 0.02
fJ of 43 fJ)."""

from dataclasses import dataclass

from ..errors import CellError
from .power import internal

TIME_FLOOR = 1e-12       # s
TIME_SHARE = 0.01
ENERGY_SHARE = 0.01


@dataclass(frozen=True)
class Worst:
    what: str            # delay, slew, energy or internal
    difference: float    # s or J
    limit: float         # s or J
    where: str

    @property
    def ratio(self):
        if self.limit <= 0:
            return 0.0 if self.difference == 0 else float("inf")
        return self.difference / self.limit

    @property
    def passed(self):
        return self.difference <= self.limit


JUDGED = ("delay", "slew", "energy")


def time_limit(reference):
    return max(TIME_FLOOR, TIME_SHARE * abs(reference))


def energy_limit(reference):
    return ENERGY_SHARE * abs(reference)


def compare(candidate, reference, loads, vdd, leakage, label=""):
    """{what: Worst} over the grid points of `reference`, each {(i, j): changes}; `loads`
    maps a load index to farads. A point, change or output missing from either run raises."""
    if not reference:
        raise CellError(f"{label}: the reference run holds no grid point")
    worst = {}

    def keep(what, difference, limit, where):
        if what not in worst or difference / limit > worst[what].ratio:
            worst[what] = Worst(what, difference, limit, where)

    for point, expected in sorted(reference.items()):
        if point not in candidate:
            raise CellError(f"{label}: grid point {point} is missing from the run under test")
        found = candidate[point]
        if len(found) != len(expected):
            raise CellError(f"{label}: grid point {point} holds {len(found)} changes against {len(expected)}")
        for number, (mine, theirs) in enumerate(zip(found, expected)):
            where = f"{label} point {point[0]},{point[1]} change {number} ({theirs.start} to {theirs.end})"
            if (mine.start, mine.end) != (theirs.start, theirs.end) or sorted(mine.outputs) != sorted(theirs.outputs):
                raise CellError(f"{where}: the two runs do not walk the same changes")
            for output, measured in theirs.outputs.items():
                for what in ("delay", "slew"):
                    difference = abs(mine.outputs[output][what] - measured[what])
                    keep(what, difference, time_limit(measured[what]), f"{where}, {output} {measured['edge']}")
            keep("energy", abs(mine.energy - theirs.energy), energy_limit(theirs.energy), where)
            load = loads[point[1]]
            energy = internal(theirs, load, vdd, leakage)
            keep("internal", abs(internal(mine, load, vdd, leakage) - energy), energy_limit(energy), where)
    return worst


def merge(found):
    """The worst of several {what: Worst}."""
    worst = {}
    for each in found:
        for what, entry in each.items():
            if what not in worst or entry.ratio > worst[what].ratio:
                worst[what] = entry
    return worst
