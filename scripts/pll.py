"""Whole-macro decks of tulsyn: test-mode readings and the locked run."""

from dataclasses import dataclass

import numpy as np

from scripts import measure
from scripts.spice import SimulationError

REF_HZ = 25e6
DIVIDE = 40
VCO_HZ = REF_HZ * DIVIDE
REF_PERIOD = 1 / REF_HZ
REF_DELAY = 2e-9
EDGE = 1e-9


def code_bits(code):
    if not 0 <= code < 8:
        raise ValueError(f"band code {code} is outside 0..7")
    return [(code >> bit) & 1 for bit in range(3)]


@dataclass
class Stimulus:
    """What the tester and the SoC apply to the macro's pins."""
    band: int
    vtest: float
    test_en_fall: float = None

    def lines(self, vdd):
        bits = code_bits(self.band)
        if self.test_en_fall is None:
            test_en = f"dc {vdd:g}"
        else:
            fall = self.test_en_fall
            test_en = f"pwl(0 {vdd:g} {fall:.4e} {vdd:g} {fall + EDGE:.4e} 0)"
        high_time = REF_PERIOD / 2 - EDGE
        return "\n".join([
            "* Supplies and bias",
            f"Vdd vdd 0 {vdd:g}",
            "Vss vss 0 0",
            "Ibias 0 ibias 10u",
            "",
            "* Reference through the crystal oscillator's output impedance",
            f"Vref ref_src 0 pulse(0 {vdd:g} {REF_DELAY:.4e} {EDGE:.4e} {EDGE:.4e} {high_time:.4e} {REF_PERIOD:.4e})",
            "Rref ref_src ref_clk 1k",
            "",
            "* Control pins from SoC registers",
            f"Ven en_src 0 dc {vdd:g}",
            "Ren en_src en 1k",
            f"Vtest_en test_en_src 0 {test_en}",
            "Rtest_en test_en_src test_en 1k",
            *[f"Vband{bit} band{bit}_src 0 dc {vdd * value:g}\nRband{bit} band{bit}_src band{bit} 1k"
              for bit, value in enumerate(bits)],
            "",
            "* Tester drive on the control node",
            f"Vtest vtest_src 0 dc {self.vtest:g}",
            "Rtest vtest_src vtest 50",
            "",
            "* Macro, coil and loads",
            "Xpll vdd vss ref_clk ibias en band0 band1 band2 test_en vtest lp ln clk_out clk_out_b div_out tulsyn",
            "Xcoil lp ln coil",
            "Cclk_out clk_out 0 50f",
            "Cclk_out_b clk_out_b 0 50f",
            "Cdiv_out div_out 0 50f",
        ])


# Trapezoidal steps of at most 20 ps hold a reading within 50 ppm of a 10 ps
# run at half the CPU time, where gear at 20 ps reads 0.3 % slow. A 1 GOhm
# shunt from every node to ground lets gmin stepping find the operating
# point at every corner; without it direct Newton, gmin and source stepping
# all fail at some corner, and ngspice's fallback, a 10 us transient
# operating point of the whole macro, runs for hours. The shunt leaks about
# 1 nA a node, which by estimate moves the loop's static phase by about 1 ps and the
# dynamic nodes of the dividers by under 1 % in a reference cycle.
SOLVER_OPTIONS = ".options method=trap rshunt=1e9"
MAX_STEP = "20p"


# Release sequencer state after en has been high for many reference cycles,
# and a current kick on one tank node, so a run starts where the tester's
# 15 us hold would have left the part instead of simulating that hold. An
# initial condition across the tank would instead charge the varactors'
# coupling capacitors off their bias and pull the frequency for 100 ns.
START_STATE = """Ikick 0 lp pulse(0 2m 0 100p 100p 500p 1)
{release_ic}"""

RELEASE_IC = ".ic v(xpll.xrelease.ready)={vdd:g} v(xpll.xrelease.ready_b)=0"


def start_state(vdd):
    return START_STATE.format(release_ic=RELEASE_IC.format(vdd=vdd))


TRIM_VDD = 1.8
TRIM_TEMP = 27


def trim_part(runner, corner):
    """The production trim at 27 C and 1.8 V on the corner's process."""
    from scripts.trim import trim

    preamble = corner.preamble(vdd=TRIM_VDD, temp=TRIM_TEMP)
    result = trim(lambda code: read_frequency(runner, preamble, TRIM_VDD, code, TRIM_VDD / 2,
                                              label="trim"))
    print(f"trim: {result.summary()}", flush=True)
    return result


def reading_deck(preamble, vdd, band, vtest, stop, node, name):
    """Test mode: vctrl held at vtest, PFD held in reset, dividers running."""
    stimulus = Stimulus(band=band, vtest=vtest)
    return "\n".join([
        f"* tulsyn test-mode reading, band {band}, vtest {vtest:g} V",
        preamble,
        stimulus.lines(vdd),
        start_state(vdd),
        SOLVER_OPTIONS,
        f".save v({node})",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 {MAX_STEP}",
        f"wrdata {name}.txt v({node})",
        ".endc",
        ".end",
        "",
    ])


def read_frequency(runner, preamble, vdd, band, vtest, node="div_out", settle=10e-9, periods=1,
                   divide=DIVIDE, name=None, label="reading"):
    """Frequency of `node` over its first whole periods after the band settles."""
    period = divide / VCO_HZ
    # Allow a VCO 20 % slow at the lowest code
    stop = settle + (periods + 0.55) * period * 1.2
    name = name or f"read_b{band}_{node}_{vtest:.4f}".replace(".", "p")
    runner.run(name, reading_deck(preamble, vdd, band, vtest, stop, node, name), label=label)
    time, (signal,) = measure.read_wrdata(runner.folder / f"{name}.txt", 1)
    rising = measure.crossings(time, signal, vdd / 2)
    falling = measure.crossings(time, signal, vdd / 2, rising=False)
    span = measure.first_whole_periods(rising[rising > settle], falling[falling > settle], periods)
    if span is None:
        raise SimulationError(f"{name}: no {periods} whole periods of {node} between "
                              f"{settle * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return measure.frequency_hz(span)


def lock_deck(preamble, vdd, band, test_en_fall, stop, name):
    """Locked run: test_en falls, the release sequencer frees the loop."""
    stimulus = Stimulus(band=band, vtest=vdd / 2, test_en_fall=test_en_fall)
    return "\n".join([
        f"* tulsyn whole loop, band {band}",
        preamble,
        stimulus.lines(vdd),
        start_state(vdd),
        SOLVER_OPTIONS,
        ".save v(div_out) v(ref_clk) v(xpll.vctrl) v(xpll.rst_div) i(vdd)",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 {MAX_STEP}",
        f"wrdata {name}.txt v(div_out) v(ref_clk) v(xpll.vctrl) v(xpll.rst_div) i(vdd)",
        ".endc",
        ".end",
        "",
    ])


def release_time(time, rst_div, vdd):
    falls = measure.crossings(time, rst_div, vdd / 2, rising=False)
    if falls.size == 0:
        raise SimulationError("the dividers were never released")
    return float(falls[-1])


def vco_frequency(runner, preamble, vdd, band, vtest, label):
    """VCO frequency in test mode, from 30 periods of the divider's clock."""
    return read_frequency(runner, preamble, vdd, band, vtest, node="xpll.clk_div", settle=15e-9,
                          periods=30, divide=1, label=label)


def find_locked_voltage(runner, preamble, vdd, band, label, start=0.9, kvco_guess=100e6,
                        tolerance_hz=0.2e6, iterations=6, low=0.1, high=1.7):
    """Control voltage at which the VCO runs at 1.000 GHz, by secant steps."""
    volts = [start]
    freqs = [vco_frequency(runner, preamble, vdd, band, start, label)]
    slope = kvco_guess
    for _ in range(iterations):
        if abs(freqs[-1] - VCO_HZ) <= tolerance_hz:
            return volts[-1], volts, freqs
        step = (VCO_HZ - freqs[-1]) / slope
        proposal = min(max(volts[-1] + step, low), high)
        if proposal == volts[-1]:
            return None, volts, freqs
        volts.append(proposal)
        freqs.append(vco_frequency(runner, preamble, vdd, band, proposal, label))
        slope = (freqs[-1] - freqs[-2]) / (volts[-1] - volts[-2])
        if slope <= 0:
            raise SimulationError(f"the VCO's frequency falls with vctrl between {volts[-2]:.3f} "
                                  f"and {volts[-1]:.3f} V")
    if abs(freqs[-1] - VCO_HZ) <= tolerance_hz:
        return volts[-1], volts, freqs
    raise SimulationError(f"no 1 GHz control voltage found in {iterations} steps: "
                          + ", ".join(f"{v:.3f} V {f / 1e6:.2f} MHz" for v, f in zip(volts, freqs)))
