"""Buffer simulation at one corner"""

import argparse
import re
import sys
from pathlib import Path

from cesloadbuffer import measure, post, project, spice
from cesloadbuffer.measure import MeasurementError
from cesloadbuffer.project import ProjectError
from cesloadbuffer.spice import SpiceError

PLOT_LOADS = ("0.7n", "1n", "1.3n")
LIGHT_PLOT_LOADS = ("0.1n", "0.3n")
LIGHT_LOAD = "0.1n"


class SimulationError(Exception):
    """A run that could not be read, said in one line."""


def deck_for(bench, condition, parameters=None):
    """The bench with absolute includes, the condition's models, its temperature and supply."""
    source = project.ROOT / "benches" / f"{bench}.sp"
    lines = []
    for line in source.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include:
            line = f".include {(source.parent / include[1]).resolve()}"
        elif re.match(r"\.lib\s", line, re.I):
            lines += project.model_lines(condition.process, condition.passives)
            continue
        lines.append(line)

    # The last .param wins, so the condition's supply goes just before .end.
    end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".end")
    lines[end:end] = [f".temp {condition.temperature:g}", f".param vdd={condition.supply:g}"]
    lines[end:end] = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    return "\n".join(lines) + "\n"


def outputs_of(deck):
    """Files that a deck writes, by wrdata or by an echo into a file."""
    names = re.findall(r"(?im)^\s*wrdata\s+(\S+)", deck)
    names += re.findall(r"(?im)^\s*echo\b.*?>>?\s*(\S+)\s*$", deck)
    return names


def run_bench(bench, folder, condition, parameters=None):
    deck = deck_for(bench, condition, parameters)
    print(f"running {bench} at {condition.text()}", file=sys.stderr, flush=True)
    return spice.run(deck, folder, bench, outputs_of(deck))


def printed(text, names):
    """The last value printed under each name, as ngspice's print writes it."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", text):
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def run_folder(job, condition):
    stem = condition.stem()
    return project.ROOT / "build" / "sim" / (stem if job == "sim" else f"{job}_{stem}")


def simulate(condition, plot="", light=False):
    folder = run_folder("light" if light else "sim", condition)
    figures = {}

    # Range pin and load
    # light_load high opens Cm1b for loads of 0.1 to 0.3 nF, so that range
    # runs into 0.1 nF.
    ranged = {"light_load": 1, "cload": LIGHT_LOAD} if light else {}

    # Operating point of the output stage
    text = run_bench("operating_point", folder, condition, ranged)
    figures |= printed(text, ["iq_ma", "gm3_ms", "gmf2_ms", "gm_out_ms"])

    # Loop gain at mid range and the range's load
    run_bench("stability", folder, condition, ranged)
    figures |= post.stability(folder)

    # Step response
    run_bench("settling", folder, condition, ranged)
    figures |= post.settling(folder)

    # Supply current
    text = run_bench("current", folder, condition, ranged)
    figures |= printed(text, ["idd_ma"])

    if plot:
        title = f"light_load high, schematic, {condition.text()}" if light else f"schematic, {condition.text()}"
        loops = {}
        for load in LIGHT_PLOT_LOADS if light else PLOT_LOADS:
            load_folder = folder / f"loop_{load}"
            run_bench("stability", load_folder, condition, ranged | {"cload": load})
            loops[load] = load_folder / "loopgain.txt"
        plot_loop(loops, Path(f"{plot}_loop.png"), title)
        plot_step(folder, Path(f"{plot}_step.png"), title, (LIGHT_LOAD if light else "1n").replace("n", " nF"))
    return figures


def noise(condition, plot):
    folder = run_folder("noise", condition)
    run_bench("noise", folder, condition)
    figures = post.noise(folder)
    if plot:
        frequency, density = measure.read_wrdata(folder / "noise.txt", min_rows=10).values()
        plot_noise(frequency, density, Path(plot), f"schematic, {condition.text()}")
    return figures


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as plots
    return plots


def save(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    print(f"wrote {path}", file=sys.stderr)


def plot_loop(loops, path, condition):
    figure, (gain, phase) = pyplot().subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    for load, record in loops.items():
        columns = measure.read_wrdata(record, ["loopgain"], min_rows=10)
        frequency, loopgain = columns.scale, columns["loopgain"]
        gain.semilogx(frequency, measure.magnitude_db(loopgain), label=load.replace("n", " nF"))
        phase.semilogx(frequency, measure.unwrapped_phase_deg(loopgain))
    gain.axhline(0, color="gray", linewidth=0.8)
    gain.set_ylabel("Loop gain (dB)")
    gain.set_title(f"cesloadbuffer loop gain, {condition}", fontsize=9)
    gain.legend(fontsize=8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def plot_step(folder, path, condition, load):
    columns = measure.read_wrdata(folder / "step.txt", ["v(inp)", "v(out)"], min_rows=100)
    figure, axes = pyplot().subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(columns.scale * 1e6, columns["v(inp)"], label="inp", linewidth=0.8)
    axes.plot(columns.scale * 1e6, columns["v(out)"], label="out")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"cesloadbuffer 0.4 V steps into {load}, {condition}", fontsize=9)
    axes.legend()
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_noise(frequency, density, path, condition):
    figure, axes = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(frequency, density * 1e9)
    axes.axhline(project.row("noise")["max"], color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.set_title(f"cesloadbuffer input-referred noise, {condition}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def main(arguments):
    parser = OneLineParser(prog="python3 -m cesloadbuffer.sim")
    parser.add_argument("job", choices=("sim", "noise"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    parser.add_argument("--rc")
    parser.add_argument("--light-load", action="store_true")
    parser.add_argument("--plot", default="")
    options = parser.parse_args(arguments)

    # Check the command line
    try:
        if options.light_load and options.job != "sim":
            raise ProjectError("--light-load runs the sim job alone")
        condition = project.resolve(options.corner, options.temp, options.vdd, options.rc)
    except ProjectError as error:
        print(f"cesloadbuffer.sim: {error}", file=sys.stderr)
        return 2
    ranged = " with light_load high" if options.light_load else ""
    print(f"cesloadbuffer.sim: {options.job} at {condition.text()}{ranged}", file=sys.stderr, flush=True)

    try:
        project.need_tools()
        if options.job == "sim":
            figures = simulate(condition, options.plot, options.light_load)
        else:
            figures = noise(condition, options.plot)
    except (ProjectError, SpiceError, SimulationError, MeasurementError) as error:
        print(f"cesloadbuffer.sim: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
