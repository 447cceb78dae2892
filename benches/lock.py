"""Lock bench: trim, then the whole loop from mid-rail."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from scripts import blocks, loop_model, measure, pll
from scripts.spice import Corner, Runner

RUN_AFTER_RELEASE = 3e-6
TEST_EN_FALL = 30e-9
POWER_WINDOW = 1e-6
SPUR_WINDOW = 1e-6


def plot(folder, time, vctrl, edges, errors, release, model, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    model_edges = model.div[(model.div > model.release) & (model.div <= model.release + RUN_AFTER_RELEASE)]
    model_ends, model_errors = measure.window_errors_ppm(model_edges, pll.REF_HZ)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot((time - release) * 1e6, vctrl, lw=0.8, label="transistors")
    top.plot((model.ref - model.release) * 1e6, model.ref_vctrl, lw=0.8, ls="--", label="model")
    top.set_ylabel("vctrl (V)")
    top.set_title(title)
    top.legend(loc="upper right", fontsize=8)
    bottom.plot((edges - release) * 1e6, errors, ".-", ms=2, lw=0.8, label="transistors")
    bottom.plot((model_ends - model.release) * 1e6, model_errors, "--", lw=0.8, label="model")
    bottom.axhspan(-100, 100, color="0.85")
    bottom.set_ylim(-3000, 3000)
    bottom.set_ylabel("10-cycle error (ppm)")
    bottom.set_xlabel("time after release (us)")
    bottom.set_xlim(-0.1, RUN_AFTER_RELEASE * 1e6)
    figure.tight_layout()
    figure.savefig(folder / "lock.png", dpi=90)


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    result = pll.trim_part(runner, corner, whole=True)
    if result.out_of_range:
        print("trim: the part is out of range; the lock run keeps the highest code")

    # Lock at the corner
    stop = TEST_EN_FALL + 4 * pll.REF_PERIOD + RUN_AFTER_RELEASE
    deck = pll.lock_deck(corner.preamble(), corner.vdd, result.code, TEST_EN_FALL, stop, "lock")
    runner.run("lock", deck, label="lock", expect=f"{stop * 1e6:.2f} us of the whole loop, the longest run of the bench")
    time, (div_out, ref_clk, vctrl, rst_div, supply, vtune, ref) = measure.read_wrdata(
        corner.folder / "lock.txt", len(pll.LOCK_SAVES))
    release = pll.release_time(time, rst_div, corner.vdd)
    end = release + RUN_AFTER_RELEASE
    if end > time[-1]:
        raise SystemExit(f"lock: the run ends {(end - time[-1]) * 1e9:.1f} ns before release + 3 us")

    edges = measure.crossings(time, div_out, corner.vdd / 2)
    edges = edges[(edges > release) & (edges <= end)]
    error = measure.mean_error_ppm(edges, pll.REF_HZ)
    locked_after = measure.lock_time(edges, pll.REF_HZ, start=release)
    power = measure.average_power_mw(time, supply, corner.vdd, end - POWER_WINDOW, end)
    window_ends, errors = measure.window_errors_ppm(edges, pll.REF_HZ)

    # Mean control voltage over the last 10 reference cycles, for the tuning curve's locked voltage
    last = (time >= end - 10 * pll.REF_PERIOD) & (time <= end)
    final_vctrl = float(np.trapezoid(vctrl[last], time[last]) / (time[last][-1] - time[last][0]))
    print(f"lock: released at {release * 1e9:.2f} ns, vctrl at the end {np.interp(end, time, vctrl):.4f} V")

    # Same start on the loop model, from block runs at the corner
    params, params_path, binary = blocks.corner_model(runner, corner, [result.code], "benches/lock.py")
    record = loop_model.lock_run(binary, corner.folder, params_path, result.code, corner.vdd, RUN_AFTER_RELEASE)
    model_error, model_locked_after, model_vctrl = loop_model.lock_figures(record, RUN_AFTER_RELEASE)
    plot(corner.folder, time, vctrl, window_ends, errors, release, record,
         f"tulsyn lock, {corner.name}, band {result.code}")

    # Phase at the PFD's inputs over the last 10 reference cycles, transistors and model
    phase_window = 10 * pll.REF_PERIOD
    phase = measure.divider_lag_s(measure.crossings(time, ref, corner.vdd / 2), edges, end - phase_window, end)
    model_end = record.release + RUN_AFTER_RELEASE
    model_phase = measure.divider_lag_s(record.ref, record.div, model_end - phase_window, model_end)

    # Transistor estimate of the spur from vtune's ripple in the last microsecond
    kvco = params[f"band_{result.code}_kvco_hz_per_v"]
    spur = measure.spur_estimate_dbc(time, vtune, kvco, pll.REF_HZ, end - SPUR_WINDOW, end)
    # Half-reference line of vtune over the last 12 of its periods, the same way
    half_ref = pll.REF_HZ / 2
    half_window = 12 / half_ref
    half_spur = measure.spur_estimate_dbc(time, vtune, kvco, half_ref, end - half_window, end)
    model_spur = measure.spur_estimate_dbc(record.samples[:, 0], record.samples[:, 2], kvco, pll.REF_HZ,
                                           model_end - SPUR_WINDOW, model_end)

    print(f"cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()))
    print(f"freq_error_ppm = {error:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"band_code = {result.code}")
    print(f"final_vctrl_v = {final_vctrl:.4f}")
    print(f"model_freq_error_ppm = {model_error:.3f}")
    print(f"model_final_vctrl_v = {model_vctrl:.4f}")
    print(f"model_vctrl_error_mv = {(model_vctrl - final_vctrl) * 1e3:.2f}")
    print(f"pfd_phase_ps = {phase * 1e12:.3f}")
    print(f"model_pfd_phase_ps = {model_phase * 1e12:.3f}")
    print(f"model_static_offset_error_ps = {(model_phase - phase) * 1e12:.3f}")
    print(f"spur_estimate_dbc = {spur:.2f}")
    print(f"model_spur_estimate_dbc = {model_spur:.2f}")
    print(f"half_ref_spur_estimate_dbc = {half_spur:.2f}")
    if locked_after is None:
        print("lock: the 10-cycle mean is still outside 100 ppm at the end of the run, so no lock time")
    else:
        print(f"lock_time_us = {locked_after * 1e6:.4f}")
    if model_locked_after is None:
        print("lock: the model's 10-cycle mean is still outside 100 ppm at the end of its run, so no model lock time")
    else:
        print(f"model_lock_time_us = {model_locked_after * 1e6:.4f}")
    if locked_after is not None and model_locked_after is not None:
        print(f"model_lock_time_error_pct = {abs(model_locked_after / locked_after - 1) * 100:.2f}")
    else:
        print("lock: model_lock_time_error_pct has no value without both lock times")

if __name__ == "__main__":
    main()
