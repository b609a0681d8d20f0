"""Datasheet and README tables from a sign-off run"""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

from cesloadbuffer import crossings, project

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("cesloadbuffer", "core", "bias", "testmode", "budgets")
DATASHEET = ROOT / "doc" / "datasheet.md"
README = ROOT / "README.md"
PENDING = ROOT / "signoff" / "pending"
CROSSINGS = ROOT / crossings.TABLE
CURRENT_ROW = "supply_current_corners"

# Rows in print order, with a short name and the source of their figures
# The name gains "(design target)" for a row of the project's configuration
# and "(not guaranteed)" for a row that gates nothing, from the row itself.
ROWS = {
    "ugb": ("unity-gain bandwidth, 1 nF", "extracted"),
    "ugb_light": ("unity-gain bandwidth, light load, 0.1 and 0.3 nF", "extracted"),
    "ugb_light_target": ("unity-gain bandwidth, light load, 0.1 nF", "extracted"),
    "pm": ("phase margin, 0.7 to 1.3 nF", "extracted"),
    "pm_mid": ("phase margin, 0.3 and 0.5 nF", "extracted"),
    "pm_light": ("phase margin, light load, 0.1 and 0.3 nF", "extracted"),
    "core_pm": ("phase margin of the drawn core alone, 1.3 nF", "extracted, core.toml"),
    "gain_margin": ("gain margin, 0.7 to 1.3 nF", "extracted"),
    "gain_margin_light": ("gain margin, light load, 0.1 and 0.3 nF", "extracted"),
    "settling": ("settling to 1% of a 0.4 V step", "extracted"),
    "settling_light": ("settling to 1% of a 0.4 V step, light load, 0.1 nF", "extracted"),
    "overshoot": ("overshoot of either step, 0.7 to 1.3 nF", "extracted"),
    "noise": ("input noise at 10 kHz, input at 0.4 V", "extracted"),
    "noise_inputs": ("input noise at 10 kHz, input at 0.2 and 0.6 V", "extracted"),
    "noise_hot_low_supply": ("input noise at 10 kHz, ff, 1.62 V, 125 C, R and C low", "extracted"),
    "noise_integrated": ("input noise, 10 Hz to 100 kHz, input at 0.4 V", "extracted"),
    "offset": ("offset, 3 sigma of 30 samples", "extracted"),
    "offset_systematic": ("offset without mismatch", "extracted"),
    "psrr": ("supply rejection at 10 kHz, input at 0.4 V", "extracted"),
    "supply_current": ("supply current, normal mode", "extracted"),
    "supply_current_corners": ("supply current, normal mode, every characterised corner", "extracted"),
    "iddq": ("supply current, IDDQ mode, 125 C", "extracted"),
    "testmode_iddq": ("supply current, IDDQ mode, 125 C, drawn test-mode block alone", "extracted, testmode.toml"),
    "startup": ("start-up after 90% of the supply", "extracted"),
    "bias_startup": ("start-up of the drawn bias block alone, 1 us and 1 ms ramps", "extracted, bias.toml"),
    "function_typical": ("tracking error, whole IP with controller, tt row", "extracted"),
    "function": ("tracking error, whole IP with controller", "extracted"),
    "iddq_out": ("output in IDDQ mode, whole IP with controller", "extracted"),
    "iddq_function": ("supply current in IDDQ mode, whole IP with controller", "extracted"),
    "wake_overshoot": ("peak of out after leaving IDDQ mode", "extracted"),
    "ramp_overshoot": ("peak of out above inp over the supply ramps and a dip", "extracted"),
    "ramp_monotonic": ("fall of out below its peak over the supply ramps and a dip", "extracted"),
    "wake_monotonic": ("fall of out below its peak after leaving IDDQ mode", "extracted"),
    "ramp_overshoot_light": ("peak of out above inp over the supply ramps and a dip, light load, 0.1 nF", "extracted"),
    "ramp_monotonic_light": ("fall of out below its peak over the supply ramps and a dip, light load, 0.1 nF", "extracted"),
    "wake_overshoot_light": ("peak of out after leaving IDDQ mode, light load, 0.1 nF", "extracted"),
    "wake_monotonic_light": ("fall of out below its peak after leaving IDDQ mode, light load, 0.1 nF", "extracted"),
    "tracking_light": ("tracking error, whole IP with controller, light load, 0.1 nF", "extracted"),
    "mode_change": ("move of out when light_load changes 1.5 ms after the start, 0.3 nF", "extracted"),
    "mode_recovery": ("recovery of out to 1% after light_load changes, 0.3 nF", "extracted"),
    "mode_kick": ("move of out when light_load goes low 20 us after the start, 0.3 nF", "extracted"),
    "release_supply": ("supply at which the core is released, slow ramp", "extracted"),
    "release_supply_mismatch": ("supply at which the core is released, 3 sigma of 30 samples", "extracted"),
    "hold_supply": ("supply at which the hold re-engages, slow fall", "extracted"),
    "droop_error": ("move of out through a droop to 1.55 V", "extracted"),
    "dip_overshoot": ("peak of out above inp after a dip to 1.2 V", "extracted"),
    "dip_monotonic": ("fall of out below its peak after a dip to 1.2 V", "extracted"),
    "tester_current": ("tester-pin current, bias mode", "extracted"),
    "tester_current_off": ("tester-pin current after bias mode", "extracted"),
    "model_agreement": ("model against transistors, unity-gain bandwidth", "model and extracted"),
    "model_gain_margin": ("gain margin of the model, 1 nF", "model"),
    "model_pm_agreement": ("model against transistors, phase margin, 1 nF", "model and extracted"),
    "model_gm_agreement": ("model against transistors, gain margin, 1 nF", "model and extracted"),
    "model_agreement_light": ("model against transistors, unity-gain bandwidth, light load, 0.1 nF", "model and extracted"),
    "output_gm": ("gm3 + gmf2 at ss_hot", "schematic, budgets.toml"),
    "gm2_over_gm4": ("gm2 against gm4", "schematic, budgets.toml"),
    "pair_headroom": ("input pair headroom at 0.2 V", "schematic, budgets.toml"),
    "logic_bench": ("controller bench mismatches", "RTL and gate netlist"),
    "logic_reset": ("controller reset test, unknown outputs", "RTL and gate netlist"),
    "flow_routed": ("controller routing, antenna and open violations", "routed controller"),
    "flow_slack_slow": ("controller slack, slow corner, 5% derate", "routed controller"),
    "flow_slack_fast": ("controller slack, fast corner, 5% derate", "routed controller"),
}

# Units shown in a larger step than the bench prints
SCALE = {"Hz": (1e-6, "MHz")}

# Bandwidth and phase-margin rows of each load range
RANGE_ROWS = (("ugb", "pm"), ("ugb_light", "pm_light"))


class DatasheetError(Exception):
    """A run whose tables cannot be written, said in one line."""


def load_rows(config):
    """Every [[spec]] row of a configuration and of the files that it includes."""
    return project.rows(ROOT / "signoff" / f"{config}.toml")


def label(name, spec):
    """The row's short name as the user reads it."""
    if spec.get("stretch"):
        return f"{ROWS[name][0]} (not guaranteed)"
    if spec["source"] == "project":
        return f"{ROWS[name][0]} (design target)"
    return ROWS[name][0]


def load_values(folder):
    """Values of each row from signoff's values.csv in a run's folder."""
    return read_values(folder / "spec" / "values.csv")


def read_values(path):
    """Values of each row of a values.csv, as (corner, where, value, unit)."""
    if not path.exists():
        raise DatasheetError(f"{path}: no such file; run signoff on this configuration first")
    values = {}
    with open(path, newline="") as table:
        for record in csv.DictReader(table):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: row {record} has no number") from None
            corner = re.split(r"[ ,]", record["where"], maxsplit=1)[0]
            values.setdefault(record["row"], []).append((corner, record["where"], value, record["unit"]))
    return values


def condition(process, vdd, temp, res="typical", cap="typical"):
    text = f"{process}, {float(vdd):g} V, {float(temp):g} C"
    if res == cap and res != "typical":
        return f"{text}, R and C {res}"
    if res != cap:
        return f"{text}, R {res}, C {cap}"
    return text


def load_crossings(path):
    """The supply current at each crossing, as (crossing, condition, value, unit), and the run that read it."""
    if not path.exists():
        raise DatasheetError(f"{path}: no such file; run make crossings first")
    with open(path, newline="") as table:
        reader = csv.DictReader(table)
        missing = set(crossings.TABLE_FIELDS) - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}; run make crossings again")
        records = [record for record in reader if record["row"] == CURRENT_ROW]

    values = []
    for corner in crossings.CROSSINGS:
        found = [record for record in records if record["crossing"] == corner["name"]]
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} supply currents at crossing {corner['name']}, "
                                 "not one; run make crossings over every crossing")
        record = found[0]
        try:
            value = float(record["worst"])
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value) or record["result"] == "FAIL":
            raise DatasheetError(f"{path}: the supply current at crossing {corner['name']} was not read")
        if record["netlist"] != "extracted":
            raise DatasheetError(f"{path}: the supply current at crossing {corner['name']} is on the "
                                 f"{record['netlist']}, not the extracted core")
        where = condition(record["process"], record["vdd"], record["temp"], record["res"], record["cap"])
        values.append((corner["name"], where, value, record["unit"]))

    runs = {record["run"] for record in records}
    if len(runs) != 1 or not next(iter(runs)):
        raise DatasheetError(f"{path}: the supply currents do not name one run")
    return values, runs.pop()


def number(value):
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.2g}"
    digits = max(3 - int(math.floor(math.log10(abs(value)))) - 1, 0)
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row, scale):
    low, high = (f"{row[key] * scale:g}" if key in row else None for key in ("min", "max"))
    if low and high:
        return f"within {high}" if row["min"] == -row["max"] else f"{low} to {high}"
    return f"at least {low}" if low else f"at most {high}"


def worst(row, values):
    """The value nearest its limit, and where it was taken."""
    if "min" in row and "max" in row:
        return max(values, key=lambda item: max(row["min"] - item[2], item[2] - row["max"]))
    if "min" in row:
        return min(values, key=lambda item: item[2])
    return max(values, key=lambda item: item[2])


def pending_keys():
    """The keys of signoff/pending, the first word of each row that is not a comment."""
    keys = set()
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def gather(signoff):
    """Each row with its values; a row listed as open in signoff/pending may have none (None)."""
    rows = []
    pending = pending_keys()
    for config in CONFIGS:
        specs = load_rows(config)
        values = load_values(signoff / config)
        for name, spec in specs.items():
            if name not in ROWS:
                raise DatasheetError(f"signoff/{config}.toml: row {name} has no datasheet entry")
            if name not in values:
                if f"{config}:spec:{name}" not in pending:
                    raise DatasheetError(f"{signoff / config}: row {name} has no value")
                rows.append((name, spec, None))
                continue
            rows.append((name, spec, values[name]))
    rows.sort(key=lambda item: list(ROWS).index(item[0]))
    return rows


def current_line(spec, values, corner_values, crossing_values):
    """The supply current over the locked corners and the crossings, with the typical from tt."""
    corners = project.corner_entries()
    unit = values[0][3]
    spread = []
    for corner, _, value, row_unit in corner_values:
        if corner not in corners:
            raise DatasheetError(f"row {CURRENT_ROW}: {corner} is not a locked corner")
        locked = corners[corner]
        where = condition(locked["process"], locked["vdd"], locked["temp"],
                          locked.get("res", "typical"), locked.get("cap", "typical"))
        spread.append((value, row_unit, where))
    spread += [(value, row_unit, where) for _, where, value, row_unit in crossing_values]
    if any(row_unit != unit for _, row_unit, _ in spread):
        raise DatasheetError(f"row {CURRENT_ROW}: the corners and crossings are not all in {unit}")

    typical = [value for corner, _, value, _ in values if corner == "tt"]
    if len(typical) != 1:
        raise DatasheetError("row supply_current: no single value at tt")
    low = min(value for value, _, _ in spread)
    high, _, where = max(spread, key=lambda item: item[0])
    return (f"| {label('supply_current', spec)} | {number(low)} | {number(typical[0])} | {number(high)} ({where}) | "
            f"{unit} | {limit_text(spec, 1.0)} at typical | {ROWS['supply_current'][1]} |")


def open_limit(spec):
    """The limit and unit of a row that stands open in signoff/pending, which has no values."""
    scale, unit = SCALE.get(spec["unit"], (1.0, spec["unit"]))
    return limit_text(spec, scale), unit


def characteristics(rows, crossing_values):
    lines = ["| Parameter | Min | Typ (tt) | Max | Unit | Limit | Source |", "|---|---|---|---|---|---|---|"]
    values_of = {name: values for name, _, values in rows}
    for name, spec, values in rows:
        if name in ("function_typical", CURRENT_ROW):
            continue
        if values is None:
            limit, unit = open_limit(spec)
            lines.append(f"| {label(name, spec)} | | | | {unit} | {limit} | not built, open in signoff/pending |")
            continue
        if name == "supply_current":
            if CURRENT_ROW not in values_of:
                raise DatasheetError(f"no row {CURRENT_ROW} for the supply current over the corners")
            lines.append(current_line(spec, values, values_of[CURRENT_ROW], crossing_values))
            continue
        unit = values[0][3]
        scale, unit = SCALE.get(unit, (1.0, unit))
        numbers = [value * scale for _, _, value, _ in values]
        typical = [value * scale for corner, _, value, _ in values if corner == "tt"]
        if name == "offset":
            # The row's bounds are the mean plus and minus 3 sigma, so only the larger one is given.
            lines.append(f"| {label(name, spec)} | | | {number(max(abs(value) for value in numbers))} | "
                         f"{unit} | {limit_text(spec, scale)} | {ROWS[name][1]} |")
            continue
        if typical and min(typical) != max(typical):
            typical_text = f"{number(min(typical))} to {number(max(typical))}"
        else:
            typical_text = number(typical[0]) if typical else ""
        lines.append(f"| {label(name, spec)} | {number(min(numbers))} | {typical_text} | {number(max(numbers))} | "
                     f"{unit} | {limit_text(spec, scale)} | {ROWS[name][1]} |")
    return lines


def worst_table(rows):
    lines = ["| Row | Limit | Worst | Unit | Where | Source |", "|---|---|---|---|---|---|"]
    for name, spec, values in rows:
        if values is None:
            limit, unit = open_limit(spec)
            lines.append(f"| {label(name, spec)} | {limit} | not built | {unit} | open in signoff/pending "
                         "| not simulated |")
            continue
        corner_where, value, unit = worst(spec, values)[1:]
        scale, unit = SCALE.get(unit, (1.0, unit))
        lines.append(f"| {label(name, spec)} | {limit_text(spec, scale)} | {number(value * scale)} | {unit} | "
                     f"{corner_where} | {ROWS[name][1]} |")
    return lines


def supply_table(signoff):
    """Release, re-engage, dip and droop figures at each locked corner, the worst of both inputs."""
    values = load_values(signoff / "cesloadbuffer")
    names = ("release_supply", "hold_supply", "dip_overshoot", "dip_monotonic", "droop_error")
    lines = ["| Corner | Release (V) | Re-engage (V) | Peak above inp after the dip (mV) | "
             "Fall below its peak after the dip (mV) | Move through the droop (mV) |", "|---|---|---|---|---|---|"]
    for corner in project.corner_entries():
        if not any(at == corner for name in names for at, _, _, _ in values.get(name, [])):
            continue
        figures = []
        for name in names:
            found = [value for at, _, value, _ in values.get(name, []) if at == corner]
            if not found:
                raise DatasheetError(f"row {name} has no value at {corner}")
            figures.append(number(max(found)))
        lines.append(f"| {corner} | " + " | ".join(figures) + " |")
    if len(lines) == 2:
        raise DatasheetError("no release, re-engage, dip or droop figure at any locked corner")
    return lines


def range_table(signoff):
    """Least bandwidth and phase margin of each load range at each characterised corner, and a note on the loads."""
    specs = load_rows("cesloadbuffer")
    values = load_values(signoff / "cesloadbuffer")
    pending = pending_keys()
    lines = ["| light_load | Load (nF) | Corner | Unity-gain bandwidth (MHz) | Phase margin (deg) |",
             "|---|---|---|---|---|"]
    notes = []
    for bandwidth, margin in RANGE_ROWS:
        level = "high" if specs[margin].get("at", {}).get("light_load") else "low"
        loads = project.loads_nf(specs[margin])
        span = f"{loads[0]:g} to {loads[-1]:g}"
        read_at = " and ".join(f"{load:g}" for load in project.loads_nf(specs[bandwidth]))
        if project.loads_nf(specs[bandwidth]) != loads:
            notes.append(f"the bandwidth with light_load {level} is read at {read_at} nF")

        # Mark a range whose rows stand open
        if bandwidth not in values and margin not in values:
            if not {f"cesloadbuffer:spec:{bandwidth}", f"cesloadbuffer:spec:{margin}"} <= pending:
                raise DatasheetError(f"rows {bandwidth} and {margin} have no value")
            lines.append(f"| {level} | {span} | | not built, open in signoff/pending | |")
            continue

        # Take the least of each row at each corner
        before = len(lines)
        for corner in project.corner_entries():
            found = {name: [item for item in values.get(name, []) if item[0] == corner]
                     for name in (bandwidth, margin)}
            if not any(found.values()):
                continue
            figures = []
            for (name, items), wanted in zip(found.items(), ("MHz", "deg")):
                if not items:
                    raise DatasheetError(f"row {name} has no value at {corner}")
                scale, unit = SCALE.get(items[0][3], (1.0, items[0][3]))
                if unit != wanted or any(item[3] != items[0][3] for item in items):
                    raise DatasheetError(f"row {name} is not all in {wanted} at {corner}")
                figures.append(number(min(value for _, _, value, _ in items) * scale))
            lines.append(f"| {level} | {span} | {corner} | " + " | ".join(figures) + " |")
        if len(lines) == before:
            raise DatasheetError(f"rows {bandwidth} and {margin} have no value at any characterised corner")
    note = " Each figure is the least over both input levels and the loads of its row"
    return lines, note + "".join(f", and {text}" for text in notes) + "."


def replace_block(path, marker, lines, run, more=""):
    text = path.read_text()
    start, end = f"<!-- {marker} begin -->", f"<!-- {marker} end -->"
    if start not in text or end not in text:
        raise DatasheetError(f"{path}: no {marker} markers")
    head, rest = text.split(start, 1)
    tail = rest.split(end, 1)[1]
    note = (f"The table below is written by `make datasheet` (cesloadbuffer/datasheet.py) from the sign-off "
            f"values of {run}.{more}")
    path.write_text(f"{head}{start}\n{note}\n\n" + "\n".join(lines) + f"\n{end}{tail}")
    print(f"datasheet: wrote the {marker} table in {path}", file=sys.stderr)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m cesloadbuffer.datasheet")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="folder holding each configuration's sign-off results")
    parser.add_argument("--run", required=True, help="words that name the run, for the tables' notes")
    parser.add_argument("--crossings", default=str(CROSSINGS),
                        help="the crossings' table, for the supply current over the ranges")
    options = parser.parse_args(arguments)
    try:
        rows = gather(Path(options.signoff))
        crossing_values, crossing_run = load_crossings(Path(options.crossings))
        more = (f" The supply current's minimum and maximum also cover every crossing of {crossing_run} "
                "(doc/crossings.md).")
        table = characteristics(rows, crossing_values)
        replace_block(DATASHEET, "characteristics", table, options.run, more)
        ranges, note = range_table(Path(options.signoff))
        replace_block(DATASHEET, "ranges", ranges, options.run, note)
        replace_block(DATASHEET, "supply", supply_table(Path(options.signoff)), options.run,
                      " Each figure is the worst of 0.2 and 0.6 V input.")
        replace_block(README, "results", worst_table(rows), options.run)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
