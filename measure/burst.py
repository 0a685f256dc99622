import numpy as np

from measure.waves import MeasureError, figure, read_table, run_dir

PASS_FROM_HZ = 30e6
PASS_HZ = 50e6
LONGEST_STEP = 0.05e-9
# The high-pass spreads an edge over some 0.05 us either way, so the windows keep clear of the
# clamp's release (0.6 us), the burst's edges (1 and 2 us) and the last 0.1 us of the record, where
# the reflection at the end leaves false content.
WINDOWS = {
    "release": (0.7e-6, 0.95e-6),
    "burst": (1.05e-6, 1.95e-6),
    "after": (2.1e-6, 2.5e-6),
}
SUPPLY_BEFORE = (0.8e-6, 1.0e-6)
SUPPLY_AFTER = (2.4e-6, 2.6e-6)
SIGNALS = ("diff", "cm")


def sample_step(time):
    """The record's step; it must be uniform and short enough to resolve the boost loop."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3:
        raise MeasureError("the record holds fewer than three samples")
    steps = np.diff(time)
    step = float(np.mean(steps))
    if step <= 0 or steps.max() - steps.min() > 0.01 * step:
        raise MeasureError("the record is not uniformly sampled")
    if step > LONGEST_STEP * 1.001:
        raise MeasureError(f"the record's step of {step * 1e9:.3g} ns is too long for the boost loop's modes")
    return step


def high_pass(time, signal):
    """Content above PASS_HZ over the whole record, zero-phase, with a raised-cosine transition
    from PASS_FROM_HZ."""
    step = sample_step(time)
    signal = np.asarray(signal, dtype=float)

    # Reflect the record through each end point before the FFT. The periodic extension then
    # keeps value and slope at the joins, where a plain one would add a step.
    head = 2 * signal[0] - signal[:0:-1]
    tail = 2 * signal[-1] - signal[-2::-1]
    extended = np.concatenate([head, signal, tail])

    share = np.clip((np.fft.rfftfreq(len(extended), step) - PASS_FROM_HZ) / (PASS_HZ - PASS_FROM_HZ), 0, 1)
    gain = 0.5 - 0.5 * np.cos(np.pi * share)
    content = np.fft.irfft(np.fft.rfft(extended) * gain, len(extended))
    return content[len(signal) - 1:2 * len(signal) - 1]


def inside(time, window):
    start, stop = window
    step = sample_step(time)
    if start < time[0] - 0.5 * step or stop > time[-1] + 0.5 * step:
        raise MeasureError(f"the window {start * 1e6:g} to {stop * 1e6:g} us lies outside the record "
                           f"{time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    chosen = (time >= start - 0.5 * step) & (time <= stop + 0.5 * step)
    if np.count_nonzero(chosen) < 16:
        raise MeasureError(f"too few samples in the window {start * 1e6:g} to {stop * 1e6:g} us")
    return chosen


def peak_to_peak(time, content, window):
    chosen = content[inside(time, window)]
    return float(chosen.max() - chosen.min())


def mean_over(time, values, window):
    return float(np.mean(np.asarray(values, dtype=float)[inside(time, window)]))


def change_pct(before, after):
    if before <= 0:
        raise MeasureError("no supply current before the burst")
    return 100 * abs(after / before - 1)


def main():
    table = read_table(run_dir() / "burst.txt", ("time",) + SIGNALS + ("supply",))
    time = table["time"]

    # CONTENT ABOVE 50 MHZ
    for signal in SIGNALS:
        content = high_pass(time, table[signal])
        for name, window in WINDOWS.items():
            figure(f"hf_{name}_{signal}_mv", 1e3 * peak_to_peak(time, content, window))

    # SUPPLY
    before = mean_over(time, table["supply"], SUPPLY_BEFORE)
    after = mean_over(time, table["supply"], SUPPLY_AFTER)
    figure("supply_before_ma", 1e3 * before)
    figure("supply_after_ma", 1e3 * after)
    figure("supply_change_pct", change_pct(before, after))


if __name__ == "__main__":
    main()
