import math
from pathlib import Path

import numpy as np
import pytest

from measure import model, model_spectra
from measure.waves import MeasureError

FREQ = np.logspace(1, 9, 321)
CASES = Path(__file__).parent / "cases"


def two_pole(dc_gain, gbw, pole2):
    return dc_gain / ((1 + 1j * FREQ * dc_gain / gbw) * (1 + 1j * FREQ / pole2))


# AMPLIFIER FITS

def test_amplifier_fit_known_answer():
    gain, gbw, pole2 = model.amplifier_fit(FREQ, two_pole(3000, 200e6, 600e6))
    assert gain == pytest.approx(3000, rel=1e-3)
    assert gbw == pytest.approx(200e6, rel=0.01)
    assert pole2 == pytest.approx(600e6, rel=0.02)


def test_amplifier_fit_tells_gbw_apart():
    assert model.amplifier_fit(FREQ, two_pole(3000, 100e6, 1e9))[1] == pytest.approx(100e6, rel=0.01)


def test_amplifier_fit_single_pole_has_no_second():
    assert model.amplifier_fit(FREQ, two_pole(3000, 200e6, 1e15))[2] == model.NO_POLE


def test_amplifier_fit_refuses_inverted_gain():
    with pytest.raises(MeasureError):
        model.amplifier_fit(FREQ, -two_pole(3000, 200e6, 600e6))


def test_swing_limits_both_directions():
    drive = np.linspace(-1, 1, 2001)
    output = np.clip(0.45 + 2 * drive, 0.02, 0.92)
    low, high = model.swing_limits(drive, output)
    assert low == pytest.approx(0.02, abs=0.01)
    assert high == pytest.approx(0.92, abs=0.01)
    assert model.swing_limits(drive, np.clip(0.45 - 2 * drive, 0.02, 0.92)) == pytest.approx((low, high), abs=1e-6)


def test_swing_limits_ignore_overshoot_at_the_knee():
    drive = np.linspace(-1, 1, 2001)
    sag = 0.02 * (1 - np.exp(-np.maximum(drive - 0.235, 0) / 0.002))
    output = np.clip(0.45 + 2 * drive, 0.02, 0.92) - sag
    assert model.swing_limits(drive, output)[1] == pytest.approx(0.92, abs=0.01)


def test_swing_limits_fail_without_clipping():
    drive = np.linspace(-1, 1, 201)
    with pytest.raises(MeasureError):
        model.swing_limits(drive, 0.45 + 0.1 * drive)


def test_swing_limits_fail_on_garbled_sweep():
    with pytest.raises(MeasureError):
        model.swing_limits(np.array([0.0, 0.1, 0.1, 0.2, 0.3, 0.4]), np.zeros(6))


# DIFFERENTIATOR FITS

def test_mirror_fit_known_answer():
    ratio, pole = model.mirror_fit(FREQ, 2 / (1 + 1j * FREQ / 300e6))
    assert ratio == pytest.approx(2, rel=1e-3)
    assert pole == pytest.approx(300e6, rel=0.02)


def test_mirror_fit_refuses_wrong_sign():
    with pytest.raises(MeasureError):
        model.mirror_fit(FREQ, -2 * np.ones_like(FREQ, dtype=complex))


def test_x_fit_known_answer():
    rx, lx = model.x_fit(FREQ, 40 + 2j * math.pi * FREQ * 700e-9)
    assert rx == pytest.approx(40, rel=1e-3)
    assert lx == pytest.approx(700e-9, rel=1e-3)


def test_capacitance_known_answer_and_sign():
    voltage = np.ones_like(FREQ, dtype=complex)
    assert model.capacitance(FREQ, 2j * math.pi * FREQ * 30e-12, voltage) == pytest.approx(30e-12, rel=1e-3)
    with pytest.raises(MeasureError):
        model.capacitance(FREQ, -2j * math.pi * FREQ * 30e-12, voltage)


def test_fits_refuse_points_outside_the_sweep():
    with pytest.raises(MeasureError):
        model.x_fit(FREQ[:100], 40 * np.ones(100, dtype=complex))


# REJECTION

def notch(depth_at_6mhz):
    """500 ohm in band, depth_at_6mhz dB below it at 6 MHz."""
    return 500 * 10 ** (-depth_at_6mhz / 20 * (FREQ / 6e6) ** 2)


def test_rejection_error_known_answer_both_orders():
    first, second = (FREQ, notch(21.0)), (FREQ, notch(22.5))
    assert model.rejection_error(first, second) == pytest.approx(1.5, abs=0.01)
    assert model.rejection_error(second, first) == pytest.approx(1.5, abs=0.01)
    assert model.rejection_error(first, first) == pytest.approx(0, abs=1e-9)


def test_rejection_error_fails_on_short_sweep():
    short = FREQ < 1e6
    with pytest.raises(MeasureError):
        model.rejection_error((FREQ[short], notch(21.0)[short]), (FREQ, notch(21.0)))


# NGSPICE OUTPUT AND DECKS

def test_read_echoes():
    values = model.read_echoes(CASES / "model_bias.log", ["vocm_v", "ib_main_a"])
    assert values == {"vocm_v": pytest.approx(0.448464), "ib_main_a": pytest.approx(50.3038e-6)}


def test_read_echoes_fail_on_missing_or_garbled_values():
    with pytest.raises(MeasureError):
        model.read_echoes(CASES / "model_bias.log", ["ib_fb_a"])
    for name in ("vocm_share", "ib_main_a"):
        with pytest.raises(MeasureError):
            model.read_echoes(CASES / "model_bias_garbled.log", [name])
    with pytest.raises(MeasureError):
        model.read_echoes(CASES / "no_such.log", ["vocm_v"])


def test_model_deck_swaps_only_the_filter():
    _, transistors = model.ac_deck("transistors")
    _, behavioural = model.ac_deck("model")
    assert "citra_tia_model" not in transistors and "ac_transistors.txt" in transistors
    assert behavioural.count("citra_tia_model") == 1 and "ac_model.txt" in behavioural
    strip = [line for line in behavioural.splitlines() if "citra_tia_model" not in line and "wrdata" not in line]
    assert strip == [line for line in transistors.splitlines() if not line.startswith("Xtia") and "wrdata" not in line]


def test_substitute_refuses_unfilled_fields():
    assert model.substitute("X1 a b @CELL@", {"CELL": "citra_ota_fb"}) == "X1 a b citra_ota_fb"
    with pytest.raises(MeasureError):
        model.substitute("X1 a b @CELL@ @LOAD@", {"CELL": "citra_ota_fb"})


# SPECTRA

def test_spectrum_of_coherent_tones():
    time = np.arange(4000) * 2e-9
    signal = 0.01 * np.sin(2 * np.pi * 500e3 * time) + 0.003 * np.cos(2 * np.pi * 6e6 * time)
    freq, amplitude = model_spectra.spectrum(time, signal)
    assert amplitude[np.argmin(abs(freq - 500e3))] == pytest.approx(0.01, rel=1e-6)
    assert amplitude[np.argmin(abs(freq - 6e6))] == pytest.approx(0.003, rel=1e-6)


def test_spectrum_refuses_uneven_record():
    time = np.sort(np.random.default_rng(1).uniform(0, 1e-6, 100))
    with pytest.raises(MeasureError):
        model_spectra.spectrum(time, np.zeros(100))
