"""Bench post-processing"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from cesloadbuffer import measure
from cesloadbuffer.measure import MeasurementError

GAIN_MARGIN_UNREACHED_DB = 999
META_KEYS = ("rise_at", "fall_at", "step_v")


def read_meta(path):
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: cannot be read ({error})") from None

    meta = {}
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, equals, value = (part.strip() for part in line.partition("="))
        if not equals or key not in META_KEYS:
            raise MeasurementError(f"{path}: line {number} is not one of {', '.join(META_KEYS)} = number")
        try:
            meta[key] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: line {number}: '{value}' is not a number") from None
        if not math.isfinite(meta[key]):
            raise MeasurementError(f"{path}: line {number}: {key} is not finite")

    # Check the set of keys
    missing = [key for key in META_KEYS if key not in meta]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    if meta["step_v"] <= 0:
        raise MeasurementError(f"{path}: step_v must be positive")
    if meta["rise_at"] == meta["fall_at"]:
        raise MeasurementError(f"{path}: rise_at and fall_at are equal")
    return meta


def stability(folder):
    return loop_figures(folder / "loopgain.txt")


def loop_figures(path):
    columns = measure.read_wrdata(path, ["loopgain"], min_rows=10)
    loopgain = columns["loopgain"]
    if not np.iscomplexobj(loopgain):
        raise MeasurementError(f"{path}: loopgain must be complex (two columns)")

    margins = measure.loop_margins(columns.scale, loopgain)
    if margins.crossings > 1:
        print(
            f"note: |T| crosses 1 {margins.crossings} times, pm_deg is the worst (at {margins.pm_hz:.4g} Hz) "
            "and ugb_hz the first fall",
            file=sys.stderr,
        )
    gain_margin = margins.gm_db
    # Refuse an unreached phase crossover on a short sweep
    if math.isinf(gain_margin) and columns.scale[-1] < 10 * margins.ugb_hz:
        raise MeasurementError(
            f"loop-gain sweep ends at {columns.scale[-1]:.4g} Hz, below ten times the unity-gain frequency, "
            "with the phase still above -180 degrees"
        )
    if math.isinf(gain_margin):
        print(
            f"note: the loop-gain phase stays above -180 degrees up to {columns.scale[-1]:.4g} Hz, "
            f"gm_db printed as {GAIN_MARGIN_UNREACHED_DB}",
            file=sys.stderr,
        )
        gain_margin = GAIN_MARGIN_UNREACHED_DB
    return {"ugb_hz": margins.ugb_hz, "pm_deg": margins.pm_deg, "gm_db": gain_margin}


def settling(folder):
    columns = measure.read_wrdata(folder / "step.txt", ["v(inp)", "v(out)"], min_rows=100)
    meta = read_meta(folder / "step.meta")
    time = columns.scale
    steps = {"rise": (meta["rise_at"], meta["step_v"]), "fall": (meta["fall_at"], -meta["step_v"])}

    # Refuse a record cut on a row boundary
    earlier, later = sorted([meta["rise_at"], meta["fall_at"]])
    if time[-1] - later < later - earlier:
        raise MeasurementError(
            f"{folder / 'step.txt'}: record ends {time[-1] - later:.4g} s after the second step, "
            f"less than the {later - earlier:.4g} s between the steps"
        )

    settle = {}
    slew = {}
    over = {}
    for name, (start, step) in steps.items():
        other_start = meta["fall_at"] if name == "rise" else meta["rise_at"]
        stop = other_start if other_start > start else time[-1]

        # Check that the input makes the step that step.meta states
        moved = measure.step_swing(time, columns["v(inp)"], start, stop)
        if abs(moved - step) > 0.1 * abs(step):
            raise MeasurementError(f"v(inp) moves by {moved:.4g} V after {start:.4g} s, step.meta says {step:.4g} V")

        settle[name] = measure.settling_time(time, columns["v(out)"], start, stop, step) * 1e6
        slew[name] = measure.slew_rate(time, columns["v(out)"], start, stop) * 1e-6
        over[name] = measure.overshoot(time, columns["v(out)"], start, stop, step) * 100

    return {
        "settle_us": max(settle.values()),
        "settle_rise_us": settle["rise"],
        "settle_fall_us": settle["fall"],
        "slew_rise_vus": slew["rise"],
        "slew_fall_vus": slew["fall"],
        "overshoot_pct": max(over.values()),
        "overshoot_rise_pct": over["rise"],
        "overshoot_fall_pct": over["fall"],
    }


def noise(folder):
    path = folder / "noise.txt"
    columns = measure.read_wrdata(path, min_rows=10)
    if len(columns) != 2:
        raise MeasurementError(f"{path}: expected one density vector, found {len(columns) - 1}")
    frequency, density = columns.values()
    if np.iscomplexobj(density):
        raise MeasurementError(f"{path}: the noise density must be real")
    return {
        "vn_10k_nv": measure.noise_density_at(frequency, density, 10e3) * 1e9,
        "vn_int_uv": measure.integrated_noise(frequency, density, 10.0, 100e3) * 1e6,
    }


BENCHES = {"stability": stability, "settling": settling, "noise": noise}


def print_figures(figures):
    """Print each figure as the sign-off benches read it."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m cesloadbuffer.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    if len(arguments) == 2:
        folder = Path(arguments[1])
    elif os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print("post: no FOLDER given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # Report any failure on one line
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasurementError as error:
        print(f"post {arguments[0]}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"post {arguments[0]}: {type(error).__name__}: {' '.join(str(error).split())}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
