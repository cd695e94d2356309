import numpy as np

from . import MeasureError

RISE, FALL = 1, -1


def crossings(time, values, level):
    """Times and directions of every crossing of a level, by linear interpolation.

    A sample at or above the level counts as high, so rising and falling
    crossings alternate even when a sample sits exactly on the level.
    """
    high = values >= level
    index = np.flatnonzero(high[1:] != high[:-1]) + 1
    t0, t1 = time[index - 1], time[index]
    v0, v1 = values[index - 1], values[index]
    times = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
    directions = np.where(high[index], RISE, FALL)
    return times, directions


def first(times, directions, direction=0, start=-np.inf, inclusive=True, stop=np.inf):
    """First crossing in [start, stop) (or (start, stop)) in the given direction, else None."""
    mask = times >= start if inclusive else times > start
    mask &= times < stop
    if direction:
        mask &= directions == direction
    found = np.flatnonzero(mask)
    return float(times[found[0]]) if found.size else None


def value_at(time, values, moment):
    return float(np.interp(moment, time, values))


def window(time, values, start, stop):
    """Samples inside [start, stop] with both ends interpolated."""
    slack = 1e-9 * (time[-1] - time[0])
    if not start < stop:
        raise MeasureError(f"empty window from {start:.6g} s to {stop:.6g} s")
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start:.6g} s to {stop:.6g} s lies outside the run ({time[0]:.6g} s to {time[-1]:.6g} s)")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return times, samples


def integral(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(times)) / 2)


def minimum(time, values, start, stop):
    return float(window(time, values, start, stop)[1].min())


def maximum(time, values, start, stop):
    return float(window(time, values, start, stop)[1].max())
