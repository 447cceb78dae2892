"""Measurements of tulsyn waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform or reading that cannot give the figure asked for."""


def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasurementError(f"{name} must be a non-empty 1-D series")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return array


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors against one time axis.

    wrdata writes each vector as a (time, value) pair of columns, so a file of
    n vectors has 2n numbers a line.  Returns (time, [vector, ...]).
    """
    try:
        with open(path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if not rows:
        raise MeasurementError(f"{path} is empty")
    if any(len(row) != 2 * columns for row in rows):
        raise MeasurementError(f"{path} does not hold {columns} vectors on every line")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a non-finite value")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has a time axis that runs backwards")
    return time, [table[:, 2 * index + 1] for index in range(columns)]


def crossings(time, signal, level, rising=True):
    """Times at which `signal` crosses `level`, linearly interpolated."""
    time = _finite_array(time, "time")
    signal = _finite_array(signal, "signal")
    if time.size != signal.size:
        raise MeasurementError("time and signal differ in length")
    above = signal >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_hz(edges):
    """Mean frequency of a train of same-sense edges."""
    edges = _finite_array(edges, "edges")
    if edges.size < 2:
        raise MeasurementError("a frequency needs two edges or more")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise MeasurementError("edges do not advance in time")
    return (edges.size - 1) / span


def first_whole_periods(rising, falling, periods=1):
    """Edges of the earliest `periods` whole periods, from rising or from falling edges.

    Returns None when neither train holds that many periods.
    """
    spans = []
    for edges in (rising, falling):
        edges = np.asarray(edges, dtype=float)
        if edges.size >= periods + 1:
            spans.append(edges[:periods + 1])
    if not spans:
        return None
    return min(spans, key=lambda span: span[-1])


def voltage_for_frequency(volts, freqs, target):
    """Control voltage at which a tuning curve first reaches `target`.

    Only the rising part of the curve from its lowest voltage counts, so a
    curve that folds over is read where the loop would lock from below.
    Returns None when that part does not reach the target.
    """
    volts = _finite_array(volts, "control voltages")
    freqs = _finite_array(freqs, "frequencies")
    if volts.size != freqs.size or volts.size < 2:
        raise MeasurementError("a tuning curve needs two points or more of equal length")
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    falls = np.nonzero(np.diff(freqs) <= 0)[0]
    end = falls[0] + 1 if falls.size else freqs.size
    volts, freqs = volts[:end], freqs[:end]
    if end < 2 or not freqs[0] <= target <= freqs[-1]:
        return None
    if end == 2:
        return float(np.interp(target, freqs, volts))
    # Follow the curve's bend between points that lie 0.2 V apart
    from scipy.interpolate import PchipInterpolator
    return float(PchipInterpolator(freqs, volts)(target))


def window_errors_ppm(edges, target_hz, cycles=10):
    """Error of each running mean over `cycles` periods, by the window's last edge."""
    edges = _finite_array(edges, "edges")
    if target_hz <= 0 or not math.isfinite(target_hz):
        raise MeasurementError("the target frequency must be positive")
    if edges.size < cycles + 1:
        raise MeasurementError(f"a {cycles}-cycle mean needs {cycles + 1} edges, got {edges.size}")
    spans = edges[cycles:] - edges[:-cycles]
    if np.any(spans <= 0):
        raise MeasurementError("edges do not advance in time")
    errors = (cycles / spans / target_hz - 1.0) * 1e6
    return edges[cycles:], errors


def mean_error_ppm(edges, target_hz, cycles=10):
    """Frequency error of the mean over the last `cycles` periods."""
    return float(window_errors_ppm(edges, target_hz, cycles)[1][-1])


def lock_time(edges, target_hz, tolerance_ppm=100.0, cycles=10, start=0.0):
    """Time, from `start`, after which every running mean stays within tolerance.

    Returns None when the last window is still outside the tolerance.
    """
    ends, errors = window_errors_ppm(edges, target_hz, cycles)
    outside = np.nonzero(np.abs(errors) > tolerance_ppm)[0]
    if outside.size == 0:
        return float(ends[0] - start)
    last = outside[-1]
    if last == errors.size - 1:
        return None
    return float(ends[last + 1] - start)


def divider_lag_s(ref_edges, div_edges, start, stop):
    """Mean time by which each divider edge in (start, stop] follows its nearest reference edge.

    Positive when the divider is late, so that UP leads; the PFD's own phase.
    """
    ref_edges = _finite_array(ref_edges, "reference edges")
    div_edges = _finite_array(div_edges, "divider edges")
    chosen = div_edges[(div_edges > start) & (div_edges <= stop)]
    if chosen.size == 0 or ref_edges.size == 0:
        raise MeasurementError("no divider edge or no reference edge in the window")
    nearest = ref_edges[np.abs(chosen[:, None] - ref_edges[None, :]).argmin(axis=1)]
    return float(np.mean(chosen - nearest))


def average_power_mw(time, supply_current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], in mW.

    The current may carry either sign (ngspice reports a source's current
    flowing out of its positive node as negative) but must not change sign
    on average, so a probe on the wrong node is caught.
    """
    time = _finite_array(time, "time")
    current = _finite_array(supply_current, "supply current")
    if time.size != current.size:
        raise MeasurementError("time and current differ in length")
    if not (stop > start) or start < time[0] or stop > time[-1]:
        raise MeasurementError("the power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    mean = np.trapezoid(np.interp(grid, time, current), grid) / (stop - start)
    return abs(mean) * vdd * 1e3


def slope_per_volt(x_low, f_low, x_high, f_high):
    """Gain (Kvco) from two operating points."""
    if x_high == x_low:
        raise MeasurementError("two distinct control voltages are needed")
    for value in (x_low, f_low, x_high, f_high):
        if value is None or not math.isfinite(value):
            raise MeasurementError("a Kvco reading is missing")
    return (f_high - f_low) / (x_high - x_low)


def slope_at(volts, freqs, x):
    """Gain (Kvco) at `x` from the parabola through the three nearest points of a curve."""
    volts = _finite_array(volts, "control voltages")
    freqs = _finite_array(freqs, "frequencies")
    if volts.size != freqs.size or volts.size < 3:
        raise MeasurementError("a slope needs three points or more of equal length")
    if x is None or not math.isfinite(x) or not volts.min() <= x <= volts.max():
        raise MeasurementError("the point lies outside the curve")
    nearest = np.sort(np.argsort(np.abs(volts - x))[:3])
    if np.unique(volts[nearest]).size < 3:
        raise MeasurementError("the curve repeats a control voltage")
    a, b, _ = np.polyfit(volts[nearest], freqs[nearest], 2)
    return float(2 * a * x + b)


def open_loop(freq_hz, transimpedance, icp_a, kvco_hz_per_v, divide):
    """Open-loop gain of the charge-pump loop at each frequency.

    L(jw) = Icp/(2 pi) * Z(jw) * 2 pi Kvco/(jw) / N, with Z the filter's
    transimpedance from the pump current to the VCO's control voltage.
    """
    freq = _finite_array(freq_hz, "frequency")
    z = np.asarray(transimpedance, dtype=complex)
    if z.shape != freq.shape or not np.all(np.isfinite(z)):
        raise MeasurementError("the transimpedance does not match the frequency axis")
    if icp_a <= 0 or kvco_hz_per_v <= 0 or divide <= 0:
        raise MeasurementError("Icp, Kvco and N must be positive")
    omega = 2 * np.pi * freq
    phase_detector = icp_a / (2 * np.pi)
    vco = 2 * np.pi * kvco_hz_per_v / (1j * omega)
    return phase_detector * z * vco / divide


def loop_margins(freq_hz, transimpedance, icp_a, kvco_hz_per_v, divide):
    """Phase margin (deg) and unity-gain frequency (Hz) of the loop."""
    import control

    gain = open_loop(freq_hz, transimpedance, icp_a, kvco_hz_per_v, divide)
    omega = 2 * np.pi * np.asarray(freq_hz, dtype=float)
    response = control.frd(gain, omega)
    _, phase_margin, _, _, crossover, _ = control.stability_margins(response)
    if not (math.isfinite(phase_margin) and math.isfinite(crossover)):
        raise MeasurementError("the loop gain never crosses unity in the band given")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise MeasurementError("the frequency axis does not bracket the unity-gain frequency")
    return float(phase_margin), float(crossover / (2 * np.pi))


def corner_frequency_hz(freq_hz, transfer):
    """-3 dB frequency of a low-pass transfer, against its lowest-frequency value."""
    freq = _finite_array(freq_hz, "frequency")
    magnitude = np.abs(np.asarray(transfer, dtype=complex))
    if magnitude.shape != freq.shape or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("the transfer does not match the frequency axis")
    if magnitude[0] <= 0:
        raise MeasurementError("the transfer is zero at the lowest frequency")
    relative = magnitude / magnitude[0]
    below = np.nonzero(relative < 1 / math.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasurementError("the transfer never falls 3 dB in the band given")
    k = below[0]
    # Interpolate on a log frequency axis
    x0, x1 = math.log(freq[k - 1]), math.log(freq[k])
    y0, y1 = relative[k - 1], relative[k]
    return math.exp(x0 + (1 / math.sqrt(2) - y0) * (x1 - x0) / (y1 - y0))


def spur_estimate_dbc(time, vtune, kvco_hz_per_v, ref_hz, start, stop):
    """Reference sideband from the control voltage's ripple, as narrow-band FM.

    The ripple's component at ref_hz over [start, stop] (a whole number of
    reference periods), after its linear trend is removed and under a Hann
    window, modulates the VCO
    by Kvco times its amplitude; the sideband is beta/2 of the carrier with
    beta = Kvco a1 / ref_hz.
    """
    time = _finite_array(time, "time")
    vtune = _finite_array(vtune, "vtune")
    if time.size != vtune.size:
        raise MeasurementError("time and vtune differ in length")
    if kvco_hz_per_v <= 0 or ref_hz <= 0:
        raise MeasurementError("Kvco and the reference frequency must be positive")
    periods = (stop - start) * ref_hz
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise MeasurementError(f"the window holds {periods:.4f} reference periods, not a whole number")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("the window lies outside the waveform")
    points = int(round(periods)) * 400
    grid = start + (stop - start) * np.arange(points) / points
    ripple = np.interp(grid, time, vtune)
    ripple = ripple - np.polyval(np.polyfit(grid - start, ripple, 1), grid - start)
    # Hann window, so the loop's last settling does not leak into the reference's bin
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)
    amplitude = 2 * abs(np.sum(window * ripple * np.exp(-2j * np.pi * ref_hz * (grid - start)))) / np.sum(window)
    # Below a picovolt the ripple is rounding, not a waveform
    if amplitude < 1e-12:
        raise MeasurementError("the control voltage has no ripple at the reference frequency")
    beta = kvco_hz_per_v * amplitude / ref_hz
    return 20 * math.log10(beta / 2)
