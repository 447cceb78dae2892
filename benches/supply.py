"""Power-down current and supply pushing of the macro."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from scripts import measure, pll
from scripts.spice import Corner, Runner

POWERDOWN_STOP = 300e-9
POWERDOWN_WINDOW = 200e-9

# The VCO is read in band 4 at a fixed control voltage, at two supplies 0.1 V
# apart around the corner's and inside the operating range. At ff_cold a
# reading at 1.94 V found no operating point and ran past its limit.
PUSHING_BAND = 4
PUSHING_VTEST = 0.9
PUSHING_SPAN = 0.1
VDD_RANGE = (1.71, 1.89)

POWERDOWN_DECK = """* tulsyn powered down
{preamble}
{stimulus}
{options}
.save i(vdd)
.control
set num_threads=1
tran 50p {stop:.4e} 0 1n
wrdata powerdown.txt i(vdd)
.endc
.end
"""


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    # Supply current with en low and the reference running
    stimulus = pll.Stimulus(enable=False).lines(corner.vdd)
    deck = POWERDOWN_DECK.format(preamble=corner.preamble(), stimulus=stimulus, options=pll.SOLVER_OPTIONS,
                                 stop=POWERDOWN_STOP)
    runner.run("powerdown", deck, label="powerdown")
    time, (supply,) = measure.read_wrdata(corner.folder / "powerdown.txt", 1)
    power = measure.average_power_mw(time, supply, corner.vdd, POWERDOWN_STOP - POWERDOWN_WINDOW, POWERDOWN_STOP)
    current_ua = power / corner.vdd * 1e3

    # VCO frequency at a fixed control voltage, either side of the supply
    low = min(max(corner.vdd - PUSHING_SPAN / 2, VDD_RANGE[0]), VDD_RANGE[1] - PUSHING_SPAN)
    supplies = (round(low, 3), round(low + PUSHING_SPAN, 3))
    readings = []
    for vdd, name in zip(supplies, ("low", "high")):
        freqs = pll.staircase(runner, corner, [(PUSHING_BAND, PUSHING_VTEST)], "xpll.clk_div", 1,
                              pll.CURVE_PERIODS, pll.LEVEL_SETTLE, f"pushing_{name}", "pushing", vdd=vdd)
        readings.append(freqs[0])
        print(f"pushing: {freqs[0] / 1e6:.3f} MHz at vdd {vdd:g} V", flush=True)
    pushing = measure.slope_per_volt(supplies[0], readings[0], supplies[1], readings[1])

    print(f"cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()))
    print(f"powerdown_ua = {current_ua:.4f}")
    print(f"pushing_mhz_per_v = {pushing / 1e6:.3f}")


if __name__ == "__main__":
    main()
