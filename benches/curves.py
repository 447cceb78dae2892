"""Tuning curve of one band code at the corner, for the datasheet."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import pll
from scripts.spice import Corner, Runner, SimulationError

LEVELS = tuple(round(0.3 + 0.2 * step, 3) for step in range(7))


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)
    if "SIGNOFF_BAND" not in os.environ:
        raise SimulationError("give the band code as an at setting, band = 0 to 7")
    band = int(float(os.environ["SIGNOFF_BAND"]))

    # Whole curve, every level
    steps = [(band, level) for level in LEVELS]
    freqs = pll.staircase(runner, corner, steps, "xpll.clk_div", 1, pll.CURVE_PERIODS, pll.LEVEL_SETTLE,
                          f"curve_b{band}", "curve")
    print("curve: " + ", ".join(f"{level:.2f} V {hz / 1e6:.2f} MHz" for level, hz in zip(LEVELS, freqs)))
    print(f"band = {band}")
    print(f"hz_at_half_vdd = {freqs[LEVELS.index(0.9)]:.6e}")


if __name__ == "__main__":
    main()
