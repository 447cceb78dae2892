"""Transistor spur record of the trimmed part."""

import argparse
import json
import os
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from scripts import blocks, loop_model, measure, pll, spectrum
from scripts.spice import ROOT, Corner, Runner, SimulationError

RUN_AFTER_RELEASE = 6e-6
TEST_EN_FALL = 30e-9
WINDOW_PERIODS = 50
LOW_HZ, HIGH_HZ, STEP_HZ = 1e6, 100e6, 0.5e6
HALF_REF_HZ = pll.REF_HZ / 2

# Saved nodes, clk_out first and the release sequencer's first counter stage last
SAVES = ("v(clk_out)", "v(xpll.vtune)", "v(xpll.vctrl)", "v(div_out)", "v(xpll.ref)", "v(xpll.rst_div)",
         "v(xpll.up)", "v(xpll.dn)", "v(xpll.div5_out)", "v(xpll.xrelease.q1)")
NAMES = ("clk_out", "vtune", "vctrl", "div_out", "ref", "rst_div", "up", "dn", "div5_out", "q1")

# The record's own solver options: trapezoidal and KLU as in every deck, the shunt only when needed
PLAIN_OPTIONS = ".options method=trap klu"

# Operating-point check
# ngspice falls back to a transient operating point of 10 us when every stepping method
# fails, which on the whole macro runs for hours. The check deck limits that fallback to
# 1 ns of simulated time, so a failed operating point shows in its log within seconds.
OP_CHECK = "optran 1 1 1 100p 1n 0"

# Leak of the 1 GOhm shunt on the loop's slow nodes at about 0.85 V
SHUNT_LEAK_A = 0.85e-9


def setting(name, default):
    return os.environ.get(f"SIGNOFF_{name}", default)


def with_control(deck, lines):
    """The deck with `lines` placed at the top of its control section."""
    marker = "set num_threads=1"
    if deck.count(marker) != 1:
        raise SimulationError("the lock deck does not open its control section once")
    return deck.replace(marker, "\n".join([marker, *lines]))


def spice_time(text):
    """Seconds from an ngspice time such as 20p or 1.5e-11."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    text = text.strip().lower()
    if text[-1:] in scales:
        return float(text[:-1]) * scales[text[-1]]
    return float(text)


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return "no git checkout"
    return head + (" with uncommitted changes" if status.strip() else ", clean")


def figure(name, value, digits=3):
    print(f"{name} = {value:.{digits}f}", flush=True)


def operating_point_holds(runner, corner, code, options):
    """Whether the lock deck's own operating point converges without the transient fallback."""
    deck = pll.lock_deck(corner.preamble(), corner.vdd, code, TEST_EN_FALL, 10e-12, "op_check",
                         saves=SAVES, options=options)
    try:
        runner.run("op_check", with_control(deck, [OP_CHECK, "set wr_singlescale"]), label="op_check",
                   expect="the lock deck's operating point and 10 ps")
    except SimulationError as error:
        if "transient operating point" not in str(error):
            raise
        print(f"record: {error}", flush=True)
        return False
    spectrum.read_columns(runner.folder / "op_check.txt", len(SAVES))
    return True


def leaky_params(params):
    """Loop parameters with the shunt's leak drawn from the pump's output."""
    leaky = dict(params)
    for index in range(int(params["pump_points"])):
        leaky[f"off_a_{index}"] = params[f"off_a_{index}"] - SHUNT_LEAK_A
    return leaky


def cycle_table(time, waves, vdd, start, stop):
    """Alternate-cycle differences of the loop's edges in [start, stop], in seconds."""
    half = vdd / 2
    ref = measure.crossings(time, waves["ref"], half)
    div = measure.crossings(time, waves["div_out"], half)
    ref = ref[(ref >= start) & (ref <= stop)]
    div = div[(div >= start) & (div <= stop)]
    rows = {}

    # Time the reference at the PFD against the source's ideal edges
    ideal = pll.REF_DELAY + pll.EDGE / 2 + pll.REF_PERIOD * np.round((ref - pll.REF_DELAY) / pll.REF_PERIOD)
    rows["ref_delay"] = ref - ideal

    # Time the divider's periods and its lag
    rows["div_period"] = np.diff(div)
    count = min(ref.size, div.size)
    rows["div_lag"] = div[:count] - ref[:count]

    # Measure the PFD's pulse widths
    for name in ("up", "dn"):
        rise = measure.crossings(time, waves[name], half)
        fall = measure.crossings(time, waves[name], half, rising=False)
        rise = rise[(rise >= start) & (rise <= stop)]
        fall = fall[fall > rise[0]] if rise.size else fall
        count = min(rise.size, fall.size)
        rows[f"{name}_width"] = fall[:count] - rise[:count]

    # Sample the release counter's first stage before each reference edge
    rows["q1_high"] = np.array([np.interp(edge - 1e-9, time, waves["q1"]) > half for edge in ref], dtype=float)
    return rows


def alternation(values):
    """Mean of the even cycles less the mean of the odd ones."""
    values = np.asarray(values, dtype=float)
    if values.size < 4:
        return float("nan")
    return float(np.mean(values[0::2]) - np.mean(values[1::2]))


def analyse(folder, settings):
    """Spectra and cycle figures of the saved record, printed as figures; returns nothing."""
    vdd = settings["vdd"]
    time, columns = spectrum.read_columns(folder / "record.txt", len(SAVES))
    waves = dict(zip(NAMES, columns))
    release = pll.release_time(time, waves["rst_div"], vdd)
    figure("release_ns", release * 1e9, 2)

    # Take the last whole reference periods, ending on the last reference edge
    ref_edges = measure.crossings(time, waves["ref"], vdd / 2)
    stop = float(ref_edges[-1])
    start = stop - WINDOW_PERIODS * pll.REF_PERIOD
    if start < release:
        raise SimulationError("the record is shorter than its analysis window after release")
    print(f"record: window {start * 1e6:.4f} to {stop * 1e6:.4f} us, {WINDOW_PERIODS} reference periods", flush=True)

    clock_edges = measure.crossings(time, waves["clk_out"], vdd / 2)
    freqs = spectrum.frequency_grid(LOW_HZ, HIGH_HZ, STEP_HZ)
    kvco = settings["kvco_hz_per_v"]
    lines = spectrum.record_spectra(clock_edges, time, waves["vtune"], start, stop, freqs, kvco)
    np.savetxt(folder / "spectra.txt",
               np.column_stack([lines["freq_hz"], lines["tie_s"], lines["tie_dbc"], lines["vtune_v"],
                                lines["vtune_factor"], lines["vtune_dbc"], lines["vtune_static_dbc"]]),
               header="freq_hz tie_s tie_dbc vtune_v kvco_factor vtune_dbc vtune_static_dbc")

    # Print the carrier and the lines at the reference and half of it
    figure("record_vco_mhz", lines["vco_hz"] / 1e6, 6)
    figure("record_freq_error_ppm", (lines["vco_hz"] / pll.VCO_HZ - 1) * 1e6, 3)
    figure("record_clock_edges", lines["edges"], 0)
    for prefix, freq in (("record_spur", pll.REF_HZ), ("half_ref", HALF_REF_HZ)):
        figure(f"{prefix}_tie_fs", spectrum.line_at(lines, "tie_s", freq) * 1e15, 2)
        figure(f"{prefix}_tie_dbc", spectrum.line_at(lines, "tie_dbc", freq), 2)
        figure(f"{prefix}_vtune_uv", spectrum.line_at(lines, "vtune_v", freq) * 1e6, 3)
        figure(f"{prefix}_vtune_dbc", spectrum.line_at(lines, "vtune_dbc", freq), 2)
        figure(f"{prefix}_vtune_static_dbc", spectrum.line_at(lines, "vtune_static_dbc", freq), 2)
    figure("record_kvco_factor", spectrum.line_at(lines, "vtune_factor", pll.REF_HZ), 4)
    figure("record_reading_gap_db", spectrum.line_at(lines, "tie_dbc", pll.REF_HZ)
           - spectrum.line_at(lines, "vtune_dbc", pll.REF_HZ), 2)

    # Find the largest line of each reading
    for key in ("tie_dbc", "vtune_dbc"):
        index = int(np.argmax(lines[key]))
        print(f"record: largest {key} line {lines[key][index]:.2f} dBc at {freqs[index] / 1e6:g} MHz", flush=True)

    # Read the lines of the release counter's later stages, off the grid
    edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    measured, _ = spectrum.interval_error(edges)
    for divide in (4, 8):
        freq = pll.REF_HZ / divide
        tie = spectrum.hann_lines(edges, measured, [freq], start, stop)[0]
        volts = spectrum.hann_lines(time, waves["vtune"], [freq], start, stop, detrend=True)[0]
        print(f"record: reference / {divide} ({freq / 1e6:g} MHz), {tie * 1e15:.1f} fs, {volts * 1e6:.2f} uV",
              flush=True)

    # Read both lines in each whole microsecond after release
    for begin in np.arange(release + 1e-6, stop - 1e-6 + 1e-12, 1e-6):
        end = begin + 1e-6
        edges = clock_edges[(clock_edges >= begin) & (clock_edges <= end)]
        error, _ = spectrum.interval_error(edges)
        tie = spectrum.hann_lines(edges, error, [HALF_REF_HZ, pll.REF_HZ], begin, end)
        ripple_lines = spectrum.hann_lines(time, waves["vtune"], [HALF_REF_HZ, pll.REF_HZ], begin, end,
                                           detrend=True)
        print(f"record: {(begin - release) * 1e6:.2f} to {(end - release) * 1e6:.2f} us after release, "
              f"12.5 MHz {tie[0] * 1e15:.1f} fs {ripple_lines[0] * 1e6:.2f} uV, "
              f"25 MHz {tie[1] * 1e15:.1f} fs {ripple_lines[1] * 1e6:.2f} uV", flush=True)

    # Fold the timing error over one reference period, measured and from vtune alone
    edges = clock_edges[(clock_edges >= start) & (clock_edges <= stop)]
    measured, _ = spectrum.interval_error(edges)
    factor = spectrum.line_at(lines, "vtune_factor", pll.REF_HZ)
    predicted = spectrum.predicted_error(edges, time, waves["vtune"], kvco, lines["vco_hz"], factor)
    measured_fold, periods = spectrum.fold(measured, pll.DIVIDE)
    predicted_fold, _ = spectrum.fold(predicted, pll.DIVIDE)
    figure("fold_periods", periods, 0)
    figure("fold_tie_pp_fs", np.ptp(measured_fold) * 1e15, 2)
    figure("fold_vtune_pp_fs", np.ptp(predicted_fold) * 1e15, 2)
    figure("fold_gap_rms_fs", np.sqrt(np.mean((measured_fold - predicted_fold) ** 2)) * 1e15, 2)
    np.savetxt(folder / "fold.txt", np.column_stack([np.arange(pll.DIVIDE), measured_fold, predicted_fold]),
               header="edge measured_s predicted_from_vtune_s")

    # Compare alternate cycles in the window
    rows = cycle_table(time, waves, vdd, start, stop)
    figure("ref_delay_alternation_fs", alternation(rows["ref_delay"]) * 1e15, 1)
    figure("div_period_alternation_fs", alternation(rows["div_period"]) * 1e15, 1)
    figure("div_lag_alternation_fs", alternation(rows["div_lag"]) * 1e15, 1)
    figure("up_width_alternation_fs", alternation(rows["up_width"]) * 1e15, 1)
    figure("dn_width_alternation_fs", alternation(rows["dn_width"]) * 1e15, 1)
    figure("q1_toggles", float(np.mean(np.abs(np.diff(rows["q1_high"])))), 3)
    figure("up_width_ps", float(np.mean(rows["up_width"])) * 1e12, 2)
    figure("dn_width_ps", float(np.mean(rows["dn_width"])) * 1e12, 2)
    figure("div_lag_ps", float(np.mean(rows["div_lag"])) * 1e12, 2)
    with open(folder / "cycles.txt", "w") as handle:
        for key, values in rows.items():
            handle.write(f"{key} " + " ".join(f"{value:.6e}" for value in values) + "\n")

    # Print the model beside the record
    figure("model_spur_dbc", settings["model_spur_dbc"], 2)
    if settings.get("model_leaky_spur_dbc") is not None:
        figure("model_leaky_spur_dbc", settings["model_leaky_spur_dbc"], 2)
    title = (f"tulsyn spur record, {settings['corner']}, band {settings['code']}, "
             f"step {settings['max_step']}, reltol {settings['reltol']}")
    spectrum.plot(folder / f"spur_record_{settings['corner']}.png", lines, title)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--again", type=Path, help="analyse the saved record in this folder once more")
    arguments = parser.parse_args()
    if arguments.again:
        settings = json.loads((arguments.again / "record.json").read_text())
        analyse(arguments.again, settings)
        return

    started = clock.monotonic()
    corner = Corner.from_env()
    runner = Runner(corner.folder)
    max_step = setting("MAX_STEP", pll.MAX_STEP)
    reltol = setting("RELTOL", "")
    spice_time(max_step)
    print(f"record: sources {commit()}, corner {corner.name}, largest step {max_step}, "
          f"reltol {reltol or 'of the header'}", flush=True)

    # Trim the part by the production procedure
    result = pll.trim_part(runner, corner, whole=True)
    code = result.code
    figure("band_code", code, 0)

    # Check the operating point without the shunt
    options = PLAIN_OPTIONS + (f" reltol={reltol}" if reltol else "")
    shunt = not operating_point_holds(runner, corner, code, options)
    if shunt:
        print("record: the operating point needs the 1 GOhm shunt, so the record runs with it", flush=True)
        options = pll.SOLVER_OPTIONS + (f" reltol={reltol}" if reltol else "")

    # Run the loop model at the corner
    params, params_path, binary = blocks.corner_model(runner, corner, [code], "benches/spur_record.py")
    _, model_spur = loop_model.spur_run(binary, corner.folder, params_path, code, corner.vdd)
    kvco = params[f"band_{code}_kvco_hz_per_v"]
    figure("model_spur_dbc", model_spur, 2)
    figure("kvco_mhz_per_v", kvco / 1e6, 2)

    leaky_spur = None
    if shunt:
        leaky_path = corner.folder / "loop_leaky.params"
        loop_model.write_params(leaky_path, leaky_params(params),
                                f"tulsyn loop parameters at {corner.name}, band {code}, with the shunt's leak "
                                f"on the pump's output, written by benches/spur_record.py")
        _, leaky_spur = loop_model.spur_run(binary, corner.folder, leaky_path, code, corner.vdd,
                                            name="model_spur_leaky")
    figure("record_shunt", int(shunt), 0)

    settings = {"corner": corner.name, "vdd": corner.vdd, "code": code, "kvco_hz_per_v": kvco,
                "max_step": max_step, "reltol": reltol or "1e-3", "shunt": shunt, "sources": commit(),
                "model_spur_dbc": model_spur, "model_leaky_spur_dbc": leaky_spur}
    (corner.folder / "record.json").write_text(json.dumps(settings, indent=1) + "\n")

    # Run the whole loop from release
    stop = TEST_EN_FALL + 4 * pll.REF_PERIOD + RUN_AFTER_RELEASE
    deck = pll.lock_deck(corner.preamble(), corner.vdd, code, TEST_EN_FALL, stop, "record", saves=SAVES,
                         options=options, max_step=max_step)
    runner.run("record", with_control(deck, ["set wr_singlescale"]), label="record",
               expect=f"{stop * 1e6:.2f} us of the whole loop at a largest step of {max_step}")

    analyse(corner.folder, settings)
    print("cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()), flush=True)
    figure("record_cpu_s", runner.cpu_seconds["record"], 0)
    figure("bench_wall_min", (clock.monotonic() - started) / 60, 1)


if __name__ == "__main__":
    main()
