"""Reset test of the control logic in Icarus."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts.command_bench import CommandBench  # noqa: E402

SOURCES = ["rtl/tulsyn_ctrl.sv", "rtl/tb/tulsyn_ctrl_reset_tb.sv"]
SUMMARY = re.compile(r"^reset test done, (\d+) unknown output bits in all$")

BENCH = CommandBench("logic_reset")
fail = BENCH.fail


def main():
    folder = BENCH.start(tools=("iverilog", "vvp"), files=SOURCES)

    # Compile
    image = folder / "tulsyn_ctrl_reset.vvp"
    print(f"logic_reset: compiling {' '.join(SOURCES)}")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES],
                           capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        fail(f"iverilog failed with exit code {build.returncode}")

    # Simulate and read the summary
    print("logic_reset: simulating")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    unknown = None
    for line in run.stdout.splitlines():
        print(f"  {line}")
        match = SUMMARY.match(line.strip())
        if match:
            unknown = int(match.group(1))
    if run.returncode != 0:
        fail(f"vvp failed with exit code {run.returncode}: {run.stderr.strip()}")
    if unknown is None:
        fail("the testbench printed no summary line")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
