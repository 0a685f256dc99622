import numpy as np
import pytest

from measure import burst
from measure.waves import MeasureError

STEP = 0.05e-9
TIME = np.arange(52001) * STEP


def quiet(time=TIME):
    """The filter's outputs with no fault: the tone, the 6 MHz blocker left over and the common mode."""
    tone = 10e-3 * np.sin(2 * np.pi * 500e3 * time + 0.3)
    blocker = 40e-3 * np.sin(2 * np.pi * 6e6 * time + 1.0)
    return 0.45 + tone + blocker


def between(start, stop, time=TIME):
    return (time >= start) & (time < stop)


def low_pass(signal, frequency):
    decay = np.exp(-2 * np.pi * frequency * STEP)
    output, state = np.empty_like(signal), 0.0
    for index, value in enumerate(signal):
        state = decay * state + (1 - decay) * value
        output[index] = state
    return output


def content(signal, window):
    return burst.peak_to_peak(TIME, burst.high_pass(TIME, signal), window)


def write_record(path, columns, rows):
    lines = [" ".join(f"{name:<15}" for name in columns)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# CONTENT ABOVE 50 MHZ

@pytest.mark.parametrize("frequency", [60e6, 230e6, 400e6])
def test_sine_above_cut_reads_its_peak_to_peak(frequency):
    signal = quiet() + 1e-3 * np.sin(2 * np.pi * frequency * TIME)
    for window in burst.WINDOWS.values():
        assert content(signal, window) == pytest.approx(2e-3, rel=0.03)


def test_sine_catches_factor_two():
    signal = quiet() + 2e-3 * np.sin(2 * np.pi * 230e6 * TIME)
    assert content(signal, burst.WINDOWS["after"]) == pytest.approx(4e-3, rel=0.03)


def test_quiet_record_reads_near_zero():
    for window in burst.WINDOWS.values():
        assert content(quiet(), window) < 10e-6


def test_fraction_of_a_tone_period_reads_near_zero():
    assert content(quiet(), (1.2e-6, 1.53e-6)) < 10e-6
    assert content(quiet(), (2.13e-6, 2.2e-6)) < 10e-6


def test_blocker_switched_at_zero_crossings_reads_near_zero():
    # the burst of input current through two poles at 2 MHz, as the filter's output
    drive = 0.3 * np.sin(2 * np.pi * 6e6 * (TIME - 1e-6)) * between(1e-6, 2e-6)
    signal = 0.45 + 10e-3 * np.sin(2 * np.pi * 500e3 * TIME) + low_pass(low_pass(drive, 2e6), 2e6)
    for window in burst.WINDOWS.values():
        assert content(signal, window) < 10e-6


@pytest.mark.parametrize("span, inside, outside", [
    ((2.05e-6, 2.6e-6), "after", {"burst": 0.1e-3, "release": 10e-6}),
    ((1e-6, 2e-6), "burst", {"after": 0.1e-3, "release": 0.1e-3}),
])
def test_content_in_its_own_window_only(span, inside, outside):
    signal = quiet() + 1e-3 * np.sin(2 * np.pi * 230e6 * TIME) * between(*span)
    assert content(signal, burst.WINDOWS[inside]) == pytest.approx(2e-3, rel=0.03)
    for window, bound in outside.items():
        assert content(signal, burst.WINDOWS[window]) < bound


def test_release_and_after_in_both_orders():
    early = quiet() + 1e-3 * np.sin(2 * np.pi * 230e6 * TIME) * between(0, 1e-6)
    late = quiet() + 3e-3 * np.sin(2 * np.pi * 230e6 * TIME) * between(2e-6, 2.6e-6)
    assert content(early, burst.WINDOWS["release"]) == pytest.approx(2e-3, rel=0.03)
    assert content(early, burst.WINDOWS["after"]) < 10e-6
    assert content(late, burst.WINDOWS["after"]) == pytest.approx(6e-3, rel=0.03)
    assert content(late, burst.WINDOWS["release"]) < 10e-6


def test_window_outside_the_record():
    with pytest.raises(MeasureError):
        burst.peak_to_peak(TIME, quiet(), (2.5e-6, 2.7e-6))
    with pytest.raises(MeasureError):
        burst.peak_to_peak(TIME[TIME > 0.8e-6], quiet()[TIME > 0.8e-6], burst.WINDOWS["release"])


def test_non_uniform_record():
    time = TIME.copy()
    time[1000:] += 0.5 * STEP
    with pytest.raises(MeasureError):
        burst.high_pass(time, quiet())


def test_coarse_record():
    time = np.arange(0, 2.6e-6, 2e-9)
    with pytest.raises(MeasureError):
        burst.high_pass(time, quiet(time))


# SUPPLY

def test_supply_change_of_a_step():
    supply = np.where(TIME < 1.5e-6, 7.34e-3, 8.03e-3)
    before = burst.mean_over(TIME, supply, burst.SUPPLY_BEFORE)
    after = burst.mean_over(TIME, supply, burst.SUPPLY_AFTER)
    assert before == pytest.approx(7.34e-3, rel=1e-6)
    assert after == pytest.approx(8.03e-3, rel=1e-6)
    assert burst.change_pct(before, after) == pytest.approx(9.401, abs=0.001)
    assert burst.change_pct(after, before) == pytest.approx(8.593, abs=0.001)


def test_supply_change_needs_a_current():
    with pytest.raises(MeasureError):
        burst.change_pct(0.0, 8e-3)


# RECORD

def run(monkeypatch, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    burst.main()


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    supply = np.where(TIME < 1.5e-6, 7.34e-3, 7.36e-3)
    diff = quiet() - 0.45 + 2e-3 * np.sin(2 * np.pi * 230e6 * TIME) * between(2e-6, 2.6e-6)
    cm = np.full_like(TIME, 0.45)
    write_record(tmp_path / "burst.txt", ["time", "diff", "cm", "supply"], zip(TIME, diff, cm, supply))
    run(monkeypatch, tmp_path)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["hf_after_diff_mv"]) == pytest.approx(4, rel=0.03)
    assert float(figures["hf_burst_diff_mv"]) < 0.1
    assert float(figures["hf_after_cm_mv"]) < 1e-3
    assert float(figures["supply_change_pct"]) == pytest.approx(100 * 0.02 / 7.34, rel=1e-3)
    assert len(figures) == 9


def test_main_needs_the_record(tmp_path, monkeypatch):
    with pytest.raises(MeasureError):
        run(monkeypatch, tmp_path)


def test_main_needs_every_column(tmp_path, monkeypatch):
    write_record(tmp_path / "burst.txt", ["time", "diff", "supply"], zip(TIME, quiet(), quiet()))
    with pytest.raises(MeasureError):
        run(monkeypatch, tmp_path)


def test_main_refuses_a_short_record(tmp_path, monkeypatch):
    short = TIME < 2.3e-6
    values = quiet()[short]
    write_record(tmp_path / "burst.txt", ["time", "diff", "cm", "supply"], zip(TIME[short], values, values, values))
    with pytest.raises(MeasureError):
        run(monkeypatch, tmp_path)


def test_main_refuses_a_garbled_record(tmp_path, monkeypatch):
    write_record(tmp_path / "burst.txt", ["time", "diff", "cm", "supply"], zip(TIME, *[quiet()] * 3))
    text = (tmp_path / "burst.txt").read_text().splitlines()
    text[5000] = text[5000][:20]
    (tmp_path / "burst.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError):
        run(monkeypatch, tmp_path)
