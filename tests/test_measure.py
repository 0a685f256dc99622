import math

import numpy as np
import pytest

from measure import noise, raw, response, spectrum, startup, system, wake, waves
from measure.loop import closed_to_loop, gain_margin_db, low_frequency_gain, margin, middlebrook, settles, unity_crossings
from measure.stb import worse
from measure.waves import MeasureError

FREQ = np.logspace(3, 9, 1201)


def first_order(fc):
    return np.abs(1 / (1 + 1j * FREQ / fc))


# RESPONSE

def test_bandwidth_of_first_order():
    assert response.bandwidth(FREQ, 1000 * first_order(2e6)) == pytest.approx(2e6, rel=0.01)


def test_bandwidth_catches_factor_two():
    assert response.bandwidth(FREQ, first_order(1e6)) == pytest.approx(1e6, rel=0.01)
    assert response.bandwidth(FREQ, first_order(4e6)) == pytest.approx(4e6, rel=0.01)


def test_bandwidth_fails_when_flat():
    with pytest.raises(MeasureError):
        response.bandwidth(FREQ, np.ones_like(FREQ))


def test_rejection_sign():
    magnitude = first_order(600e3)
    expected = 20 * math.log10(abs(1 / (1 + 1j / 6)) / abs(1 / (1 + 10j)))
    assert response.rejection_db(FREQ, magnitude) == pytest.approx(expected, abs=0.05)
    assert response.rejection_db(FREQ, 1 / magnitude) == pytest.approx(-expected, abs=0.05)


def test_stopband_of_first_order_is_its_low_edge():
    magnitude = first_order(600e3)
    expected = 20 * math.log10(abs(1 / (1 + 1j / 6)) / abs(1 / (1 + 10j)))
    stopband, where = response.stopband_db(FREQ, magnitude)
    assert stopband == pytest.approx(expected, abs=0.05)
    assert where == pytest.approx(6e6, rel=0.02)


def test_stopband_finds_the_rebound_above_a_notch():
    # a notch at 8 MHz on a first-order slope: the response climbs back to the top of the band
    s = 1j * FREQ
    magnitude = np.abs((1 + (s / 8e6) ** 2) / (1 + s / 600e3))
    stopband, where = response.stopband_db(FREQ, magnitude)
    top = float(np.interp(np.log(30e6), np.log(FREQ), magnitude))
    assert where == pytest.approx(30e6, rel=0.02)
    assert stopband == pytest.approx(20 * math.log10(float(np.interp(np.log(1e5), np.log(FREQ), magnitude)) / top), abs=0.05)
    assert response.stopband_db(FREQ, magnitude[::-1])[0] != pytest.approx(stopband, abs=1)


def test_stopband_needs_the_band():
    inside = FREQ < 20e6
    with pytest.raises(MeasureError):
        response.stopband_db(FREQ[inside], first_order(600e3)[inside])


def test_largest_in_both_orders():
    rising = np.linspace(1, 2, len(FREQ))
    assert response.largest(FREQ, rising, 1e3, 1e6) == pytest.approx(float(np.interp(1e6, FREQ, rising)), rel=0.01)
    assert response.largest(FREQ, rising[::-1], 1e3, 1e6) == pytest.approx(2.0)


def test_largest_needs_the_range():
    with pytest.raises(MeasureError):
        response.largest(FREQ[FREQ > 1e4], np.ones(np.sum(FREQ > 1e4)), 1e3, 6e6)


# SPECTRUM

def record(duration=8e-6, step=1e-9):
    return np.arange(0, duration, step)


def test_tone_amplitude_beside_blocker():
    time = record()
    signal = 0.01 * np.sin(2 * np.pi * 500e3 * time + 0.3) + 0.3 * np.sin(2 * np.pi * 6e6 * time)
    amplitude, _ = spectrum.tone(time, signal, 500e3, 4e-6, 8e-6)
    assert amplitude == pytest.approx(0.01, rel=1e-3)


def test_tone_sign_of_phase():
    time = record()
    _, positive = spectrum.tone(time, np.cos(2 * np.pi * 500e3 * time), 500e3, 4e-6, 8e-6)
    _, negative = spectrum.tone(time, -np.cos(2 * np.pi * 500e3 * time), 500e3, 4e-6, 8e-6)
    assert positive == pytest.approx(0, abs=1e-3)
    assert abs(negative) == pytest.approx(math.pi, abs=1e-3)


def test_tone_needs_whole_periods():
    time = record()
    with pytest.raises(MeasureError):
        spectrum.tone(time, np.sin(2 * np.pi * 500e3 * time), 500e3, 4e-6, 7.5e-6)


def test_tone_needs_uniform_samples():
    time = np.sort(np.concatenate([record(), [4.0005e-6]]))
    with pytest.raises(MeasureError):
        spectrum.tone(time, np.sin(2 * np.pi * 500e3 * time), 500e3, 4e-6, 8e-6)


# LOOPS

def two_pole(gain, poles):
    s = 1j * FREQ
    loop = gain * np.ones_like(s)
    for pole in poles:
        loop = loop / (1 + s / pole)
    return loop


def test_middlebrook_recovers_loaded_loop():
    s = 1j * FREQ
    forward = 1000 / (1 + s / 1e5)
    output_impedance = 200 * (1 + s / 1e7)
    input_impedance = 1e3 / (1 + s / 1e8)
    expected = forward * input_impedance / (input_impedance + output_impedance)
    # voltage injection: driver side v_a, load side v_b = v_a + 1
    load_voltage = 1 / (1 + forward + output_impedance / input_impedance)
    driver_voltage = load_voltage - 1
    # current injection into the joined node: split between the two sides
    node = 1 / (1 / input_impedance + (1 + forward) / output_impedance)
    driver_current = node * (1 + forward) / output_impedance
    load_current = node / input_impedance
    assert np.allclose(middlebrook(driver_voltage, load_voltage, driver_current, load_current), expected, rtol=1e-6)


def test_margin_of_two_pole_loop():
    loop = two_pole(1000, [2 * np.pi * 1e4, 2 * np.pi * 1e7])
    _, angle = unity_crossings(FREQ, loop)[0]
    assert margin(FREQ, loop, True) == pytest.approx(180 + angle, abs=0.5)
    assert 40 < margin(FREQ, loop, True) < 60


def test_margin_negative_when_unstable():
    # three poles with high gain: unity at about -235 degrees, one crossing
    loop = two_pole(3000, [1e4, 3e6, 3e6])
    angles = [a for _, a in unity_crossings(FREQ, loop)]
    assert len(angles) == 1 and -260 < angles[0] < -200
    characteristic = np.poly1d([1 / 3e6, 1]) ** 2 * np.poly1d([1 / 1e4, 1]) + 3000
    assert np.any(characteristic.r.real > 0)
    assert margin(FREQ, loop, False) == pytest.approx(-(180 - abs((angles[0] + 180) % 360 - 180)), abs=0.5)
    assert margin(FREQ, loop, True) > 0


def resonant_loop(gain):
    """A differentiating loop through a resonator, like the path through the V-I differentiator."""
    w0, wp, q = 2 * np.pi * 4.4e6, 2 * np.pi * 2e6, 3
    numerator = np.poly1d([-gain / w0, 0])
    denominator = np.poly1d([1 / w0 ** 2, 1 / (q * w0), 1]) * np.poly1d([1 / wp, 1]) ** 2
    s = 1j * FREQ
    stable = bool(np.all((denominator + numerator).r.real < 0))
    return numerator(s) / denominator(s), stable


def test_margin_positive_for_rising_crossing_past_180():
    loop, stable = resonant_loop(3)
    first = unity_crossings(FREQ, loop)[0]
    assert stable and first[1] < -180
    assert margin(FREQ, loop, True) == pytest.approx(180 - abs((first[1] + 180) % 360 - 180), abs=0.5)


def test_margin_negative_for_unstable_resonant_loop():
    loop, stable = resonant_loop(5)
    assert not stable
    assert margin(FREQ, loop, stable) < 0


def test_margin_without_crossing():
    assert margin(FREQ, two_pole(0.5, [1e6, 1e7]), True) == 180.0
    assert margin(FREQ, two_pole(0.5, [1e6, 1e7]), False) == -180.0


def test_margin_fails_above_unity_at_end():
    with pytest.raises(MeasureError):
        margin(FREQ, 10 * np.ones_like(FREQ, dtype=complex), True)


KICK_TIME = np.linspace(0, 3e-6, 6001)


def kicked(rate, frequency=20e6, offset=0.45):
    after = np.clip(KICK_TIME - 100e-9, 0, None)
    return offset + 1e-3 * np.exp(rate * after) * np.sin(2 * np.pi * frequency * after) * (KICK_TIME > 100e-9)


def test_settles_when_decaying():
    assert settles(KICK_TIME, kicked(-5e6), 100e-9)


def test_settles_refuses_growth_and_ringing():
    assert not settles(KICK_TIME, kicked(1e5), 100e-9)
    assert not settles(KICK_TIME, kicked(0.0), 100e-9)
    assert not settles(KICK_TIME, kicked(-2e5), 100e-9)


def test_settles_needs_a_long_record():
    with pytest.raises(MeasureError):
        settles(KICK_TIME[:500], kicked(-5e6)[:500], 100e-9)


def test_gain_margin_of_three_poles():
    # three equal poles reach -180 degrees where abs(T) = K / 8
    for gain in (2.0, 4.0):
        loop = two_pole(gain, [1e6, 1e6, 1e6])
        assert gain_margin_db(loop) == pytest.approx(-20 * math.log10(gain / 8), abs=0.05)


def test_gain_margin_ignores_crossings_above_unity():
    assert gain_margin_db(two_pole(16.0, [1e6, 1e6, 1e6])) == 99.0
    assert gain_margin_db(two_pole(10.0, [1e6, 1e7])) == 99.0


def test_low_frequency_gain_keeps_its_sign():
    assert low_frequency_gain(two_pole(52.0, [1e6, 1e7])) == pytest.approx(52.0, rel=1e-3)
    assert low_frequency_gain(two_pole(-52.0, [1e6, 1e7])) == pytest.approx(-52.0, rel=1e-3)


def test_low_frequency_gain_needs_a_real_start():
    with pytest.raises(MeasureError):
        low_frequency_gain(two_pole(52.0, [1e2, 1e7]))


def test_closed_to_loop_inverts():
    loop = two_pole(100, [1e5, 1e8])
    assert np.allclose(closed_to_loop(loop / (1 + loop)), loop)


def test_worse_margin_in_both_orders():
    assert worse(50.0, 70.0) == 50.0
    assert worse(70.0, 50.0) == 50.0
    assert worse(-10.0, 70.0) == -10.0


# EDGES AND SETTLING

def test_crossing_direction():
    time = np.linspace(0, 1, 101)
    ramp = time.copy()
    assert wake.crossing(time, ramp, 0.5, rising=True) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        wake.crossing(time, ramp, 0.5, rising=False)
    assert wake.crossing(time, 1 - ramp, 0.25, rising=False) == pytest.approx(0.75)


def test_crossing_after():
    time = np.linspace(0, 2, 201)
    square = (np.floor(time * 2) % 2).astype(float)
    assert wake.crossing(time, square, 0.5, rising=True, after=0.6) == pytest.approx(1.495, abs=0.01)


# SYSTEM FIGURES

def synthetic_system(release=1e-6, ready=3.34e-6, amplitude=10e-3, settle=0.3e-6, offset=0.02):
    time = np.arange(0, 10e-6 + 0.5e-9, 1e-9)
    pd = np.where(time < release, 1.8, 0.0)
    ready_wave = np.where(time < ready, 0.0, 1.8)
    common = 0.7 + offset * np.exp(-np.clip(time - release, 0, None) / settle)
    diff = amplitude * np.sin(2 * np.pi * 500e3 * time)
    supply = np.full_like(time, 5e-3)
    return {"time": time, "pd_low": pd, "ready_low": ready_wave, "cm_low": common,
            "diff_low": diff, "supply_low": supply}


def test_system_instance_figures():
    figures = system.instance(synthetic_system(), "low", 1.8)
    assert figures["wake_us"] == pytest.approx(2.34, abs=0.01)
    assert figures["zt_dbohm"] == pytest.approx(60.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert figures["wake_cm_mv"] == pytest.approx(20 * math.exp(-2.34 / 0.3), rel=0.05)


def test_system_catches_factor_two():
    figures = system.instance(synthetic_system(amplitude=20e-3), "low", 1.8)
    assert figures["zt_dbohm"] == pytest.approx(66.02, abs=0.01)


def test_system_combine_in_both_orders():
    a = {"wake_us": 2.4, "wake_cm_mv": 1.0, "zt_dbohm": 60.2, "power_mw": 9.0}
    b = {"wake_us": 2.6, "wake_cm_mv": 0.5, "zt_dbohm": 59.5, "power_mw": 8.0}
    for order in ([a, b], [b, a]):
        combined = system.combine(order)
        assert combined == {"wake_us": 2.6, "wake_cm_mv": 1.0, "zt_dbohm": 59.5, "power_mw": 9.0}


def test_startup_error():
    time = np.linspace(0, 10e-6, 1001)
    current = 10e-6 * (1 - np.exp(-time / 1e-6))
    expected = 100 * math.exp(-3.1)
    assert startup.error_pct(time, current, 3.1e-6, 9e-6) == pytest.approx(expected, rel=0.01)


def test_startup_worst_in_both_orders():
    assert startup.worst({"main": 0.5, "feedback": 3.0}) == 3.0
    assert startup.worst({"feedback": 3.0, "main": 0.5}) == 3.0
    with pytest.raises(MeasureError):
        startup.worst({})


# FILES

def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time a\n 0 1\n 1 2\n 2 3\n")
    table = waves.read_table(path, ["time", "a"])
    assert list(table["a"]) == [1, 2, 3]


@pytest.mark.parametrize("text", ["", " time a\n 0 1\n", " time a\n 0 1\n 1 x\n", " time a\n 0 1\n 1\n 2 3\n",
                                  " time b\n 0 1\n 1 2\n 2 3\n", " time a\n 0 1\n 1 nan\n 2 3\n"])
def test_read_table_refuses_bad_input(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        waves.read_table(path, ["time", "a"])


def test_read_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        waves.read_table(tmp_path / "none.txt", ["time"])


RAW = """Title: test
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: {count}
No. Points: 1
Variables:
{variables}
Values:
 0\t{first}
{rest}
"""


def write_raw(path, values):
    names = list(values)
    variables = "\n".join(f"\t{k}\t{n}\tvoltage-density" for k, n in enumerate(names))
    rest = "\n".join(f"\t{values[n]}" for n in names[1:])
    path.write_text(RAW.format(count=len(names), variables=variables, first=values[names[0]], rest=rest))


def test_noise_shares(tmp_path):
    values = {
        "frequency": 1e6,
        "inoise_spectrum": 5e-12,
        "onoise_spectrum": 5e-9,
        "onoise.m.xtia.xmain.xm1.msky130_fd_pr__pfet_01v8": 3e-9,
        "onoise.m.xtia.xmain.xm1.msky130_fd_pr__pfet_01v8.id": 2.9e-9,
        "onoise_r.xtia.xnetwork.xrfp.rbody": 4e-9,
        "onoise_r.xtia.xnetwork.xrfp.rbody_thermal": 4e-9,
    }
    path = tmp_path / "n.raw"
    write_raw(path, values)
    variables = raw.read_raw(path)
    totals = noise.device_totals(variables)
    assert set(totals) == {"onoise.m.xtia.xmain.xm1.msky130_fd_pr__pfet_01v8", "onoise_r.xtia.xnetwork.xrfp.rbody"}
    shares = noise.shares(totals, 1000.0)
    assert shares["main"] == pytest.approx(3e-12)
    assert shares["rf"] == pytest.approx(4e-12)


def test_raw_refuses_short_file(tmp_path):
    path = tmp_path / "n.raw"
    write_raw(path, {"frequency": 1e6, "inoise_spectrum": 1e-12})
    path.write_text(path.read_text().rsplit("\n", 2)[0])
    with pytest.raises(MeasureError):
        raw.read_raw(path)


def test_mean_over_weights_by_time():
    # a narrow spike on a coarse grid must count by its area, not by its sample count
    time = np.array([0.0, 1.0, 1.001, 1.002, 2.0, 3.0])
    current = np.array([1.0, 1.0, 101.0, 1.0, 1.0, 1.0])
    assert wake.mean_over(time, current, 0.0, 3.0) == pytest.approx(1 + 100 * 0.001 / 3, rel=1e-6)
    assert wake.mean_over(time, 2 * current, 0.0, 3.0) == pytest.approx(2 * (1 + 100 * 0.001 / 3), rel=1e-6)


def test_mean_over_needs_the_window():
    with pytest.raises(MeasureError):
        wake.mean_over(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.0, 2.0)


# DIFFERENTIATOR OPERATING POINT

SHOW = """ BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xdut.xmx_off_p.msky m.xdut.xma_p.msky130_ m.xloop.xma_p.msky130
      model xdut.xmx_off_p:nshort xdut.xma_p:nshort_mod xloop.xma_p:nshort_mo
         id           5.54561e-20           0.000280650           0.000280650
        vgs           3.86519e-09              0.762              0.762
        vds              0.734853              0.383              0.383
        vth              0.882821              0.635              0.635
      vdsat             0.0335886              0.124              0.124
         gm           2.24139e-18           0.0038              0.0038
"""


def test_listing_keeps_the_cell_and_puts_open_switches_last():
    from measure.differentiator import listing
    text = listing(SHOW)
    rows = text.splitlines()
    assert rows[1].split()[0] == "xma_p"
    assert "xloop" not in text
    assert rows[-1].endswith("xmx_off_p")
