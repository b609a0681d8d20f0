#!/usr/bin/env python3
"""Stock flow of the test-mode controller"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT_SCRIPT = ROOT / "flow" / "report.tcl"
WORK = ROOT / "build" / "flow"
CORES = 2
CORNERS = ("slow", "fast")
REPORT_FIGURES = ("setup_slack_ns", "hold_slack_ns", "drc_markers", "antenna_nets", "unrouted_nets")
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")
UNCONSTRAINED = 1e20


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"{home} holds no OpenROAD-flow-scripts Makefile (set FLOW_HOME)")
    return home


def check_tools():
    for tool in ("openroad", "yosys", "klayout", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")


def make_command(home, *targets):
    return [
        "make",
        "-f",
        str(home / "Makefile"),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"NUM_CORES={CORES}",
        *targets,
    ]


def flow_environment(home):
    environment = dict(os.environ, FLOW_HOME=str(home))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run_flow(home):
    # Start from an empty work folder, so no stale result is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"

    progress(f"running ORFS on tm_ctrl with {CORES} cores, log in {log.relative_to(ROOT)}")
    started = time.monotonic()
    with log.open("w") as stream:
        status = subprocess.run(
            make_command(home, "finish"),
            cwd=WORK,
            env=flow_environment(home),
            stdout=stream,
            stderr=subprocess.STDOUT,
        ).returncode
    if status != 0:
        raise FlowError(f"ORFS stopped with status {status}, see {log}")
    progress(f"ORFS finished in {time.monotonic() - started:.0f} s")


def flow_variables(home, names):
    # Ask the flow for its folders and corner files
    run = subprocess.run(
        make_command(home, *(f"print-{name}" for name in names)),
        cwd=WORK,
        env=flow_environment(home),
        capture_output=True,
        text=True,
    )
    if run.returncode != 0:
        raise FlowError(f"the flow's Makefile did not print its variables: {run.stderr.strip()[-300:]}")
    values = {}
    for line in run.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's Makefile gives no {name}")
    return values


def count_drc_report(path):
    """Count the markers of the router's DRC report, refusing a cut-off entry."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise FlowError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: cannot be read ({error})") from None

    markers = 0
    expected = "violation type:"
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line:
            continue
        if not line.startswith(expected):
            raise FlowError(f"{path}: line {number} is not '{expected} ...': {line[:60]}")
        if expected == "violation type:":
            markers += 1
            expected = "srcs:"
        elif expected == "srcs:":
            expected = "bbox ="
        else:
            if not re.search(r"\) on Layer \S+$", line):
                raise FlowError(f"{path}: line {number} is a cut-off bbox line")
            expected = "violation type:"
    if expected != "violation type:":
        raise FlowError(f"{path}: the last marker ends before its '{expected}' line")
    return markers


def parse_report(text, source):
    """Read the figures that report.tcl prints, refusing a missing or unparsed one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in REPORT_FIGURES:
            continue
        name, value = match.groups()
        try:
            figures[name] = float(value)
        except ValueError:
            raise FlowError(f"{source}: {name} is '{value}', not a number") from None
        if not math.isfinite(figures[name]) or abs(figures[name]) > UNCONSTRAINED:
            raise FlowError(f"{source}: {name} is {value}, so the timer found no constrained path")
    missing = [name for name in REPORT_FIGURES if name not in figures]
    if missing:
        raise FlowError(f"{source}: no {', '.join(missing)}")
    for name in ("drc_markers", "antenna_nets", "unrouted_nets"):
        if figures[name] < 0 or not figures[name].is_integer():
            raise FlowError(f"{source}: {name} = {figures[name]} is not a count")
    return figures


def report_corner(corner, liberty, results):
    # Time the final database at one corner
    log = WORK / f"report_{corner}.log"
    progress(f"timing the final database at the {corner} corner ({Path(liberty).name})")
    run = subprocess.run(
        ["openroad", "-exit", "-no_init", "-threads", str(CORES), str(REPORT_SCRIPT)],
        cwd=WORK,
        env=dict(os.environ, REPORT_LIBERTY=liberty, REPORT_RESULTS=results),
        capture_output=True,
        text=True,
    )
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"report.tcl stopped with status {run.returncode} at the {corner} corner, see {log}")
    return parse_report(run.stdout, log)


def report(home):
    names = ["RESULTS_DIR", "REPORTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    variables = flow_variables(home, names)
    results = variables["RESULTS_DIR"]
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (Path(results) / name).is_file():
            raise FlowError(f"{results}/{name}: no such file")

    corners = {}
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES must name one Liberty file")
        corners[corner] = report_corner(corner, liberty[0], results)

    # Check the router's markers against its report
    markers = count_drc_report(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt")
    in_database = int(corners["slow"]["drc_markers"])
    if markers != in_database:
        raise FlowError(f"5_route_drc.rpt lists {markers} markers, the final database {in_database}")

    antenna = int(corners["slow"]["antenna_nets"])
    unrouted = int(corners["slow"]["unrouted_nets"])
    progress(f"{markers} routing markers, {antenna} antenna nets, {unrouted} unrouted nets")
    for corner in CORNERS:
        figures = corners[corner]
        progress(f"{corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns")

    print(f"violations = {markers + antenna + unrouted}")
    for corner in CORNERS:
        figures = corners[corner]
        print(f"slack_{corner}_ns = {min(figures['setup_slack_ns'], figures['hold_slack_ns']):.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report-only", action="store_true", help="read the last run in build/flow")
    arguments = parser.parse_args()
    try:
        check_tools()
        home = flow_home()
        if not arguments.report_only:
            run_flow(home)
        elif not WORK.is_dir():
            raise FlowError(f"{WORK}: no such folder, run the flow first")
        report(home)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
