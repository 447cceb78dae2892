"""ngspice runs for the command benches."""

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_env(cls):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER",
                                   "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(key)]
        if missing:
            raise SimulationError("run this bench through signoff: missing " + ", ".join(missing))
        return cls(
            name=os.environ["SIGNOFF_CORNER"],
            process=os.environ.get("SIGNOFF_PROCESS", ""),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
            seed=os.environ.get("SIGNOFF_SEED", ""),
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
        )

    def header_text(self, vdd=None, temp=None):
        """The corner's model header, with its supply and temperature replaced when given."""
        text = self.header.read_text()
        if temp is not None:
            text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", text)
            if count != 1:
                raise SimulationError("the header does not set .temp once")
        if vdd is not None:
            text, count = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
            if count != 1:
                raise SimulationError("the header does not set vdd once")
        return text

    def blocks(self, vdd=None, temp=None):
        """Header and the cells, the extracted pump among them."""
        return "\n".join([
            self.header_text(vdd, temp),
            f".include {self.netlist}",
        ])

    def preamble(self, vdd=None, temp=None):
        """Blocks and the top level, as the first lines of a deck."""
        return "\n".join([
            self.blocks(vdd, temp),
            f".include {ROOT / 'spice' / 'tulsyn.sp'}",
        ])


class Runner:
    """Runs decks in one folder and keeps their CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu_seconds = {}

    def run(self, name, deck, label=None, may_fail=()):
        """Run one deck; `may_fail` names measures that a search expects to miss."""
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        result = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                                cwd=self.folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        key = label or name
        self.cpu_seconds[key] = self.cpu_seconds.get(key, 0.0) + cpu
        log = log_path.read_text(errors="replace") if log_path.exists() else ""
        if result.returncode != 0:
            raise SimulationError(f"ngspice failed on {deck_path} (exit {result.returncode}); see {log_path}")
        expected = re.compile(r"^Error: measure\s+(" + "|".join(map(re.escape, may_fail)) + r")\s") if may_fail else None
        for line in log.splitlines():
            if expected and expected.match(line.strip()):
                continue
            if re.search(r"\berror\b|fatal|singular matrix|timestep too small", line, re.IGNORECASE):
                raise SimulationError(f"ngspice reported '{line.strip()}' in {log_path}")
        print(f"{name}: {cpu:.1f} s CPU, {time.monotonic() - started:.1f} s wall", flush=True)
        return log


def measured(log, name):
    """A .meas result from an ngspice log; a failed measure is an error."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"measure {name} found no value")
    return float(match.group(1))
