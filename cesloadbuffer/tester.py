"""Production test program"""

import argparse
import functools
import math
import re
import sys
import time
from typing import NamedTuple

from cesloadbuffer import project, spice
from cesloadbuffer.project import ProjectError
from cesloadbuffer.spice import SpiceError

MODES = ("normal", "iddq", "bias")
PROGRAM = "cesloadbuffer.tester"
END_MARK = "tester: figures complete"

# Exit status
PASSED, FAILED, USAGE, BROKEN = 0, 1, 2, 3


class Figure(NamedTuple):
    mode: str
    name: str
    words: str
    row: str
    unit: str
    decimals: int


# Figures of each mode and the sign-off row that bounds each
FIGURES = (
    Figure("normal", "track_0v4_mv", "tracking error at 0.4 V", "function", "mV", 3),
    Figure("normal", "track_0v2_mv", "tracking error at 0.2 V", "function", "mV", 3),
    Figure("normal", "track_0v6_mv", "tracking error at 0.6 V", "function", "mV", 3),
    Figure("normal", "supply_ma", "supply current", "supply_current", "mA", 3),
    Figure("normal", "pin_ua", "tester-pin current", "tester_current_off", "uA", 4),
    Figure("iddq", "iddq_ua", "supply current (IDDQ)", "iddq", "uA", 3),
    Figure("iddq", "out_mv", "output voltage 8 us after the frame", "iddq_out", "mV", 1),
    Figure("bias", "pin_ua", "tester-pin current", "tester_current", "uA", 3),
    Figure("bias", "track_0v4_mv", "tracking error at 0.4 V", "function", "mV", 3),
)


class Limit(NamedTuple):
    mode: str
    name: str
    figure: str
    unit: str
    low: float | None
    high: float | None
    decimals: int
    corners: tuple = ()

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def applies(self, condition):
        return not self.corners or any(condition.at(corner) for corner in self.corners)

    def text(self):
        if self.low is None:
            words = f"at most {self.high:g}"
        elif self.high is None:
            words = f"at least {self.low:g}"
        else:
            words = f"{self.low:g} to {self.high:g}"
        return words + (f" at {' and '.join(self.corners)}" if self.corners else "")


@functools.cache
def limits():
    """Each figure's limit, read from its row in the locked limits or the project's configuration.

    A row that names corners, such as the supply current's at tt, is judged
    only where the run's condition is exactly one of them.
    """
    rows = project.rows()
    found = []
    for figure in FIGURES:
        if figure.row not in rows:
            raise ProjectError(f"no row {figure.row} for the {figure.words} in {project.CONFIG.name} or its includes")
        row = rows[figure.row]
        if row.get("unit") != figure.unit:
            raise ProjectError(f"row {figure.row} is in {row.get('unit')}, but the tester prints {figure.name} "
                               f"in {figure.unit}")
        if "min" not in row and "max" not in row:
            raise ProjectError(f"row {figure.row} has no limit")
        found.append(Limit(figure.mode, figure.name, figure.words, figure.unit, row.get("min"), row.get("max"),
                           figure.decimals, tuple(row.get("corners", ()))))
    return tuple(found)


class TesterError(Exception):
    """A test that could not be run or read, said in one line."""


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{PROGRAM}: {message}", file=sys.stderr)
        sys.exit(USAGE)


def limits_of(mode):
    return [limit for limit in limits() if limit.mode == mode]


# Deck

# Each mode sets its frame code, its input and its stop time in us. The
# controller is released at 2 us and the frame starts at 2.5 us, so the mode
# is loaded at 10 us by the frame's last clock edge.
PLANS = {
    "normal": {
        "code": (0, 0),
        "input": "pwl(0 0.4 26u 0.4 26.001u 0.2 34u 0.2 34.001u 0.6)",
        "stop": 42,
    },
    "iddq": {"code": (0, 1), "input": "0.4", "stop": 50},
    "bias": {"code": (1, 0), "input": "0.4", "stop": 26},
}

MEASURES = {
    # The DFC filter rings with a period of about 6 us after the bias starts
    # and after each input step. Each reading averages over one period, from
    # 2 us after a step, so that the ring cancels.
    "normal": """\
let tracking = v(out) - v(inp)
meas tran tracking_0v4 avg tracking from=20u to=26u
meas tran tracking_0v2 avg tracking from=28u to=34u
meas tran tracking_0v6 avg tracking from=36u to=42u
meas tran supply_a avg vdd#branch from=20u to=26u
meas tran pin_a avg vtp#branch from=20u to=26u
let track_0v4_mv = abs(tracking_0v4) * 1e3
let track_0v2_mv = abs(tracking_0v2) * 1e3
let track_0v6_mv = abs(tracking_0v6) * 1e3
let supply_ma = -supply_a * 1e3
let pin_ua = abs(pin_a) * 1e6
print track_0v4_mv track_0v2_mv track_0v6_mv supply_ma pin_ua
""",
    # Read out 8 us after the mode is loaded. The hold takes out to vss within
    # about 1 us, while the load alone (25 us) would still leave about 0.29 V,
    # so a part whose hold is open fails here.
    # The supply's branch current alternates by about 1 uA from one time step
    # to the next while the output discharges, so IDDQ is averaged over 2 us.
    "iddq": """\
meas tran supply_a avg vdd#branch from=48u to=50u
meas tran out_v avg v(out) from=17.5u to=18.5u
let iddq_ua = -supply_a * 1e6
let out_mv = abs(out_v) * 1e3
print iddq_ua out_mv
""",
    "bias": """\
let tracking = v(out) - v(inp)
meas tran tracking_0v4 avg tracking from=20u to=26u
meas tran pin_a avg vtp#branch from=20u to=26u
let track_0v4_mv = abs(tracking_0v4) * 1e3
let pin_ua = pin_a * 1e6
print pin_ua track_0v4_mv
""",
}


# Level of light_load and the load capacitance of each range
RANGES = {False: ("low", "1n"), True: ("high", "0.1n")}


def range_text(light):
    level, load = RANGES[light]
    return f"light_load {level}, {load[:-1]} nF and 25 kOhm"


def title(mode, light):
    return f"cesloadbuffer tester, {mode} mode" + (", light_load high" if light else "")


def deck(mode, condition, light=False):
    plan = PLANS[mode]
    code1, code0 = plan["code"]
    level, load = RANGES[light]
    models = "\n".join(project.model_lines(condition.process, condition.passives))
    return f"""\
* {title(mode, light)}
{models}
.include {project.ROOT}/cells/cesloadbuffer.spice
.include {project.ROOT}/build/tm_ctrl_gates.spice
.include {project.ROOT}/benches/tm_frame.inc
.param vdd={condition.supply:g}
.temp {condition.temperature:g}

* Supply ramp with reset low
vdd vdd 0 pwl(0 0 1u {{vdd}})
vrst rst_src 0 pwl(0 0 2u 0 2.001u {{vdd}})
rrst rst_src rst_n 1k

* Mode frame
xframe clk_src din_src latch_src 0 0 0 tm_frame start=2.5u code1={code1} code0={code0}
rclk clk_src tm_clk 1k
rdin din_src tm_din 1k
rlat latch_src tm_latch 1k

* Reference input
vin vin 0 {plan["input"]}
rin vin inp 50

* Tester pin at 0.9 V
* Ramp the pin with the supply so that it never forward-biases the
* transmission gate's n-well at power-up.
vtp tp 0 pwl(0 0 1u 0.9)
rtp ibias_tp tp 1k

* Range pin, tied {level}
ell light_load 0 vdd 0 {int(light)}

xdut vdd 0 inp out out tm_clk tm_din tm_latch rst_n ibias_tp light_load cesloadbuffer
cl out 0 {load}
rl out 0 25k

.control
set num_threads=1
save out inp vdd#branch vtp#branch
tran 20n {plan["stop"]}u

* Take the figures
{MEASURES[mode]}
* Check the run's length
* A window past the end of the run averages to zero without an error.
let run_end_us = time[length(time) - 1] * 1e6
print run_end_us
echo "{END_MARK}"
.endc
.end
"""


# Run

def run_folder(mode, condition, light=False):
    return project.ROOT / "build" / "tester" / f"{mode}{'_light' if light else ''}_{condition.stem()}"


def run_ngspice(folder, text):
    return spice.run(text, folder, "tester")


# Log

FIGURE_LINE = re.compile(r"(\w+)\s*=\s*(.*)")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def parse_log(text, mode, light=False):
    """Every figure of the mode from an ngspice log, or TesterError."""
    lines = text.splitlines()

    # Check that the log is of this mode and range and ran through
    circuit = f"Circuit: * {title(mode, light)}"
    if not any(line.strip() == circuit for line in lines):
        raise TesterError(f"the log is not of a {mode} run with {range_text(light)} (no line '{circuit}')")
    errors = spice.error_lines(text)
    if errors:
        raise TesterError(f"ngspice reported '{errors[0]}'")
    if END_MARK not in (line.strip() for line in lines):
        raise TesterError("the log is cut short (no end mark after the figures)")

    # Read each figure once
    wanted = [limit.name for limit in limits_of(mode)] + ["run_end_us"]
    figures = {}
    for line in lines:
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match or match[1] not in wanted:
            continue
        name, value = match[1], match[2].strip()
        if name in figures:
            raise TesterError(f"{name} is printed more than once")
        if not NUMBER.fullmatch(value):
            raise TesterError(f"{name} = '{value}' is not a number")
        figures[name] = float(value)
        if not math.isfinite(figures[name]):
            raise TesterError(f"{name} = '{value}' is not finite")
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise TesterError(f"the log holds no {', '.join(missing)}")

    # Check the length of the transient
    stop = PLANS[mode]["stop"]
    if not math.isclose(figures.pop("run_end_us"), stop, rel_tol=1e-6):
        raise TesterError(f"the transient did not reach {stop} us")
    return figures


# Table

def judge(mode, figures, condition):
    """Each limit with its figure and True or False, or None where the limit does not apply."""
    return [(limit, figures[limit.name], limit.holds(figures[limit.name]) if limit.applies(condition) else None)
            for limit in limits_of(mode)]


def table(mode, condition, results, light=False):
    rows = [("Figure", "Value", "Unit", "Limit", "Result")]
    for limit, value, passed in results:
        result = {True: "PASS", False: "FAIL", None: "not judged"}[passed]
        rows.append((limit.figure, f"{value:.{limit.decimals}f}", limit.unit, limit.text(), result))
    widths = [max(len(row[column]) for row in rows) for column in range(5)]
    lines = [f"cesloadbuffer tester, {mode} mode, {range_text(light)}, {condition}"]
    for row in rows:
        cells = [row[0].ljust(widths[0]), row[1].rjust(widths[1]), row[2].ljust(widths[2]),
                 row[3].ljust(widths[3]), row[4]]
        lines.append("  ".join(cells))
    failures = sum(passed is False for _, _, passed in results)
    verdict = "PASS" if not failures else f"FAIL ({failures} of {len(results)} figures)"
    lines.append(f"{mode} mode: {verdict}")
    return "\n".join(lines)


def main(arguments):
    parser = OneLineParser(prog=f"python3 -m {PROGRAM}")
    parser.add_argument("--mode", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    parser.add_argument("--rc")
    parser.add_argument("--light-load", action="store_true")
    options = parser.parse_args(arguments)
    light = options.light_load

    # Check the command line
    # The light range is a normal-mode test alone: into 0.1 nF the load by
    # itself would take out under the IDDQ limit, so the screen would pass a
    # part whose hold is open.
    try:
        if options.mode not in MODES:
            raise ProjectError(f"unknown mode {options.mode!r}; allowed: {', '.join(MODES)}")
        if light and options.mode != "normal":
            raise ProjectError(f"--light-load runs normal mode alone, not {options.mode} mode")
        condition = project.resolve(options.corner, options.temp, options.vdd, options.rc)
    except ProjectError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return USAGE

    # Run the deck and read the figures
    started = time.monotonic()
    try:
        limits()
        project.need_tools()
        folder = run_folder(options.mode, condition, light)
        print(f"{PROGRAM}: running {options.mode} mode with {range_text(light)} at {condition.text()} "
              f"in {folder.relative_to(project.ROOT)}", file=sys.stderr, flush=True)
        text = run_ngspice(folder, deck(options.mode, condition, light))
        figures = parse_log(text, options.mode, light)
    except (ProjectError, SpiceError, TesterError) as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return BROKEN
    print(f"{PROGRAM}: {options.mode} mode ran in {time.monotonic() - started:.0f} s", file=sys.stderr)

    results = judge(options.mode, figures, condition)
    print(table(options.mode, condition.text(), results, light))
    return FAILED if any(passed is False for _, _, passed in results) else PASSED


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
