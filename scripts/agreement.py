"""Locked voltage of the tuning curve against the whole loop."""

import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LIMIT_MV = 10.0


def figure(log, name):
    if not log.exists():
        raise SystemExit(f"agreement: {log} is missing; run `make test` first")
    match = re.search(rf"^{re.escape(name)} = ([-+0-9.eE]+)$", log.read_text(), re.MULTILINE)
    if not match:
        raise SystemExit(f"agreement: {log} prints no {name}")
    return float(match.group(1))


def main(run=Path("build/signoff/tulsyn/spec")):
    print("| Corner | Curve's locked voltage (loop) | Whole loop's final vctrl (lock) | Difference |")
    print("|---|---|---|---|")
    worst = 0.0
    for corner in CORNERS:
        curve = figure(run / "loop" / corner / "command.log", "locked_v")
        loop = figure(run / "lock" / corner / "command.log", "final_vctrl_v")
        difference = (curve - loop) * 1e3
        worst = max(worst, abs(difference))
        print(f"| {corner} | {curve:.4f} V | {loop:.4f} V | {difference:+.1f} mV |")
    print(f"agreement: largest difference {worst:.1f} mV against {LIMIT_MV:g} mV")
    return 0 if worst <= LIMIT_MV else 1


if __name__ == "__main__":
    sys.exit(main(*(Path(arg) for arg in sys.argv[1:])))
