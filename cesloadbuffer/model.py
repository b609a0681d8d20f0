"""Behavioural model bench"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from cesloadbuffer import measure, post
from cesloadbuffer.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "models" / "cesloadbuffer.va"
OP_DECK = ROOT / "benches" / "model_op.sp"
CORE_DECK = ROOT / "benches" / "model_core.sp"
LOOP_DECK = ROOT / "benches" / "model_loop.sp"
NODESET = "model_nodeset.inc"
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

# Admittance columns of the core deck and the rows that each holds
COLUMNS = ("inp", "v1", "v2", "d4", "out")
ROWS = ("inn", "v1", "v2", "d4", "out")
CORE_PRINTS = ("op_inp", "op_v1", "op_v2", "op_d4", "op_out", "op_idd_ma",
               "tail_into_v1_ua", "tail_from_v1_ua")

# Frequencies of the admittance sweep
LOW_HZ = 1e3
HIGH_HZ = 1e6
# d4's capacitance is read where the DFC load's gate filter no longer moves it
D4_HZ = 1e7

# A DC solution within this of inp is taken as the follower's own
OFFSET_LIMIT_V = 0.01

# Noise fit band, below the rise of the later stages' noise near the bandwidth
NOISE_FIT_HZ = (10.0, 30e3)
LOAD_RESISTANCE = 25e3
PARAMETERS = ("gm1", "r1", "cp1", "itail", "f_mirror", "gm2", "r2", "cp2", "gm3", "gmf2", "r3", "cp3",
              "cm1", "gm4", "r4", "cp4", "cm2", "sv_white", "sv_flicker")


class ModelError(Exception):
    """A run that could not be made or read, said in one line."""


# ngspice runs

def run_ngspice(deck_text, folder, name):
    """Run one deck in folder and return its log, failing on any error line."""
    if not shutil.which("ngspice"):
        raise ModelError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode} on {deck}; see {log}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.I)]
    if errors:
        raise ModelError(f"{log}: {errors[0].strip()}")
    return text


def read_printed(text, names, where):
    """Values that ngspice printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ModelError(f"{where}: {name} printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise ModelError(f"{where}: {name} = {found[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{where}: {name} is not finite")
        values[name] = value
    return values


def compile_model(folder):
    if not shutil.which("openvaf"):
        raise ModelError("openvaf is not on PATH")
    target = folder / "cesloadbuffer.osdi"
    result = subprocess.run(["openvaf", str(SOURCE), "-o", str(target)], capture_output=True,
                            text=True)
    if result.returncode != 0 or not target.exists():
        message = (result.stderr or result.stdout).strip().splitlines()
        raise ModelError(f"openvaf failed on {SOURCE.name}: {message[-1] if message else 'no output'}")
    return target


# Transistor characterisation

def deck_text(deck, header, netlist, vcm):
    """A deck with the run's header and netlist, its input set, and d4 named as the netlist names it."""
    netlist_text = Path(netlist).read_text()
    for cell in ("core", "bias", "testmode"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.M | re.I):
            raise ModelError(f"{netlist}: no subcircuit {cell}")
    text = deck.read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))

    # The extracted core flattens d4 into one name, the schematic keeps the hierarchy.
    if re.search(r"^\.subckt\s+dfc\s", netlist_text, re.M | re.I):
        text = text.replace("xcore.xdfc_d4", "xcore.xdfc.d4")
    return text.replace(".param vcm=0.4", f".param vcm={vcm:g}")


def core_deck(header, netlist, vcm):
    return deck_text(CORE_DECK, header, netlist, vcm)


def settle(folder, header, netlist, vcm):
    """Node set of the settled closed loop, from the end of the operating-point transient."""
    run_ngspice(deck_text(OP_DECK, header, netlist, vcm), folder, "settle")
    path = folder / "model_op.ic"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such file; the settling run wrote no node voltages") from None
    nodeset = [re.sub(r"^\.ic\b", ".nodeset", line) for line in lines if line.startswith(".ic ")]
    if not any(re.match(r"\.nodeset v\(out\) = ", line) for line in nodeset):
        raise ModelError(f"{path}: no voltage of out")
    return "\n".join(nodeset) + "\n"


def read_admittances(folder):
    """Y[row, column] as complex arrays over the sweep, with the port currents turned inward."""
    admittance = {}
    frequency = None
    for column in COLUMNS:
        names = [f"i(vport_{row})" for row in ROWS]
        columns = measure.read_wrdata(folder / f"y_{column}.txt", names, min_rows=5)
        if frequency is None:
            frequency = columns.scale
        elif not np.allclose(columns.scale, frequency):
            raise ModelError(f"{folder}/y_{column}.txt: frequencies differ from the other columns")
        for row, name in zip(ROWS, names):
            if not np.iscomplexobj(columns[name]):
                raise ModelError(f"{folder}/y_{column}.txt: {name} must be complex")
            admittance[row, column] = -columns[name]
    return frequency, admittance


def at(frequency, values, hertz):
    index = np.flatnonzero(np.isclose(frequency, hertz, rtol=1e-6))
    if not index.size:
        raise ModelError(f"the admittance sweep has no point at {hertz:g} Hz")
    return complex(values[index[0]])


def fit_noise(frequency, density):
    """White and flicker parts of the input noise, S(f) = white + flicker / f.

    A least-squares fit over the band, each point weighted by its own density.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band = (frequency >= NOISE_FIT_HZ[0]) & (frequency <= NOISE_FIT_HZ[1])
    if band.sum() < 10:
        raise ModelError(f"the noise record has {band.sum()} points from {NOISE_FIT_HZ[0]:g} "
                         f"to {NOISE_FIT_HZ[1]:g} Hz, fewer than 10")
    terms = np.vstack([np.ones(band.sum()), 1 / frequency[band]]).T / power[band, None]
    white, flicker = np.linalg.lstsq(terms, np.ones(band.sum()), rcond=None)[0]
    if flicker <= 0 or white <= 0:
        raise ModelError(f"the input noise from {NOISE_FIT_HZ[0]:g} to {NOISE_FIT_HZ[1]:g} Hz "
                         "has no white and flicker fit")
    return float(white), float(flicker)


def mirror_pole(gm1, hertz):
    """Pole of the NMOS mirror from the first stage's phase, H = (1 + s/2p) / (1 + s/p).

    tan(phase) = -x / (2 + x^2) with x = w/p, so x is the small root of
    x^2 tan + x + 2 tan = 0. The pair lags by 19.5 degrees at most.
    """
    slope = math.tan(math.atan2(gm1.imag, gm1.real))
    if not -1 / math.sqrt(8) < slope < 0:
        raise ModelError(f"the first stage's phase of {math.degrees(math.atan(slope)):.3g} degrees at "
                         f"{hertz:g} Hz is not that of a mirror-loaded pair")
    x = (-1 + math.sqrt(1 - 8 * slope**2)) / (2 * slope)
    return hertz / x


def parameters(frequency, y, printed, noise_frequency, noise_density):
    """The equivalent circuit's elements from the core's admittances, tail current and noise."""
    def susceptance(row, column, hertz):
        return at(frequency, y[row, column], hertz).imag / (2 * math.pi * hertz)

    def conductance(row, column, hertz=LOW_HZ):
        return at(frequency, y[row, column], hertz).real

    cm1 = -susceptance("v1", "out", HIGH_HZ)
    cm2 = -susceptance("v2", "d4", HIGH_HZ)
    white, flicker = fit_noise(noise_frequency, noise_density)
    values = {
        "gm1": conductance("v1", "inp"),
        "r1": 1 / conductance("v1", "v1"),
        "cp1": susceptance("v1", "v1", HIGH_HZ) - cm1,
        "itail": 0.5e-6 * (printed["tail_into_v1_ua"] + printed["tail_from_v1_ua"]),
        "f_mirror": mirror_pole(at(frequency, y["v1", "inp"], HIGH_HZ), HIGH_HZ),
        "gm2": -conductance("v2", "v1"),
        "r2": 1 / conductance("v2", "v2"),
        "cp2": susceptance("v2", "v2", HIGH_HZ) - cm2,
        "gm3": conductance("out", "v2"),
        "gmf2": conductance("out", "v1"),
        "r3": 1 / (conductance("out", "out") - 1 / LOAD_RESISTANCE),
        "cp3": susceptance("out", "out", HIGH_HZ) - cm1,
        "cm1": cm1,
        "gm4": conductance("d4", "v2"),
        "r4": 1 / conductance("d4", "d4", D4_HZ),
        "cp4": susceptance("d4", "d4", D4_HZ) - cm2,
        "cm2": cm2,
        "sv_white": white,
        "sv_flicker": flicker,
    }

    # Every element is positive; a parasitic may be small but never far below zero.
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite")
        floor = -0.1e-12 if name.startswith("cp") else 0.0
        if value <= floor:
            raise ModelError(f"model parameter {name} = {value:.4g} is not positive")
    for name in ("cp1", "cp2", "cp3", "cp4"):
        values[name] = max(values[name], 0.0)
    return values


def characterise(folder, header, netlist, vcm):
    (folder / NODESET).write_text(settle(folder, header, netlist, vcm))
    text = run_ngspice(core_deck(header, netlist, vcm), folder, "core")
    log = folder / "core.log"

    # Refuse an operating point that is not the follower's DC solution
    if re.search(r"transient op", text, re.I):
        raise ModelError(f"{log}: the DC solution failed and fell back to a transient")
    printed = read_printed(text, CORE_PRINTS, log)
    if abs(printed["op_out"] - printed["op_inp"]) > OFFSET_LIMIT_V:
        raise ModelError(f"{log}: out settles at {printed['op_out']:.4g} V with inp at {printed['op_inp']:.4g} V")
    frequency, y = read_admittances(folder)
    noise = measure.read_wrdata(folder / "noise.txt", ["vn"], min_rows=10)
    params = parameters(frequency, y, printed, noise.scale, noise["vn"])
    return printed, params, (noise.scale, noise["vn"])


# Model runs

def write_parameters(folder, params, origin):
    lines = [f"* model card, written by cesloadbuffer/model.py from {origin}", ".model buffer cesloadbuffer"]
    lines += [f"+ {name}={params[name]:.7g}" for name in PARAMETERS]
    (folder / "model_params.sp").write_text("\n".join(lines) + "\n")
    (folder / "model_params.json").write_text(json.dumps(params, indent=1) + "\n")


def simulate_model(folder, params, origin):
    compile_model(folder)
    write_parameters(folder, params, origin)
    run_ngspice(LOOP_DECK.read_text(), folder, "model_loop")
    noise = measure.read_wrdata(folder / "model_noise.txt", ["vn"], min_rows=10)
    return noise.scale, noise["vn"]


def compare(folder, transistor_noise, model_noise):
    """Model figures beside the transistors' from the same run."""
    transistor = post.loop_figures(folder / "loopgain.txt")
    model = post.loop_figures(folder / "model_loopgain.txt")
    transistor_vn = measure.noise_density_at(*transistor_noise, 10e3) * 1e9
    model_vn = measure.noise_density_at(*model_noise, 10e3) * 1e9
    return {
        "ugb_error_pct": 100 * abs(model["ugb_hz"] - transistor["ugb_hz"]) / transistor["ugb_hz"],
        "ugb_hz": model["ugb_hz"],
        "transistor_ugb_hz": transistor["ugb_hz"],
        "pm_deg": model["pm_deg"],
        "transistor_pm_deg": transistor["pm_deg"],
        "gm_db": model["gm_db"],
        "transistor_gm_db": transistor["gm_db"],
        "vn_10k_nv": model_vn,
        "transistor_vn_10k_nv": transistor_vn,
        "vn_error_pct": 100 * (model_vn - transistor_vn) / transistor_vn,
    }


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def bench():
    """One corner of the sign-off bench, in $SIGNOFF_DIR."""
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise ModelError(f"{missing.args[0]} is not set; the model bench runs under signoff") from None
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    print(f"model: characterising the core at {corner}", file=sys.stderr)
    printed, params, transistor_noise = characterise(folder, header, netlist, 0.4)
    print(f"model: simulating the model at {corner}", file=sys.stderr)
    model_noise = simulate_model(folder, params, f"the core at {corner}")

    figures = compare(folder, transistor_noise, model_noise)
    figures["idd_ma"] = printed["op_idd_ma"]
    figures["itail_ua"] = params["itail"] * 1e6
    for name in ("gm1", "gm2", "gm3", "gmf2", "gm4"):
        figures[f"{name}_ms"] = params[name] * 1e3
    for name in ("cm1", "cm2", "cp2"):
        figures[f"{name}_pf"] = params[name] * 1e12
    print_figures(figures)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m cesloadbuffer.model")
    parser.add_argument("command", choices=["bench"])
    options = parser.parse_args(arguments)
    try:
        if options.command == "bench":
            bench()
    except (ModelError, MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
