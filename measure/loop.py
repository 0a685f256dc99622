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


def real_axis_crossings(loop_gain):
    """Where T crosses the real axis: the real part there, and whether it crosses upward."""
    loop_gain = np.asarray(loop_gain)
    for index in range(1, len(loop_gain)):
        a, b = loop_gain[index - 1], loop_gain[index]
        if (a.imag > 0) == (b.imag > 0) or a.imag == b.imag:
            continue
        share = a.imag / (a.imag - b.imag)
        yield a.real + share * (b.real - a.real), b.imag > a.imag


def low_frequency_gain(loop_gain):
    """T at the first point of the sweep, where it must still be real: its sign shows a loop that
    is regenerative when broken."""
    first = complex(np.asarray(loop_gain)[0])
    if abs(first.imag) > 0.05 * abs(first):
        raise MeasureError("the loop gain is not yet real at the start of the sweep")
    return first.real


def margin(freq, loop_gain, stable):
    """Smallest distance from 180 degrees over every unity crossing, negative if unstable.

    Stability is the closed loop's, decided elsewhere: with the loop broken, the rest of the
    circuit can have right-half-plane poles of its own, and then no count of encirclements
    with P = 0 can tell. A loop with no crossing in the sweep gives 180 degrees when abs(T)
    stays below one, and no figure when it stays above.
    """
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain)
    if abs(loop_gain[-1]) >= 1:
        raise MeasureError("the loop gain is still above unity at the end of the sweep")
    distances = [180 - abs((angle + 180) % 360 - 180) for _, angle in unity_crossings(freq, loop_gain)]
    smallest = min(distances) if distances else 180.0
    return smallest if stable else -smallest


def settles(time, signal, kick, early=0.5e-6, late=0.5e-6, ratio=0.02, floor=1e-6):
    """True when the response to a kick at `kick` dies away by the end of the record.

    The deviation from the final mean over the last `late` seconds must be below `ratio` of its
    value just after the kick, or below `floor` volts.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    end = time[-1]
    if end - late < kick + early:
        raise MeasureError("the record is too short to judge settling")
    tail = time >= end - late
    final = float(np.mean(signal[tail]))
    after = (time >= kick) & (time <= kick + early)
    if after.sum() < 10 or tail.sum() < 10:
        raise MeasureError("too few samples to judge settling")
    early_rms = float(np.sqrt(np.mean((signal[after] - final) ** 2)))
    late_rms = float(np.sqrt(np.mean((signal[tail] - final) ** 2)))
    return late_rms < max(ratio * early_rms, floor)


def gain_margin_db(loop_gain):
    """Smallest distance below unity, in dB, where T crosses the negative real axis.

    Crossings with abs(T) above one are not margins and are left out; with none left the
    loop never reaches -180 degrees below unity, and 99 dB stands for no limit.
    """
    margins = [-20 * math.log10(-real) for real, _ in real_axis_crossings(loop_gain) if -1 < real < 0]
    return min(margins) if margins else 99.0
