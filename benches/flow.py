"""Control logic through the stock OpenROAD flow."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.command_bench import CommandBench  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")

BENCH = CommandBench("flow")
fail = BENCH.fail


def last_number(path, pattern):
    if not path.is_file():
        fail(f"{path} is missing")
    found = re.findall(pattern, path.read_text(), re.MULTILINE)
    if not found:
        fail(f"no line matching '{pattern}' in {path}")
    return int(found[-1])


def make(flow_home, work, *targets, log=None):
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", *targets]
    if log is None:
        return subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            stream.write(line)
            if line.startswith("Running "):
                print(f"  {line.strip()}", flush=True)
        return process.wait(timeout=1800)


def main():
    folder = BENCH.start(tools=("make", "openroad", "yosys"), files=(CONFIG, STA_SCRIPT),
                         variables=("FLOW_HOME", "PDK_ROOT"))
    flow_home = os.environ["FLOW_HOME"]
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Read the flow's folders and corner views
    variables = {}
    query = make(flow_home, work, "print-RESULTS_DIR", "print-LOG_DIR", "print-REPORTS_DIR",
                 *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS))
    for line in query.stdout.splitlines():
        key, _, value = line.partition(": ")
        variables[key] = value.strip()
    for key in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR", *(f"{c.upper()}_LIB_FILES" for c in CORNERS)):
        if not variables.get(key):
            fail(f"the flow does not give {key}: {query.stderr.strip()}")
    results, logs, reports = (Path(variables[key]) for key in ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"))

    # Run the flow
    print(f"flow: running {flow_home}/Makefile in {work}", flush=True)
    start = time.monotonic()
    status = make(flow_home, work, log=work / "make.log")
    print(f"flow: make finished with exit code {status} after {time.monotonic() - start:.0f} s")
    if status != 0:
        fail(f"make failed, see {work / 'make.log'}")

    # Count routing and antenna violations
    route_log = logs / "5_2_route.log"
    drc = last_number(route_log, r"Number of violations = (\d+)")
    antenna = last_number(route_log, r"Found (\d+) pin violations")
    print(f"flow: {drc} detailed-route violations, {antenna} antenna pin violations")

    # Time the routed design one corner at a time
    sdc = results / "6_final.sdc"
    for path in (results / "6_final.odb", sdc, results / "6_final.spef"):
        if not path.is_file():
            fail(f"{path} is missing")
    if not re.search(r"set_timing_derate -early 0\.95", sdc.read_text()) or \
       not re.search(r"set_timing_derate -late 1\.05", sdc.read_text()):
        fail(f"{sdc} has lost the 5% derate")
    slacks = {}
    for corner in CORNERS:
        environment = dict(os.environ, TULSYN_ODB=str(results / "6_final.odb"),
                           TULSYN_LIB=variables[f"{corner.upper()}_LIB_FILES"],
                           TULSYN_SDC=str(sdc), TULSYN_SPEF=str(results / "6_final.spef"))
        log = work / f"sta_{corner}.log"
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                             env=environment, capture_output=True, text=True, timeout=300)
        log.write_text(run.stdout + run.stderr)
        if run.returncode != 0 or re.search(r"^\[ERROR", run.stdout, re.MULTILINE):
            fail(f"timing at {corner} failed, see {log}")
        found = dict(re.findall(r"^worst slack (max|min) (-?[\d.]+)$", run.stdout, re.MULTILINE))
        if set(found) != {"max", "min"}:
            fail(f"no setup or hold slack in {log}")
        setup, hold = float(found["max"]), float(found["min"])
        print(f"flow: {corner} corner, setup slack {setup:.3f} ns, hold slack {hold:.3f} ns")
        slacks[corner] = min(setup, hold)

    for corner in CORNERS:
        print(f"slack_{corner}_ns = {slacks[corner]:.4f}")
    print(f"violations = {drc + antenna}")


if __name__ == "__main__":
    main()
