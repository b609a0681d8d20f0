"""Model sweeps outside CI"""

import argparse
import datetime
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

from cesloadbuffer import model, post, project
from cesloadbuffer.measure import MeasurementError
from cesloadbuffer.model import ModelError
from cesloadbuffer.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "sweeps"
SWEEP_DECK = ROOT / "benches" / "model_sweep.sp"
REPORT = ROOT / "doc" / "sweeps.md"
PLOTS = ROOT / "doc" / "plots"
CORNERS = tuple(project.CORNERS)

# Loads of each range, with light_load low and high
LOADS_NF = {"normal": (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.3, 1.5), "light": (0.1, 0.2, 0.3)}
PARAMETER_FILES = {"normal": "model_params.json", "light": "light/model_params.json"}

# The specification's load ranges, and its limits that the sweep can judge
ROWS = project.rows()
SPECIFIED_LOADS_NF = {name: (min(loads), max(loads)) for name, loads in
                      (("normal", project.loads_nf(ROWS["pm"])), ("light", project.loads_nf(ROWS["pm_light"])))}
UGB_LOADS_NF = {"normal": project.loads_nf(ROWS["ugb"]), "light": project.loads_nf(ROWS["ugb_light"])}
PM_MIN_DEG = ROWS["pm"]["min"]
UGB_MIN_HZ = ROWS["ugb"]["min"]
SETTLE_MAX_US = ROWS["settling"]["max"]
NOISE_MAX_NV = ROWS["noise"]["max"]
NOISE_INTEGRATED_MAX_UV = ROWS["noise_integrated"]["max"]


def say(message):
    print(f"sweeps: {message}", file=sys.stderr, flush=True)


def characterise(jobs, schematic):
    """The model bench at every corner, run by signoff, and each corner's parameters in each range."""
    out = WORK / "characterise"
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", "signoff/cesloadbuffer.toml", "model", "--corner", ",".join(CORNERS),
               "--out", str(out), "-j", str(jobs)] + (["--schematic"] if schematic else [])
    say(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / "characterise.log").write_text(done.stdout + done.stderr)
    parameters, failures = {}, {}
    for corner in CORNERS:
        for name, file in PARAMETER_FILES.items():
            found = sorted(out.glob(f"**/model/{corner}/{file}"))
            if len(found) != 1:
                failures[f"{corner}, {name} range"] = (f"the model bench left {len(found)} parameter files; "
                                                       f"see {WORK / 'characterise.log'}")
                continue
            parameters[corner, name] = json.loads(found[0].read_text())
    return parameters, failures


def sweep_point(corner, name, load_nf, params, osdi):
    folder = WORK / corner / ("" if name == "normal" else name) / f"{load_nf:g}nF"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(osdi, folder / osdi.name)
    model.write_parameters(folder, params, f"the model bench at {corner}, {name} range")
    deck = SWEEP_DECK.read_text().replace(".param vcm=0.4 cload=1n", f".param vcm=0.4 cload={load_nf:g}n")
    model.run_ngspice(deck, folder, "sweep")
    return folder, post.stability(folder) | post.settling(folder) | post.noise(folder)


def judge(name, load_nf, figures):
    """Limits of the specification that this point misses, in words."""
    misses = []
    low, high = SPECIFIED_LOADS_NF[name]
    inside = low <= load_nf <= high
    if figures["pm_deg"] < PM_MIN_DEG:
        misses.append(f"phase margin under {PM_MIN_DEG} deg" + ("" if inside else " (outside the specified loads)"))
    if load_nf in UGB_LOADS_NF[name] and figures["ugb_hz"] < UGB_MIN_HZ:
        misses.append(f"unity-gain bandwidth under {UGB_MIN_HZ / 1e6:g} MHz")
    if figures["settle_us"] > SETTLE_MAX_US:
        misses.append(f"settling over {SETTLE_MAX_US} us")
    return misses


def run_sweeps(parameters, failures):
    WORK.mkdir(parents=True, exist_ok=True)
    osdi = model.compile_model(WORK)
    results = {}
    for corner in CORNERS:
        for name, loads in LOADS_NF.items():
            if (corner, name) not in parameters:
                continue
            for load_nf in loads:
                say(f"{corner}, {name} range, {load_nf:g} nF")
                try:
                    folder, figures = sweep_point(corner, name, load_nf, parameters[corner, name], osdi)
                except (ModelError, MeasurementError, SpiceError) as error:
                    failures[f"{corner}, {name} range, {load_nf:g} nF"] = str(error)
                    continue
                results[corner, name, load_nf] = (folder, figures)
    return results


def git_version():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "an unknown commit"


def span(name):
    return f"{min(LOADS_NF[name]):g} to {max(LOADS_NF[name]):g} nF"


def write_report(parameters, results, failures, stamp, schematic):
    netlist = "the core's schematic" if schematic else "the extracted core"
    lines = [
        "# Model sweeps",
        "",
        f"This file and the sweep plots in doc/plots are written by `make sweeps` (cesloadbuffer/sweeps.py). "
        f"The run that wrote them was made on {stamp} at {git_version()}. "
        f"Each corner's parameters come from the model bench, which characterises {netlist} at that corner "
        "in each range, and every figure below is the Verilog-A model's.",
        "",
        f"The normal range keeps all of Cm1 (light_load = 0) and is swept from {span('normal')}. The light range "
        f"opens Cm1b (light_load = 1), leaves Cm1a, and is swept from {span('light')} with the model card "
        "characterised in that range.",
        "",
        "The model is the small-signal equivalent circuit with the first stage's slew limit, so its step response "
        "leaves out the output stage's large-signal behaviour, and its settling times read shorter than the "
        "transistors'.",
        "",
        "## Loop gain and steps",
        "",
        "| Corner | Range | Load (nF) | UGB (MHz) | Phase margin (deg) | Gain margin (dB) | Settling (us) | "
        "Overshoot (%) | Slew (V/us) | Misses |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, name, load_nf), (_, figures) in results.items():
        misses = "; ".join(judge(name, load_nf, figures)) or "none"
        lines.append(
            f"| {corner} | {name} | {load_nf:g} | {figures['ugb_hz'] / 1e6:.3f} | {figures['pm_deg']:.1f} | "
            f"{figures['gm_db']:.1f} | {figures['settle_us']:.2f} | {figures['overshoot_pct']:.1f} | "
            f"{min(figures['slew_rise_vus'], figures['slew_fall_vus']):.2f} | {misses} |"
        )

    lines += ["", "## Input noise", "",
              "| Corner | 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uVrms) | Misses |", "|---|---|---|---|"]
    for corner in CORNERS:
        if (corner, "normal", 1.0) not in results:
            continue
        figures = results[corner, "normal", 1.0][1]
        misses = []
        if figures["vn_10k_nv"] > NOISE_MAX_NV:
            misses.append(f"over {NOISE_MAX_NV} nV/rtHz")
        if figures["vn_int_uv"] > NOISE_INTEGRATED_MAX_UV:
            misses.append(f"over the stretch row's {NOISE_INTEGRATED_MAX_UV} uVrms")
        lines.append(f"| {corner} | {figures['vn_10k_nv']:.1f} | {figures['vn_int_uv']:.2f} | "
                     f"{'; '.join(misses) or 'none'} |")

    lines += ["", "## Parameters", "", "| Corner | Range | " + " | ".join(model.PARAMETERS) + " |",
              "|---|---|" + "---|" * len(model.PARAMETERS)]
    for (corner, name), params in parameters.items():
        lines.append(f"| {corner} | {name} | " + " | ".join(f"{params[key]:.4g}" for key in model.PARAMETERS) + " |")

    lines += ["", "## Failed runs", ""]
    if failures:
        lines += [f"- {where}: {why}" for where, why in failures.items()]
    else:
        lines.append("None.")
    REPORT.write_text("\n".join(lines) + "\n")
    say(f"wrote {REPORT.relative_to(ROOT)}")


def plot(results):
    from cesloadbuffer.sim import pyplot, save
    from cesloadbuffer import measure

    # Margins against load, the light range dashed
    figure, (ugb, pm) = pyplot().subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        for name, style in (("normal", "-"), ("light", "--")):
            loads = [load for load in LOADS_NF[name] if (corner, name, load) in results]
            if not loads:
                continue
            label = corner if name == "normal" else f"{corner}, light"
            ugb.plot(loads, [results[corner, name, load][1]["ugb_hz"] / 1e6 for load in loads], marker="o",
                     color=color, linestyle=style, label=label)
            pm.plot(loads, [results[corner, name, load][1]["pm_deg"] for load in loads], marker="o",
                    color=color, linestyle=style, label=label)
    ugb.axhline(UGB_MIN_HZ / 1e6, color="gray", linestyle="--", linewidth=0.8)
    pm.axhline(PM_MIN_DEG, color="gray", linestyle="--", linewidth=0.8)
    ugb.set_ylabel("UGB (MHz)")
    ugb.set_title("cesloadbuffer model: loop margins against load", fontsize=9)
    pm.set_ylabel("Phase margin (deg)")
    pm.set_xlabel("Load capacitance (nF)")
    ugb.legend(fontsize=7, ncol=2)
    for axes in (ugb, pm):
        axes.grid(True, linewidth=0.3)
    save(figure, PLOTS / "sweep_margins.png")

    # Steps at tt
    figure, axes = pyplot().subplots(figsize=(6, 3.4), dpi=100)
    for name, load in (("normal", 0.1), ("normal", 0.5), ("normal", 1.0), ("normal", 1.5), ("light", 0.1)):
        if ("tt", name, load) in results:
            columns = measure.read_wrdata(results["tt", name, load][0] / "step.txt", ["v(out)"], min_rows=100)
            label = f"{load:g} nF" if name == "normal" else f"{load:g} nF, light"
            axes.plot(columns.scale * 1e6, columns["v(out)"], label=label, linewidth=0.9)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Output (V)")
    axes.set_title("cesloadbuffer model: 0.4 V steps at tt", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, PLOTS / "sweep_steps.png")

    # Noise at each corner
    figure, axes = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        if (corner, "normal", 1.0) in results:
            columns = measure.read_wrdata(results[corner, "normal", 1.0][0] / "noise.txt", ["vn"], min_rows=10)
            axes.loglog(columns.scale, columns["vn"] * 1e9, label=corner)
    axes.axhline(NOISE_MAX_NV, color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (nV/rtHz)")
    axes.set_title("cesloadbuffer model: input noise, 1 Hz to 1 MHz", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, PLOTS / "sweep_noise.png")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m cesloadbuffer.sweeps")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--schematic", action="store_true", help="characterise the core's schematic")
    options = parser.parse_args(arguments)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    WORK.mkdir(parents=True, exist_ok=True)
    try:
        parameters, failures = characterise(options.jobs, options.schematic)
        results = run_sweeps(parameters, failures)
    except ModelError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    write_report(parameters, results, failures, stamp, options.schematic)
    if results:
        plot(results)
    for where, why in failures.items():
        say(f"failed: {where}: {why}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
