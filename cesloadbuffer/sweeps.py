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
LOADS_NF = (0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.3, 1.5)

# The specification's load range, and its limits that the sweep can judge
ROWS = project.rows()
PM_LOADS_NF = project.loads_nf(ROWS["pm"])
SPECIFIED_LOADS_NF = (PM_LOADS_NF[0], PM_LOADS_NF[-1])
UGB_LOADS_NF = project.loads_nf(ROWS["ugb"])
PM_MIN_DEG = ROWS["pm"]["min"]
UGB_MIN_HZ = ROWS["ugb"]["min"]
SETTLE_MAX_US = ROWS["settling"]["max"]
NOISE_MAX_NV = ROWS["noise"]["max"]
NOISE_INTEGRATED_MAX_UV = ROWS["noise_integrated"]["max"]


def say(message):
    print(f"sweeps: {message}", file=sys.stderr, flush=True)


def characterise(jobs):
    """The model bench at every corner, run by signoff, and each corner's parameters."""
    out = WORK / "characterise"
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", "signoff/cesloadbuffer.toml", "model", "--corner", ",".join(CORNERS),
               "--out", str(out), "-j", str(jobs)]
    say(" ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (WORK / "characterise.log").write_text(done.stdout + done.stderr)
    parameters, failures = {}, {}
    for corner in CORNERS:
        found = sorted(out.glob(f"**/model/{corner}/model_params.json"))
        if len(found) != 1:
            failures[corner] = f"the model bench left {len(found)} parameter files; see {WORK / 'characterise.log'}"
            continue
        parameters[corner] = json.loads(found[0].read_text())
    return parameters, failures


def sweep_point(corner, load_nf, params, osdi):
    folder = WORK / corner / f"{load_nf:g}nF"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(osdi, folder / osdi.name)
    model.write_parameters(folder, params, f"the model bench at {corner}")
    deck = SWEEP_DECK.read_text().replace(".param vcm=0.4 cload=1n", f".param vcm=0.4 cload={load_nf:g}n")
    model.run_ngspice(deck, folder, "sweep")
    return folder, post.stability(folder) | post.settling(folder) | post.noise(folder)


def judge(load_nf, figures):
    """Limits of the specification that this point misses, in words."""
    misses = []
    inside = SPECIFIED_LOADS_NF[0] <= load_nf <= SPECIFIED_LOADS_NF[1]
    if figures["pm_deg"] < PM_MIN_DEG:
        misses.append(f"phase margin under {PM_MIN_DEG} deg" + ("" if inside else " (outside the specified loads)"))
    if load_nf in UGB_LOADS_NF and figures["ugb_hz"] < UGB_MIN_HZ:
        misses.append(f"unity-gain bandwidth under {UGB_MIN_HZ / 1e6:g} MHz")
    if figures["settle_us"] > SETTLE_MAX_US:
        misses.append(f"settling over {SETTLE_MAX_US} us")
    return misses


def run_sweeps(parameters, failures):
    WORK.mkdir(parents=True, exist_ok=True)
    osdi = model.compile_model(WORK)
    results = {}
    for corner in CORNERS:
        if corner not in parameters:
            continue
        for load_nf in LOADS_NF:
            say(f"{corner}, {load_nf:g} nF")
            try:
                folder, figures = sweep_point(corner, load_nf, parameters[corner], osdi)
            except (ModelError, MeasurementError, SpiceError) as error:
                failures[f"{corner}, {load_nf:g} nF"] = str(error)
                continue
            results[corner, load_nf] = (folder, figures)
    return results


def git_version():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() or "an unknown commit"


def write_report(parameters, results, failures, stamp):
    lines = [
        "# Model sweeps",
        "",
        f"This file and the sweep plots in doc/plots are written by `make sweeps` (cesloadbuffer/sweeps.py). "
        f"The run that wrote them was made on {stamp} at {git_version()}. "
        "Each corner's parameters come from the model bench, which characterises the extracted core at that corner, "
        "and every figure below is the Verilog-A model's.",
        "",
        "The model is the small-signal equivalent circuit with the first stage's slew limit, so its step response "
        "leaves out the output stage's large-signal behaviour, and its settling times read shorter than the "
        "transistors'.",
        "",
        "## Loop gain and steps",
        "",
        "| Corner | Load (nF) | UGB (MHz) | Phase margin (deg) | Gain margin (dB) | Settling (us) | Overshoot (%) | Slew (V/us) | Misses |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for (corner, load_nf), (_, figures) in results.items():
        misses = "; ".join(judge(load_nf, figures)) or "none"
        lines.append(
            f"| {corner} | {load_nf:g} | {figures['ugb_hz'] / 1e6:.3f} | {figures['pm_deg']:.1f} | "
            f"{figures['gm_db']:.1f} | {figures['settle_us']:.2f} | {figures['overshoot_pct']:.1f} | "
            f"{min(figures['slew_rise_vus'], figures['slew_fall_vus']):.2f} | {misses} |"
        )

    lines += ["", "## Input noise", "",
              "| Corner | 10 kHz (nV/rtHz) | 10 Hz to 100 kHz (uVrms) | Misses |", "|---|---|---|---|"]
    for corner in CORNERS:
        if (corner, 1.0) not in results:
            continue
        figures = results[corner, 1.0][1]
        misses = []
        if figures["vn_10k_nv"] > NOISE_MAX_NV:
            misses.append(f"over {NOISE_MAX_NV} nV/rtHz")
        if figures["vn_int_uv"] > NOISE_INTEGRATED_MAX_UV:
            misses.append(f"over the stretch row's {NOISE_INTEGRATED_MAX_UV} uVrms")
        lines.append(f"| {corner} | {figures['vn_10k_nv']:.1f} | {figures['vn_int_uv']:.2f} | "
                     f"{'; '.join(misses) or 'none'} |")

    lines += ["", "## Parameters", "", "| Corner | " + " | ".join(model.PARAMETERS) + " |",
              "|---|" + "---|" * len(model.PARAMETERS)]
    for corner, params in parameters.items():
        lines.append(f"| {corner} | " + " | ".join(f"{params[name]:.4g}" for name in model.PARAMETERS) + " |")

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

    # Margins against load
    figure, (ugb, pm) = pyplot().subplots(2, 1, sharex=True, figsize=(6, 4.4), dpi=100)
    for corner in CORNERS:
        loads = [load for load in LOADS_NF if (corner, load) in results]
        if not loads:
            continue
        ugb.plot(loads, [results[corner, load][1]["ugb_hz"] / 1e6 for load in loads], marker="o", label=corner)
        pm.plot(loads, [results[corner, load][1]["pm_deg"] for load in loads], marker="o", label=corner)
    ugb.axhline(UGB_MIN_HZ / 1e6, color="gray", linestyle="--", linewidth=0.8)
    pm.axhline(PM_MIN_DEG, color="gray", linestyle="--", linewidth=0.8)
    ugb.set_ylabel("UGB (MHz)")
    ugb.set_title("cesloadbuffer model: loop margins against load", fontsize=9)
    pm.set_ylabel("Phase margin (deg)")
    pm.set_xlabel("Load capacitance (nF)")
    ugb.legend(fontsize=8)
    for axes in (ugb, pm):
        axes.grid(True, linewidth=0.3)
    save(figure, PLOTS / "sweep_margins.png")

    # Steps at tt
    figure, axes = pyplot().subplots(figsize=(6, 3.4), dpi=100)
    for load in (0.1, 0.5, 1.0, 1.5):
        if ("tt", load) in results:
            columns = measure.read_wrdata(results["tt", load][0] / "step.txt", ["v(out)"], min_rows=100)
            axes.plot(columns.scale * 1e6, columns["v(out)"], label=f"{load:g} nF", linewidth=0.9)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Output (V)")
    axes.set_title("cesloadbuffer model: 0.4 V steps at tt", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    save(figure, PLOTS / "sweep_steps.png")

    # Noise at each corner
    figure, axes = pyplot().subplots(figsize=(6, 3.6), dpi=100)
    for corner in CORNERS:
        if (corner, 1.0) in results:
            columns = measure.read_wrdata(results[corner, 1.0][0] / "noise.txt", ["vn"], min_rows=10)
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
    options = parser.parse_args(arguments)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")

    WORK.mkdir(parents=True, exist_ok=True)
    try:
        parameters, failures = characterise(options.jobs)
        results = run_sweeps(parameters, failures)
    except ModelError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        return 1
    write_report(parameters, results, failures, stamp)
    if results:
        plot(results)
    for where, why in failures.items():
        say(f"failed: {where}: {why}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
