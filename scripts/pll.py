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


def pwl(points):
    """A piecewise-linear source that holds each level until the next step."""
    text = [f"0 {points[0][1]:g}"]
    for (_, before), (start, after) in zip(points, points[1:]):
        if after != before:
            text.append(f"{start:.4e} {before:g} {start + EDGE:.4e} {after:g}")
    return "pwl(" + " ".join(text) + ")"


@dataclass
class Stimulus:
    """What the tester and the SoC apply to the macro's pins.

    `steps` lists (start time, band code, vtest) for a tester that steps the
    band code or the control voltage within one run; without it the band and
    vtest hold their values.
    """
    band: int = 0
    vtest: float = 0.9
    test_en_fall: float = None
    steps: list = None

    def lines(self, vdd):
        steps = self.steps or [(0.0, self.band, self.vtest)]
        if self.test_en_fall is None:
            test_en = f"dc {vdd:g}"
        else:
            fall = self.test_en_fall
            test_en = f"pwl(0 {vdd:g} {fall:.4e} {vdd:g} {fall + EDGE:.4e} 0)"
        bands = [
            f"Vband{bit} band{bit}_src 0 "
            + pwl([(start, vdd * code_bits(code)[bit]) for start, code, _ in steps])
            + f"\nRband{bit} band{bit}_src band{bit} 1k"
            for bit in range(3)]
        vtest = pwl([(start, level) for start, _, level in steps])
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
            *bands,
            "",
            "* Tester drive on the control node",
            f"Vtest vtest_src 0 {vtest}",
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

# A run starts from the operating point with the tank at rest. When the tank
# starts, the varactors' swing moves the mean of their AC-coupled gates, and
# the gate resistors and replicas restore it over a few hundred ns; a reading
# taken at 15 ns is 1 % fast, one taken at 200 ns about 0.1 %. An opened band
# switch takes about 40 ns to settle its bias. The tester's
# 15 us hold has long finished that, so each run first settles for
# FIRST_SETTLE and then steps through its readings.
FIRST_SETTLE = 200e-9
CODE_SETTLE = 40e-9
LEVEL_SETTLE = 8e-9
CURVE_LEVELS = tuple(round(0.3 + 0.1 * step, 3) for step in range(13))
CURVE_PERIODS = 20


def trim_part(runner, corner):
    """The production trim at 27 C and 1.8 V on the corner's process.

    The simulated tester reads every code in one run, stepping upward as the
    procedure does, and the procedure takes the readings it asks for.
    """
    from scripts.trim import trim

    preamble = corner.preamble(vdd=TRIM_VDD, temp=TRIM_TEMP)
    steps = [(code, TRIM_VDD / 2) for code in range(8)]
    readings = staircase(runner, preamble, TRIM_VDD, steps, "div_out", DIVIDE, 1, CODE_SETTLE,
                         "trim", "trim")
    result = trim(lambda code: readings[code])
    print(f"trim: {result.summary()}", flush=True)
    return result


def staircase_deck(preamble, vdd, schedule, stop, node, name):
    """Test mode: vctrl held at vtest, PFD held in reset, dividers running."""
    stimulus = Stimulus(steps=schedule)
    return "\n".join([
        f"* tulsyn test-mode readings, {len(schedule)} steps",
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


def staircase(runner, preamble, vdd, steps, node, divide, periods, settle, name, label):
    """Frequency of `node` at each (band, vtest) step of one test-mode run.

    Each step settles (FIRST_SETTLE for the first) and is read over its first
    whole `periods` periods, from rising or from falling edges.
    """
    period = divide / VCO_HZ
    # Allow a VCO 20 % slow
    window = (periods + 0.55) * period * 1.2
    schedule, reads = [], []
    start = 0.0
    for index, (band, vtest) in enumerate(steps):
        schedule.append((start, band, vtest))
        begin = start + (FIRST_SETTLE if index == 0 else settle)
        reads.append((begin, begin + window))
        start = begin + window
    runner.run(name, staircase_deck(preamble, vdd, schedule, start, node, name), label=label)
    time, (signal,) = measure.read_wrdata(runner.folder / f"{name}.txt", 1)
    rising = measure.crossings(time, signal, vdd / 2)
    falling = measure.crossings(time, signal, vdd / 2, rising=False)
    freqs = []
    for (band, vtest), (begin, end) in zip(steps, reads):
        inside = lambda edges: edges[(edges > begin) & (edges <= end)]
        span = measure.first_whole_periods(inside(rising), inside(falling), periods)
        if span is None:
            raise SimulationError(f"{name}: no {periods} whole periods of {node} at band {band}, "
                                  f"vtest {vtest:g} V between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
        freqs.append(measure.frequency_hz(span))
    return freqs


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


def tuning_curve(runner, preamble, vdd, band, label, levels=CURVE_LEVELS):
    """VCO frequency against vtest in one band, from the divider's clock."""
    steps = [(band, level) for level in levels]
    freqs = staircase(runner, preamble, vdd, steps, "xpll.clk_div", 1, CURVE_PERIODS, LEVEL_SETTLE,
                      f"curve_b{band}", label)
    return list(levels), freqs


def locked_curve(runner, corner, band, label="curve"):
    """Tuning curve at the corner and the control voltage at which it reaches 1 GHz."""
    levels, freqs = tuning_curve(runner, corner.preamble(), corner.vdd, band, label)
    locked = measure.voltage_for_frequency(levels, freqs, VCO_HZ)
    if locked is None:
        raise SimulationError("the VCO cannot reach 1 GHz on the rising part of its curve "
                              f"from {levels[0]:g} to {levels[-1]:g} V")
    return levels, freqs, locked
