"""Small-signal figures of the transimpedance."""
import numpy as np

from measure.waves import MeasureError, interpolate_log, value_at


def bandwidth(freq, magnitude, reference=100e3):
    """-3 dB frequency against the magnitude at the reference frequency."""
    level = value_at(freq, magnitude, reference) / np.sqrt(2)
    above = np.asarray(freq) >= reference
    corner = interpolate_log(np.asarray(freq)[above], np.asarray(magnitude)[above], level)
    if corner is None:
        raise MeasureError("the response never falls 3 dB below its reference")
    return corner


def rejection_db(freq, magnitude, passband=100e3, stopband=6e6):
    return 20 * np.log10(value_at(freq, magnitude, passband) / value_at(freq, magnitude, stopband))


def stopband_db(freq, magnitude, passband=100e3, low=6e6, high=30e6):
    """The least attenuation against the passband anywhere from low to high, and where it is."""
    peak = largest(freq, magnitude, low, high)
    inside = (np.asarray(freq) >= low) & (np.asarray(freq) <= high)
    where = float(np.asarray(freq)[inside][np.argmax(np.asarray(magnitude)[inside])])
    return 20 * np.log10(value_at(freq, magnitude, passband) / peak), where


def largest(freq, magnitude, low, high):
    freq = np.asarray(freq)
    inside = (freq >= low) & (freq <= high)
    if not inside.any() or freq[0] > low or freq[-1] < high:
        raise MeasureError(f"the sweep does not cover {low:g} to {high:g}")
    return float(np.max(np.asarray(magnitude)[inside]))
