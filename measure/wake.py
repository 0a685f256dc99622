"""Edges, wake-up time and settling of a transient record."""
import numpy as np

from measure.waves import MeasureError


def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` that signal crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        a, b = signal[index - 1], signal[index]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return float(time[index - 1] + (level - a) / (b - a) * (time[index] - time[index - 1]))
    direction = "rise" if rising else "fall"
    raise MeasureError(f"no {direction} through {level:g} after {after:g} s")


def mean_over(time, signal, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record does not cover {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(points, time, signal)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start))
