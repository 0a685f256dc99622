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
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    return float(np.mean(np.asarray(signal, dtype=float)[inside]))
