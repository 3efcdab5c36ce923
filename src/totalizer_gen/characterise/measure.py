# ------------------------------------------------------------------
#  measure.py : crossings, delays, slews and energies of waveforms
# ------------------------------------------------------------------
"""Times are in seconds, voltages in volts and energies in joules. A
crossing that is not there raises; it is never taken as zero."""

import numpy as np

from ..errors import CellError

DELAY_POINT = 0.5
SLEW_POINTS = (0.2, 0.8)


class MeasureError(CellError):
    """A threshold that a waveform never crosses, or a window with no samples."""


def window(time, start, end):
    index = np.nonzero((time >= start) & (time <= end))[0]
    if len(index) < 2:
        raise MeasureError(f"fewer than two samples between {start:.4e} and {end:.4e} s")
    return index[0], index[-1] + 1


def crossings(time, value, level, rising, start, end):
    """Interpolated times at which `value` passes `level` in one direction, between start and end."""
    time = np.asarray(time)
    first = max(int(np.searchsorted(time, start, "right")) - 1, 0)
    last = min(int(np.searchsorted(time, end, "left")) + 1, len(time))
    if last - first < 2:
        raise MeasureError(f"no samples around {start:.4e} to {end:.4e} s")
    t, v = time[first:last], np.asarray(value[first:last]) - level
    if rising:
        found = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        found = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    share = v[found] / (v[found] - v[found + 1])
    times = t[found] + share * (t[found + 1] - t[found])
    return [float(at) for at in times if start <= at <= end]


def last_crossing(time, value, level, rising, start, end, what="signal"):
    found = crossings(time, value, level, rising, start, end)
    if not found:
        sense = "rise" if rising else "fall"
        raise MeasureError(f"{what} does not {sense} through {level:.4g} V between {start:.4e} and {end:.4e} s")
    return found[-1]


def edge(time, value, vdd, rising, start, end, what="signal", points=SLEW_POINTS):
    """(50 % time, transition time between `points`) of the last edge in the window. The first
    point is the last crossing before the far one, so a glitch earlier in the window is not counted."""
    low, high = (points if rising else points[::-1])
    far = last_crossing(time, value, high * vdd, rising, start, end, what)
    near = last_crossing(time, value, low * vdd, rising, start, far, what)
    middle = last_crossing(time, value, DELAY_POINT * vdd, rising, near, far, what)
    return middle, far - near


def energy(time, power, start, end):
    """Trapezoidal integral of power between start and end, interpolated at both ends."""
    t, p = np.asarray(time), np.asarray(power)
    first, last = window(t, start, end)
    inner_t, inner_p = t[first:last], p[first:last]
    points_t = np.concatenate(([start], inner_t, [end]))
    points_p = np.concatenate(([np.interp(start, t, p)], inner_p, [np.interp(end, t, p)]))
    return float(np.trapezoid(points_p, points_t))


def charge(time, current, start, end):
    return energy(time, current, start, end)
