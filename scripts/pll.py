"""Whole-macro decks of tulsyn: test-mode readings and the locked run."""

from dataclasses import dataclass

import numpy as np

from scripts import measure
from scripts.spice import ROOT, SimulationError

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
    enable: bool = True
    top: str = "tulsyn"

    def lines(self, vdd):
        steps = self.steps or [(0.0, self.band, self.vtest)]
        if not self.enable:
            test_en = "dc 0"
        elif self.test_en_fall is None:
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
            f"Ven en_src 0 dc {vdd if self.enable else 0:g}",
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
            f"Xpll vdd vss ref_clk ibias en band0 band1 band2 test_en vtest lp ln clk_out clk_out_b div_out {self.top}",
            "Xcoil lp ln coil",
            "Cclk_out clk_out 0 50f",
            "Cclk_out_b clk_out_b 0 50f",
            "Cdiv_out div_out 0 50f",
        ])


# Test-mode top level
# In test mode the PFD is held in reset, the pump is idle and the release
# sequencer only holds rst_pfd high and rst_div low, so the readings of the
# VCO and the dividers leave them out and keep their loads on the nets that
# stay. The extracted pump alone is more than half of the whole macro's
# netlist.
IDLE_IN_TEST = ("xref_buf", "xrelease", "xpfd", "xcp")
TEST_MODE_TOP = "tulsyn_test_mode"

IDLE_LOADS = """* Stand in for the idle blocks
* The pump's reference diode takes ib_cp, as in cp_bias
xidle_cp_diode ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=19 l=2 ad=5.51 as=5.51 pd=38.58 ps=38.58
* The sequencer's test-mode stack holds rst_div low
xidle_hold_en rst_div vdd idle_s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xidle_hold_ready idle_s1 vdd idle_s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xidle_hold_test idle_s2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The PFD's div flip-flop loads div_out with two gates, 3.4 um at 0.15 um and their overlap
Cidle_pfd_div div_out vss 6f
"""


def test_mode_top():
    """The top level with only the blocks that act in test mode, wired and loaded as in spice/tulsyn.sp."""
    lines = (ROOT / "spice" / "tulsyn.sp").read_text().splitlines()
    instances = [line for line in lines if line[:1].lower() == "x"]
    kept = [line for line in instances if line.split()[0].lower() not in IDLE_IN_TEST]
    if len(instances) - len(kept) != len(IDLE_IN_TEST):
        raise SimulationError("spice/tulsyn.sp does not hold each idle block once")
    nets = {net for line in kept for net in line.split()[1:-1]}
    text = ["* tulsyn top level in test mode, written from spice/tulsyn.sp"]
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if line.lower().startswith(".subckt tulsyn "):
            text.append(f".subckt {TEST_MODE_TOP} " + " ".join(words[2:]))
        elif line[:1].lower() == "x" and line not in kept:
            continue
        elif line[:1].lower() == "c" and words[1] not in nets:
            continue
        elif line.lower().startswith(".ends"):
            text += [IDLE_LOADS, line]
        else:
            text.append(line)
    return "\n".join(text)


def test_mode_preamble(corner, vdd=None, temp=None):
    """Blocks and the test-mode top level, as the first lines of a deck."""
    return "\n".join([corner.blocks(vdd, temp), test_mode_top()])


# Trapezoidal steps of at most 20 ps hold a reading within 50 ppm of a 10 ps
# run at half the CPU time, where gear at 20 ps reads 0.3 % slow. A 1 GOhm
# shunt from every node to ground lets gmin stepping find the operating
# point at every corner; without it direct Newton, gmin and source stepping
# all fail at some corner, and ngspice's fallback, a 10 us transient
# operating point of the whole macro, runs for hours. The shunt leaks about
# 1 nA a node, which by estimate moves the loop's static phase by about 1 ps and the
# dynamic nodes of the dividers by under 1 % in a reference cycle.
# KLU solves the whole macro's trim deck in 0.81 of the default solver's CPU
# with the same readings to 1 ppm (tt); these decks run no .noise, which KLU
# would break.
SOLVER_OPTIONS = ".options method=trap rshunt=1e9 klu"
MAX_STEP = "20p"


# Release sequencer state after en has been high for many reference cycles,
# and a current kick on one tank node, so a run starts where the tester's
# 15 us hold would have left the part instead of simulating that hold. An
# initial condition across the tank would instead charge the varactors'
# coupling capacitors off their bias and pull the frequency for 100 ns.
START_STATE = """Ikick 0 lp pulse(0 2m 0 100p 100p 500p 1)
{release_ic}
{pfd_nodeset}"""

# The test_en synchronizer's outputs t1_b and t2_b are dynamic nodes that
# float while ref is low, as it is at time 0. At ff, 85 C leakage lifts them
# to about 1 V, rst_pfd falls and the PFD is left half out of reset, where
# every stepping method failed. test_en high for many reference cycles holds
# both low, so they are set with the sequencer's state.
RELEASE_IC = (".ic v(xpll.xrelease.ready)={vdd:g} v(xpll.xrelease.ready_b)=0"
              " v(xpll.xrelease.t1_b)=0 v(xpll.xrelease.t2_b)=0")

# Every whole-macro run starts in test mode, where the PFD is held in reset.
# With the sequencer's state held by the .ic, the operating point of the
# whole macro failed (gmin and source stepping) on netlists that differ only
# in the PFD: its drivers as a subcircuit at ff, 85 C, 1.71 V, and the PFD
# fault's long NAND device at tt. Node sets at the PFD's reset state found
# both in gmin stepping (design notes). A node set is only the first guess
# of the solver, so the operating point stays the circuit's own.
PFD_RESET_LOW = ("up", "dn", "xpfd.mid_up", "xpfd.mid_dn", "xpfd.rst_b", "xpfd.pre_up", "xpfd.pre_dn")
PFD_RESET_HIGH = ("upb", "dnb", "rst_pfd", "xpfd.both_b", "xpfd.state_up", "xpfd.state_dn", "xpfd.clear")


def pfd_nodeset(vdd):
    """Node set of the PFD held in reset."""
    settings = [f"v(xpll.{node})=0" for node in PFD_RESET_LOW]
    settings += [f"v(xpll.{node})={vdd:g}" for node in PFD_RESET_HIGH]
    return ".nodeset " + " ".join(settings)


def start_state(vdd, whole=True):
    """The kick, and in the whole macro the sequencer's state and the PFD's node set."""
    if not whole:
        return START_STATE.format(release_ic="", pfd_nodeset="").rstrip()
    return START_STATE.format(release_ic=RELEASE_IC.format(vdd=vdd), pfd_nodeset=pfd_nodeset(vdd))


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

# A step of vtune moves the varactors' AC-coupled gates with it, and the
# 10 kOhm gate resistors take them back to their bias with a time constant of
# about 50 ns. A staircase that settles each level for 8 ns reads about 30 mV
# behind a static curve, so each level settles for 200 ns. Wide levels with
# long settling cost less than fine ones for the same error (under 1 mV).
CURVE_LEVELS = tuple(round(0.4 + 0.2 * step, 3) for step in range(6))
LEVEL_SETTLE = 200e-9
CURVE_PERIODS = 20

# The simulated tester stops a little above its threshold, so the readings
# that the procedure takes afterwards from the whole waveform, by its own
# edges, are above the threshold too.
STOP_MARGIN = 1e-3


def trim_part(runner, corner, whole=False, read_all=False):
    """The production trim at 27 C and 1.8 V on the corner's process.

    The simulated tester steps the band code upward in one run and stops
    after the first code that reads above 25 MHz, as the procedure does; the
    procedure then takes the readings it asks for. `whole` runs it on the
    whole macro instead of the test-mode top level. `read_all` lets the
    tester step on to code 7, for the trim's range; the procedure reads the
    same waveform up to its stop, so it keeps the same code.
    """
    from scripts.trim import TARGET_HZ, TrimError, trim

    steps = [(code, TRIM_VDD / 2) for code in range(8)]
    readings = staircase(runner, corner, steps, "div_out", DIVIDE, 1, CODE_SETTLE, "trim", "trim",
                         vdd=TRIM_VDD, temp=TRIM_TEMP, stop_above=None if read_all else TARGET_HZ,
                         whole=whole)

    def read(code):
        if code >= len(readings):
            raise TrimError(f"code {code}: the simulated tester stopped after code {len(readings) - 1}")
        return readings[code]

    result = trim(read)
    print(f"trim: {result.summary()}", flush=True)
    if read_all:
        result.range_readings = dict(enumerate(readings))
    return result


STOP_MEASURES = ("rise_first", "rise_last", "fall_first", "fall_last")


def stop_control(node, vdd, reads, periods, stop_above, beyond):
    """Control lines that end the run `beyond` readings after one above `stop_above`.

    Each reading window is a breakpoint. At each, ngspice reads the frequency
    of `node` as the procedure does, from the rising or the falling edges
    whose whole periods end first in the window, and either resumes or ends
    the run, keeping what it simulated.
    """
    lines = [f"let half = {vdd / 2:g}", "let going = 1", "let left = -1",
             f"stop when time > {reads[0][1]:.6e}",
             f"tran 5p {reads[-1][1]:.6e} 0 {MAX_STEP}"]
    for index, (begin, end) in enumerate(reads):
        lines += ["if going"]
        for edge in ("rise", "fall"):
            lines += [
                f"  let {edge}_first = 0",
                f"  let {edge}_last = 0",
                f"  meas tran {edge}_first when v({node})=$&half {edge}=1 td={begin:.6e}",
                f"  meas tran {edge}_last when v({node})=$&half {edge}={periods + 1} td={begin:.6e}",
                f"  let {edge}_ok = ({edge}_first gt 0) and ({edge}_last gt {edge}_first)"
                f" and ({edge}_last le {end:.6e})",
            ]
        lines += [
            "  let span = 0",
            "  if rise_ok",
            "    let span = rise_last - rise_first",
            "  end",
            "  if fall_ok and ((rise_ok eq 0) or (fall_last lt rise_last))",
            "    let span = fall_last - fall_first",
            "  end",
            "  if left gt 0",
            "    let left = left - 1",
            "  end",
            "  if (left lt 0) and (span gt 0)",
            f"    if {periods}/span gt {stop_above * (1 + STOP_MARGIN):.8e}",
            f"      let left = {beyond}",
            "    end",
            "  end",
            "  if left eq 0",
            "    let going = 0",
            "  end",
        ]
        if index + 1 < len(reads):
            lines += [
                "  if going",
                "    delete all",
                f"    stop when time > {reads[index + 1][1]:.6e}",
                "    resume",
                "  end",
            ]
        lines.append("end")
    return lines


def staircase_deck(preamble, vdd, schedule, node, name, control, whole=False):
    """Test mode: vctrl held at vtest, PFD held in reset, dividers running."""
    top = "tulsyn" if whole else TEST_MODE_TOP
    return "\n".join([
        f"* tulsyn test-mode readings, {len(schedule)} steps, top level {top}",
        preamble,
        Stimulus(steps=schedule, top=top).lines(vdd),
        start_state(vdd, whole),
        SOLVER_OPTIONS,
        f".save v({node})",
        ".control",
        "set num_threads=1",
        *control,
        f"wrdata {name}.txt v({node})",
        ".endc",
        ".end",
        "",
    ])


def staircase(runner, corner, steps, node, divide, periods, settle, name, label, vdd=None, temp=None,
              stop_above=None, beyond=0, whole=False):
    """Frequency of `node` at each (band, vtest) step of one test-mode run.

    Each step settles (FIRST_SETTLE for the first) and is read over its first
    whole `periods` periods, from rising or from falling edges. With
    `stop_above` (a frequency of the VCO divided by `divide`) the run ends
    `beyond` steps after the first reading above it, and only the steps
    simulated are returned. The run holds the test-mode top level, or the
    whole macro with `whole`, at the corner or at `vdd` and `temp`.
    """
    if vdd is None:
        vdd = corner.vdd
    preamble = corner.preamble(vdd, temp) if whole else test_mode_preamble(corner, vdd, temp)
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
    if stop_above is None:
        control = [f"tran 5p {start:.6e} 0 {MAX_STEP}"]
    else:
        control = stop_control(node, vdd, reads, periods, stop_above, beyond)
    view = "whole macro" if whole else "test-mode top level"
    runner.run(name, staircase_deck(preamble, vdd, schedule, node, name, control, whole), label=label,
               may_fail=STOP_MEASURES if stop_above is not None else (),
               expect=f"{len(steps)} readings in up to {start * 1e9:.0f} ns of the {view}")
    time, (signal,) = measure.read_wrdata(runner.folder / f"{name}.txt", 1)
    rising = measure.crossings(time, signal, vdd / 2)
    falling = measure.crossings(time, signal, vdd / 2, rising=False)
    freqs = []
    for (band, vtest), (begin, end) in zip(steps, reads):
        if end > time[-1]:
            if stop_above is None or not freqs:
                raise SimulationError(f"{name}: the run ended at {time[-1] * 1e9:.1f} ns, "
                                      f"before the reading at band {band}, vtest {vtest:g} V")
            break
        inside = lambda edges: edges[(edges > begin) & (edges <= end)]
        span = measure.first_whole_periods(inside(rising), inside(falling), periods)
        if span is None:
            raise SimulationError(f"{name}: no {periods} whole periods of {node} at band {band}, "
                                  f"vtest {vtest:g} V between {begin * 1e9:.1f} and {end * 1e9:.1f} ns")
        freqs.append(measure.frequency_hz(span))
    return freqs


LOCK_SAVES = ("v(div_out)", "v(ref_clk)", "v(xpll.vctrl)", "v(xpll.rst_div)", "i(vdd)", "v(xpll.vtune)",
              "v(xpll.ref)")


def lock_deck(preamble, vdd, band, test_en_fall, stop, name, saves=LOCK_SAVES, options=SOLVER_OPTIONS,
              max_step=None):
    """Locked run: test_en falls, the release sequencer frees the loop.

    The run writes `saves` to NAME.txt; the lock bench reads LOCK_SAVES, the
    reference at the PFD's input (xpll.ref) last.
    """
    stimulus = Stimulus(band=band, vtest=vdd / 2, test_en_fall=test_en_fall)
    vectors = " ".join(saves)
    return "\n".join([
        f"* tulsyn whole loop, band {band}",
        preamble,
        stimulus.lines(vdd),
        start_state(vdd),
        options,
        f".save {vectors}",
        ".control",
        "set num_threads=1",
        f"tran 5p {stop:.4e} 0 {max_step or MAX_STEP}",
        f"wrdata {name}.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


def release_time(time, rst_div, vdd):
    falls = measure.crossings(time, rst_div, vdd / 2, rising=False)
    if falls.size == 0:
        raise SimulationError("the dividers were never released")
    return float(falls[-1])


def tuning_curve(runner, corner, band, label, highest_hz, levels=CURVE_LEVELS):
    """VCO frequency against vtest in one band, from the divider's clock.

    The levels rise, and the run ends one level after the first reading above
    `highest_hz`, the highest frequency that the bench reads on the curve.
    """
    steps = [(band, level) for level in levels]
    freqs = staircase(runner, corner, steps, "xpll.clk_div", 1, CURVE_PERIODS, LEVEL_SETTLE,
                      f"curve_b{band}", label, stop_above=highest_hz, beyond=1)
    return list(levels[:len(freqs)]), freqs


def locked_curve(runner, corner, band, label="curve", highest_hz=VCO_HZ):
    """Tuning curve at the corner and the control voltage at which it reaches 1 GHz."""
    levels, freqs = tuning_curve(runner, corner, band, label, highest_hz)
    print("curve: " + ", ".join(f"{level:.2f} V {hz / 1e6:.2f} MHz" for level, hz in zip(levels, freqs)),
          flush=True)
    locked = measure.voltage_for_frequency(levels, freqs, VCO_HZ)
    if locked is None:
        raise SimulationError("the VCO cannot reach 1 GHz on the rising part of its curve "
                              f"from {levels[0]:g} to {levels[-1]:g} V")
    return levels, freqs, locked
