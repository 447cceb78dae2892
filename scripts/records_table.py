"""Tables of the loop model records."""

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from scripts import loop_model, records

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
BANDS = records.CODES
SPUR_LIMIT_DBC = -50.0
SPUR_STRETCH_DBC = -60.0

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
FIGURE_START = re.compile(r"^[a-z][a-z0-9_]* = ")
OUT_OF_RANGE = re.compile(r"^records: band (\d) reaches 1 GHz only at ")


class RecordsError(RuntimeError):
    """A records log that cannot be read as the bench writes it."""


@dataclass
class CornerLog:
    name: str
    path: Path
    complete: bool = False
    sources: str = ""
    files_end: str = ""
    started: str = ""
    figures: dict = field(default_factory=dict)
    out_of_range: set = field(default_factory=set)
    tail: list = field(default_factory=list)

    def get(self, key):
        if key not in self.figures:
            raise RecordsError(f"{self.path}: the run finished without the figure {key}")
        return self.figures[key]

    def flag(self, key):
        value = self.get(key)
        if value not in (0, 1):
            raise RecordsError(f"{self.path}: {key} reads {value:g}, not 0 or 1")
        return value == 1


def read_log(name, path):
    log = CornerLog(name, path)
    if not path.exists():
        log.tail = [f"no log at {path}"]
        return log
    lines = path.read_text(errors="replace").splitlines()
    for line_number, line in enumerate(lines, 1):
        if FIGURE_START.match(line):
            match = FIGURE.match(line)
            try:
                value = float(match.group(2)) if match else None
            except ValueError:
                value = None
            if value is None:
                raise RecordsError(f"{path} line {line_number} is not 'name = number': {line!r}")
            if match.group(1) in log.figures:
                raise RecordsError(f"{path} line {line_number} repeats {match.group(1)}")
            log.figures[match.group(1)] = value
        elif line.startswith("sources at the end: files "):
            log.files_end = line.removeprefix("sources at the end: files ")
        elif line.startswith("sources: "):
            log.sources = line.removeprefix("sources: ")
        elif line.startswith("started: "):
            log.started = line.removeprefix("started: ")
        elif OUT_OF_RANGE.match(line):
            log.out_of_range.add(int(OUT_OF_RANGE.match(line).group(1)))
        elif line == records.DONE:
            log.complete = True
    if not log.complete:
        log.tail = [line for line in lines if line.strip()][-6:] or ["the log is empty"]
    return log


def number(value, digits):
    text = f"{value:.{digits}f}"
    return text[1:] if re.fullmatch(r"-0\.?0*", text) else text


def table(header, rows, logs, cell, every=False):
    """Markdown table with one row a case and one column a corner."""
    lines = ["| " + " | ".join([header, *(log.name for log in logs)]) + " |",
             "|" + "---|" * (len(logs) + 1)]
    for label, key in rows:
        cells = [cell(log, key) if log.complete or every else "failed" for log in logs]
        lines.append("| " + " | ".join([label, *cells]) + " |")
    return "\n".join(lines)


def files(log):
    match = re.search(r"files (\w+)$", log.sources)
    return match.group(1) if match else "unknown"


def run_cell(log, key):
    if not log.path.exists():
        return "no log"
    if key == "started":
        return log.started
    if key == "files":
        if not log.complete:
            return f"{files(log)} (the bench did not finish)"
        end = log.files_end or "unknown"
        if end == files(log):
            return end
        return f"{files(log)}, then {end} at the end"
    match = re.match(r"commit (\w+), tree (clean|with uncommitted changes)", log.sources)
    if not match:
        return log.sources.split(", files ")[0]
    return f"{match.group(1)}, " + ("clean tree" if match.group(2) == "clean" else "uncommitted changes")


def trimmed(log, band, text):
    return f"**{text}**" if band == int(log.get("trim_code")) else text


def document(logs, run_folder):
    complete = [log for log in logs if log.complete]
    for log in logs:
        if log.path.exists() and not (log.sources and log.started):
            raise RecordsError(f"{log.path} has no sources or start line")
    digests = {log.name: files(log) for log in logs}
    same = len(set(digests.values())) == 1 and "unknown" not in digests.values()
    unchanged = all(files(log) == log.files_end for log in logs if log.complete)
    commits = {log.sources.split(", files ")[0] for log in logs}
    failed_any = any(not log.complete for log in logs)
    misses = []

    # Trim
    trim = table("Trim at 27 C and 1.8 V", [("Trimmed band code", "trim_code"),
                                           ("Reading of the trimmed code against 25 MHz (%)", "trim_residual_pct"),
                                           ("Half the largest band step (%)", "half_step_pct"),
                                           ("Out of range", "trim_out_of_range")], logs,
                 lambda log, key: ("yes" if log.flag(key) else "no") if key == "trim_out_of_range"
                 else number(log.get(key), 0 if key == "trim_code" else 2))

    # Lock from every band
    band_rows = [(f"Band {band}", band) for band in BANDS]

    def lock_point(log, band):
        text = number(log.get(f"band{band}_lock_point_v"), 3)
        return trimmed(log, band, text + " (out of range)" if band in log.out_of_range else text)

    def lock_time(log, band):
        if not log.flag(f"band{band}_locked"):
            return trimmed(log, band, "not locked")
        return trimmed(log, band, number(log.get(f"band{band}_lock_time_us"), 2))

    def final_error(log, band):
        return trimmed(log, band, number(log.get(f"band{band}_final_error_ppm"), 1))

    def final_vctrl(log, band):
        return trimmed(log, band, number(log.get(f"band{band}_final_vctrl_v"), 3))

    for log in complete:
        code = int(log.get("trim_code"))
        if not log.flag(f"band{code}_locked"):
            misses.append(f"At {log.name} the trimmed band {code} is not locked within "
                          f"{records.RUN_AFTER_RELEASE * 1e6:g} us from vdd/2 "
                          f"({log.get(f'band{code}_final_error_ppm'):+.1f} ppm at the end).")

    # Trim residual
    residual_rows = []
    for label in ("fast", "slow"):
        residual_rows += [(f"Half a step {label}, locked voltage (V)", (label, "lock_point_v")),
                          (f"Half a step {label}, start gap from vdd/2 (mV)", (label, "start_gap_mv")),
                          (f"Half a step {label}, final error (ppm)", (label, "final_error_ppm")),
                          (f"Half a step {label}, lock time (us)", (label, "lock_time_us")),
                          (f"Half a step {label}, within {records.LOCK_LIMIT_PPM:g} ppm", (label, "within_limit"))]

    def residual(log, key):
        label, quantity = key
        prefix = f"residual_{label}"
        if quantity == "within_limit":
            return "yes" if log.flag(f"{prefix}_within_limit") else "**no (miss)**"
        if quantity == "lock_time_us" and not log.flag(f"{prefix}_locked"):
            return "not locked"
        digits = {"lock_point_v": 3, "start_gap_mv": 0, "final_error_ppm": 1, "lock_time_us": 2}[quantity]
        return number(log.get(f"{prefix}_{quantity}"), digits)

    for log in complete:
        for label in ("fast", "slow"):
            if not log.flag(f"residual_{label}_within_limit"):
                misses.append(f"At {log.name} the part half a band step {label} ends its "
                              f"{records.RUN_AFTER_RELEASE * 1e6:g} us run at "
                              f"{log.get(f'residual_{label}_final_error_ppm'):+.1f} ppm, outside the "
                              f"specification's {records.LOCK_LIMIT_PPM:g} ppm.")

    # Reference frequency step
    step_rows = []
    for label, sign in (("up", "+"), ("down", "-")):
        step = f"{sign}{records.STEP_PPM:g} ppm"
        step_rows += [(f"{step}, error before the step (ppm)", (label, "before_error_ppm")),
                      (f"{step}, settling to {records.STEP_TOLERANCE_PPM:g} ppm (us)", (label, "settle_us")),
                      (f"{step}, overshoot beyond the new frequency (ppm)", (label, "overshoot_ppm"))]

    def step_cell(log, key):
        label, quantity = key
        prefix = f"step_{label}"
        if quantity == "settle_us" and not log.flag(f"{prefix}_settled"):
            return f"**not settled in {records.STEP_WATCH * 1e6:g} us**"
        return number(log.get(f"{prefix}_{quantity}"), 2)

    for log in complete:
        for label in ("up", "down"):
            if not log.flag(f"step_{label}_settled"):
                misses.append(f"At {log.name} the {label} step does not settle to "
                              f"{records.STEP_TOLERANCE_PPM:g} ppm within {records.STEP_WATCH * 1e6:g} us.")

    # Reference spur
    def spur(log, band):
        if f"band{band}_spur_locked" not in log.figures:
            if band not in log.out_of_range:
                raise RecordsError(f"{log.path}: band {band} can lock but has no spur run")
            return trimmed(log, band, "cannot lock")
        if not log.flag(f"band{band}_spur_locked"):
            return trimmed(log, band, "not locked")
        value = log.get(f"band{band}_ref_spur_dbc")
        text = number(value, 1)
        if value > SPUR_LIMIT_DBC:
            text += " (miss)"
        elif value > SPUR_STRETCH_DBC:
            text += " (misses the stretch row)"
        return trimmed(log, band, text)

    for log in complete:
        for band in BANDS:
            key = f"band{band}_ref_spur_dbc"
            if key in log.figures and log.figures[key] > SPUR_LIMIT_DBC:
                misses.append(f"At {log.name} the reference spur in band {band} is "
                              f"{log.figures[key]:.1f} dBc, above the specification's {SPUR_LIMIT_DBC:g} dBc.")

    # Cost
    cost = table("Cost of the bench", [("CPU (min)", "bench_cpu_min"), ("Wall (min)", "bench_wall_min")], logs,
                 lambda log, key: number(log.get(key), 1))

    failed = [log for log in logs if not log.complete]
    for log in failed:
        misses.append(f"The bench failed at {log.name}, so that column holds no figures. "
                      f"Its last lines read: " + " / ".join(f"`{line.strip()}`" for line in log.tail))

    corners = ", ".join(log.name for log in logs)
    run = table("Run", [("Commit", "commit"), ("Source files", "files"), ("Started", "started")], logs, run_cell,
                every=True)
    described = (f"digest {digests[logs[0].name]} of the bench, the scripts, the model, the decks that it "
                 "includes and the netlist")
    if not same:
        provenance = "Note that the corners did not all run the same source files, as the table shows."
    elif not unchanged:
        provenance = "Note that the source files changed while a corner's bench ran, as the table shows."
    elif failed_any:
        provenance = (f"Every corner started on the same source files ({described}), and every corner that "
                      "finished read the same files at its end.")
    else:
        provenance = (f"Every corner ran the same source files ({described}), read at the start and at the "
                      "end of its bench.")
    if same and unchanged and len(commits) > 1:
        provenance += " The commit changed while the run was under way, but no file that the records read."
    parts = [
        "# Loop model records",
        "",
        f"> Generated by `scripts/records_table.py` from the command logs of the records run in "
        f"`{run_folder}`. Do not edit this file above its last section, {KEPT_SECTION}, which is written "
        f"by hand from the log of `make spur-record` and kept when `make records` makes the file again.",
        "",
        f"These records come from one run of the `model_records` bench at {corners}, on the sources and "
        f"at the times in the table below. Every figure is from the real-number loop model "
        f"in Verilator, with every parameter taken from block runs at the same corner (band frequency "
        f"and Kvco of all eight codes, the pump's current table on the extracted pump, the filter, the "
        f"PFD's reset pulse and the divider's delay). None of them is a transistor run of the whole loop.",
        "",
        run,
        "",
        provenance,
        "",
        "At each corner the bench first runs the production trim at 27 C and 1.8 V on the corner's "
        "process, as the trim procedure does on the tester. The model's tuning line of a band is its "
        "frequency at vdd/2 and its Kvco read 0.1 V below, so a locked voltage far from vdd/2 is an "
        "extrapolation of that line.",
        "",
        "## Running the records",
        "",
        "`make records` runs the `model_records` bench of `records/records.toml`, which includes the "
        "sign-off configuration, on 2 cores, and then the table script, which writes this file. The target "
        "fails when the bench failed at a corner, after this file has been written with that corner marked. "
        "Every corner's decks, logs, parameter files and model records stay in the run's folder "
        f"(`{run_folder}` for the run above). Note that `signoff sim` empties its output folder first, so "
        "no other run may share that folder.",
        "",
        "## Trim",
        "",
        trim,
        "",
        "## Lock from every band",
        "",
        f"Each band starts with vctrl at vdd/2 and runs {records.RUN_AFTER_RELEASE * 1e6:g} us after the "
        "release, as the lock bench does. The lock time is the time after which the 10-cycle mean error "
        f"stays within {records.LOCK_LIMIT_PPM:g} ppm. A band whose tuning line reaches 1 GHz outside 0 V "
        "to vdd cannot lock. The trimmed band is in bold.",
        "",
        table("Locked voltage of the tuning line (V)", band_rows, logs, lock_point),
        "",
        table("Lock time (us)", band_rows, logs, lock_time),
        "",
        table("Final 10-cycle error (ppm)", band_rows, logs, final_error),
        "",
        table("Final vctrl (V)", band_rows, logs, final_vctrl),
        "",
        "## Trim residual",
        "",
        "A part whose trimmed code reads half the largest band step fast or slow at trim is formed by "
        "scaling the trimmed band's tuning line by (1 + half step) / (1 + reading) or by "
        "(1 - half step) / (1 + reading), where the reading is this part's own trimmed reading against "
        "25 MHz. Each then runs the lock run from vdd/2. The start gap is the model's locked voltage less "
        "vdd/2. This case is R19 of the Design review, whose linear estimate "
        "put such a part at ss_hot near -105 ppm at the end of its run.",
        "",
        table("Case", residual_rows, logs, residual),
        "",
        "## Reference frequency step",
        "",
        f"The reference frequency steps by {records.STEP_PPM:g} ppm up or down at "
        f"{records.STEP_AT * 1e6:g} us in the trimmed band, and the run continues for "
        f"{records.STEP_WATCH * 1e6:g} us. The settling time runs from the first reference edge of the new "
        f"frequency until the 10-cycle mean error stays within {records.STEP_TOLERANCE_PPM:g} ppm of the new "
        "frequency. The overshoot is the largest 10-cycle mean error beyond the new frequency.",
        "",
        table("Case", step_rows, logs, step_cell),
        "",
        "## Reference spur",
        "",
        f"Every band that can lock settles for {loop_model.SPUR_SETTLE * 1e6:g} us, and the VCO's phase is "
        f"then recorded over {loop_model.SPUR_PERIODS} reference periods. The spur is the larger 25 MHz "
        f"sideband against the carrier. A band that is still more than {records.SPUR_LOCK_PPM:g} ppm off at "
        f"the end of that run is marked as not locked. The specification's limit is {SPUR_LIMIT_DBC:g} dBc "
        f"and its stretch row {SPUR_STRETCH_DBC:g} dBc.",
        "",
        table("Spur (dBc)", band_rows, logs, spur),
        "",
        "## Misses",
        "",
    ]
    if misses:
        parts += [f"- {miss}" for miss in misses]
    else:
        parts.append("No record of this run misses a limit of the specification, and every corner ran to the end.")
    parts += ["", "## Cost", "", cost, ""]
    return "\n".join(parts), failed


KEPT_SECTION = "Transistor spur record"


def kept_section(path):
    """The hand-written last section of the existing file, from its heading to the end."""
    if not path.exists():
        return ""
    text = path.read_text()
    heading = f"\n## {KEPT_SECTION}\n"
    where = text.find(heading)
    return "" if where < 0 else text[where:]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default="build/records", help="folder of the records run")
    parser.add_argument("--out", default="doc/model_records.md")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    run_folder = Path(args.run)
    logs = []
    try:
        for corner in args.corners.split(","):
            path = run_folder / "spec" / "model_records" / corner / "command.log"
            print(f"records_table: reading {path}", flush=True)
            logs.append(read_log(corner, path))
        text, failed = document(logs, args.run)
    except RecordsError as error:
        sys.exit(f"records_table: {error}")
    Path(args.out).write_text(text + kept_section(Path(args.out)))
    print(f"records_table: wrote {args.out}", flush=True)
    if failed:
        sys.exit("records_table: the bench failed at " + ", ".join(log.name for log in failed))


if __name__ == "__main__":
    main()
