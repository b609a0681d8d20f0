"""Buffer simulation at one corner"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path
from typing import NamedTuple

from cesloadbuffer import measure, post
from cesloadbuffer.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")
SUPPLY_RANGE = (1.62, 1.98)
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
PLOT_LOADS = ("0.7n", "1n", "1.3n")


class Corner(NamedTuple):
    process: str
    temperature: float
    supply: float
    passives: str


# Locked corners, as the specification's limits give them
LIMITS = ROOT / "signoff" / "cesloadbuffer.limits.toml"


def corner_entries(path=LIMITS):
    """Each [[corner]] of the locked limits as written there, by name."""
    return {entry["name"]: entry for entry in tomllib.loads(path.read_text())["corner"]}


def locked_corners(path=LIMITS):
    """Each [[corner]] of the locked limits; R and C are nominal where it names none."""
    corners = {}
    for entry in corner_entries(path).values():
        passives = {entry.get("res", "typical"), entry.get("cap", "typical")}
        if len(passives) != 1:
            raise ValueError(f"{path.name}: corner {entry['name']} gives R and C apart, which a run cannot take")
        corners[entry["name"]] = Corner(entry["process"], float(entry["temp"]), float(entry["vdd"]), passives.pop())
    return corners


CORNERS = locked_corners()

# R and C that go with a bare process letter
# Slow transistors take high R and C and fast ones low, as in the locked
# corners, because that pairing sets the slowest and fastest loop.
PROCESS_PASSIVES = {"ss": "high", "ff": "low"}
TYPICAL_TEMPERATURE = 27.0
TYPICAL_SUPPLY = 1.8


class SimulationError(Exception):
    """A run that could not be made, said in one line."""


class Condition(NamedTuple):
    corner: str
    process: str
    passives: str
    temperature: float
    supply: float

    def text(self):
        models = f"{self.process}, R and C {self.passives}"
        if self.corner != self.process:
            models = f"{self.corner} ({models})"
        return f"{models}, {self.temperature:g} C, {self.supply:g} V"

    def stem(self):
        return f"{self.process}_rc{self.passives}_{self.temperature:g}C_{self.supply:g}V"

    def typical(self):
        return self[1:] == ("tt", "typical", TYPICAL_TEMPERATURE, TYPICAL_SUPPLY)


def number(text, what, allowed):
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{what} {text!r} is not a number; allowed: {allowed}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"{what} {text!r} is not a finite number; allowed: {allowed}")
    return value


def resolve(corner, temp=None, vdd=None, rc=None):
    """The condition of a locked corner or a process letter, with any temperature, supply or R and C given."""
    if corner in CORNERS:
        process, temperature, supply, passives = CORNERS[corner]
    elif corner in PROCESSES:
        process, temperature, supply = corner, TYPICAL_TEMPERATURE, TYPICAL_SUPPLY
        passives = PROCESS_PASSIVES.get(corner, "typical")
    else:
        raise SimulationError(
            f"unknown corner {corner!r}; allowed: {', '.join(CORNERS)}, or a process {', '.join(PROCESSES)}"
        )

    if temp is not None:
        temperature = number(temp, "TEMP", "a number of degrees Celsius, from -40 to 125")
        if not -40 <= temperature <= 125:
            raise SimulationError(f"TEMP {temp} is outside the specification's range; allowed: -40 to 125")
    if vdd is not None:
        supply = number(vdd, "VDD", "a number of volts, from 1.62 to 1.98")
        if not SUPPLY_RANGE[0] <= supply <= SUPPLY_RANGE[1]:
            raise SimulationError(f"VDD {vdd} is outside the specification's range; allowed: 1.62 to 1.98")
    if rc is not None:
        if rc not in PASSIVES:
            raise SimulationError(f"unknown R and C {rc!r}; allowed: {', '.join(PASSIVES)}")
        passives = rc
    return Condition(corner, process, passives, temperature, supply)


def model_lines(process, passives):
    """The kit's model includes for one process and R and C, as sign-off's run decks hold them.

    The kit's .lib sections load nominal R and C at every process, so the
    parameter and rescap files are included one by one.
    """
    kit = f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined"
    parameters = {"typical": "nom", "high": "high", "low": "low"}[passives]
    rescap = f"res_{passives}__cap_{passives}"
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
              ("mismatch_factor", 1))]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    return lines + [f".include {kit}/{name}" for name in files]


def need_tools():
    if not shutil.which("ngspice"):
        raise SimulationError("ngspice is not on PATH; install ngspice 45 with XSPICE")
    if "PDK_ROOT" not in os.environ:
        raise SimulationError("PDK_ROOT is not set; it must hold sky130A")
    models = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not models.exists():
        raise SimulationError(f"{models} is missing; PDK_ROOT must hold sky130A")
    gates = ROOT / "build/tm_ctrl_gates.spice"
    if not gates.exists():
        raise SimulationError(f"{gates.relative_to(ROOT)} is missing; run make logic first")


def deck_for(bench, condition, parameters=None):
    """The bench with absolute includes, the condition's models, its temperature and supply."""
    source = ROOT / "benches" / f"{bench}.sp"
    lines = []
    for line in source.read_text().splitlines():
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if include:
            line = f".include {(source.parent / include[1]).resolve()}"
        elif re.match(r"\.lib\s", line, re.I):
            lines += model_lines(condition.process, condition.passives)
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
    folder.mkdir(parents=True, exist_ok=True)
    deck = deck_for(bench, condition, parameters)

    # Clear the last run's outputs
    # A run whose ngspice writes nothing must then fail on a missing file
    # instead of printing the figures of the run before.
    for name in {*outputs_of(deck), f"{bench}.log"}:
        (folder / name).unlink(missing_ok=True)

    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / f"{bench}.sp").write_text(deck)
    print(f"running {bench} at {condition.text()}", file=sys.stderr, flush=True)
    done = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in done.stdout.splitlines() if re.match(r"\s*(Error|ERROR|Fatal)\b", line)]
    if done.returncode or errors:
        raise SimulationError(f"ngspice failed on {bench}: {(errors or ['exit code ' + str(done.returncode)])[0]}; "
                              f"see {folder / (bench + '.log')}")
    return done.stdout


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
    return ROOT / "build" / "sim" / (stem if job == "sim" else f"{job}_{stem}")


def simulate(condition, plot=""):
    folder = run_folder("sim", condition)
    figures = {}

    # Operating point of the output stage
    text = run_bench("operating_point", folder, condition)
    figures |= printed(text, ["iq_ma", "gm3_ms", "gmf2_ms", "gm_out_ms"])

    # Loop gain at mid range and 1 nF
    run_bench("stability", folder, condition)
    figures |= post.stability(folder)

    # Step response
    run_bench("settling", folder, condition)
    figures |= post.settling(folder)

    # Supply current
    text = run_bench("current", folder, condition)
    figures |= printed(text, ["idd_ma"])

    if plot:
        loops = {}
        for load in PLOT_LOADS:
            load_folder = folder / f"loop_{load}"
            run_bench("stability", load_folder, condition, {"cload": load})
            loops[load] = load_folder / "loopgain.txt"
        plot_loop(loops, Path(f"{plot}_loop.png"), condition.text())
        plot_step(folder, Path(f"{plot}_step.png"), condition.text())
    return figures


def noise(condition, plot):
    folder = run_folder("noise", condition)
    run_bench("noise", folder, condition)
    figures = post.noise(folder)
    if plot:
        frequency, density = measure.read_wrdata(folder / "noise.txt", min_rows=10).values()
        plot_noise(frequency, density, Path(plot), condition.text())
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
    gain.set_title(f"cesloadbuffer loop gain, schematic, {condition}", fontsize=9)
    gain.legend(fontsize=8)
    phase.axhline(-180, color="gray", linewidth=0.8)
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    for axes in (gain, phase):
        axes.grid(True, which="both", linewidth=0.3)
    save(figure, path)


def plot_step(folder, path, condition):
    columns = measure.read_wrdata(folder / "step.txt", ["v(inp)", "v(out)"], min_rows=100)
    figure, axes = pyplot().subplots(figsize=(6, 3.4), dpi=100)
    axes.plot(columns.scale * 1e6, columns["v(inp)"], label="inp", linewidth=0.8)
    axes.plot(columns.scale * 1e6, columns["v(out)"], label="out")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title(f"cesloadbuffer 0.4 V steps into 1 nF, schematic, {condition}", fontsize=9)
    axes.legend()
    axes.grid(True, linewidth=0.3)
    save(figure, path)


def plot_noise(frequency, density, path, condition):
    figure, axes = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(frequency, density * 1e9)
    axes.axhline(20, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.set_title(f"cesloadbuffer input-referred noise, schematic, {condition}", fontsize=9)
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
    parser.add_argument("--plot", default="")
    options = parser.parse_args(arguments)

    # Check the command line
    try:
        condition = resolve(options.corner, options.temp, options.vdd, options.rc)
    except SimulationError as error:
        print(f"cesloadbuffer.sim: {error}", file=sys.stderr)
        return 2
    print(f"cesloadbuffer.sim: {options.job} at {condition.text()}", file=sys.stderr, flush=True)

    try:
        need_tools()
        if options.job == "sim":
            figures = simulate(condition, options.plot)
        else:
            figures = noise(condition, options.plot)
    except (SimulationError, MeasurementError) as error:
        print(f"cesloadbuffer.sim: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
