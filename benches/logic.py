"""Self-checking testbench of the control logic around the loop model."""

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.command_bench import CommandBench  # noqa: E402

SOURCES = ["rtl/tulsyn_ctrl.sv", "model/tulsyn_loop.sv", "rtl/tb/tulsyn_ctrl_tb.sv"]
PARAMS = ROOT / "tests" / "cases" / "loop_typical.params"
TOP = "tulsyn_ctrl_tb"
SUMMARY = re.compile(r"^testbench: done at [\d.]+ us with (\d+) failures$")

BENCH = CommandBench("logic")
fail = BENCH.fail


def main():
    folder = BENCH.start(tools=("verilator",), files=[ROOT / source for source in SOURCES] + [PARAMS])

    # Build
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    print(f"logic: building {TOP} with Verilator", flush=True)
    start = time.monotonic()
    build = subprocess.run(["verilator", "--binary", "--timing", "-j", "1", "-Wno-fatal",
                            "--top-module", TOP, f"-I{ROOT / 'model'}", "-Mdir", str(objects),
                            *[str(ROOT / source) for source in SOURCES]],
                           cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    warnings = len(re.findall(r"^%Warning", build.stderr, re.MULTILINE))
    print(f"logic: build finished in {time.monotonic() - start:.0f} s with {warnings} warnings")
    binary = objects / f"V{TOP}"
    if build.returncode != 0 or not binary.is_file():
        sys.stdout.write(build.stderr[-3000:])
        fail(f"the build failed with exit code {build.returncode}")

    # Run and read the checks
    print(f"logic: running with +params={PARAMS}", flush=True)
    run = subprocess.run([str(binary), f"+params={PARAMS}"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    failures = None
    failed_checks = 0
    for line in run.stdout.splitlines():
        print(f"  {line}")
        if line.startswith("check ") and line.endswith(": FAIL"):
            failed_checks += 1
        match = SUMMARY.match(line)
        if match:
            failures = int(match.group(1))
    if run.returncode != 0:
        sys.stdout.write(run.stderr[-3000:])
        fail(f"the run failed with exit code {run.returncode}")
    if failures is None:
        fail("the testbench printed no summary line")
    if failures != failed_checks:
        fail(f"the summary gives {failures} failures but {failed_checks} checks failed")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
