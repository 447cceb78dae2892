"""Loop model and its driver."""

import math
from pathlib import Path

import control
import numpy as np
import pytest
from scipy.special import jv

from scripts import loop_model
from scripts.loop_model import ModelError, Record

CASES = Path(__file__).parent / "cases"
FLAT = CASES / "model_flat_pump.params"
TYPICAL = CASES / "loop_typical.params"

REF_HZ = 25e6
PERIOD = 1 / REF_HZ
REF_DELAY = 2e-9
TEST_EN_FALL = 30e-9
RELEASE = 82e-9
FLAT_BAND = 3

# The flat pump locks within a few microseconds from the 1% start error of
# band 3, so the step comes 20 us after the first reference edge.
STEP_EDGE = 500
SHIFT_S = 100e-12
STEP_TOLERANCE = 0.08


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return loop_model.build(tmp_path_factory.mktemp("loop_model"))


def read_case(path):
    params = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and not words[0].startswith("#"):
            params[words[0]] = float(words[1])
    return params


def flat_params(**changes):
    params = read_case(FLAT)
    for index in range(int(params["pump_points"])):
        for name in ("up_on_a", "dn_on_a", "off_a"):
            if name in changes:
                params[f"{name}_{index}"] = changes[name]
    return params


def locked_run(binary, folder, params_path, name, stop_s, band=FLAT_BAND, **settings):
    return loop_model.run(binary, folder, params_path, band, name=name, stop_s=stop_s, vtest=0.9,
                          test_en_fall_s=TEST_EN_FALL, ref_delay_s=REF_DELAY, **settings)


# Linear loop

def closed_loop(params, icp, kvco):
    """T = L/(1+L) of the averaged loop, from the filter's own polynomials."""
    c1, r2, c2 = params["c1_f"], params["r2_ohm"], params["c2_f"]
    r3, c3 = params["r3_ohm"], params["c3_f"]
    zero = np.array([r2 * c2, 1.0])
    lag = np.array([r3 * c3, 1.0])
    buffer = np.array([1 / (2 * math.pi * params["buffer_pole_hz"]), 1.0])

    # Z = (1 + s R2 C2) / (s (C1 (1 + s R2 C2)(1 + s R3 C3) + C2 (1 + s R3 C3) + C3 (1 + s R2 C2)) (1 + s/wp))
    shunt = np.polyadd(np.polyadd(c1 * np.polymul(zero, lag), c2 * lag), c3 * zero)
    denominator = params["divide"] * np.polymul(np.polymul(shunt, buffer), [1.0, 0.0, 0.0])
    numerator = icp * kvco * zero
    return control.tf(numerator, np.polyadd(denominator, numerator))


def linear_step(params, icp, kvco, count):
    # Read the response half a period late, because the pump delivers each
    # period's charge at the edge, half a period ahead of the averaged current.
    grid = np.arange(2 * count + 2) * PERIOD / 2
    _, response = control.step_response(closed_loop(params, icp, kvco), grid)
    return response[1:2 * count:2]


@pytest.mark.parametrize("shift", [SHIFT_S, -SHIFT_S], ids=["later", "earlier"])
def test_step_response_follows_linear_loop(binary, tmp_path, shift):
    params = read_case(FLAT)
    step_time = REF_DELAY + STEP_EDGE * PERIOD
    record = locked_run(binary, tmp_path, FLAT, "step", step_time + 8e-6,
                        step_s=step_time - PERIOD / 2, shift_s=shift)

    # Deviation from the unshifted reference grid
    cycle = np.round((record.div - REF_DELAY) / PERIOD)
    deviation = record.div - (REF_DELAY + cycle * PERIOD)
    before = (record.div > step_time - 5e-6) & (record.div < step_time - PERIOD / 2)
    assert np.count_nonzero(before) > 100
    assert np.max(np.abs(deviation[before])) < 2e-12
    baseline = np.mean(deviation[before])

    # Divider edges from the step on
    after = record.div > step_time - PERIOD / 2
    index = cycle[after] - STEP_EDGE
    assert index[0] == 0 and np.all(np.diff(index) == 1) and index.size >= 195
    measured = (deviation[after] - baseline) / shift

    icp = params["up_on_a_0"]
    kvco = params[f"band_{FLAT_BAND}_kvco_hz_per_v"]
    expected = linear_step(params, icp, kvco, index.size)
    error = np.max(np.abs(measured - expected))
    print(f"step of {shift * 1e12:+.0f} ps: peak {measured.max():.3f}, largest error {error:.3f} of the step")
    assert error < STEP_TOLERANCE
    assert abs(np.mean(measured[-25:]) - 1) < 0.02

    # Show that the tolerance rejects a loop off by a factor of 2 or of the wrong sign
    wrong = {
        "Icp doubled": linear_step(params, 2 * icp, kvco, index.size),
        "Icp halved": linear_step(params, icp / 2, kvco, index.size),
        "Kvco doubled": linear_step(params, icp, 2 * kvco, index.size),
        "Kvco halved": linear_step(params, icp, kvco / 2, index.size),
        "sign swapped": -expected,
    }
    for label, response in wrong.items():
        assert np.max(np.abs(measured - response)) > 2 * STEP_TOLERANCE, label


# Static phase offset

def balanced_advance(up, dn, off, reset_pulse, period):
    """Advance of the reference over the divider at which a period's net charge is zero.

    The leg of the earlier edge runs alone for the advance, both legs for the
    reset pulse, and the off current for the rest of the period.
    """
    advance = -(up * reset_pulse + dn * reset_pulse + off * (period - 2 * reset_pulse)) / (up - off)
    if advance >= 0:
        return advance
    lag = (up * reset_pulse + dn * reset_pulse + off * (period - 2 * reset_pulse)) / (off - dn)
    return -lag


@pytest.mark.parametrize("up, dn, off", [
    (100e-6, -104e-6, 0.0),
    (106e-6, -100e-6, 0.0),
    (100e-6, -100e-6, 10e-9),
    (100e-6, -100e-6, -25e-9),
], ids=["dn-stronger", "up-stronger", "leak-in", "leak-out"])
def test_static_offset_of_mismatch_and_leakage(binary, tmp_path, up, dn, off):
    params = flat_params(up_on_a=up, dn_on_a=dn, off_a=off)
    path = tmp_path / "offset.params"
    loop_model.write_params(path, params, "Flat pump with mismatch or leakage")
    record = locked_run(binary, tmp_path, path, "offset", 30e-6)
    measured = loop_model.static_offset_s(record, 15e-6)
    expected = balanced_advance(up, dn, off, params["reset_pulse_s"], PERIOD)
    print(f"UP {up * 1e6:.0f} uA, DN {dn * 1e6:.0f} uA, off {off * 1e9:+.0f} nA: "
          f"advance {measured * 1e12:+.3f} ps, charge balance {expected * 1e12:+.3f} ps")
    assert abs(expected) > 3e-12
    assert measured == pytest.approx(expected, abs=0.03e-12)


@pytest.mark.parametrize("advance", [7e-12, -5e-12], ids=["reference-first", "divider-first"])
def test_static_offset_of_known_record(advance):
    ref = REF_DELAY + np.arange(400) * PERIOD
    div = ref[5:] + advance
    record = Record(ref=ref, ref_vctrl=np.full(ref.size, 0.8), div=div, release=RELEASE, end=ref[-1] + PERIOD)
    assert loop_model.static_offset_s(record, 1e-6) == pytest.approx(advance, abs=1e-18)
    with pytest.raises(ModelError):
        loop_model.static_offset_s(record, 20e-6)


def with_switch_charge(params, times, charges):
    params = dict(params)
    params["switch_points"] = len(times)
    for index, (at, charge) in enumerate(zip(times, charges)):
        params[f"switch_t_s_{index}"] = at
        params[f"switch_q_c_{index}"] = charge
    return params


@pytest.mark.parametrize("times, charges", [
    ([0.1e-9], [1e-15]),
    ([0.0, 0.3e-9, 5e-9, 30e-9], [-0.4e-15, 0.9e-15, -0.2e-15, -0.8e-15]),
], ids=["one-up-charge", "four-charges-net-down"])
def test_static_offset_of_switching_charge(binary, tmp_path, times, charges):
    # A net charge Q a period, added after each PFD event, is balanced by -Q / Icp of one leg alone
    params = with_switch_charge(flat_params(), times, charges)
    path = tmp_path / "switch.params"
    loop_model.write_params(path, params, "Flat pump with a switching charge")
    record = locked_run(binary, tmp_path, path, "switch", 30e-6)
    measured = loop_model.static_offset_s(record, 15e-6)
    expected = -sum(charges) / 100e-6
    print(f"switching charge {sum(charges) * 1e15:+.2f} fC: advance {measured * 1e12:+.3f} ps, "
          f"charge balance {expected * 1e12:+.3f} ps")
    assert measured == pytest.approx(expected, abs=0.03e-12)


def test_charge_balance_by_hand():
    # 4 uA more DN for 230 ps needs 9.2 ps of UP alone, and 6 uA more UP needs 13.8 ps of DN alone
    assert balanced_advance(100e-6, -104e-6, 0.0, 230e-12, PERIOD) == pytest.approx(9.2e-12, rel=1e-9)
    assert balanced_advance(106e-6, -100e-6, 0.0, 230e-12, PERIOD) == pytest.approx(-13.8e-12, rel=1e-9)
    assert balanced_advance(100e-6, -100e-6, 0.0, 230e-12, PERIOD) == 0.0


# Parameter file and band errors

def replace_line(name, line):
    def edit(text):
        lines = [line if words and words[0] == name else original
                 for original, words in ((original, original.split()) for original in text.splitlines())]
        assert lines != text.splitlines()
        return "\n".join(lines) + "\n"
    return edit


def drop_line(name):
    def edit(text):
        lines = [line for line in text.splitlines() if not line.split()[:1] == [name]]
        assert len(lines) < len(text.splitlines())
        return "\n".join(lines) + "\n"
    return edit


def append_line(line):
    return lambda text: text + line + "\n"


def bad(edit, label, band=FLAT_BAND):
    return pytest.param(edit, band, id=label)


@pytest.mark.parametrize("edit, band", [
    bad(replace_line("c1_f", "c1_f 1.3e-12x"), "c1-garbled"),
    bad(replace_line("c1_f", "c1_f"), "c1-no-value"),
    bad(append_line("r2_ohm 40e3"), "r2-twice"),
    bad(drop_line("r2_ohm"), "r2-missing"),
    bad(drop_line("band_3_kvco_hz_per_v"), "kvco-missing"),
    bad(replace_line("c2_f", "c2_f 0"), "c2-zero"),
    bad(replace_line("r3_ohm", "r3_ohm -27e3"), "r3-negative"),
    bad(replace_line("pump_v_1", "pump_v_1 0"), "pump-v-not-rising"),
    bad(lambda text: "", "empty"),
    bad(replace_line("c1_f", "c1_f 1.3.2e-12"), "c1-two-points"),
    bad(replace_line("up_on_a_1", "up_on_a_1 -"), "current-sign-only"),
    bad(drop_line("switch_points"), "switch-points-missing"),
    bad(replace_line("switch_points", "switch_points 1"), "switch-charge-missing"),
    bad(replace_line("switch_points", "switch_points 1.5"), "switch-points-fraction"),
    bad(replace_line("switch_points", "switch_points 257"), "switch-points-too-many"),
    bad(replace_line("switch_points", "switch_points 2\nswitch_t_s_0 1e-9\nswitch_q_c_0 1e-15\n"
                                      "switch_t_s_1 1e-9\nswitch_q_c_1 1e-15"), "switch-times-not-rising"),
    bad(replace_line("switch_points", "switch_points 1\nswitch_t_s_0 -1e-9\nswitch_q_c_0 1e-15"),
        "switch-time-negative"),
    bad(None, "band-5-missing", band=5),
    bad(None, "band-11", band=11),
])
def test_bad_parameters_fail(binary, tmp_path, edit, band):
    text = FLAT.read_text()
    path = tmp_path / "bad.params"
    path.write_text(edit(text) if edit else text)
    with pytest.raises(ModelError):
        locked_run(binary, tmp_path, path, "bad", 2e-6, band=band)


def test_missing_parameter_file_fails(binary, tmp_path):
    with pytest.raises(ModelError):
        locked_run(binary, tmp_path, tmp_path / "absent.params", "absent", 2e-6)


def test_unedited_flat_file_runs(binary, tmp_path):
    path = tmp_path / "copy.params"
    path.write_text(FLAT.read_text())
    record = locked_run(binary, tmp_path, path, "copy", 2e-6)
    assert record.div.size > 40


# VCO and divider in test mode

def free_run(binary, folder, band, vtest):
    # Keep test_en high for the whole run, so the divider counts the VCO at vtest
    return loop_model.run(binary, folder, TYPICAL, band, name=f"free_{band}", stop_s=2e-6, vtest=vtest,
                          test_en_fall_s=1.0, ref_delay_s=REF_DELAY)


def band_hz(params, band, vtest):
    return params[f"band_{band}_hz"] + params[f"band_{band}_kvco_hz_per_v"] * (vtest - params["band_v"])


@pytest.mark.parametrize("band", [0, 7])
def test_divider_counts_vco_in_test_mode(binary, tmp_path, band):
    params = read_case(TYPICAL)
    vtest = 0.6
    record = free_run(binary, tmp_path, band, vtest)
    expected_period = params["divide"] / band_hz(params, band, vtest)
    slope, _ = np.polyfit(np.arange(record.div.size), record.div, 1)
    print(f"band {band}: divided period {slope * 1e9:.6f} ns, expected {expected_period * 1e9:.6f} ns")
    assert record.div.size >= 40
    assert slope == pytest.approx(expected_period, rel=1e-7)

    # The count reaches N for the first edge, which leaves through the divider delay
    assert record.div[0] == pytest.approx(expected_period + params["divider_delay_s"], abs=1.5e-12)
    assert np.allclose(record.ref_vctrl, vtest, atol=1e-9)


def test_divider_edges_resolve_femtoseconds(binary, tmp_path):
    params = read_case(TYPICAL)
    vtest = 0.6
    record = free_run(binary, tmp_path, 4, vtest)
    period = params["divide"] / band_hz(params, 4, vtest)
    expected = (np.arange(record.div.size) + 1) * period + params["divider_delay_s"]
    error = np.max(np.abs(record.div - expected))
    print(f"largest edge error {error * 1e15:.1f} fs")
    assert error < 5e-15


# Spur from a phase record

SPUR_START = 40e-6
SPUR_STEP = 10e-12
SPUR_COUNT = int(round(8 / REF_HZ / SPUR_STEP))


def phase_record(excess_cycles, count=SPUR_COUNT, carrier_hz=1e9):
    time = SPUR_START + np.arange(count) * SPUR_STEP
    excess = excess_cycles(2 * np.pi * REF_HZ * (time - SPUR_START))
    cycles = carrier_hz * (time - SPUR_START) + 1234.0 + excess
    return np.column_stack([time, cycles, np.full(count, 0.8), np.full(count, 0.8)])


def sideband(order, beta1, phase1, beta2, phase2):
    """Line `order` of exp(j (beta1 sin(x + phase1) + beta2 sin(2 x + phase2))), by Jacobi-Anger."""
    total = 0j
    for second in range(-30, 31):
        first = order - 2 * second
        total += jv(first, beta1) * jv(second, beta2) * np.exp(1j * (first * phase1 + second * phase2))
    return abs(total)


def sideband_dbc(order, beta1, phase1, beta2, phase2):
    return 20 * math.log10(sideband(order, beta1, phase1, beta2, phase2) / sideband(0, beta1, phase1, beta2, phase2))


@pytest.mark.parametrize("beta", [0.01, 0.1, 0.5])
def test_spur_of_phase_modulation(beta):
    samples = phase_record(lambda x: beta / (2 * np.pi) * np.cos(x))
    expected = 20 * math.log10(jv(1, beta) / jv(0, beta))
    measured = loop_model.spur_dbc(samples)
    print(f"beta {beta}: {measured:.3f} dBc, J1/J0 {expected:.3f} dBc")
    assert measured == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("phase2, larger", [(0.0, 1), (math.pi, -1)], ids=["upper", "lower"])
def test_spur_takes_larger_sideband(phase2, larger):
    # A strong second harmonic of the phase makes the two sidebands 2.7 dB apart
    beta1, phase1, beta2 = 0.01, math.pi / 2, 0.3
    samples = phase_record(lambda x: (beta1 * np.sin(x + phase1) + beta2 * np.sin(2 * x + phase2)) / (2 * np.pi))
    expected = sideband_dbc(larger, beta1, phase1, beta2, phase2)
    smaller = sideband_dbc(-larger, beta1, phase1, beta2, phase2)
    measured = loop_model.spur_dbc(samples)
    print(f"sidebands {expected:.2f} and {smaller:.2f} dBc, measured {measured:.2f} dBc")
    assert expected - smaller > 2
    assert measured == pytest.approx(expected, abs=0.1)


def test_spur_does_not_depend_on_record_start():
    # The lower-sideband case above, recorded from a quarter period earlier
    beta1, beta2, start = 0.01, 0.3, -math.pi / 2
    phase1, phase2 = math.pi / 2 + start, math.pi + 2 * start
    samples = phase_record(lambda x: (beta1 * np.sin(x + phase1) + beta2 * np.sin(2 * x + phase2)) / (2 * np.pi))
    expected = max(sideband_dbc(order, beta1, phase1, beta2, phase2) for order in (1, -1))
    assert expected == pytest.approx(sideband_dbc(-1, beta1, math.pi / 2, beta2, math.pi), abs=1e-9)
    assert loop_model.spur_dbc(samples) == pytest.approx(expected, abs=0.1)


def test_spur_rejects_bad_records():
    samples = phase_record(lambda x: 0.01 * np.cos(x))
    loop_model.spur_dbc(samples)

    # Move one sample off the grid
    uneven = samples.copy()
    uneven[1000, 0] += 0.3 * SPUR_STEP
    with pytest.raises(ModelError):
        loop_model.spur_dbc(uneven)

    # Repeat a sample time
    repeated = samples.copy()
    repeated[1000, 0] = repeated[999, 0]
    with pytest.raises(ModelError):
        loop_model.spur_dbc(repeated)

    # Cover seven and a half reference periods
    with pytest.raises(ModelError):
        loop_model.spur_dbc(samples[:SPUR_COUNT * 15 // 16])

    # Cover less than one period
    with pytest.raises(ModelError):
        loop_model.spur_dbc(samples[:SPUR_COUNT // 16])


def test_spur_rejects_garbled_phase():
    samples = phase_record(lambda x: 0.01 * np.cos(x))
    samples[1000, 1] = np.nan
    with pytest.raises(ModelError):
        loop_model.spur_dbc(samples)


# Lock figures from an edge record

RUN = 3.01e-6
SLOW_PERIODS = 30
FIRST_DIV = RELEASE + 40.7e-9


def settling_record(final_ppm, slow_periods=SLOW_PERIODS, end=None):
    """Divider 2% slow for the first periods, then final_ppm off, and 1% slow after the run."""
    stop = RELEASE + RUN
    periods = [PERIOD * 1.02] * slow_periods
    edges = [FIRST_DIV]
    for period in periods:
        edges.append(edges[-1] + period)
    while edges[-1] + PERIOD <= stop:
        edges.append(edges[-1] + PERIOD / (1 + final_ppm * 1e-6))
    for _ in range(20):
        edges.append(edges[-1] + PERIOD * 1.01)
    cycles = np.arange(int((edges[-1] - REF_DELAY) / PERIOD) + 1)
    ref = REF_DELAY + cycles * PERIOD
    return Record(ref=ref, ref_vctrl=0.7 + 0.001 * cycles, div=np.array(edges), release=RELEASE,
                  end=edges[-1] + 1e-9 if end is None else end)


@pytest.mark.parametrize("final_ppm", [20.0, -35.0])
def test_lock_figures_of_known_record(final_ppm):
    record = settling_record(final_ppm)
    error, locked_after, vctrl = loop_model.lock_figures(record, RUN)

    # The first 10-cycle window free of slow periods ends 10 edges after the last slow one
    expected_lock = FIRST_DIV + SLOW_PERIODS * PERIOD * 1.02 + 10 * PERIOD / (1 + final_ppm * 1e-6) - RELEASE

    # Reference cycles 68 to 77 are the last 10 before release plus the run (3.092 us)
    expected_vctrl = 0.7 + 0.001 * np.mean(np.arange(68, 78))
    print(f"error {error:+.2f} ppm, lock {locked_after * 1e6:.4f} us, vctrl {vctrl:.4f} V")
    assert error == pytest.approx(final_ppm, abs=0.01)
    assert locked_after == pytest.approx(expected_lock, abs=1e-15)
    assert vctrl == pytest.approx(expected_vctrl, abs=1e-9)


def test_lock_figures_of_record_that_never_locks():
    record = settling_record(0.0, slow_periods=200)
    error, locked_after, _ = loop_model.lock_figures(record, RUN)
    assert locked_after is None
    assert error == pytest.approx((1 / 1.02 - 1) * 1e6, abs=0.1)


def test_lock_figures_reject_short_records():
    with pytest.raises(ModelError):
        loop_model.lock_figures(settling_record(20.0, end=RELEASE + RUN - 1e-9), RUN)

    record = settling_record(20.0)
    record.ref_vctrl = record.ref_vctrl[record.ref < RELEASE + RUN - 2e-6]
    record.ref = record.ref[record.ref < RELEASE + RUN - 2e-6]
    with pytest.raises(ModelError):
        loop_model.lock_figures(record, RUN)


def test_lock_figures_reject_garbled_vctrl():
    record = settling_record(20.0)
    record.ref_vctrl[72] = np.nan
    with pytest.raises(ModelError):
        loop_model.lock_figures(record, RUN)
