"""Test-mode top level against the whole macro: every band code at vdd/2."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import pll
from scripts.spice import Corner, Runner


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    # Read all eight codes as the trim does, once on each top level
    steps = [(code, pll.TRIM_VDD / 2) for code in range(8)]
    readings = {}
    for whole, name in ((True, "whole"), (False, "test_mode")):
        readings[name] = pll.staircase(runner, corner, steps, "div_out", pll.DIVIDE, 1, pll.CODE_SETTLE,
                                       f"trim_{name}", name, vdd=pll.TRIM_VDD, temp=pll.TRIM_TEMP, whole=whole)

    # Compare code by code
    errors = [(reduced / whole - 1) * 1e6 for whole, reduced in zip(readings["whole"], readings["test_mode"])]
    for code, (whole, reduced, error) in enumerate(zip(readings["whole"], readings["test_mode"], errors)):
        print(f"code {code}: whole {whole / 1e6:.5f} MHz, test mode {reduced / 1e6:.5f} MHz, {error:+.1f} ppm")
    codes = {name: next((code for code, hz in enumerate(values) if hz > pll.REF_HZ), None)
             for name, values in readings.items()}
    print(f"cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()))
    print(f"largest_error_ppm = {max(errors, key=abs):.2f}")
    print(f"first_code_above_whole = {codes['whole']}")
    print(f"first_code_above_test_mode = {codes['test_mode']}")
    print(f"cpu_ratio = {runner.cpu_seconds['whole'] / runner.cpu_seconds['test_mode']:.3f}")


if __name__ == "__main__":
    main()
