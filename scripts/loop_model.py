"""Loop model runs: parameter file, Verilator build, run and figures."""

import hashlib
import math
import os
import resource
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from scripts import measure

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "tulsyn_loop.sv", ROOT / "model" / "tulsyn_loop_tb.sv"]
INCLUDE = ROOT / "model"
TOP = "tulsyn_loop_tb"

REF_HZ = 25e6
DIVIDE = 40


class ModelError(RuntimeError):
    """A model build or run that failed, or a record that it did not write."""


def write_params(path, params, title):
    """Write `params` as 'name value' lines under a title comment."""
    lines = [f"# {line}" for line in title.splitlines()]
    for name, value in params.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number: {value!r}")
        lines.append(f"{name} {value:.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def _run(command, cwd, what):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-15:])
        raise ModelError(f"{what} failed (exit {result.returncode}):\n{tail}")
    return result.stdout, cpu


# The model is built once by `make model` before the benches run, and every
# bench runs that binary. The build keeps a digest of the sources beside it, so
# a bench never runs a model older than its sources.
BUILT_FOLDER = ROOT / "build" / "model"
BUILT = BUILT_FOLDER / "model_obj" / TOP
DIGEST = BUILT_FOLDER / "sources.sha256"


def sources_digest():
    """Digest of every file in model/, the include files with the sources."""
    digest = hashlib.sha256()
    for path in sorted((ROOT / "model").iterdir()):
        if path.is_file():
            digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def built():
    """The binary that `make model` built, checked against the sources' digest."""
    if not BUILT.exists() or not DIGEST.exists():
        raise ModelError(f"there is no model in {BUILT_FOLDER}: run `make model` first")
    if DIGEST.read_text().strip() != sources_digest():
        raise ModelError(f"the model in {BUILT_FOLDER} was built from other sources: run `make model` again")
    return BUILT


def build_once():
    """Build the model for every bench, with its sources' digest (`make model`)."""
    binary = build(BUILT_FOLDER)
    DIGEST.write_text(sources_digest() + "\n")
    return binary


def build(folder):
    """Build the model and its run bench from source in `folder`; returns the binary."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    objects = folder / "model_obj"
    command = ["verilator", "--binary", "--timing", "-j", "1", "--top-module", TOP, f"-I{INCLUDE}",
               "-Mdir", str(objects), "-o", TOP, *map(str, SOURCES)]
    started = time.monotonic()
    try:
        _, cpu = _run(command, folder, "verilator build of the loop model")
    except FileNotFoundError:
        raise ModelError("verilator is not on PATH") from None
    binary = objects / TOP
    if not binary.exists():
        raise ModelError(f"the model build wrote no {binary}")
    print(f"model build: {cpu:.1f} s CPU, {time.monotonic() - started:.1f} s wall", flush=True)
    return binary


@dataclass
class Record:
    """What one model run wrote: edges, release and optional samples."""
    ref: np.ndarray
    ref_vctrl: np.ndarray
    div: np.ndarray
    release: float
    end: float
    samples: np.ndarray = field(default=None)


def read_edges(path):
    ref, ref_vctrl, div, release, end = [], [], [], [], None
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        try:
            if words[0] == "ref" and len(words) == 3:
                ref.append(float(words[1]))
                ref_vctrl.append(float(words[2]))
            elif words[0] == "div" and len(words) == 2:
                div.append(float(words[1]))
            elif words[0] == "release" and len(words) == 2:
                release.append(float(words[1]))
            elif words[0] == "end" and len(words) == 2:
                end = float(words[1])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ModelError(f"{path} line {number} is not an edge record: {line!r}") from None
    if end is None:
        raise ModelError(f"{path} has no end record, so the run did not finish")
    if not release:
        raise ModelError(f"{path} has no release record")
    return Record(np.array(ref), np.array(ref_vctrl), np.array(div), release[-1], end)


def run(binary, folder, params_path, band, name="model", samples=False, **settings):
    """Run the model bench; settings become plusargs (stop_s, record_s, ...)."""
    folder = Path(folder)
    edges = folder / f"{name}_edges.txt"
    sample_path = folder / f"{name}_samples.txt"
    for stale in (edges, sample_path):
        stale.unlink(missing_ok=True)
    command = [str(binary), f"+params={Path(params_path).resolve()}", f"+band={band}", f"+edges={edges}"]
    if samples:
        command.append(f"+samples={sample_path}")
    command += [f"+{key}={value:.12g}" for key, value in settings.items()]
    started = time.monotonic()
    _, cpu = _run(command, folder, f"loop model run {name}")
    record = read_edges(edges)
    if samples:
        try:
            record.samples = np.loadtxt(sample_path, ndmin=2)
        except (OSError, ValueError) as error:
            raise ModelError(f"cannot read the samples {sample_path}: {error}") from None
        if record.samples.shape[1] != 4 or record.samples.shape[0] < 16:
            raise ModelError(f"{sample_path} does not hold four columns of enough samples")
    print(f"{name}: {cpu:.2f} s CPU, {time.monotonic() - started:.2f} s wall", flush=True)
    return record


def lock_figures(record, run_after_release, ref_hz=REF_HZ):
    """Lock time, mean error and final vctrl, measured as on the transistor run."""
    end = record.release + run_after_release
    if end > record.end:
        raise ModelError("the model run ends before release plus the run length")
    edges = record.div[(record.div > record.release) & (record.div <= end)]
    try:
        error = measure.mean_error_ppm(edges, ref_hz)
        locked_after = measure.lock_time(edges, ref_hz, start=record.release)
    except measure.MeasurementError as problem:
        raise ModelError(f"the model's divider edges give no lock figures: {problem}") from None
    last = (record.ref > end - 10 / ref_hz) & (record.ref <= end)
    if np.count_nonzero(last) < 10:
        raise ModelError("the model run has fewer than 10 reference edges before its end")
    if not np.all(np.isfinite(record.ref_vctrl[last])):
        raise ModelError("the model's control voltage is not finite at the end of the run")
    return error, locked_after, float(np.mean(record.ref_vctrl[last]))


def spur_dbc(samples, ref_hz=REF_HZ):
    """Larger 25 MHz sideband of the VCO's output against its carrier, from the model's phase.

    The samples must cover a whole number of reference periods on a uniform
    grid. The carrier's frequency, from the phase's growth over whole periods,
    is removed before the output exp(j 2 pi phase) is projected on the carrier
    and both sidebands.
    """
    if not np.all(np.isfinite(samples[:, :2])):
        raise ModelError("the phase samples hold a value that is not finite")
    time_s, cycles = samples[:, 0], samples[:, 1]
    step = np.diff(time_s)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * np.mean(step):
        raise ModelError("the phase samples are not on a uniform grid")
    span = time_s[-1] - time_s[0] + np.mean(step)
    periods = span * ref_hz
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ModelError(f"the phase samples cover {periods:.4f} reference periods, not a whole number")
    # Carrier from whole-period differences, which a periodic phase does not bias
    per_period = int(round(len(cycles) / round(periods)))
    slope = np.mean(cycles[per_period:] - cycles[:-per_period]) / (per_period * np.mean(step))
    excess = cycles - slope * (time_s - time_s[0])
    excess -= np.mean(excess)
    output = np.exp(2j * np.pi * excess)
    angle = 2 * np.pi * ref_hz * (time_s - time_s[0])
    carrier = abs(np.mean(output))
    upper = abs(np.mean(output * np.exp(-1j * angle)))
    lower = abs(np.mean(output * np.exp(1j * angle)))
    return 20 * math.log10(max(upper, lower) / carrier)


def static_offset_s(record, settle_s):
    """Mean time by which the reference edge leads the divider's edge after settle_s."""
    try:
        return measure.divider_lag_s(record.ref, record.div, record.release + settle_s, math.inf)
    except measure.MeasurementError:
        raise ModelError("no divider edges after the settling time") from None


# Transistor lock bench's start: test_en falls at 30 ns, reference edges from 2 ns
TEST_EN_FALL = 30e-9
REF_DELAY = 2e-9

# A locked run settles for 40 us, about 60 time constants of the slowest
# closed-loop pole, and then records 8 reference periods at 10 ps.
SPUR_SETTLE = 40e-6
SPUR_PERIODS = 8
SPUR_SAMPLE = 10e-12


# The lock run records its last 1.2 us, which holds the last microsecond
# after release plus 3 us.
LOCK_RECORD = 1.2e-6


def lock_run(binary, folder, params_path, code, vdd, run_after_release, name="model_lock"):
    """The lock bench's run on the model: vctrl at vdd/2, synchronous release."""
    stop = TEST_EN_FALL + 4 / REF_HZ + run_after_release
    count = int(round(LOCK_RECORD / SPUR_SAMPLE))
    return run(binary, folder, params_path, code, name=name, samples=True, stop_s=stop + SPUR_SAMPLE,
               vtest=vdd / 2, test_en_fall_s=TEST_EN_FALL, ref_delay_s=REF_DELAY,
               record_s=stop - LOCK_RECORD, sample_s=SPUR_SAMPLE, sample_count=count)


def spur_run(binary, folder, params_path, code, vdd, name="model_spur"):
    """A locked run to steady state with the VCO's phase recorded over whole reference periods."""
    count = int(round(SPUR_PERIODS / REF_HZ / SPUR_SAMPLE))
    stop = SPUR_SETTLE + SPUR_PERIODS / REF_HZ + SPUR_SAMPLE
    record = run(binary, folder, params_path, code, name=name, samples=True, stop_s=stop, vtest=vdd / 2,
                 test_en_fall_s=TEST_EN_FALL, ref_delay_s=REF_DELAY, record_s=SPUR_SETTLE,
                 sample_s=SPUR_SAMPLE, sample_count=count)
    return record, spur_dbc(record.samples)
