"""Loop dynamics from transistor-measured Icp, Kvco and filter impedance."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import blocks, measure, pll
from scripts.trim import largest_step
from scripts.spice import Corner, Runner, SimulationError


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    result = pll.trim_part(runner, corner, read_all=True)

    # Trim range at vdd/2: code 0 below 1 GHz and code 7 above it, as a share of 1 GHz
    lowest = result.range_readings[0] / pll.REF_HZ - 1
    highest = result.range_readings[7] / pll.REF_HZ - 1
    step = largest_step(result.range_readings)
    print(f"loop: trim range at 27 C and 1.8 V from {lowest * 100:+.2f} % (code 0) to {highest * 100:+.2f} % "
          f"(code 7), largest band step {step * 100:.2f} %")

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
    print(f"trim_low_margin_pct = {-lowest * 100:.3f}")
    print(f"trim_high_margin_pct = {highest * 100:.3f}")
    print(f"trim_margin_pct = {min(-lowest, highest) * 100:.3f}")
    print(f"largest_band_step_pct = {step * 100:.3f}")


if __name__ == "__main__":
    main()
