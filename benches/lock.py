"""Lock bench: trim, then the whole loop from mid-rail."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from scripts import measure, pll
from scripts.spice import Corner, Runner

RUN_AFTER_RELEASE = 3e-6
TEST_EN_FALL = 30e-9
POWER_WINDOW = 1e-6


def plot(folder, time, vctrl, edges, errors, release, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5))
    top.plot((time - release) * 1e6, vctrl, lw=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(title)
    bottom.plot((edges - release) * 1e6, errors, ".-", ms=2, lw=0.8)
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

    result = pll.trim_part(runner, corner)
    if result.out_of_range:
        print("trim: the part is out of range; the lock run keeps the highest code")

    # Lock at the corner
    stop = TEST_EN_FALL + 4 * pll.REF_PERIOD + RUN_AFTER_RELEASE
    deck = pll.lock_deck(corner.preamble(), corner.vdd, result.code, TEST_EN_FALL, stop, "lock")
    runner.run("lock", deck, label="lock")
    time, (div_out, ref_clk, vctrl, rst_div, supply) = measure.read_wrdata(corner.folder / "lock.txt", 5)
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
    plot(corner.folder, time, vctrl, window_ends, errors, release, f"tulsyn lock, {corner.name}, band {result.code}")

    # Mean control voltage over the last 10 reference cycles, for the tuning curve's locked voltage
    last = (time >= end - 10 * pll.REF_PERIOD) & (time <= end)
    final_vctrl = float(np.trapezoid(vctrl[last], time[last]) / (time[last][-1] - time[last][0]))
    print(f"lock: released at {release * 1e9:.2f} ns, vctrl at the end {np.interp(end, time, vctrl):.4f} V")
    print(f"cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()))
    print(f"freq_error_ppm = {error:.3f}")
    print(f"power_mw = {power:.4f}")
    print(f"band_code = {result.code}")
    print(f"final_vctrl_v = {final_vctrl:.4f}")
    if locked_after is None:
        print("lock: the 10-cycle mean is still outside 100 ppm at the end of the run, so no lock time")
    else:
        print(f"lock_time_us = {locked_after * 1e6:.4f}")


if __name__ == "__main__":
    main()
