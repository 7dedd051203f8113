import numpy as np
from scipy.optimize import brentq

from recoverfit.errors import CrossingError

EDGES = ("rise", "fall", "either")


def _trace(time, values):
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if time.ndim != 1 or time.shape != values.shape:
        raise CrossingError(f"time {time.shape} and values {values.shape} do not match")
    if time.size < 2:
        raise CrossingError("a trace needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise CrossingError("values are not all finite")
    steps = np.diff(time)
    if not np.all(steps > 0):
        sample = int(np.flatnonzero(~(steps > 0))[0]) + 1
        raise CrossingError(f"time is not strictly increasing at sample {sample}")
    return time, values


def _solve(start, stop, low, high):
    slope = (high - low) / (stop - start)
    tolerance = np.finfo(np.float64).eps * (stop - start)
    return brentq(lambda t: low + slope * (t - start), start, stop, xtol=tolerance)


def crossings(time, values, level, edge):
    if edge not in EDGES:
        raise CrossingError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    time, values = _trace(time, values)
    offset = values - level

    # brackets between samples off the level
    side = np.sign(offset)
    off_level = np.flatnonzero(side)
    before, after = off_level[:-1], off_level[1:]
    change = side[before] != side[after]
    if edge == "rise":
        change &= side[after] > 0
    elif edge == "fall":
        change &= side[after] < 0

    # a run of samples at the level crosses at its first sample
    result = []
    for start, stop in zip(before[change], after[change]):
        if stop - start > 1:
            result.append(time[start + 1])
        else:
            result.append(_solve(time[start], time[stop], offset[start], offset[stop]))
    return np.array(result, dtype=np.float64)


def first_crossing(time, values, level, edge, after=None, name=None):
    times = crossings(time, values, level, edge)
    if after is not None:
        times = times[times >= after]
    if times.size == 0:
        where = "" if after is None else f" at or after {after:g} s"
        raise CrossingError(f"{name or 'signal'} has no {edge} crossing of {level:g}{where}")
    return float(times[0])


def value_at(time, values, t):
    time, values = _trace(time, values)
    if not time[0] <= t <= time[-1]:
        raise CrossingError(f"time {t:g} s is outside the trace ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(t, time, values))


def _window(time, values, t0, t1):
    time, values = _trace(time, values)
    if not time[0] <= t0 <= t1 <= time[-1]:
        raise CrossingError(f"window {t0:g} to {t1:g} s is outside the trace "
                            f"({time[0]:g} to {time[-1]:g} s) or reversed")
    inside = (time > t0) & (time < t1)
    ends = np.interp([t0, t1], time, values)
    return np.r_[t0, time[inside], t1], np.r_[ends[0], values[inside], ends[1]]


def window_extremes(time, values, t0, t1):
    _, window = _window(time, values, t0, t1)
    return float(window.min()), float(window.max())


def window_integral(time, values, t0, t1):
    times, window = _window(time, values, t0, t1)
    return float(np.trapezoid(window, times))
