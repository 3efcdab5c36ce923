# ------------------------------------------------------------------
#  changes.py : every change of a walk, measured from its waveforms
# ------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from . import measure
from .bench import LEAD, columns_of, start_of
from .measure import MeasureError

# An output must end its window within this share of the supply of its rail.
SETTLED = 0.05


@dataclass
class Change:
    start: int
    end: int
    inputs: dict
    edges: dict = field(default_factory=dict)   # input: "rise" or "fall"
    outputs: dict = field(default_factory=dict) # output: {"edge", "delay", "slew"}
    energy: float = 0.0                         # J from VPWR over the window
    charge: dict = field(default_factory=dict)  # input: C delivered by its source
    window: float = 0.0


def measure_walk(table, cell, path, run, vdd):
    """Delays, slews, supply energy and input charges of every change of one transient."""
    voltages, supply, currents = columns_of(cell)
    missing = [name for name in (*voltages, supply, *currents.values()) if name not in table]
    if missing:
        raise MeasureError(f"{cell.name}: waveforms lack {', '.join(missing)}")
    # Each column is made an array once, not once a change
    table = {name: np.asarray(table[name]) for name in ("time", *voltages, supply, *currents.values())}
    time = table["time"]
    power = -vdd * table[supply]
    found = []
    for number, (first, second) in enumerate(zip(path, path[1:])):
        begin = start_of(number, run.step)
        end = begin + run.step
        old, new = cell.values(first), cell.values(second)
        change = Change(first, second, new, window=run.step)
        change.edges = {pin: "rise" if new[pin] else "fall" for pin in cell.inputs if old[pin] != new[pin]}
        where = f"{cell.name} {run.label}, change {number} ({first} to {second})"
        if not change.edges:
            raise MeasureError(f"{where}: no input changes")
        reference = max(measure.last_crossing(time, table[f"v(n_{pin.lower()})"], vdd / 2, edge == "rise",
                                              begin, begin + run.ramp + run.step / 2, f"{where}: input {pin}",
                                              cubic=False)
                        for pin, edge in change.edges.items())
        before, after = cell.expected(first), cell.expected(second)
        for output in cell.outputs:
            wave = table[f"v(n_{output.lower()})"]
            final = np.interp(end, time, wave)
            if abs(final - after[output] * vdd) > SETTLED * vdd:
                raise MeasureError(f"{where}: {output} ends at {final:.3f} V, not settled at {after[output]}; "
                                   f"the window of {run.step:.3e} s is too short or the cell is wrong")
            if before[output] == after[output]:
                continue
            rising = bool(after[output])
            middle, slew = measure.edge(time, wave, vdd, rising, begin, end, f"{where}: output {output}")
            change.outputs[output] = {"edge": "rise" if rising else "fall", "delay": middle - reference,
                                      "slew": slew}
        change.energy = measure.energy(time, power, begin, end)
        change.charge = {pin: -measure.charge(time, table[name], begin, end) for pin, name in currents.items()}
        found.append(change)
    if start_of(len(path) - 1, run.step) > time[-1] * (1 + 1e-6) or time[0] > LEAD:
        raise MeasureError(f"{cell.name} {run.label}: the transient does not cover the walk")
    return found
