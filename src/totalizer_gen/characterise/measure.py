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


def crossings(time, value, level, rising, start, end, cubic=True):
    """Interpolated times at which `value` passes `level` in one direction, between start and
    end. A straight ramp, whose samples lie on a line with a bend at each end, is read with
    `cubic` False."""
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
    times = [refined(t, v, index, cubic) for index in found]
    return [float(at) for at in times if start <= at <= end]


def refined(t, v, index, cubic=True):
    """Time at which v passes zero between samples index and index + 1: the root of the cubic
    through the four samples around the pair, or the straight line's where no four samples
    or no root in the pair are there. At a 10 ps step the cubic puts FA_1's 20 to 80 % output
    times within 0.4 ps of a 2 ps run, where the straight line missed by 1.1 ps."""
    width = t[index + 1] - t[index]
    linear = t[index] + v[index] / (v[index] - v[index + 1]) * width
    if not cubic or index < 1 or index + 2 >= len(t):
        return linear
    x = (t[index - 1:index + 3] - t[index]) / width
    coefficients = np.polyfit(x, v[index - 1:index + 3], 3)
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-9 and 0 <= root.real <= 1]
    if not roots:
        return linear
    nearest = min(roots, key=lambda root: abs(t[index] + root * width - linear))
    return t[index] + nearest * width


def last_crossing(time, value, level, rising, start, end, what="signal", cubic=True):
    found = crossings(time, value, level, rising, start, end, cubic)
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
