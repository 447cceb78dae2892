"""Spectra of a locked record."""

import numpy as np
import pytest

from scripts import spectrum
from scripts.measure import MeasurementError, crossings

VCO_HZ = 1.0002e9
REF_HZ = 25e6
START, STOP = 1e-6, 3e-6

# Lines of the synthetic record: (frequency, timing error in s, vtune ripple in V)
LINES = ((25e6, 30e-15, 8e-6), (12.5e6, 120e-15, 150e-6), (37.5e6, 5e-15, 1e-6))


def synthetic_record(step=2e-12):
    """A clock whose edges carry known timing lines, and a control voltage with known ripple."""
    time = np.arange(0.0, 3.2e-6, step)
    error = sum(amplitude * np.sin(2 * np.pi * freq * time + 0.3) for freq, amplitude, _ in LINES)
    clock = np.sin(2 * np.pi * VCO_HZ * (time - error))
    vtune = 0.84 + 2e3 * time * 1e-6 + sum(ripple * np.cos(2 * np.pi * freq * time - 1.1)
                                            for freq, _, ripple in LINES)
    return time, clock, vtune


def test_lines_of_a_known_record():
    time, clock, vtune = synthetic_record()
    edges = crossings(time, clock, 0.0)
    freqs = spectrum.frequency_grid(1e6, 100e6, 0.5e6)
    print(f"synthetic record: {edges.size} edges, {freqs.size} lines")
    lines = spectrum.record_spectra(edges, time, vtune, START, STOP, freqs, 93e6)
    assert lines["vco_hz"] == pytest.approx(VCO_HZ, rel=1e-7)
    for freq, amplitude, ripple in LINES:
        tie = spectrum.line_at(lines, "tie_s", freq)
        volts = spectrum.line_at(lines, "vtune_v", freq)
        print(f"{freq / 1e6:g} MHz: {tie * 1e15:.2f} fs against {amplitude * 1e15:g}, "
              f"{volts * 1e6:.3f} uV against {ripple * 1e6:g}")
        assert tie == pytest.approx(amplitude, rel=0.02)
        assert volts == pytest.approx(ripple, rel=0.01)

    # Lines away from the planted ones sit far below them
    quiet = spectrum.line_at(lines, "tie_s", 60e6)
    assert quiet < 0.01 * LINES[-1][1]


def test_sideband_conversions():
    # 29.9 fs at 1 GHz is a phase deviation of 1.88e-4 rad
    assert spectrum.tie_dbc(29.9e-15, 1e9) == pytest.approx(20 * np.log10(np.pi * 29.9e-6), abs=1e-9)
    assert spectrum.tie_dbc(29.9e-15, 1e9) == pytest.approx(-80.55, abs=0.01)
    # 8.3 uV through 93.1 MHz/V at 25 MHz
    assert spectrum.vtune_dbc(8.3e-6, 25e6, 93.1e6) == pytest.approx(-96.22, abs=0.01)
    # Equal phase deviations read alike through both conversions
    kvco, ripple, freq = 100e6, 10e-6, 25e6
    deviation = kvco * ripple / freq
    assert spectrum.vtune_dbc(ripple, freq, kvco) == pytest.approx(
        spectrum.tie_dbc(deviation / (2 * np.pi * 1e9), 1e9), abs=1e-9)


def test_gate_factor():
    assert spectrum.gate_factor(1e3) == pytest.approx(1.0, abs=1e-4)
    assert 0.79 < spectrum.gate_factor(25e6) < 0.82
    assert spectrum.gate_factor(1e9) == pytest.approx(0.8, abs=1e-3)


def test_interval_error_of_a_straight_train():
    edges = 1e-9 * np.arange(100) + 3e-12
    error, period = spectrum.interval_error(edges)
    assert period == pytest.approx(1e-9)
    assert np.max(np.abs(error)) < 1e-21
    with pytest.raises(MeasurementError):
        spectrum.interval_error(edges[:2])


def test_line_off_the_grid():
    lines = {"freq_hz": spectrum.frequency_grid(1e6, 2e6, 0.5e6), "tie_s": np.zeros(3)}
    with pytest.raises(MeasurementError):
        spectrum.line_at(lines, "tie_s", 1.25e6)


def test_error_predicted_from_vtune():
    # A clock frequency-modulated by a 25 MHz ripple through 100 MHz/V
    kvco, ripple, step = 100e6, 20e-6, 1e-12
    time = np.arange(0.0, 1.2e-6, step)
    vtune = 0.84 + ripple * np.cos(2 * np.pi * REF_HZ * time)
    cycles = VCO_HZ * time + kvco * ripple * np.sin(2 * np.pi * REF_HZ * time) / (2 * np.pi * REF_HZ)
    edges = crossings(time, np.sin(2 * np.pi * cycles), 0.0)
    edges = edges[edges > 0.2e-6]
    measured, period = spectrum.interval_error(edges)
    predicted = spectrum.predicted_error(edges, time, vtune, kvco, 1 / period)
    peak = kvco * ripple / (2 * np.pi * REF_HZ * VCO_HZ)
    print(f"FM record: timing error {np.ptp(measured) / 2 * 1e15:.1f} fs peak against {peak * 1e15:.1f} fs")
    assert np.max(np.abs(measured - predicted)) < 0.02 * peak
    folded, periods = spectrum.fold(measured[:40 * 20], 40)
    assert periods == 20 and np.ptp(folded) == pytest.approx(2 * peak, rel=0.05)


def test_line_of_narrow_pulses_on_uneven_points():
    # A pump-like ripple: 250 ps pulses every reference period, at a simulator's uneven time points
    width, height = 250e-12, 1e-3
    coarse = np.arange(0.0, 2e-6, 20e-12)
    fine = np.concatenate([k / REF_HZ + np.linspace(-50e-12, width + 50e-12, 31) for k in range(1, 50)])
    time = np.unique(np.concatenate([coarse, fine]))
    inside = ((time * REF_HZ) % 1.0) * (1 / REF_HZ)
    vtune = np.where(inside < width, height, 0.0)
    expected = 2 * height * width * REF_HZ * np.sinc(width * REF_HZ)
    line = spectrum.hann_lines(time, vtune, [REF_HZ], 0.0, 2e-6, detrend=True)[0]
    print(f"pulse train: {line * 1e6:.3f} uV against {expected * 1e6:.3f} uV")
    assert line == pytest.approx(expected, rel=0.02)
