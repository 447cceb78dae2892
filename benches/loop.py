"""Loop dynamics from transistor-measured Icp, Kvco and filter impedance."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from scripts import measure, pll
from scripts.spice import Corner, Runner, SimulationError, measured

SUPPLIES = """Vdd vdd 0 {vdd:g}
Vss vss 0 0
Ibias 0 ibias 10u
Ven en 0 dc {vdd:g}
Xbias ibias en ib_cp ib_vco ib_ctrl vdd vss bias"""

PUMP_DECK = """* tulsyn pump current at {vout:g} V
{blocks}
{supplies}
Rvco_load vdd ib_vco 10k
Rctrl_load vdd ib_ctrl 10k

* Steering inputs held from the PFD's levels
Vup up 0 dc {up}
Vupb upb 0 dc {upb}
Vdn dn 0 dc {dn}
Vdnb dnb 0 dc {dnb}
Xcp up upb dn dnb out ib_cp vdd vss cp
Vout out 0 dc {vout:g}
.control
set num_threads=1
op

let iout = i(vout)
echo "pump_current = $&iout"
.endc
.end
"""

FILTER_DECK = """* tulsyn filter transimpedance at {vlock:g} V
{blocks}
{supplies}
Rcp_load vdd ib_cp 10k

* Filter with the test gate off, loaded by the control buffer and the varactors
Vtest_en test_en 0 dc 0
Vtest vtest 0 dc {half:g}
Xloop_filter vcp vctrl test_en vtest vdd vss loop_filter
Xctrl_buf vctrl vtune vrep_lo vrep vrep_hi en ib_ctrl vdd vss ctrl_buf
Cwire_vctrl vctrl 0 2f
Cwire_vtune vtune 0 15f
Vband0 band0 0 dc {band0:g}
Vband1 band1 0 dc {band1:g}
Vband2 band2 0 dc {band2:g}
Xvco vtune vrep_lo vrep vrep_hi band0 band1 band2 en ib_vco lp ln vdd vss vco
Xcoil lp ln coil

* DC bias through an inductor, AC current from the pump
* A resistor of 1 TOhm let picoamperes of junction leakage pull vcp to 50 mV at 85 C,
* where the control buffer's input lags more; the inductor holds vcp exactly at DC
* and is above 60 GOhm from 10 kHz up.
Vhold hold 0 dc {vlock:g}
Lhold hold vcp 1e6
Ipump 0 vcp dc 0 ac 1
.control
set num_threads=1
ac dec 40 10k 1g
let zt = v(vtune)
let h = v(vctrl)/v(vcp)
wrdata filter.txt real(zt) imag(zt) real(h) imag(h)
.endc
.end
"""


def pump_current(runner, corner, vout, direction):
    vdd = corner.vdd
    levels = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}[direction]
    up, upb, dn, dnb = levels
    deck = PUMP_DECK.format(blocks=corner.blocks(), supplies=SUPPLIES.format(vdd=vdd), vout=vout,
                            up=up, upb=upb, dn=dn, dnb=dnb)
    name = f"pump_{direction}"
    log = runner.run(name, deck, label="pump")
    return measured(log, "pump_current")


def main():
    corner = Corner.from_env()
    runner = Runner(corner.folder)

    result = pll.trim_part(runner, corner)

    # Locked control voltage and Kvco at the corner, from the tuning curve
    levels, freqs, locked = pll.locked_curve(runner, corner, result.code)
    kvco = measure.slope_at(levels, freqs, locked)
    print(f"loop: locked at {locked:.4f} V with band {result.code}, Kvco {kvco / 1e6:.2f} MHz/V")

    # Pump current at the locked voltage
    up = pump_current(runner, corner, locked, "up")
    down = pump_current(runner, corner, locked, "dn")
    if up <= 0 or down >= 0:
        raise SimulationError(f"pump currents have the wrong sign: up {up:.3e} A, down {down:.3e} A")
    icp = (up - down) / 2
    print(f"loop: Icp up {up * 1e6:.2f} uA, down {-down * 1e6:.2f} uA")

    # Filter transimpedance, loaded by the control buffer
    bits = pll.code_bits(result.code)
    deck = FILTER_DECK.format(blocks=corner.blocks(), supplies=SUPPLIES.format(vdd=corner.vdd),
                              vlock=locked, half=corner.vdd / 2,
                              band0=corner.vdd * bits[0], band1=corner.vdd * bits[1], band2=corner.vdd * bits[2])
    runner.run("filter", deck, label="filter")
    freq, (z_real, z_imag, h_real, h_imag) = measure.read_wrdata(corner.folder / "filter.txt", 4)
    transimpedance = z_real + 1j * z_imag
    transfer = h_real + 1j * h_imag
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
