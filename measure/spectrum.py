"""Coherent tone amplitude from a uniformly sampled record."""
import numpy as np

from measure.waves import MeasureError


def tone(time, signal, frequency, start, stop):
    """Peak amplitude and phase of the tone at frequency over [start, stop).

    The window must hold a whole number of periods and at least 16 samples a period, so no
    window function is needed and neighbouring tones on other whole-period bins do not leak.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window holds {periods:.4f} periods of {frequency:g} Hz")
    inside = (time >= start - 1e-15) & (time < stop - 1e-15)
    samples = time[inside]
    if len(samples) < 16 * round(periods):
        raise MeasureError("too few samples in the window")
    steps = np.diff(samples)
    if steps.max() - steps.min() > 1e-3 * steps.mean():
        raise MeasureError("the record is not uniformly sampled")
    if abs(samples[-1] + steps.mean() - stop) > 0.5 * steps.mean() or abs(samples[0] - start) > 0.5 * steps.mean():
        raise MeasureError("the record does not cover the window")
    phasor = 2 * np.mean(signal[inside] * np.exp(-2j * np.pi * frequency * (samples - start)))
    return abs(phasor), float(np.angle(phasor))
