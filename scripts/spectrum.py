"""Spectra of a locked transistor record."""

import math

import numpy as np

from scripts.measure import MeasurementError

# Varactor gates
# Each varactor group's gate is coupled to the tank through 4 pF and held at its bias
# through 10 kOhm, with about 50 ns of time constant. Above a few MHz the gates follow
# about a fifth of a step of vtune through the varactors' own capacitance, so only about
# four fifths of the static Kvco acts (design notes, The tuning curve read behind the
# static curve).
GATE_FOLLOW = 0.2
GATE_TAU_S = 50e-9

def read_columns(path, count):
    """Time and `count` vectors from a wrdata file written with wr_singlescale."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.shape[1] != count + 1:
        raise MeasurementError(f"{path} holds {table.shape[1] - 1} vectors, not {count}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a non-finite value")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasurementError(f"{path} has a time axis that runs backwards")
    return time, [table[:, index + 1] for index in range(count)]


def frequency_grid(low_hz, high_hz, step_hz):
    count = int(round((high_hz - low_hz) / step_hz)) + 1
    return low_hz + step_hz * np.arange(count)


def interval_error(edges):
    """Time-interval error of a train of edges against a straight-line fit, and its period."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasurementError("an interval error needs three edges or more")
    index = np.arange(edges.size)
    slope, offset = np.polyfit(index, edges, 1)
    return edges - (offset + slope * index), float(slope)


def hann_lines(time, values, freqs, start, stop, detrend=False):
    """Peak amplitude of each sinusoid in `freqs` in samples over [start, stop], Hann window.

    The samples may be spaced unevenly, as edges or a simulator's own time
    points are, and each counts for half the gap on either side. The window
    spans the whole of [start, stop], which should hold a whole number of the
    lowest line's periods. `detrend` removes a straight line before the window.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 8:
        raise MeasurementError("the window holds fewer than 8 samples")
    time, values = time[inside], values[inside]
    phase = (time - start) / (stop - start)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * phase)

    # Weight each sample by half the gap on either side, for an uneven spacing
    spacing = np.empty_like(time)
    spacing[1:-1] = (time[2:] - time[:-2]) / 2
    spacing[0] = (time[1] - time[0]) / 2
    spacing[-1] = (time[-1] - time[-2]) / 2
    if detrend:
        values = values - np.polyval(np.polyfit(phase, values, 1, w=np.sqrt(spacing)), phase)
    weights = window * spacing
    values = values - np.sum(weights * values) / np.sum(weights)

    # Project a few lines at a time, to bound the memory of a long record
    freqs = np.atleast_1d(np.asarray(freqs, dtype=float))
    lines = np.empty(freqs.size)
    weighted = weights * values
    for first in range(0, freqs.size, 8):
        rotation = np.exp(-2j * np.pi * np.outer(freqs[first:first + 8], time - start))
        lines[first:first + 8] = 2 * np.abs(rotation @ weighted) / np.sum(weights)
    return lines


def gate_factor(freq_hz, follow=GATE_FOLLOW, tau_s=GATE_TAU_S):
    """Share of the static Kvco that acts on a ripple of vtune at `freq_hz`."""
    s = 2j * np.pi * np.asarray(freq_hz, dtype=float) * tau_s
    return np.abs(1 - follow * s / (1 + s))


def tie_dbc(amplitude_s, vco_hz):
    """Sideband of a timing-error line of peak `amplitude_s`, small-angle phase modulation."""
    amplitude_s = np.maximum(np.asarray(amplitude_s, dtype=float), 1e-30)
    return 20 * np.log10(np.pi * vco_hz * amplitude_s)


def vtune_dbc(amplitude_v, freq_hz, kvco_hz_per_v, factor=1.0):
    """Sideband of a control-voltage line of peak `amplitude_v` at `freq_hz`, narrow-band FM."""
    amplitude_v = np.maximum(np.asarray(amplitude_v, dtype=float), 1e-30)
    return 20 * np.log10(kvco_hz_per_v * factor * amplitude_v / (2 * np.asarray(freq_hz, dtype=float)))


def record_spectra(clock_edges, time, vtune, start, stop, freqs, kvco_hz_per_v):
    """Both readings of one record over [start, stop] at every frequency in `freqs`.

    Returns a dictionary of arrays: the TIE line and its sideband, the vtune line
    and its sideband through the static Kvco and through the Kvco that acts at
    each frequency, and the carrier frequency from the edges.
    """
    edges = np.asarray(clock_edges, dtype=float)
    edges = edges[(edges >= start) & (edges <= stop)]
    error, period = interval_error(edges)
    vco_hz = 1 / period
    tie = hann_lines(edges, error, freqs, start, stop)

    # Take vtune at the simulator's own points, because a resampled grid aliases its fast steps
    ripple_lines = hann_lines(time, vtune, freqs, start, stop, detrend=True)
    factor = gate_factor(freqs)
    return {
        "freq_hz": np.asarray(freqs, dtype=float),
        "vco_hz": vco_hz,
        "edges": edges.size,
        "tie_s": tie,
        "tie_dbc": tie_dbc(tie, vco_hz),
        "vtune_v": ripple_lines,
        "vtune_factor": factor,
        "vtune_dbc": vtune_dbc(ripple_lines, freqs, kvco_hz_per_v, factor),
        "vtune_static_dbc": vtune_dbc(ripple_lines, freqs, kvco_hz_per_v),
    }


def line_at(spectra, key, freq_hz):
    """The value of `key` at the grid line nearest `freq_hz`, which must lie on the grid."""
    index = int(np.argmin(np.abs(spectra["freq_hz"] - freq_hz)))
    if abs(spectra["freq_hz"][index] - freq_hz) > 1e-6 * freq_hz:
        raise MeasurementError(f"{freq_hz / 1e6:g} MHz is not a line of the grid")
    return float(spectra[key][index])


def plot(path, spectra, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(7, 3.6))
    freqs = spectra["freq_hz"] / 1e6
    axis.plot(freqs, spectra["tie_dbc"], ".-", ms=3, lw=0.8, label="clk_out, time-interval error")
    axis.plot(freqs, spectra["vtune_dbc"], ".-", ms=3, lw=0.8, label="vtune, Kvco acting at each frequency")
    axis.set_xscale("log")
    axis.set_xlim(freqs[0], freqs[-1])
    axis.set_ylim(max(-160, math.floor(min(np.min(spectra["tie_dbc"]), np.min(spectra["vtune_dbc"])) / 10) * 10),
                  -40)
    axis.set_xlabel("offset from the carrier (MHz)")
    axis.set_ylabel("sideband (dBc)")
    axis.set_title(title, fontsize=10)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def predicted_error(edges, time, vtune, kvco_hz_per_v, vco_hz, factor=1.0):
    """Timing error of each edge that vtune's ripple alone would give, straight-line fit removed."""
    edges = np.asarray(edges, dtype=float)
    ripple = np.asarray(vtune, dtype=float) - np.interp(edges[0], time, vtune)
    steps = np.diff(time) * (ripple[1:] + ripple[:-1]) / 2
    integral = np.concatenate([[0.0], np.cumsum(steps)])
    error = -kvco_hz_per_v * factor * np.interp(edges, time, integral) / vco_hz
    index = np.arange(edges.size)
    return error - np.polyval(np.polyfit(index, error, 1), index)


def fold(values, per_period):
    """Mean of `values` at each position in a period of `per_period` samples, and the periods used."""
    values = np.asarray(values, dtype=float)
    periods = values.size // per_period
    if periods < 2:
        raise MeasurementError("a fold needs two whole periods or more")
    shaped = values[:periods * per_period].reshape(periods, per_period)
    return shaped.mean(axis=0), periods
