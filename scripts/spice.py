"""ngspice runs for the command benches."""

import atexit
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


# ngspice's last resort when direct Newton, gmin and source stepping all fail
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)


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


def report_cpu_at_exit():
    """Print the bench's CPU, its children's included, as its log's last line when it ends.

    Only a bench run by signoff (SIGNOFF_DIR set) reports, so tests print nothing.
    """
    if getattr(report_cpu_at_exit, "registered", False) or not os.environ.get("SIGNOFF_DIR"):
        return

    def report():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        total = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
        print(f"cpu: {total:.1f} s", flush=True)

    atexit.register(report)
    report_cpu_at_exit.registered = True


class Runner:
    """Runs decks in one folder and keeps their CPU time."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        report_cpu_at_exit()
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.cpu_seconds = {}

    def run(self, name, deck, label=None, may_fail=(), expect=""):
        """Run one deck; `may_fail` names measures that a search expects to miss.

        `expect` says what the run is and how long it takes, for the progress line.
        """
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        deck_path.write_text(deck)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        print(f"{name}: running at {corner or 'the given corner'}" + (f", {expect}" if expect else ""), flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        started = time.monotonic()
        # Decks read the project's root as $ROOT, as signoff gives it to its own decks
        environment = {"ROOT": str(ROOT)} | dict(os.environ)
        result = subprocess.run(["ngspice", "-b", deck_path.name, "-o", log_path.name],
                                cwd=self.folder, stdin=subprocess.DEVNULL, env=environment,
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
            if TRANSIENT_OP.search(line):
                raise SimulationError(f"the operating point failed and ngspice fell back to a transient "
                                      f"operating point ('{line.strip()}' in {log_path})")
        print(f"{name}: {cpu:.1f} s CPU, {time.monotonic() - started:.1f} s wall", flush=True)
        return log


def measured(log, name):
    """A .meas result from an ngspice log; a failed measure is an error."""
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
    if not match:
        raise SimulationError(f"measure {name} found no value")
    return float(match.group(1))
