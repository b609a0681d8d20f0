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

from cesloadbuffer import measure, post, spice
from cesloadbuffer.measure import MeasurementError
from cesloadbuffer.spice import SpiceError

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "models" / "cesloadbuffer.va"
OP_DECK = ROOT / "benches" / "model_op.sp"
CORE_DECK = ROOT / "benches" / "model_core.sp"
LOOP_DECK = ROOT / "benches" / "model_loop.sp"
NODESET = "model_nodeset.inc"

# Admittance columns of the core deck and the rows that each holds
COLUMNS = ("inn", "v1", "v2", "d4", "out")
ROWS = ("inn", "v1", "v2", "d4", "out")
CORE_PRINTS = ("op_inp", "op_v1", "op_v2", "op_d4", "op_out", "op_idd_ma",
               "tail_into_v1_ua", "tail_from_v1_ua")

# Frequencies of the admittance sweep
LOW_HZ = 1e3
HIGH_HZ = 1e6
# d4's capacitance is read where the DFC load's gate filter no longer moves it
D4_HZ = 1e7
# The first stage's poles, Cm1's series resistance and v2's rising conductance
# are read near the gain-margin frequency at 1 nF
POLE_HZ = 1e7
SINK_HZ = (1e7, 10**7.5)

# Input at 0.4 V, and light_load and the load of each range
VCM = 0.4
LOAD_RESISTANCE = 25e3
RANGES = {"normal": (0, 1e-9), "light": (1, 0.1e-9)}
# A DC solution within this of inp is taken as the follower's own
OFFSET_LIMIT_V = 0.01

# Noise fit band, below the rise of the later stages' noise near the bandwidth
NOISE_FIT_HZ = (10.0, 30e3)
NOISE_COMPARED_HZ = (10e3, 100e3)
FLICKER_EXPONENTS = (0.5, 1.5)

PARAMETERS = ("gm1", "r1", "cp1", "itail", "f_mirror", "c_tail", "gm2", "r2", "cp2", "g_sink", "c_sink",
              "gm3", "gmf2", "r3", "cp3", "cm1", "r_cm1", "gm4", "r4", "cp4", "cm2",
              "sv_white", "sv_flicker", "flicker_exponent")


class ModelError(Exception):
    """A run that could not be made or read, said in one line."""


# ngspice runs

def run_ngspice(deck_text, folder, name):
    """Run one deck in folder and return its log."""
    return spice.run(deck_text, folder, name)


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

def deck_text(deck, header, netlist, vcm, light_load, cload=None):
    """A deck with the run's header and netlist, its parameters set, and d4 named as the netlist names it."""
    netlist_text = Path(netlist).read_text()
    for cell in ("core", "bias", "testmode"):
        if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.M | re.I):
            raise ModelError(f"{netlist}: no subcircuit {cell}")
    text = deck.read_text()
    text = text.replace("$SIGNOFF_HEADER", str(header)).replace("$SIGNOFF_NETLIST", str(netlist))

    # The extracted core flattens d4 into one name, the schematic keeps the hierarchy.
    if re.search(r"^\.subckt\s+dfc\s", netlist_text, re.M | re.I):
        text = text.replace("xcore.xdfc_d4", "xcore.xdfc.d4")

    # Set the deck's one parameter line
    values = f"vcm={vcm:g} light_load={light_load:d}" + ("" if cload is None else f" cload={cload:g}")
    text, count = re.subn(r"^\.param .*$", f".param {values}", text, flags=re.M)
    if count != 1:
        raise ModelError(f"{deck.name}: {count} .param lines, expected one")
    return text


def core_deck(header, netlist, vcm, light_load=0, cload=1e-9):
    return deck_text(CORE_DECK, header, netlist, vcm, light_load, cload)


def settle(folder, header, netlist, vcm):
    """Node set of the settled closed loop, from the end of the operating-point transient."""
    run_ngspice(deck_text(OP_DECK, header, netlist, vcm, 0), folder, "settle")
    return read_nodeset(folder / "model_op.ic")


def read_nodeset(path):
    """The .ic lines that wrnodev wrote, as .nodeset lines."""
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
    """White and flicker parts of the input noise, S(f) = white + flicker / f^exponent.

    For each exponent the fit is a linear least-squares fit over the band, each
    point weighted by its own density. The exponent is the one that leaves the
    smallest residual, found on a grid and refined by golden section.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    band = (frequency >= NOISE_FIT_HZ[0]) & (frequency <= NOISE_FIT_HZ[1])
    if band.sum() < 10:
        raise ModelError(f"the noise record has {band.sum()} points from {NOISE_FIT_HZ[0]:g} "
                         f"to {NOISE_FIT_HZ[1]:g} Hz, fewer than 10")
    frequency, power = frequency[band], power[band]

    def fit(exponent):
        terms = np.vstack([np.ones(frequency.size), frequency**-exponent]).T / power[:, None]
        coefficients = np.linalg.lstsq(terms, np.ones(frequency.size), rcond=None)[0]
        return coefficients, float(np.sum((terms @ coefficients - 1) ** 2))

    # Search the exponent
    grid = np.linspace(*FLICKER_EXPONENTS, 101)
    residuals = [fit(exponent)[1] for exponent in grid]
    best = int(np.argmin(residuals))
    if best in (0, grid.size - 1):
        raise ModelError(f"the input noise from {NOISE_FIT_HZ[0]:g} to {NOISE_FIT_HZ[1]:g} Hz has no "
                         f"flicker exponent between {FLICKER_EXPONENTS[0]:g} and {FLICKER_EXPONENTS[1]:g}")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if fit(left)[1] < fit(right)[1]:
            high = right
        else:
            low = left
    exponent = 0.5 * (low + high)

    (white, flicker), _ = fit(exponent)
    if flicker <= 0 or white <= 0:
        raise ModelError(f"the input noise from {NOISE_FIT_HZ[0]:g} to {NOISE_FIT_HZ[1]:g} Hz "
                         "has no white and flicker fit")
    return float(white), float(flicker), float(exponent)


def first_stage_poles(transfer, hertz):
    """Mirror pole and tail pole of the first stage from its transfer from inn at one frequency.

    With the mirror's time constant a and the tail's b, the pair gives
    H = (1 + s b + s a / 2) / ((1 + s a)(1 + s b)). For a given b that makes a
    the ratio N / D with N = (1 - H)(1 + s b) and D = s (H - 1/2) + s^2 b H,
    and a is real where Im(N conj(D)) = 0, a quadratic in b. Exactly one root
    must give both time constants positive.
    """
    s = 2j * math.pi * hertz
    n0, n1 = 1 - transfer, (1 - transfer) * s
    d0, d1 = s * (transfer - 0.5), s**2 * transfer
    quadratic = [(n1 * d1.conjugate()).imag, (n0 * d1.conjugate() + n1 * d0.conjugate()).imag,
                 (n0 * d0.conjugate()).imag]
    found = []
    for root in np.roots(quadratic):
        if abs(root.imag) > 1e-9 * abs(root) or root.real <= 0:
            continue
        tail = float(root.real)
        mirror = ((n0 + n1 * tail) / (d0 + d1 * tail)).real
        if mirror > 0:
            found.append((mirror, tail))
    if len(found) != 1:
        raise ModelError(f"the first stage's transfer of {abs(transfer):.3g} at "
                         f"{math.degrees(math.atan2(transfer.imag, transfer.real)):.3g} degrees at {hertz:g} Hz "
                         "is not that of a mirror-loaded pair with a tail pole")
    mirror, tail = found[0]
    return 1 / (2 * math.pi * mirror), tail


def sink_branch(rise, hertz):
    """Conductance and capacitance of v2's branch through the sink's gate.

    A capacitance c in series with a conductance g raises v2's conductance by
    g (w t)^2 / (1 + (w t)^2), with t = c / g. The rise at two frequencies a
    factor k^0.5 apart, in the ratio r, gives (w t)^2 = (k - r) / (k (r - 1))
    at the lower one.
    """
    k = (hertz[1] / hertz[0]) ** 2
    ratio = rise[1] / rise[0] if rise[0] > 0 else math.nan
    if not 1 < ratio < k:
        raise ModelError(f"v2's conductance rises by {rise[0] * 1e6:.3g} and {rise[1] * 1e6:.3g} uS at "
                         f"{hertz[0]:g} and {hertz[1]:g} Hz, which no single pole gives")
    x = (k - ratio) / (k * (ratio - 1))
    conductance = rise[0] * (1 + x) / x
    return conductance, conductance * math.sqrt(x) / (2 * math.pi * hertz[0])


def parameters(frequency, y, printed, noise_frequency, noise_density):
    """The equivalent circuit's elements from the core's admittances, tail current and noise."""
    def admittance(row, column, hertz):
        return at(frequency, y[row, column], hertz)

    def susceptance(row, column, hertz):
        return admittance(row, column, hertz).imag / (2 * math.pi * hertz)

    def conductance(row, column, hertz=LOW_HZ):
        return admittance(row, column, hertz).real

    # First stage, driven from inn as the loop drives it
    gm1 = -conductance("v1", "inn")
    f_mirror, tail_time = first_stage_poles(-admittance("v1", "inn", POLE_HZ) / gm1, POLE_HZ)

    # v2's conductance rise, and its branch's capacitance at HIGH_HZ
    rise = [conductance("v2", "v2", hertz) - conductance("v2", "v2") for hertz in SINK_HZ]
    g_sink, c_sink = sink_branch(rise, SINK_HZ)
    sink_time = c_sink / g_sink
    c_sink_high = c_sink / (1 + (2 * math.pi * HIGH_HZ * sink_time) ** 2)

    # Cm1 from its branch's impedance, which holds the switch's resistance in series
    cm1 = 1 / (2 * math.pi * HIGH_HZ * (1 / admittance("v1", "out", HIGH_HZ)).imag)
    cm2 = -susceptance("v2", "d4", HIGH_HZ)
    white, flicker, exponent = fit_noise(noise_frequency, noise_density)
    values = {
        "gm1": gm1,
        "r1": 1 / conductance("v1", "v1"),
        "cp1": susceptance("v1", "v1", HIGH_HZ) + susceptance("v1", "out", HIGH_HZ),
        "itail": 0.5e-6 * (printed["tail_into_v1_ua"] + printed["tail_from_v1_ua"]),
        "f_mirror": f_mirror,
        "c_tail": 2 * gm1 * tail_time,
        "gm2": -conductance("v2", "v1"),
        "r2": 1 / conductance("v2", "v2"),
        "cp2": susceptance("v2", "v2", HIGH_HZ) - cm2 - c_sink_high,
        "g_sink": g_sink,
        "c_sink": c_sink,
        "gm3": conductance("out", "v2"),
        "gmf2": conductance("out", "v1"),
        "r3": 1 / (conductance("out", "out") - 1 / LOAD_RESISTANCE),
        "cp3": susceptance("out", "out", HIGH_HZ) + susceptance("v1", "out", HIGH_HZ),
        "cm1": cm1,
        "r_cm1": (-1 / admittance("v1", "out", POLE_HZ)).real,
        "gm4": conductance("d4", "v2"),
        "r4": 1 / conductance("d4", "d4", D4_HZ),
        "cp4": susceptance("d4", "d4", D4_HZ) - cm2,
        "cm2": cm2,
        "sv_white": white,
        "sv_flicker": flicker,
        "flicker_exponent": exponent,
    }

    # Every element is positive
    # A parasitic may be small but never far below zero, and Cm1's series
    # resistance reads within an ohm of zero where the switch is open.
    floors = {"cp1": -0.1e-12, "cp2": -0.1e-12, "cp3": -0.1e-12, "cp4": -0.1e-12, "r_cm1": -1.0}
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"model parameter {name} is not finite")
        if value <= floors.get(name, 0.0):
            raise ModelError(f"model parameter {name} = {value:.4g} is not positive")
    for name in floors:
        values[name] = max(values[name], 0.0)
    return values


def core_printed(text, log):
    """The core deck's figures, refusing an operating point that is not the follower's DC solution."""
    if re.search(r"transient op", text, re.I):
        raise ModelError(f"{log}: the DC solution failed and fell back to a transient")
    printed = read_printed(text, CORE_PRINTS, log)
    if abs(printed["op_out"] - printed["op_inp"]) > OFFSET_LIMIT_V:
        raise ModelError(f"{log}: out settles at {printed['op_out']:.4g} V with inp at {printed['op_inp']:.4g} V")
    return printed


def characterise(folder, header, netlist, nodeset, light_load, cload):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / NODESET).write_text(nodeset)
    text = run_ngspice(core_deck(header, netlist, VCM, light_load, cload), folder, "core")
    printed = core_printed(text, folder / "core.log")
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


def simulate_model(folder, params, origin, cload=1e-9):
    compile_model(folder)
    write_parameters(folder, params, origin)
    deck = LOOP_DECK.read_text()
    deck, count = re.subn(r"^\.param .*$", f".param vcm={VCM:g} cload={cload:g}", deck, flags=re.M)
    if count != 1:
        raise ModelError(f"{LOOP_DECK.name}: {count} .param lines, expected one")
    run_ngspice(deck, folder, "model_loop")
    noise = measure.read_wrdata(folder / "model_noise.txt", ["vn"], min_rows=10)
    return noise.scale, noise["vn"]


def compare(folder, transistor_noise, model_noise, suffix=""):
    """Model figures beside the transistors' from the same run, each name with the range's suffix."""
    transistor = post.loop_figures(folder / "loopgain.txt")
    model = post.loop_figures(folder / "model_loopgain.txt")
    figures = {
        "ugb_error_pct": 100 * abs(model["ugb_hz"] - transistor["ugb_hz"]) / transistor["ugb_hz"],
        "ugb_hz": model["ugb_hz"],
        "transistor_ugb_hz": transistor["ugb_hz"],
        "pm_error_deg": abs(model["pm_deg"] - transistor["pm_deg"]),
        "pm_deg": model["pm_deg"],
        "transistor_pm_deg": transistor["pm_deg"],
        "gm_error_db": abs(model["gm_db"] - transistor["gm_db"]),
        "gm_db": model["gm_db"],
        "transistor_gm_db": transistor["gm_db"],
    }

    # Noise in the fit band and above it
    for hertz in NOISE_COMPARED_HZ:
        label = f"{hertz / 1e3:g}k"
        transistor_vn = measure.noise_density_at(*transistor_noise, hertz) * 1e9
        model_vn = measure.noise_density_at(*model_noise, hertz) * 1e9
        figures[f"vn_{label}_nv"] = model_vn
        figures[f"transistor_vn_{label}_nv"] = transistor_vn
        figures[f"vn_{label}_error_pct"] = 100 * (model_vn - transistor_vn) / transistor_vn
    return {rename(name, suffix): value for name, value in figures.items()}


def rename(name, suffix):
    """ugb_error_pct with the suffix light is ugb_light_error_pct, and so on."""
    if not suffix:
        return name
    words = name.split("_")
    start = 1 if words[0] == "transistor" else 0
    return "_".join(words[:start + 1] + [suffix] + words[start + 1:])


def check_ranges(cm1):
    """Refuse a light range that reads as much Cm1 as the normal range."""
    if cm1["light"] >= cm1["normal"]:
        raise ModelError(f"the light range reads Cm1 of {cm1['light'] * 1e12:.4g} pF, not below the normal range's "
                         f"{cm1['normal'] * 1e12:.4g} pF, so light_load did not open Cm1b")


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

    print(f"model: settling the core at {corner}", file=sys.stderr)
    nodeset = settle(folder, header, netlist, VCM)

    figures, cm1 = {}, {}
    for name, (light_load, cload) in RANGES.items():
        where = folder if name == "normal" else folder / name
        suffix = "" if name == "normal" else name
        print(f"model: characterising the core at {corner}, {name} range, {cload * 1e9:g} nF", file=sys.stderr)
        printed, params, transistor_noise = characterise(where, header, netlist, nodeset, light_load, cload)
        print(f"model: simulating the model at {corner}, {name} range", file=sys.stderr)
        model_noise = simulate_model(where, params, f"the core at {corner}, {name} range", cload)
        figures |= compare(where, transistor_noise, model_noise, suffix)
        if name == "normal":
            figures["idd_ma"] = printed["op_idd_ma"]
            figures["itail_ua"] = params["itail"] * 1e6
            for element in ("gm1", "gm2", "gm3", "gmf2", "gm4"):
                figures[f"{element}_ms"] = params[element] * 1e3
            for element in ("cm2", "cp2"):
                figures[f"{element}_pf"] = params[element] * 1e12
        figures[rename("cm1_pf", suffix)] = params["cm1"] * 1e12
        cm1[name] = params["cm1"]
    check_ranges(cm1)
    print_figures(figures)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python -m cesloadbuffer.model")
    parser.add_argument("command", choices=["bench"])
    options = parser.parse_args(arguments)
    try:
        if options.command == "bench":
            bench()
    except (ModelError, MeasurementError, SpiceError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
