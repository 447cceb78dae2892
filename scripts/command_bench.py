"""Set-up shared by the command benches that run no ngspice (logic, logic_reset, flow)."""

import os
import shutil
import sys
from pathlib import Path

from scripts.spice import report_cpu_at_exit


class CommandBench:
    """A bench's name for its messages, and the checks it makes before it runs."""

    def __init__(self, name):
        self.name = name

    def fail(self, message):
        """Print the reason with the bench's name and end with exit code 1."""
        print(f"{self.name}: {message}")
        sys.exit(1)

    def start(self, tools=(), files=(), variables=()):
        """Check the environment, tools and inputs, and return the run folder, created."""
        for name in ("SIGNOFF_DIR", *variables):
            if not os.environ.get(name):
                self.fail(f"{name} is not set")
        for tool in tools:
            if shutil.which(tool) is None:
                self.fail(f"{tool} is not on PATH")
        for path in files:
            if not Path(path).is_file():
                self.fail(f"{path} is missing")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        report_cpu_at_exit()
        return folder
