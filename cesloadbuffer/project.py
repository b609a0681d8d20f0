"""Corners, conditions and rows of the project"""

import os
import tomllib
from pathlib import Path
from typing import NamedTuple

from cesloadbuffer import spice

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "cesloadbuffer.limits.toml"
CONFIG = ROOT / "signoff" / "cesloadbuffer.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typical", "high", "low")
SUPPLY_RANGE = (1.62, 1.98)

# R and C that go with a bare process letter
# Slow transistors take high R and C and fast ones low, as in the locked
# corners, because that pairing sets the slowest and fastest loop.
PROCESS_PASSIVES = {"ss": "high", "ff": "low"}
TYPICAL_TEMPERATURE = 27.0
TYPICAL_SUPPLY = 1.8


class ProjectError(Exception):
    """A condition, tool or row that a run cannot use, said in one line."""


class Corner(NamedTuple):
    process: str
    temperature: float
    supply: float
    passives: str


def read_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ProjectError(f"{path} cannot be read ({error})") from None


# Locked corners, as the specification's limits give them

def corner_entries(path=LIMITS):
    """Each [[corner]] of the locked limits as written there, by name."""
    return {entry["name"]: entry for entry in read_toml(path)["corner"]}


def locked_corners(path=LIMITS):
    """Each [[corner]] of the locked limits; R and C are nominal where it names none."""
    corners = {}
    for entry in corner_entries(path).values():
        passives = {entry.get("res", "typical"), entry.get("cap", "typical")}
        if len(passives) != 1:
            raise ProjectError(f"{Path(path).name}: corner {entry['name']} gives R and C apart, "
                               "which a run cannot take")
        corners[entry["name"]] = Corner(entry["process"], float(entry["temp"]), float(entry["vdd"]), passives.pop())
    return corners


CORNERS = locked_corners()


# Condition of a run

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

    def at(self, corner):
        """True where the condition is exactly the locked corner of that name."""
        locked = CORNERS[corner]
        return (self.process, self.passives, self.temperature, self.supply) == (
            locked.process, locked.passives, locked.temperature, locked.supply)


def number(text, what, allowed):
    try:
        value = float(text)
    except ValueError:
        raise ProjectError(f"{what} {text!r} is not a number; allowed: {allowed}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ProjectError(f"{what} {text!r} is not a finite number; allowed: {allowed}")
    return value


def resolve(corner, temp=None, vdd=None, rc=None):
    """The condition of a locked corner or a process letter, with any temperature, supply or R and C given."""
    if corner in CORNERS:
        process, temperature, supply, passives = CORNERS[corner]
    elif corner in PROCESSES:
        process, temperature, supply = corner, TYPICAL_TEMPERATURE, TYPICAL_SUPPLY
        passives = PROCESS_PASSIVES.get(corner, "typical")
    else:
        raise ProjectError(
            f"unknown corner {corner!r}; allowed: {', '.join(CORNERS)}, or a process {', '.join(PROCESSES)}"
        )

    if temp is not None:
        temperature = number(temp, "TEMP", "a number of degrees Celsius, from -40 to 125")
        if not -40 <= temperature <= 125:
            raise ProjectError(f"TEMP {temp} is outside the specification's range; allowed: -40 to 125")
    if vdd is not None:
        supply = number(vdd, "VDD", "a number of volts, from 1.62 to 1.98")
        if not SUPPLY_RANGE[0] <= supply <= SUPPLY_RANGE[1]:
            raise ProjectError(f"VDD {vdd} is outside the specification's range; allowed: 1.62 to 1.98")
    if rc is not None:
        if rc not in PASSIVES:
            raise ProjectError(f"unknown R and C {rc!r}; allowed: {', '.join(PASSIVES)}")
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
    spice.need_ngspice()
    if "PDK_ROOT" not in os.environ:
        raise ProjectError("PDK_ROOT is not set; it must hold sky130A")
    models = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not models.exists():
        raise ProjectError(f"{models} is missing; PDK_ROOT must hold sky130A")
    gates = ROOT / "build/tm_ctrl_gates.spice"
    if not gates.exists():
        raise ProjectError(f"{gates.relative_to(ROOT)} is missing; run make logic first")


# Rows of the sign-off configurations

def rows(path=CONFIG):
    """Every [[spec]] row of a configuration and of the files that it includes, by name.

    Each row carries its source: "specification" for a row of an included
    (locked) file and "project" for a row of the configuration itself.
    """
    config = read_toml(path)
    includes = config.get("include", [])
    found = {}
    for name in [includes] if isinstance(includes, str) else includes:
        for row in read_toml(ROOT / name).get("spec", []):
            found[row["name"]] = dict(row, source="specification")
    for row in config.get("spec", []):
        found[row["name"]] = dict(row, source="project")
    return found


def row(name, path=CONFIG):
    found = rows(path)
    if name not in found:
        raise ProjectError(f"{Path(path).name} and its includes hold no row {name}")
    return found[name]


def loads_nf(row):
    """The loads at which a row is read, in nF, from its cload values."""
    values = row.get("at", {}).get("cload")
    if values is None:
        raise ProjectError(f"row {row['name']} names no load")
    values = [values] if isinstance(values, str) else values
    loads = []
    for value in values:
        if not value.endswith("n"):
            raise ProjectError(f"row {row['name']}: load {value!r} is not in nF")
        loads.append(number(value[:-1], f"row {row['name']}: load", "a number of nF such as 0.7n"))
    return sorted(loads)
