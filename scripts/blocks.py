"""Block runs that give the loop model its parameters at a corner."""

import re
from pathlib import Path

import numpy as np

from scripts import loop_model, measure, pll
from scripts.spice import ROOT, SimulationError, measured

SUPPLIES = """Vdd vdd 0 {vdd:g}
Vss vss 0 0
Ibias 0 ibias 10u
Ven en 0 dc {vdd:g}
Xbias ibias en ib_cp ib_vco ib_ctrl vdd vss bias"""

PUMP_DECK = """* tulsyn pump current, {state}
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
{analysis}
.endc
.end
"""

PUMP_STATES = ("up", "dn", "off")

FILTER_DECK = """* tulsyn filter at {vlock:g} V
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
Cprobe vctrl 0 {probe:g}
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
let vcp_node = v(vcp)
let zero_node = v(xloop_filter.zero)
let vctrl_node = v(vctrl)
let vtune_node = v(vtune)
wrdata {name}.txt real(vcp_node) imag(vcp_node) real(zero_node) imag(zero_node) real(vctrl_node) imag(vctrl_node) real(vtune_node) imag(vtune_node)
.endc
.end
"""

DIVIDER_DECK = """* tulsyn divider delay from the release
{blocks}
Vdd vdd 0 {vdd:g}
Vss vss 0 0
Ibias ib 0 10u

* Reference through its source impedance, rising at 10 ns + k x 40 ns
Vref ref_src 0 pulse(0 {vdd:g} 10n 1n 1n 19n 40n)
Rref ref_src ref_clk 1k

* Enabled long before, test mode ends at 30 ns
Ven en 0 dc {vdd:g}
Vtest_en test_src 0 pwl(0 {vdd:g} 30n {vdd:g} 31n 0)
Rtest_en test_src test_en 1k

* Tank stand-in at {freq:g} Hz
Vtank_p tank_p 0 sin(0.75 0.3 {freq:g} 0 0 0)
Vtank_n tank_n 0 sin(0.75 0.3 {freq:g} 0 0 180)
Rtank_p tank_p lp 250
Rtank_n tank_n ln 250

* Reference and divider paths with the detector as their load
Xref_buf ref_clk ref vdd vss ref_buf
Xrelease ref en test_en rst_pfd rst_div vdd vss release
Xpfd ref div_out rst_pfd up upb dn dnb vdd vss pfd
Xvco_buf lp ln clk_div clk_out clk_out_b en vdd vss vco_buf
Xdiv5 clk_div rst_div div5_out vdd vss div5
Xdiv8 div5_out rst_div div_out vdd vss div8
Cout clk_out vss 50f
Cout_b clk_out_b vss 50f
Cpin div_out vss 20f
Cw_ref ref vss 8f
Cw_rst_pfd rst_pfd vss 6f
Cw_rst_div rst_div vss 10f
Cw_up up vss 25f
Cw_upb upb vss 25f
Cw_dn dn vss 25f
Cw_dnb dnb vss 25f
Cw_clk_div clk_div vss 10f
Cw_div5_out div5_out vss 5f
Cw_div_out div_out vss 12f
* Hold the sequencer in test mode, its test_en synchronizer included (whole-macro decks)
.ic v(xrelease.ready)={vdd:g} v(xrelease.ready_b)=0 v(xrelease.t1_b)=0 v(xrelease.t2_b)=0
{options}

.control
set num_threads=1
save v(ref) v(rst_div) v(div_out)
tran 5p 200n 0 20p
wrdata divider.txt v(ref) v(rst_div) v(div_out)
.endc
.end
"""

# Band table: each code at vdd/2 and one level below, since most parts lock
# below mid-rail; every level settles as the tuning curve's do.
BAND_STEP_V = 0.1


def pump_table(runner, corner, step=0.05):
    """Pump output current into the filter against its voltage, UP on, DN on and both off."""
    vdd = corner.vdd
    levels = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0), "off": (0, vdd, 0, vdd)}
    table = {}
    for state in PUMP_STATES:
        up, upb, dn, dnb = levels[state]
        analysis = f"dc Vout 0 {vdd:g} {step:g}\nwrdata pump_{state}.txt i(Vout)"
        deck = PUMP_DECK.format(state=state, blocks=corner.blocks(), supplies=SUPPLIES.format(vdd=vdd),
                                vout=vdd / 2, up=up, upb=upb, dn=dn, dnb=dnb, analysis=analysis)
        runner.run(f"pump_{state}", deck, label="pump")
        volts, (current,) = measure.read_wrdata(runner.folder / f"pump_{state}.txt", 1)
        table[state] = current
    if np.interp(vdd / 2, volts, table["up"]) <= 0 or np.interp(vdd / 2, volts, table["dn"]) >= 0:
        raise SimulationError("the pump's UP and DN currents at vdd/2 have the wrong sign")
    return volts, table


def pump_current(runner, corner, vout, direction):
    """Pump current at one output voltage with UP or DN held on."""
    vdd = corner.vdd
    up, upb, dn, dnb = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}[direction]
    analysis = "op\nlet iout = i(vout)\necho \"pump_current = $&iout\""
    deck = PUMP_DECK.format(state=direction, blocks=corner.blocks(), supplies=SUPPLIES.format(vdd=vdd),
                            vout=vout, up=up, upb=upb, dn=dn, dnb=dnb, analysis=analysis)
    log = runner.run(f"pump_{direction}", deck, label="pump")
    return measured(log, "pump_current")


def filter_response(runner, corner, vlock, code, probe=0.0, name="filter"):
    """AC response of the filter to a unit pump current: vcp, zero, vctrl and vtune.

    `probe` adds a capacitor on vctrl, so that R3 and C3 can be told apart.
    """
    bits = pll.code_bits(code)
    vdd = corner.vdd
    deck = FILTER_DECK.format(blocks=corner.blocks(), supplies=SUPPLIES.format(vdd=vdd), vlock=vlock,
                              half=vdd / 2, band0=vdd * bits[0], band1=vdd * bits[1], band2=vdd * bits[2],
                              probe=probe, name=name)
    runner.run(name, deck, label="filter")
    freq, columns = measure.read_wrdata(runner.folder / f"{name}.txt", 8)
    nodes = [columns[2 * index] + 1j * columns[2 * index + 1] for index in range(4)]
    return freq, dict(zip(("vcp", "zero", "vctrl", "vtune"), nodes))


# A known capacitor on vctrl tells R3 from C3: the control buffer's input
# is not a plain capacitance, so R3 C3 is read only up to 3 MHz, around the
# loop's crossover.
PROBE_F = 1e-12


def filter_values(freq, nodes, probed):
    """C1, R2, C2, R3, C3 and the control buffer's pole from the filter's AC response.

    With a unit current into vcp, R2 C2 and R3 C3 follow from the ratios of
    the node voltages, R3 from the change of R3 C3 with PROBE_F added on
    vctrl (`probed`), C1 and C2 from the current balance
    jw (C1 vcp + C2 zero + C3 vctrl) = 1 by least squares, and the buffer's
    pole from vtune/vctrl = a0 / (1 + jf/fp).
    """
    omega = 2 * np.pi * freq
    vcp, zero, vctrl, vtune = (nodes[key] for key in ("vcp", "zero", "vctrl", "vtune"))
    band = (freq >= 10e3) & (freq <= 3e6)

    # Time constants of the two branches
    def tau(high, low):
        return np.real((high - low) / (1j * omega * low))[band]

    tau2 = tau(vcp, zero)
    tau3 = tau(vcp, vctrl)
    tau3_probed = tau(probed["vcp"], probed["vctrl"])
    r3 = (np.median(tau3_probed) - np.median(tau3)) / PROBE_F
    if not r3 > 0:
        raise SimulationError("the probe capacitor on vctrl did not lengthen R3 C3")
    c3 = np.median(tau3) / r3

    # C1 and C2 from the current balance
    rows = 1j * omega[band, None] * np.stack([vcp[band], zero[band]], axis=1)
    rest = 1 - 1j * omega[band] * c3 * vctrl[band]
    weights = 1 / np.abs(rows).max(axis=1)
    system = np.concatenate([(rows * weights[:, None]).real, (rows * weights[:, None]).imag])
    target = np.concatenate([(rest * weights).real, (rest * weights).imag])
    (c1, c2), *_ = np.linalg.lstsq(system, target, rcond=None)

    # Buffer pole from the low-frequency gain and the phase
    inverse = 1 / (vtune / vctrl)
    gain = 1 / np.real(inverse[freq <= 100e3]).mean()
    pole_band = (freq >= 1e6) & (freq <= 30e6)
    pole = np.median(freq[pole_band] / (np.imag(inverse[pole_band]) * gain))

    values = {"c1_f": c1, "r2_ohm": np.median(tau2) / c2, "c2_f": c2,
              "r3_ohm": r3, "c3_f": c3, "buffer_pole_hz": pole}
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise SimulationError(f"the filter's {name} reads {value:g} from the AC response")
    spread = max(np.ptp(series) / np.median(series) for series in (tau2, tau3, tau3_probed))
    if spread > 0.05:
        raise SimulationError(f"the filter's branch time constants vary by {spread * 100:.1f} % up to 3 MHz")
    return {key: float(value) for key, value in values.items()}, float(gain)


def band_table(runner, corner, codes, label="bands"):
    """VCO frequency at vdd/2 and Kvco below it for each code, in test mode at the corner."""
    half = corner.vdd / 2
    steps = []
    for code in codes:
        steps += [(code, half), (code, half - BAND_STEP_V)]
    freqs = pll.staircase(runner, corner, steps, "xpll.clk_div", 1, pll.CURVE_PERIODS, pll.LEVEL_SETTLE,
                          label, label)
    table = {}
    for index, code in enumerate(codes):
        at_half, below = freqs[2 * index], freqs[2 * index + 1]
        kvco = measure.slope_per_volt(half - BAND_STEP_V, below, half, at_half)
        if kvco <= 0:
            raise SimulationError(f"band {code}: Kvco below vdd/2 reads {kvco:g} Hz/V")
        table[code] = (at_half, kvco)
        print(f"bands: code {code} {at_half / 1e6:.3f} MHz at {half:g} V, Kvco {kvco / 1e6:.2f} MHz/V",
              flush=True)
    return table


def reset_pulse_s(runner, corner):
    """PFD reset pulse into the pump with equal edges, from the PFD's own bench deck."""
    text = (ROOT / "benches" / "pfd_tb.sp").read_text()
    body, count = re.subn(r"(?m)^\.param offset=\S+", ".param offset=0", text.split("\n", 1)[1])
    if count != 1:
        raise SimulationError("the PFD deck does not set its offset once")
    deck = "\n".join(["* tulsyn PFD reset pulse for the loop model", corner.blocks(), body])
    log = runner.run("pfd", deck, label="pfd")
    return measured(log, "reset_pulse_ps") * 1e-12


SWITCH_DECK = """* tulsyn switching charge of the PFD into the pump at {vhold:g} V
{blocks}
vsupply vdd 0 {vdd:g}
vground vss 0 0
iref vdd ibias 10u
.param offset=0 edge=1n fine=2 last_ref=1 last_div=1 vhold={vhold:g}
{bias}
{pfd_pump}
{options}
.control
set num_threads=1
save i(vout) v(ref) v(div_out) v(up) v(dn)
tran 10p {stop:g} 0 10p
wrdata switch.txt i(vout) v(ref) v(div_out) v(up) v(dn)
.endc
.end
"""

# Charge bins after a PFD event: fine through the edges and the reset, coarser
# through the legs' recovery, then 1 ns to the end of the reference period.
SWITCH_BINS = np.concatenate([np.linspace(0, 2e-9, 80, endpoint=False), np.linspace(2e-9, 6e-9, 40, endpoint=False),
                              np.linspace(6e-9, 40e-9, 34, endpoint=False)])
# Cycles 3 and 4 of the deck must carry the same charge, as pfd_gain checks
SWITCH_SETTLED_C = 0.05e-15


def part_text(name):
    """A shared bench part from benches/parts, for a deck that the runner writes."""
    return (ROOT / "benches" / "parts" / name).read_text()


def switching_charge(runner, corner, vhold, pulse, volts, pump):
    """Charges that the switching adds to the pump's tables after each PFD event.

    The PFD drives the drawn pump with equal reference and divider edges, its
    output held at vhold, as pfd_gain does at offset 0. Over one reference
    period from the fourth reference edge at the PFD's input, the pump's
    current less the tables' current for the same ideal pulses (UP and DN on
    for the reset pulse from the edge, both off after it) is the switching
    charge; it is summed into SWITCH_BINS. Returns the bins' mid-times, their
    charges, and the transistors' and the tables' charge over the period.
    """
    period = 1 / pll.REF_HZ
    deck = SWITCH_DECK.format(blocks=corner.blocks(), vdd=corner.vdd, vhold=vhold,
                              bias=part_text("loaded_bias.sp"), pfd_pump=part_text("pfd_pump.sp"),
                              options=".options klu", stop=175e-9)
    runner.run("switch", deck, label="switching charge", expect="175 ns of the PFD into the pump")
    time, (current, ref, div_out, up, dn) = measure.read_wrdata(runner.folder / "switch.txt", 5)
    half = corner.vdd / 2
    ref_edges = measure.crossings(time, ref, half)
    div_edges = measure.crossings(time, div_out, half)
    if ref_edges.size < 5 or div_edges.size < 5:
        raise SimulationError("switching charge: the run holds fewer than five edges of each input")
    start = ref_edges[3]
    if abs(div_edges[3] - start) > 0.5e-12:
        raise SimulationError(f"switching charge: the fourth edges differ by {(div_edges[3] - start) * 1e12:.2f} ps")
    if start + period > time[-1]:
        raise SimulationError("switching charge: the run ends before one period after the fourth edge")

    # Charge of the transistors over cycles 3 and 4, which must agree
    def charge(first, last):
        grid = np.union1d(time[(time > first) & (time < last)], [first, last])
        return float(np.trapezoid(np.interp(grid, time, current), grid))

    settled = charge(start - period, start)
    whole = charge(start, start + period)
    if abs(whole - settled) > SWITCH_SETTLED_C:
        raise SimulationError(f"switching charge: cycle 3 carries {settled * 1e15:.3f} fC and cycle 4 "
                              f"{whole * 1e15:.3f} fC, so the pump has not settled")

    # Tables' current for the ideal pulses, on the model's piecewise-linear table
    both = (np.interp(vhold, volts, pump["up"]) + np.interp(vhold, volts, pump["dn"])
            - np.interp(vhold, volts, pump["off"]))
    off = float(np.interp(vhold, volts, pump["off"]))
    tables = both * pulse + off * (period - pulse)

    # Transistor charge less the tables' charge in each bin
    edges = np.append(SWITCH_BINS, period)
    charges = []
    for first, last in zip(edges[:-1], edges[1:]):
        ideal = both * max(0.0, min(last, pulse) - first) + off * max(0.0, last - max(first, pulse))
        charges.append(charge(start + first, start + last) - ideal)
    mids = (edges[:-1] + edges[1:]) / 2
    print(f"switching charge at {vhold:.3f} V: transistors {whole * 1e15:.3f} fC over the period, tables "
          f"{tables * 1e15:.3f} fC, added {sum(charges) * 1e15:.3f} fC", flush=True)
    return mids, np.array(charges), whole, tables


def divider_delay_s(runner, corner, freq=pll.VCO_HZ):
    """First divider edge after release, less N periods, from the releasing reference edge."""
    deck = DIVIDER_DECK.format(blocks=corner.blocks(), vdd=corner.vdd, freq=freq, options=pll.SOLVER_OPTIONS)
    runner.run("divider", deck, label="divider")
    time, (ref, rst_div, div_out) = measure.read_wrdata(runner.folder / "divider.txt", 3)
    half = corner.vdd / 2
    releases = measure.crossings(time, rst_div, half, rising=False)
    if releases.size == 0:
        raise SimulationError("divider: the dividers were never released")
    release = releases[-1]
    ref_edges = measure.crossings(time, ref, half)
    ref_edges = ref_edges[ref_edges <= release]
    div_edges = measure.crossings(time, div_out, half)
    div_edges = div_edges[div_edges > release]
    if ref_edges.size == 0 or div_edges.size == 0:
        raise SimulationError("divider: no reference edge before the release or no divider edge after it")
    delay = div_edges[0] - ref_edges[-1] - pll.DIVIDE / freq
    print(f"divider: released {(release - ref_edges[-1]) * 1e9:.3f} ns after the reference edge, "
          f"first edge {delay * 1e9:.3f} ns after N periods", flush=True)
    if not 0 < delay < 5e-9:
        raise SimulationError(f"divider: the first edge comes {delay * 1e9:.3f} ns after N periods")
    return float(delay)


def model_params(runner, corner, codes):
    """Every parameter of the loop model at the corner, for the band codes given."""
    bands = band_table(runner, corner, codes)
    volts, pump = pump_table(runner, corner)
    pulse = reset_pulse_s(runner, corner)
    delay = divider_delay_s(runner, corner)

    # Filter at the voltage where the first band reaches 1 GHz
    first_hz, first_kvco = bands[codes[0]]
    vlock = float(np.clip(corner.vdd / 2 + (pll.VCO_HZ - first_hz) / first_kvco, 0.5, 1.2))
    freq, nodes = filter_response(runner, corner, vlock, codes[0])
    _, probed = filter_response(runner, corner, vlock, codes[0], probe=PROBE_F, name="filter_probed")
    filter_params, buffer_gain = filter_values(freq, nodes, probed)
    print("filter: " + ", ".join(f"{key} {value:.4g}" for key, value in filter_params.items())
          + f", buffer gain {buffer_gain:.4f}", flush=True)
    print(f"pfd: reset pulse {pulse * 1e12:.1f} ps", flush=True)

    switch_t, switch_q, _, _ = switching_charge(runner, corner, vlock, pulse, volts, pump)

    params = {"vdd_v": corner.vdd, "ref_hz": pll.REF_HZ, "divide": pll.DIVIDE,
              "reset_pulse_s": pulse, "divider_delay_s": delay, **filter_params,
              "pump_points": len(volts)}
    for index, volt in enumerate(volts):
        params[f"pump_v_{index}"] = float(volt)
        params[f"up_on_a_{index}"] = float(pump["up"][index])
        params[f"dn_on_a_{index}"] = float(pump["dn"][index])
        params[f"off_a_{index}"] = float(pump["off"][index])
    params["switch_points"] = len(switch_t)
    for index, (at, charge) in enumerate(zip(switch_t, switch_q)):
        params[f"switch_t_s_{index}"] = float(at)
        params[f"switch_q_c_{index}"] = float(charge)
    params["band_v"] = corner.vdd / 2
    for code, (hz, kvco) in bands.items():
        params[f"band_{code}_hz"] = hz
        params[f"band_{code}_kvco_hz_per_v"] = kvco
    return params


def corner_model(runner, corner, codes, bench):
    """Block runs and the parameter file in the corner's folder, and the model that `make model` built."""
    params = model_params(runner, corner, codes)
    path = corner.folder / "loop.params"
    bands = ", ".join(str(code) for code in codes)
    loop_model.write_params(path, params, f"tulsyn loop parameters at {corner.name}, band {bands}, "
                                          f"written by {bench} from the block runs beside this file")
    return params, path, loop_model.built()
