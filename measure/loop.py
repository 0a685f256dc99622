"""Loop gain from two injections, and its stability margin."""
import math

import numpy as np

from measure.waves import MeasureError


def middlebrook(driver_voltage, load_voltage, driver_current, load_current):
    """Return ratio from a voltage injection and a current injection at one break.

    driver_voltage, load_voltage: node voltages on each side of the series source in the
    voltage-injection run. driver_current, load_current: the injected current's split into
    each side in the current-injection run.
    """
    tv = -np.asarray(driver_voltage) / np.asarray(load_voltage)
    ti = np.asarray(driver_current) / np.asarray(load_current)
    return (tv * ti - 1) / (tv + ti + 2)


def closed_to_loop(closed):
    """Loop gain of a unity-feedback loop from its closed-loop response H = T / (1 + T)."""
    closed = np.asarray(closed)
    return closed / (1 - closed)


def unity_crossings(freq, loop_gain):
    """Frequency and phase in degrees of every crossing of abs(T) = 1."""
    magnitude = np.log(np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    crossings = []
    for index in range(1, len(freq)):
        if (magnitude[index - 1] >= 0) != (magnitude[index] >= 0):
            share = -magnitude[index - 1] / (magnitude[index] - magnitude[index - 1])
            lf = math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1]))
            angle = phase[index - 1] + share * (phase[index] - phase[index - 1])
            crossings.append((math.exp(lf), math.degrees(angle)))
    return crossings


def encirclements(loop_gain):
    """Net clockwise encirclements of -1 by T over the whole Nyquist contour.

    The sweep runs from a frequency low enough for T to be real to one high enough for T to
    have fallen below unity; the negative half of the contour mirrors the positive one.
    """
    loop_gain = np.asarray(loop_gain)
    count = 0
    for index in range(1, len(loop_gain)):
        a, b = loop_gain[index - 1], loop_gain[index]
        if (a.imag > 0) == (b.imag > 0) or a.imag == b.imag:
            continue
        share = a.imag / (a.imag - b.imag)
        real = a.real + share * (b.real - a.real)
        if real < -1:
            count += 1 if b.imag > a.imag else -1
    if loop_gain[0].real < -1 and abs(loop_gain[0].imag) < 1e-3 * abs(loop_gain[0]):
        count += 1
    return 2 * count


def margin(freq, loop_gain):
    """Smallest distance from 180 degrees over every unity crossing, negative if unstable.

    A loop with no crossing in the sweep has no margin to report when abs(T) stays above one;
    when it stays below one it cannot encircle -1, and 180 degrees is returned.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if abs(loop_gain[-1]) >= 1:
        raise MeasureError("the loop gain is still above unity at the end of the sweep")
    crossings = unity_crossings(freq, loop_gain)
    if not crossings:
        return 180.0
    distances = []
    for _, angle in crossings:
        wrapped = (angle + 180) % 360 - 180
        distances.append(180 - abs(wrapped))
    smallest = min(distances)
    if encirclements(loop_gain) != 0:
        return -smallest
    return smallest
