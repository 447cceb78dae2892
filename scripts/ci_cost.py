"""CPU of every bench run of the last sign-off runs, from each run's own log."""

import argparse
import re
import sys
from pathlib import Path

# Last line of every deck (scripts/run_cpu.sh) and every command bench (scripts/spice.py)
CPU_LINE = re.compile(r"^cpu: ([0-9]+(?:\.[0-9]*)?) s$", re.MULTILINE)
LOG_NAMES = ("run.log", "command.log")


def runs(folder):
    """(configuration, bench, setting, log) of every bench run under a sign-off output folder."""
    for log in sorted(Path(folder).rglob("*.log")):
        if log.name not in LOG_NAMES:
            continue
        parts = log.relative_to(folder).parts
        if "spec" not in parts[:-1] or len(parts) < 4:
            continue
        at = parts.index("spec")
        if at + 4 != len(parts):
            continue
        where = " ".join(parts[:at])
        yield where, parts[at + 1], parts[at + 2], log


def cpu_seconds(log):
    """The run's CPU from its last cpu line, or None when it has none."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    return float(found[-1]) if found else None


def table(folder):
    rows, missing = [], []
    for where, bench, setting, log in runs(folder):
        seconds = cpu_seconds(log)
        if seconds is None:
            missing.append(log)
        else:
            rows.append((seconds, where, bench, setting))
    return sorted(rows, reverse=True), missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/signoff", help="sign-off output folder")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)
    if not folder.is_dir():
        print(f"ci_cost: there is no {folder}")
        return 1
    rows, missing = table(folder)
    if not rows:
        print(f"ci_cost: no bench run under {folder} has a cpu line")
        return 1

    # Print each run, most costly first
    print(f"CPU of each bench run under {folder}, from the run's own log, most costly first")
    print(f"{'CPU (s)':>9}  {'configuration':<28} {'bench':<22} setting")
    for seconds, where, bench, setting in rows:
        print(f"{seconds:9.1f}  {where:<28} {bench:<22} {setting}")

    # Sum by bench
    totals = {}
    for seconds, where, bench, _ in rows:
        key = (where, bench)
        count, total, longest = totals.get(key, (0, 0.0, 0.0))
        totals[key] = (count + 1, total + seconds, max(longest, seconds))
    print()
    print(f"{'CPU (s)':>9}  {'runs':>4}  {'longest (s)':>11}  configuration and bench")
    for (where, bench), (count, total, longest) in sorted(totals.items(), key=lambda item: -item[1][1]):
        print(f"{total:9.1f}  {count:4d}  {longest:11.1f}  {where} {bench}")
    everything = sum(row[0] for row in rows)
    print(f"bench runs: {len(rows)}, {everything:.0f} s of CPU ({everything / 60:.1f} core-minutes)")
    if missing:
        print(f"ci_cost: {len(missing)} runs have no cpu line, so their CPU is not counted above:")
        for log in missing:
            print(f"  {log}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
