"""Loop dynamics from transistor-measured Icp, Kvco and filter impedance."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import blocks, measure, pll
from scripts.spice import Corner, Runner, SimulationError


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    result = pll.trim_part(runner, corner)

    # Locked control voltage and Kvco at the corner, from the tuning curve
    levels, freqs, locked = pll.locked_curve(runner, corner, result.code)
    kvco = measure.slope_at(levels, freqs, locked)
    print(f"loop: locked at {locked:.4f} V with band {result.code}, Kvco {kvco / 1e6:.2f} MHz/V")

    # Pump current at the locked voltage
    up = blocks.pump_current(runner, corner, locked, "up")
    down = blocks.pump_current(runner, corner, locked, "dn")
    if up <= 0 or down >= 0:
        raise SimulationError(f"pump currents have the wrong sign: up {up:.3e} A, down {down:.3e} A")
    icp = (up - down) / 2
    print(f"loop: Icp up {up * 1e6:.2f} uA, down {-down * 1e6:.2f} uA")

    # Filter transimpedance, loaded by the control buffer
    freq, nodes = blocks.filter_response(runner, corner, locked, result.code)
    transimpedance = nodes["vtune"]
    transfer = nodes["vctrl"] / nodes["vcp"]
    margin, crossover = measure.loop_margins(freq, transimpedance, icp, kvco, pll.DIVIDE)
    third_pole = measure.corner_frequency_hz(freq, transfer)

    print(f"cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()))
    print(f"locked_v = {locked:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.3f}")
    print(f"kvco_ratio = {kvco / 100e6:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"bandwidth_mhz = {crossover / 1e6:.4f}")
    print(f"third_pole_ratio = {third_pole / crossover:.4f}")


if __name__ == "__main__":
    main()
