"""Block benches at the crossings of the ranges"""

import argparse
import csv
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from cesloadbuffer import spice
from cesloadbuffer.project import rows as configured_rows

ROOT = Path(__file__).resolve().parent.parent
PROJECT_CONFIG = "signoff/cesloadbuffer.toml"
CONFIG = "build/crossings.toml"
EXTRACTED_CONFIG = "build/crossings_extracted.toml"
SCHEMATIC_CONFIG = "signoff/budgets.toml"
RUNS_FOLDER = "build/crossings"
REPORT = "doc/crossings.md"
TABLE = "doc/crossings.csv"
TABLE_FIELDS = ["crossing", "process", "vdd", "temp", "res", "cap", "block", "bench", "row", "source",
                "stretch", "netlist", "limit", "worst", "unit", "where", "result", "run"]

# Slow and cold, fast and hot, and passives against transistors
# The supply current peaks at ff_hot_rc_low, because the master current is PTAT over R.
CROSSINGS = [
    {"name": "ss_cold_rc_low", "process": "ss", "vdd": 1.62, "temp": -40, "res": "low", "cap": "low"},
    {"name": "ff_hot_1v62", "process": "ff", "vdd": 1.62, "temp": 125},
    {"name": "ff_hot_1v62_rc_low", "process": "ff", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ss_hot_rc_low", "process": "ss", "vdd": 1.62, "temp": 125, "res": "low", "cap": "low"},
    {"name": "ff_cold_rc_high", "process": "ff", "vdd": 1.98, "temp": -40, "res": "high", "cap": "high"},
    {"name": "ff_hot_rc_low", "process": "ff", "vdd": 1.98, "temp": 125, "res": "low", "cap": "low"},
]


@dataclass
class Check:
    row: str
    where: dict = field(default_factory=dict)


@dataclass
class Run:
    block: str
    bench: str
    at: dict
    checks: list
    options: list = field(default_factory=list)
    extracted: bool = False

    def points(self):
        points = [{}]
        for name, values in self.at.items():
            points = [dict(point, **{name: value}) for point in points for value in values]
        return points


RUNS = [
    Run("bias", "startup", {}, [Check("startup"), Check("ramp_overshoot")]),
    Run("core", "stability", {"cload": ["1n", "1.3n"], "vcm": ["0.2", "0.6"]},
        [Check("pm", {"cload": "1.3n"}), Check("gain_margin", {"cload": "1.3n"}), Check("ugb", {"cload": "1n"})]),
    Run("core", "offset", {"vcm": ["0.2", "0.6"]}, [Check("offset_systematic")], ["--samples", "0"]),
    Run("core", "noise", {"vcm": ["0.2", "0.6"]}, [Check("noise"), Check("noise_integrated")]),
    Run("core", "psrr", {"vcm": ["0.2", "0.6"]}, [Check("psrr")]),
    Run("testmode", "iddq", {"temp": ["125"]}, [Check("iddq")]),
    Run("testmode", "function", {}, [Check("tester_current")]),
    Run("cesloadbuffer", "current", {}, [Check("supply_current_corners")], extracted=True),
]


@dataclass
class Outcome:
    corner: str
    run: Run
    status: int
    seconds: float
    output: str
    log: str
    failure: str | None = None


@dataclass
class Verdict:
    corner: str
    block: str
    bench: str
    row: str
    source: str
    limit: str
    unit: str
    worst: float | None
    where: str
    passed: bool
    note: str
    stretch: bool = False
    netlist: str = "schematic"

    @property
    def failed(self):
        """A stretch row over its limit is shown but fails nothing, unlike one that could not be read."""
        return not self.passed and (not self.stretch or bool(self.note))

    @property
    def result(self):
        if self.passed:
            return "pass"
        return "FAIL" if self.failed else "over (stretch)"


def condition_key(text):
    try:
        return float(text)
    except ValueError:
        return text


def point_key(point):
    return tuple(sorted((name, condition_key(str(value))) for name, value in point.items()))


def point_text(point):
    return " ".join(f"{name}={value}" for name, value in point.items())


# Reading signoff's output

def parse_value(text):
    values = []
    for part in text.split(".."):
        try:
            value = float(part)
        except ValueError:
            return None
        if not math.isfinite(value):
            return None
        values.append(value)
    return values if len(values) in (1, 2) else None


def parse_output(text, bench, corner):
    """Figures of each point that signoff sim printed for BENCH at CORNER.

    Returns a dict from point key to {figure: [values] or None}, where None
    marks a figure that could not be read, and a list of lines that started
    as a figure line of this run but could not be read at all.
    """
    pattern = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}((?: [A-Za-z_]\w*=[^\s:=]+)*): (.*)$")
    points = {}
    garbled = []
    for line in text.splitlines():
        if not line.startswith((f"{bench} {corner} ", f"{bench} {corner}:")):
            continue
        match = pattern.match(line)
        if not match:
            garbled.append(line)
            continue
        point = dict(item.split("=", 1) for item in match.group(1).split())
        key = point_key(point)
        if key in points:
            garbled.append(line)
            points[key] = None
            continue

        figures = {}
        for item in match.group(2).split(", "):
            name, equals, value = item.partition("=")
            if not equals or not re.fullmatch(r"[A-Za-z_]\w*", name):
                garbled.append(line)
                continue
            figures[name] = None if name in figures else parse_value(value)
        points[key] = figures
    return points, garbled


# Judging a figure against its row

def margin(value, row):
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def judge(corner, run, check, row, points, garbled, failure=None):
    bench, figure = row["figure"].split(".", 1)
    if bench != run.bench:
        raise ValueError(f"row {check.row} reads {row['figure']}, not a figure of {run.bench}")

    problems = [failure] if failure else []
    if garbled:
        problems.append(f"{len(garbled)} unreadable line(s)")

    worst = None
    worst_where = ""
    for point in run.points():
        if any(point.get(name) != value for name, value in check.where.items()):
            continue
        where = point_text(point) or "-"
        figures = points.get(point_key(point))
        if figures is None:
            problems.append(f"no readable line at {where}")
            continue
        values = figures.get(figure)
        if values is None:
            problems.append(f"{figure} {'unreadable' if figure in figures else 'not printed'} at {where}")
            continue
        for value in values:
            if worst is None or margin(value, row) < margin(worst, row):
                worst, worst_where = value, where

    if worst is None and not problems:
        problems.append("no point of the run applies to the row")
    passed = not problems and margin(worst, row) >= 0
    return Verdict(corner, run.block, run.bench, check.row, row["source"], limit_text(row),
                   row.get("unit", ""), worst, worst_where, passed, ", ".join(problems), row.get("stretch", False),
                   "extracted" if run.extracted else "schematic")


# Configuration for the crossings

def included(config):
    includes = config.get("include", [])
    paths = [includes] if isinstance(includes, str) else includes
    return [tomllib.loads((ROOT / path).read_text()) for path in paths]


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{toml_key(key)} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise TypeError(f"no TOML form for {value!r}")


def toml_key(key):
    return key if re.fullmatch(r"[A-Za-z0-9_-]+", key) else json.dumps(key)


def table_text(header, table):
    lines = [header]
    lines += [f"{toml_key(key)} = {toml_value(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def config_text(project, locked, corners, extracted=False, library=None):
    # The schematic configuration takes the given library, or the project's without its layouts
    if not extracted:
        library = library or {key: value for key, value in project["library"].items()
                              if key not in ("layout", "parasitics")}
    text = [f"# Crossing corners, written by python3 -m cesloadbuffer.crossings from {PROJECT_CONFIG}\n"]
    text.append(f"kind = {toml_value(locked['kind'])}\nkit = {toml_value(locked['kit'])}\n")
    text.append(table_text("[models]", locked["models"]))
    text += [table_text("[[corner]]", corner) for corner in corners]
    text.append(table_text("[library]", project["library"] if extracted else library))
    if extracted:
        text += [table_text("[[cell]]", cell) for cell in project.get("cell", [])]
    if "spice" in project:
        text.append(table_text("[spice]", project["spice"]))
    text += [table_text("[[bench]]", bench) for bench in project["bench"]]
    return "\n".join(text)


def write_config():
    project = tomllib.loads((ROOT / PROJECT_CONFIG).read_text())
    locked = next(part for part in included(project) if "kind" in part)
    schematic = tomllib.loads((ROOT / SCHEMATIC_CONFIG).read_text())["library"]
    for name, extracted in ((CONFIG, False), (EXTRACTED_CONFIG, True)):
        path = ROOT / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(config_text(project, locked, CROSSINGS, extracted, schematic))


# Running the benches

def simulate(corner, run):
    config = EXTRACTED_CONFIG if run.extracted else CONFIG
    command = ["signoff", "sim", config, run.bench, "--corner", corner, "-j", "1",
               "--out", f"{RUNS_FOLDER}/{corner}/{run.bench}", *run.options]
    for name, values in run.at.items():
        command += ["--at", f"{name}={','.join(values)}"]

    print(f"crossings: {' '.join(command)}", flush=True)
    log = Path(RUNS_FOLDER) / "logs" / f"{corner}.{run.bench}.log"
    start = time.monotonic()
    status, output = spice.command(command, ROOT, ROOT / log)
    seconds = time.monotonic() - start
    print(f"crossings: {run.bench} at {corner} ended with status {status} in {seconds:.0f} s", flush=True)
    return Outcome(corner, run, status, seconds, output, str(log), spice.failure(status, output, "signoff sim", log))


# Writing the report

def number_text(value):
    return "none" if value is None else f"{value:.4g}"


def report_text(verdicts, outcomes, wall_seconds, corners=CROSSINGS, run="an unnamed run"):
    failed = [verdict for verdict in verdicts if verdict.failed]
    over = [verdict for verdict in verdicts if not verdict.passed and not verdict.failed]
    lines = [
        "# Crossings of the specification's ranges",
        "",
        "This file is generated by `make crossings` (python3 -m cesloadbuffer.crossings) and is "
        "overwritten by every run, so do not edit it by hand.",
        "",
        "The locked corners pair slow transistors with high resistors and capacitors and fast ones with low. "
        "At the crossings below, each block's shortest bench is run once on the schematic netlists with "
        f"`signoff sim {CONFIG} BENCH --corner NAME`. The current bench is run on the drawn blocks' "
        f"extractions, as in sign-off, with {EXTRACTED_CONFIG}. "
        f"Both configurations are written from {PROJECT_CONFIG}, the first with the schematic library of "
        f"{SCHEMATIC_CONFIG}, "
        "with these corners in place of the locked ones, and they hold no rows. Every figure is judged "
        "here against its row, which is the specification's (locked) or the project's own. "
        "A stretch row over its limit is marked as over and fails nothing.",
        "",
        "| Crossing | Process | vdd (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")

    lines += [
        "",
        "## Results",
        "",
        "| Crossing | Block | Bench | Row | Source | Limit | Worst | Unit | Where | Result |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for verdict in verdicts:
        lines.append(
            f"| {verdict.corner} | {verdict.block} | {verdict.bench} | {verdict.row} | {verdict.source} "
            f"| {verdict.limit} | {number_text(verdict.worst)} | {verdict.unit} | {verdict.where} "
            f"| {verdict.result} |"
        )

    lines += ["", "## Failures", ""]
    if failed:
        for verdict in failed:
            reason = verdict.note or f"{number_text(verdict.worst)} {verdict.unit} against {verdict.limit}"
            lines.append(f"- {verdict.row} at {verdict.corner} ({verdict.bench}): {reason}.")
    else:
        lines.append("Every row was met at every crossing.")
    if over:
        lines += ["", "These stretch rows are over their limit:", ""]
        for verdict in over:
            lines.append(f"- {verdict.row} at {verdict.corner} ({verdict.bench}): "
                         f"{number_text(verdict.worst)} {verdict.unit} against {verdict.limit}.")

    lines += [
        "",
        "## Runs",
        "",
        "The iddq bench is run at 125 C, as its row requires, with the process, supply and passives of the "
        "crossing. The offset bench runs without mismatch. The noise and supply-rejection benches run with the "
        "input at both ends of its range, where their rows of the specification, read at 0.4 V in sign-off, "
        "are judged. The current bench reads the supply current of the "
        "whole IP in normal mode with the input at 0.4 V. The specification limits it at typical alone, so "
        "its row here is the project's stretch row at every corner. Each run's output is kept in the log "
        "named below.",
        "",
        "| Crossing | Bench | Netlist | Points | Status | Time (s) | Log |",
        "|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        points = "; ".join(f"{name} {', '.join(values)}" for name, values in outcome.run.at.items()) or "-"
        netlist = "extracted" if outcome.run.extracted else "schematic"
        lines.append(f"| {outcome.corner} | {outcome.run.bench} | {netlist} | {points} | {outcome.status} "
                     f"| {outcome.seconds:.0f} | {outcome.log} |")
    lines += ["", f"The figures are from {run}, which took {wall_seconds:.0f} s of wall time.", ""]
    return "\n".join(lines)


def table_rows(verdicts, corners, run):
    """One record a verdict for doc/crossings.csv, with the crossing's conditions."""
    conditions = {corner["name"]: corner for corner in corners}
    records = []
    for verdict in verdicts:
        corner = conditions[verdict.corner]
        records.append({
            "crossing": verdict.corner, "process": corner["process"], "vdd": corner["vdd"],
            "temp": corner["temp"], "res": corner.get("res", "typical"), "cap": corner.get("cap", "typical"),
            "block": verdict.block, "bench": verdict.bench, "row": verdict.row, "source": verdict.source,
            "stretch": "yes" if verdict.stretch else "no", "netlist": verdict.netlist, "limit": verdict.limit,
            "worst": "" if verdict.worst is None else repr(verdict.worst), "unit": verdict.unit,
            "where": verdict.where, "result": verdict.result, "run": run,
        })
    return records


def write_table(path, records):
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=TABLE_FIELDS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(records)


def run_name():
    """The commit and date of this run, for the report and the documents that quote it."""
    def git(*arguments):
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
        return result.stdout.strip() if result.returncode == 0 else ""

    commit = git("rev-parse", "--short", "HEAD") or "unknown"
    if git("status", "--porcelain", "--untracked-files=no"):
        commit += " with local changes"
    return f"the crossings run at commit {commit} on {time.strftime('%Y-%m-%d')}"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m cesloadbuffer.crossings")
    parser.add_argument("--jobs", type=int, default=3, help="signoff sim runs at once, one core each")
    parser.add_argument("--only", action="append", metavar="CROSSING",
                        choices=[corner["name"] for corner in CROSSINGS],
                        help="run this crossing alone (repeatable); the report then holds only these")
    options = parser.parse_args(arguments)

    start = time.monotonic()
    name = run_name()
    corners = [corner for corner in CROSSINGS if not options.only or corner["name"] in options.only]
    rows = configured_rows(ROOT / PROJECT_CONFIG)
    write_config()
    print(f"crossings: wrote {CONFIG} and {EXTRACTED_CONFIG}", flush=True)

    # Run every bench at every chosen crossing
    print(f"crossings: {len(corners)} of {len(CROSSINGS)} crossings, {len(RUNS)} benches each", flush=True)
    cases = [(corner["name"], run) for corner in corners for run in RUNS]
    with ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        outcomes = list(pool.map(lambda case: simulate(*case), cases))

    # Judge each row from the printed figures
    verdicts = []
    for outcome in outcomes:
        points, garbled = parse_output(outcome.output, outcome.run.bench, outcome.corner)
        for check in outcome.run.checks:
            verdicts.append(judge(outcome.corner, outcome.run, check, rows[check.row], points, garbled,
                                  outcome.failure))

    wall_seconds = time.monotonic() - start
    (ROOT / REPORT).write_text(report_text(verdicts, outcomes, wall_seconds, corners, name))
    write_table(ROOT / TABLE, table_rows(verdicts, corners, name))
    failures = sum(verdict.failed for verdict in verdicts)
    print(f"crossings: wrote {REPORT} and {TABLE}, {len(verdicts)} checks, {failures} failed, "
          f"{wall_seconds:.0f} s", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
