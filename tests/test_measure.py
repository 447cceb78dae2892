"""Waveform measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from scripts import measure
from scripts.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def square(freq, duration, step=1e-12, duty=0.5, vdd=1.8, phase=0.0):
    time = np.arange(0.0, duration, step)
    value = np.where(((time * freq + phase) % 1.0) < duty, vdd, 0.0)
    return time, value


def test_crossings_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(time, signal, 0.5), [0.5, 2.5])
    assert np.allclose(measure.crossings(time, signal, 0.5, rising=False), [1.5, 3.5])


def test_frequency_of_known_clock():
    time, value = square(25e6, 1e-6, step=10e-12)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency_hz(edges) == pytest.approx(25e6, rel=1e-4)


def test_first_whole_period_takes_the_earlier_train():
    rising = [30e-9, 70e-9, 110e-9]
    falling = [10e-9, 50e-9, 90e-9]
    assert list(measure.first_whole_periods(rising, falling)) == [10e-9, 50e-9]
    assert list(measure.first_whole_periods(falling, rising)) == [10e-9, 50e-9]
    assert list(measure.first_whole_periods(rising, falling, periods=2)) == [10e-9, 50e-9, 90e-9]


def test_first_whole_period_missing():
    assert measure.first_whole_periods([10e-9], [30e-9]) is None


def test_frequency_needs_two_edges():
    with pytest.raises(MeasurementError):
        measure.frequency_hz([1e-9])


def test_mean_error_sign_and_size():
    # 100 ppm fast and 100 ppm slow: the sign follows the frequency
    period = 40e-9
    fast = np.arange(20) * period / (1 + 100e-6)
    slow = np.arange(20) * period / (1 - 100e-6)
    assert measure.mean_error_ppm(fast, 25e6) == pytest.approx(100, abs=0.5)
    assert measure.mean_error_ppm(slow, 25e6) == pytest.approx(-100, abs=0.5)


def test_mean_error_uses_last_ten_cycles():
    period = 40e-9
    early = list(np.arange(10) * period * 1.01)
    late = [early[-1] + k * period for k in range(1, 11)]
    assert measure.mean_error_ppm(early + late, 25e6) == pytest.approx(0, abs=1e-6)
    with pytest.raises(MeasurementError):
        measure.mean_error_ppm(late[:5], 25e6)


def test_lock_time_of_settling_edges():
    # Period error decays from 1% and crosses 100 ppm near cycle 46
    period = 40e-9
    errors = 0.01 * np.exp(-np.arange(80) / 10.0)
    edges = np.concatenate([[0.0], np.cumsum(period * (1 + errors))])
    _, window = measure.window_errors_ppm(edges, 25e6)
    first_good = np.nonzero(np.abs(window) <= 100)[0][0]
    locked = measure.lock_time(edges, 25e6)
    assert locked == pytest.approx(edges[first_good + 10], rel=1e-9)
    assert 1.5e-6 < locked < 2.5e-6


def test_lock_time_none_when_not_locked():
    edges = np.arange(30) * 40e-9 * 1.001
    assert measure.lock_time(edges, 25e6) is None


def test_power_of_known_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.full_like(time, -2e-3)
    assert measure.average_power_mw(time, current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(3.6)
    assert measure.average_power_mw(time, -current, 1.8, 0.2e-6, 0.8e-6) == pytest.approx(3.6)
    with pytest.raises(MeasurementError):
        measure.average_power_mw(time, current, 1.8, 0.5e-6, 2e-6)


def test_read_wrdata_good_and_garbled():
    time, (a, b) = measure.read_wrdata(CASES / "wrdata_two_vectors.txt", 2)
    assert np.allclose(time, [0.0, 1e-9, 2e-9])
    assert np.allclose(b, [1.8, 0.9, 0.0])
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", 2)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "no_such_file.txt", 2)


def reference_filter(freq):
    # Third-order filter of the loop design: C1, R2+C2, R3/C3
    c1, c2, r2, r3, c3 = 1.7e-12, 22e-12, 27e3, 54e3, 0.08e-12
    s = 2j * np.pi * freq
    z2 = r2 + 1 / (s * c2)
    z3 = r3 + 1 / (s * c3)
    z_in = 1 / (s * c1 + 1 / z2 + 1 / z3)
    return z_in * (1 / (s * c3)) / z3


def analytic_margin(freq, icp, kvco, divide):
    gain = icp / (2 * np.pi) * reference_filter(freq) * 2 * np.pi * kvco / (2j * np.pi * freq) / divide
    k = np.nonzero(np.abs(gain) < 1)[0][0]
    return 180 + np.degrees(np.angle(gain[k])), freq[k]


def test_loop_margins_of_reference_filter():
    freq = np.logspace(4, 9, 2001)
    zt = reference_filter(freq)
    margin, ugf = measure.loop_margins(freq, zt, 100e-6, 100e6, 40)
    expected_margin, expected_ugf = analytic_margin(freq, 100e-6, 100e6, 40)
    assert margin == pytest.approx(expected_margin, abs=0.3)
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert 0.7e6 < ugf < 1.3e6
    # Doubling Icp must move the unity-gain frequency up
    _, faster = measure.loop_margins(freq, zt, 200e-6, 100e6, 40)
    assert faster > 1.5 * ugf


def test_loop_margins_reject_bad_inputs():
    freq = np.logspace(4, 9, 101)
    with pytest.raises(MeasurementError):
        measure.loop_margins(freq, reference_filter(freq)[:-1], 100e-6, 100e6, 40)
    with pytest.raises(MeasurementError):
        measure.loop_margins(freq, reference_filter(freq), -100e-6, 100e6, 40)


def test_corner_frequency_of_rc():
    freq = np.logspace(5, 9, 801)
    pole = 1 / (2 * np.pi * 54e3 * 0.08e-12)
    transfer = 1 / (1 + 1j * freq / pole)
    assert measure.corner_frequency_hz(freq, transfer) == pytest.approx(pole, rel=0.01)
    with pytest.raises(MeasurementError):
        measure.corner_frequency_hz(freq, np.ones_like(freq))


def test_slope_sign():
    assert measure.slope_per_volt(0.875, 0.99e9, 0.925, 1.0e9) == pytest.approx(200e6)
    assert measure.slope_per_volt(0.925, 1.0e9, 0.875, 0.99e9) == pytest.approx(200e6)
    with pytest.raises(MeasurementError):
        measure.slope_per_volt(0.9, float("nan"), 0.95, 1e9)


def test_voltage_for_frequency_interpolates():
    volts = [0.5, 0.9, 1.3]
    freqs = [0.96e9, 1.0e9, 1.04e9]
    assert measure.voltage_for_frequency(volts, freqs, 1.02e9) == pytest.approx(1.1)
    assert measure.voltage_for_frequency(volts[::-1], freqs[::-1], 0.98e9) == pytest.approx(0.7)


def test_voltage_for_frequency_stops_at_the_fold():
    volts = [0.4, 0.8, 1.2, 1.6]
    freqs = [0.95e9, 0.99e9, 1.01e9, 1.00e9]
    assert 1.0 < measure.voltage_for_frequency(volts, freqs, 1.005e9) < 1.2
    assert measure.voltage_for_frequency(volts, freqs, 1.02e9) is None


def test_voltage_for_frequency_follows_the_bend():
    # A curve whose Kvco rises from 80 to 120 MHz/V over 0.4 to 1.4 V, read every 0.2 V
    volts = np.round(np.arange(0.4, 1.41, 0.2), 3)
    curve = lambda v: 0.9e9 + 80e6 * (v - 0.4) + 20e6 * (v - 0.4) ** 2
    exact = 0.4 + (-80e6 + np.sqrt(80e6 ** 2 + 4 * 20e6 * 0.05e9)) / (2 * 20e6)
    found = measure.voltage_for_frequency(volts, curve(volts), 0.95e9)
    assert found == pytest.approx(exact, abs=1e-3)
    assert abs(float(np.interp(0.95e9, curve(volts), volts)) - exact) > abs(found - exact)


def test_voltage_for_frequency_garbled():
    with pytest.raises(MeasurementError):
        measure.voltage_for_frequency([0.5, float("nan")], [1e9, 1.1e9], 1e9)
    with pytest.raises(MeasurementError):
        measure.voltage_for_frequency([0.5], [1e9], 1e9)


def test_slope_at_of_a_parabola():
    volts = np.linspace(0.3, 1.5, 13)
    freqs = 9e8 + 1e8 * volts - 2e7 * volts ** 2
    assert measure.slope_at(volts, freqs, 0.93) == pytest.approx(1e8 - 4e7 * 0.93, rel=1e-9)
    # Catch a sign or a factor of two
    assert measure.slope_at(volts, -freqs, 0.93) < 0
    assert measure.slope_at(volts, 2 * freqs, 0.93) == pytest.approx(2 * (1e8 - 4e7 * 0.93), rel=1e-9)


def test_slope_at_rejects_bad_inputs():
    with pytest.raises(measure.MeasurementError):
        measure.slope_at([0.5, 0.6], [1e9, 1.01e9], 0.55)
    with pytest.raises(measure.MeasurementError):
        measure.slope_at([0.5, 0.6, 0.7], [1e9, float("nan"), 1.02e9], 0.6)
    with pytest.raises(measure.MeasurementError):
        measure.slope_at([0.5, 0.6, 0.7], [1e9, 1.01e9, 1.02e9], 0.9)


def ripple(amplitude, duration=1e-6, step=10e-12, trend=0.0):
    time = np.arange(0.0, duration + step / 2, step)
    settling = trend * np.exp(-time / 0.3e-6)
    return time, 0.9 + amplitude * np.sin(2 * np.pi * 25e6 * time + 0.4) + settling


def test_spur_estimate_of_known_ripple():
    # 100 uV at 100 MHz/V gives beta = 4e-4 rad, sidebands at beta/2
    time, vtune = ripple(100e-6)
    expected = 20 * math.log10(100e6 * 100e-6 / 25e6 / 2)
    assert measure.spur_estimate_dbc(time, vtune, 100e6, 25e6, 0.0, 1e-6) == pytest.approx(expected, abs=0.05)


def test_spur_estimate_scales_with_ripple_and_kvco():
    time, small = ripple(50e-6)
    _, large = ripple(100e-6)
    low = measure.spur_estimate_dbc(time, small, 100e6, 25e6, 0.0, 1e-6)
    high = measure.spur_estimate_dbc(time, large, 100e6, 25e6, 0.0, 1e-6)
    assert high - low == pytest.approx(6.02, abs=0.05)
    steeper = measure.spur_estimate_dbc(time, small, 200e6, 25e6, 0.0, 1e-6)
    assert steeper - low == pytest.approx(6.02, abs=0.05)


def test_spur_estimate_ignores_settling():
    time, clean = ripple(20e-6)
    _, settling = ripple(20e-6, trend=10e-3)
    assert measure.spur_estimate_dbc(time, settling, 100e6, 25e6, 0.0, 1e-6) == pytest.approx(
        measure.spur_estimate_dbc(time, clean, 100e6, 25e6, 0.0, 1e-6), abs=0.5)


def test_spur_estimate_rejects_bad_windows():
    time, vtune = ripple(100e-6)
    with pytest.raises(MeasurementError):
        measure.spur_estimate_dbc(time, vtune, 100e6, 25e6, 0.0, 0.99e-6)
    with pytest.raises(MeasurementError):
        measure.spur_estimate_dbc(time, vtune, 100e6, 25e6, 0.2e-6, 1.2e-6)
    with pytest.raises(MeasurementError):
        measure.spur_estimate_dbc(time, vtune, -100e6, 25e6, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        measure.spur_estimate_dbc(time, np.full_like(time, 0.9), 100e6, 25e6, 0.0, 1e-6)
