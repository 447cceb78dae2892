"""Long records of the loop model at a corner."""

import datetime
import hashlib
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from scripts import blocks, loop_model, measure, pll
from scripts.records import (CODES, DONE, LOCK_LIMIT_PPM, RUN_AFTER_RELEASE, SPUR_LOCK_PPM, STEP_AT, STEP_PPM,
                             STEP_TOLERANCE_PPM, STEP_WATCH)
from scripts.spice import ROOT, Corner, Runner

# Files that the records read
# The decks include the top level and the PFD's bench from the tree while the bench runs, so
# the digest is taken again at the end to show that none of them changed in between.
SOURCE_FILES = ("benches/model_records.py", "scripts/__init__.py", "scripts/blocks.py", "scripts/loop_model.py",
                "scripts/measure.py", "scripts/pll.py", "scripts/records.py", "scripts/spice.py", "scripts/trim.py",
                "model/tulsyn_loop.sv", "model/tulsyn_loop_params.svh", "model/tulsyn_loop_tb.sv", "spice/tulsyn.sp",
                "benches/pfd_tb.sp")


def files_digest():
    """Digest of the files that the records read, the corner's netlist among them."""
    digest = hashlib.sha256()
    for name in SOURCE_FILES:
        digest.update(name.encode() + b"\0" + (ROOT / name).read_bytes() + b"\0")
    digest.update(b"netlist\0" + Path(os.environ["SIGNOFF_NETLIST"]).read_bytes())
    return digest.hexdigest()[:12]


def sources():
    """Commit of the sources that run, and whether the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError):
        return f"sources: no git checkout, files {files_digest()}"
    state = "with uncommitted changes" if status.strip() else "clean"
    return f"sources: commit {commit}, tree {state}, files {files_digest()}"


def lock_point_v(params, code):
    """Control voltage at which the model's band line reaches 1 GHz."""
    f0 = params[f"band_{code}_hz"]
    kvco = params[f"band_{code}_kvco_hz_per_v"]
    return params["band_v"] + (pll.VCO_HZ - f0) / kvco


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def lock_record(binary, folder, params_path, code, vdd, prefix, name, what):
    """One 3 us lock run from vdd/2; prints its figures and returns the final error."""
    record = loop_model.lock_run(binary, folder, params_path, code, vdd, RUN_AFTER_RELEASE, name=name)
    error, locked_after, final_vctrl = loop_model.lock_figures(record, RUN_AFTER_RELEASE)
    figure(f"{prefix}_final_error_ppm", error, 2)
    figure(f"{prefix}_final_vctrl_v", final_vctrl)
    figure(f"{prefix}_locked", 0 if locked_after is None else 1, 0)
    if locked_after is None:
        print(f"records: {what} is not locked within {RUN_AFTER_RELEASE * 1e6:g} us "
              f"(10-cycle error {error:+.1f} ppm at the end)", flush=True)
    else:
        figure(f"{prefix}_lock_time_us", locked_after * 1e6)
    return error


def residual_params(params, code, factor):
    """Parameters of a part whose band `code` runs `factor` times faster at every voltage."""
    scaled = dict(params)
    scaled[f"band_{code}_hz"] = params[f"band_{code}_hz"] * factor
    scaled[f"band_{code}_kvco_hz_per_v"] = params[f"band_{code}_kvco_hz_per_v"] * factor
    return scaled


def step_record(binary, folder, params_path, code, vdd, ppm, prefix):
    """Reference frequency step of `ppm` after STEP_AT in a locked loop."""
    record = loop_model.run(binary, folder, params_path, code, name=prefix, stop_s=STEP_AT + STEP_WATCH,
                            vtest=vdd / 2, test_en_fall_s=loop_model.TEST_EN_FALL,
                            ref_delay_s=loop_model.REF_DELAY, fstep_s=STEP_AT, fstep_ppm=ppm)
    stepped = record.ref[record.ref >= STEP_AT]
    if stepped.size < 2:
        raise loop_model.ModelError(f"{prefix}: the run has no reference edge after the step")
    step_edge = stepped[0]
    period = float(np.median(np.diff(stepped)))
    if abs(1 / (period * loop_model.REF_HZ) - 1 - ppm * 1e-6) > 0.05 * abs(ppm) * 1e-6:
        raise loop_model.ModelError(f"{prefix}: the reference after the step is not {ppm:+g} ppm off")
    new_hz = loop_model.REF_HZ * (1 + ppm * 1e-6)

    # Error before the step, against the old frequency
    before = record.div[(record.div > record.release) & (record.div <= step_edge)]
    figure(f"{prefix}_before_error_ppm", measure.mean_error_ppm(before, loop_model.REF_HZ), 2)

    # Settling and overshoot against the new frequency, windows ending after the step
    edges = record.div[record.div > step_edge - 10.5 / loop_model.REF_HZ]
    ends, errors = measure.window_errors_ppm(edges, new_hz)
    after = errors[ends > step_edge] * np.sign(ppm)
    settled = measure.lock_time(edges, new_hz, tolerance_ppm=STEP_TOLERANCE_PPM, start=step_edge)
    figure(f"{prefix}_overshoot_ppm", float(np.max(after)), 2)
    figure(f"{prefix}_settled", 0 if settled is None else 1, 0)
    if settled is None:
        print(f"records: {prefix} is still outside {STEP_TOLERANCE_PPM:g} ppm of the new frequency "
              f"{STEP_WATCH * 1e6:g} us after the step", flush=True)
    else:
        figure(f"{prefix}_settle_us", settled * 1e6)


def spur_record(binary, folder, params_path, code, vdd):
    record, spur = loop_model.spur_run(binary, folder, params_path, code, vdd, name=f"spur_band{code}")
    error = measure.mean_error_ppm(record.div[record.div > record.release], loop_model.REF_HZ)
    if abs(error) > SPUR_LOCK_PPM:
        print(f"records: band {code} is still {error:+.1f} ppm off at the end of its spur run, "
              f"so it has no spur figure", flush=True)
        figure(f"band{code}_spur_locked", 0, 0)
        return
    figure(f"band{code}_spur_locked", 1, 0)
    figure(f"band{code}_ref_spur_dbc", spur, 2)


def main():
    started = time.monotonic()
    corner = Corner.from_env()
    runner = Runner(corner.folder)
    folder = corner.folder

    # Model build before the block runs, so the sources are read once at the start
    binary = loop_model.build(folder)
    print(sources(), flush=True)
    print(f"started: {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC", flush=True)

    # Trim and the trim residual
    result = pll.trim_part(runner, corner)
    code = result.code
    readings = result.readings
    steps = [abs(readings[c] / readings[c - 1] - 1) for c in readings if c - 1 in readings]
    half_step = max(steps) / 2 if steps else 0.0
    residual = readings[code] / pll.REF_HZ - 1
    figure("trim_code", code, 0)
    figure("trim_out_of_range", int(result.out_of_range), 0)
    figure("trim_residual_pct", residual * 100, 3)
    figure("half_step_pct", half_step * 100, 3)

    # Block runs for every band
    # The other bands are read one code a run. A staircase of five codes or more sums its end
    # time a few e-21 s past the stop time written into its deck, and then rejects its own last
    # reading.
    params = blocks.model_params(runner, corner, [code])
    for other in CODES:
        if other != code:
            (hz, kvco), = blocks.band_table(runner, corner, [other], label=f"bands_{other}").values()
            params[f"band_{other}_hz"] = hz
            params[f"band_{other}_kvco_hz_per_v"] = kvco
    params_path = folder / "loop.params"
    loop_model.write_params(params_path, params,
                            f"tulsyn loop parameters at {corner.name}, bands 0 to 7, "
                            f"written by benches/model_records.py from the block runs beside this file")
    print("cpu: " + ", ".join(f"{key} {seconds:.0f} s" for key, seconds in runner.cpu_seconds.items()),
          flush=True)

    model_before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Lock from every band
    reachable = []
    for band in CODES:
        point = lock_point_v(params, band)
        figure(f"band{band}_lock_point_v", point)
        if 0 <= point <= corner.vdd:
            reachable.append(band)
        else:
            print(f"records: band {band} reaches 1 GHz only at {point:.3f} V on the model's band line, "
                  f"outside 0 to {corner.vdd:g} V, so it cannot lock", flush=True)
        print(f"records: lock run in band {band}", flush=True)
        lock_record(binary, folder, params_path, band, corner.vdd, f"band{band}", f"lock_band{band}",
                    f"band {band}")

    # Both ends of the trim residual
    for label, sign in (("fast", 1), ("slow", -1)):
        factor = (1 + sign * half_step) / (1 + residual)
        part = residual_params(params, code, factor)
        part_path = folder / f"residual_{label}.params"
        loop_model.write_params(part_path, part,
                                f"tulsyn loop parameters at {corner.name}, band {code} scaled by {factor:.6f} "
                                f"for a part whose trimmed code reads half a band step {label}, "
                                f"written by benches/model_records.py")
        point = lock_point_v(part, code)
        print(f"records: residual {label}, band {code} scaled by {factor:.5f}, "
              f"locks at {point:.4f} V", flush=True)
        figure(f"residual_{label}_lock_point_v", point)
        figure(f"residual_{label}_start_gap_mv", (point - corner.vdd / 2) * 1e3, 1)
        error = lock_record(binary, folder, part_path, code, corner.vdd, f"residual_{label}",
                            f"lock_residual_{label}", f"the part half a step {label}")
        figure(f"residual_{label}_within_limit", int(abs(error) <= LOCK_LIMIT_PPM), 0)

    # Reference frequency step
    for label, ppm in (("up", STEP_PPM), ("down", -STEP_PPM)):
        print(f"records: reference step of {ppm:+g} ppm at {STEP_AT * 1e6:g} us in band {code}", flush=True)
        step_record(binary, folder, params_path, code, corner.vdd, ppm, f"step_{label}")

    # Reference spur in every band that can lock
    for band in reachable:
        print(f"records: spur run in band {band}", flush=True)
        spur_record(binary, folder, params_path, band, corner.vdd)

    # Cost
    model_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    model_cpu = (model_after.ru_utime - model_before.ru_utime) + (model_after.ru_stime - model_before.ru_stime)
    own = resource.getrusage(resource.RUSAGE_SELF)
    total = model_after.ru_utime + model_after.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu: model runs {model_cpu:.0f} s", flush=True)
    figure("bench_cpu_min", total / 60, 2)
    figure("bench_wall_min", (time.monotonic() - started) / 60, 2)
    print(f"sources at the end: files {files_digest()}", flush=True)
    print(DONE, flush=True)


if __name__ == "__main__":
    main()
