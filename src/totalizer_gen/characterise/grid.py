# ------------------------------------------------------------------
#  grid.py : slew and load grid, and the datasheet point
# ------------------------------------------------------------------
"""Slews are 20 to 80 % times in ns, loads in pF, both geometric. The
datasheet point is the middle of both axes, a grid point at any odd size."""

from dataclasses import dataclass

from ..errors import CellError

SIZE = 5
SLEW_RANGE = (0.01, 1.5)
LOAD_RANGE = (0.0005, 0.04)
DIGITS = 5


def geometric(low, high, count):
    if count < 3 or count % 2 == 0:
        raise CellError(f"a grid of {count} points has no middle point")
    ratio = (high / low) ** (1 / (count - 1))
    return [float(f"{low * ratio ** k:.{DIGITS}g}") for k in range(count)]


@dataclass(frozen=True)
class Grid:
    slews: tuple
    loads: tuple

    @property
    def middle(self):
        return len(self.slews) // 2, len(self.loads) // 2

    @property
    def datasheet(self):
        """(slew in ns, load in pF) of the datasheet point."""
        row, column = self.middle
        return self.slews[row], self.loads[column]

    @property
    def label(self):
        return f"{len(self.slews)} by {len(self.loads)}"


def grid(drive=1, size=SIZE):
    return Grid(tuple(geometric(*SLEW_RANGE, size)),
                tuple(geometric(LOAD_RANGE[0] * drive, LOAD_RANGE[1] * drive, size)))
