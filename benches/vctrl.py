"""Locked control voltage across supply and temperature after trim."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure, pll
from scripts.trim import largest_step
from scripts.spice import Corner, Runner


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    result = pll.trim_part(runner, corner)

    # Worst trim residual: half the band step met by the search
    readings = result.readings
    half_step = largest_step(readings) / 2
    residual = readings[result.code] / pll.REF_HZ - 1

    # Scale this part's curve to one whose trimmed reading is half a step off
    targets = {label: pll.VCO_HZ * (1 + residual) / (1 + sign * half_step)
               for sign, label in ((1, "fast"), (-1, "slow"))}

    # Locked voltage at the row's supply and temperature, from the tuning curve
    curve_v, curve_f, locked = pll.locked_curve(runner, corner, result.code,
                                                highest_hz=max(pll.VCO_HZ, *targets.values()))
    print(f"vctrl: band {result.code}, residual {residual * 100:+.2f}%, half step {half_step * 100:.2f}%")
    print(f"locked_v = {locked:.4f}")

    worst = {label: measure.voltage_for_frequency(curve_v, curve_f, target)
             for label, target in targets.items()}
    print(f"cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()))
    for label, volt in worst.items():
        if volt is None:
            print(f"vctrl: a part half a step {label} does not reach 1 GHz on the rising part of "
                  f"the curve from {curve_v[0]:.2f} V, so worst_{label}_v has no value")
        else:
            print(f"worst_{label}_v = {volt:.4f}")


if __name__ == "__main__":
    main()
