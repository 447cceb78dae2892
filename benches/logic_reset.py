"""Reset test of the control logic in Icarus."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

SOURCES = ["rtl/tulsyn_ctrl.sv", "rtl/tb/tulsyn_ctrl_reset_tb.sv"]
SUMMARY = re.compile(r"^reset test done, (\d+) unknown output bits in all$")


def fail(message):
    print(f"logic_reset: {message}")
    sys.exit(1)


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        fail("SIGNOFF_DIR is not set")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")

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
