"""Corners, conditions and rows of the project"""

import os
from pathlib import Path

import pytest

from cesloadbuffer import project

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def test_known_corner_and_numbers_pass():
    assert project.resolve("ss", "-40", "1.62") == ("ss", "ss", "high", -40.0, 1.62)


@pytest.mark.parametrize("corner, process, passives, temperature, supply", [
    ("tt", "tt", "typical", 27, 1.8),
    ("ss_hot", "ss", "high", 125, 1.62),
    ("ss_cold", "ss", "high", -40, 1.62),
    ("ff_cold", "ff", "low", -40, 1.98),
])
def test_locked_corner_brings_its_own_condition(corner, process, passives, temperature, supply):
    print(f"resolving {corner}")
    assert project.resolve(corner) == (corner, process, passives, temperature, supply)


def test_locked_corners_come_from_the_locked_limits():
    print("reading the corners of signoff/cesloadbuffer.limits.toml")
    assert list(project.locked_corners()) == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_corner_with_r_and_c_apart_is_refused():
    with pytest.raises(project.ProjectError, match="corner ss_mixed gives R and C apart"):
        project.locked_corners(CASES / "sim_corner_rc_apart.toml")


def test_given_temperature_supply_and_passives_override_a_locked_corner():
    print("resolving ss_cold at 27 C, 1.8 V, R and C low")
    assert project.resolve("ss_cold", "27", None, None)[1:] == ("ss", "high", 27.0, 1.62)
    assert project.resolve("ss_cold", None, "1.8", None)[1:] == ("ss", "high", -40.0, 1.8)
    assert project.resolve("ss_hot", None, None, "low")[1:] == ("ss", "low", 125.0, 1.62)


@pytest.mark.parametrize("process, passives", [
    ("tt", "typical"), ("ss", "high"), ("ff", "low"), ("sf", "typical"), ("fs", "typical"),
])
def test_process_letter_takes_its_passives_and_the_typical_condition(process, passives):
    print(f"resolving the process {process}")
    assert project.resolve(process) == (process, process, passives, 27.0, 1.8)
    assert project.resolve(process, rc="low").passives == "low"
    assert project.resolve(process, rc="high").passives == "high"


def test_condition_names_its_passives():
    print("writing the condition lines")
    assert project.resolve("ss", "-40").text() == "ss, R and C high, -40 C, 1.8 V"
    assert project.resolve("ss_cold").text() == "ss_cold (ss, R and C high), -40 C, 1.62 V"
    assert project.resolve("ff", rc="typical").text() == "ff, R and C typical, 27 C, 1.8 V"
    assert project.resolve("ss_cold").stem() == project.resolve("ss", "-40", "1.62").stem() == "ss_rchigh_-40C_1.62V"
    assert project.resolve("ss", "-40", "1.62", "low").stem() == "ss_rclow_-40C_1.62V"
    assert project.resolve("tt").at("tt") and not project.resolve("tt", rc="high").at("tt")
    assert project.resolve("ss", "125", "1.62").at("ss_hot") and not project.resolve("ff_cold", "27", "1.8").at("ff_cold")


@pytest.mark.parametrize("corner, temp, vdd, rc, words", [
    ("xx", "27", "1.8", None, "unknown corner 'xx'; allowed: tt, ss_hot, ss_cold, ff_cold, or a process tt, ss, ff, sf, fs"),
    ("nokit", "27", "1.8", None, "unknown corner 'nokit'"),
    ("ss_warm", None, None, None, "unknown corner 'ss_warm'"),
    ("tt", "abc", "1.8", None, "TEMP 'abc' is not a number"),
    ("tt", "nan", "1.8", None, "not a finite number"),
    ("tt", "150", "1.8", None, "allowed: -40 to 125"),
    ("ss_hot", "-41", None, None, "allowed: -40 to 125"),
    ("tt", "27", "2.5", None, "allowed: 1.62 to 1.98"),
    ("tt", "27", "1.8V", None, "VDD '1.8V' is not a number"),
    ("ss", None, None, "nominal", "unknown R and C 'nominal'; allowed: typical, high, low"),
])
def test_wrong_arguments_name_the_fault_and_the_choices(corner, temp, vdd, rc, words):
    with pytest.raises(project.ProjectError, match=words.replace("(", r"\(")):
        project.resolve(corner, temp, vdd, rc)


@pytest.mark.parametrize("passives, parameters, rescap", [
    ("typical", "nom", "res_typical__cap_typical"),
    ("high", "high", "res_high__cap_high"),
    ("low", "low", "res_low__cap_low"),
])
def test_model_lines_match_the_kit_files(passives, parameters, rescap):
    print(f"checking the model lines for R and C {passives}")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined")
    if not kit.is_dir():
        pytest.skip("sky130A is not installed under PDK_ROOT")
    lines = project.model_lines("ss", passives)
    files = [Path(line.split()[1]) for line in lines if line.startswith(".include")]
    assert all(path.is_file() for path in files), [str(path) for path in files if not path.is_file()]
    names = [path.name for path in files]
    assert f"parameters_res_{parameters}.spice" in names and f"parameters_cap_{parameters}.spice" in names
    assert f"{rescap}.spice" in names and f"{rescap}__lin.spice" in names
    assert ".param mismatch_factor=1" in lines


def test_rows_carry_their_source():
    print("reading the rows of signoff/cesloadbuffer.toml and its locked limits")
    rows = project.rows()
    assert rows["pm"]["source"] == "specification" and rows["pm"]["min"] == 45
    assert rows["tester_current"]["source"] == "project"
    assert project.rows(ROOT / "signoff" / "budgets.toml")["output_gm"]["source"] == "project"
    assert project.rows(ROOT / "signoff" / "core.toml")["core_pm"]["source"] == "specification"


def test_unknown_row_and_unreadable_configuration_are_one_line(tmp_path):
    print("asking for a row that no configuration holds, and reading a garbled file")
    with pytest.raises(project.ProjectError, match="hold no row nokit"):
        project.row("nokit")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[spec]\nname =\n")
    with pytest.raises(project.ProjectError, match="garbled.toml cannot be read"):
        project.rows(garbled)


@pytest.mark.parametrize("cload, loads", [
    ("1n", [1.0]), (["1.3n", "0.7n", "1n"], [0.7, 1.0, 1.3]), (["0.1n", "0.3n"], [0.1, 0.3]),
])
def test_loads_of_a_row_are_in_nanofarads(cload, loads):
    print(f"reading the loads {cload}")
    assert project.loads_nf({"name": "pm", "at": {"cload": cload}}) == loads


@pytest.mark.parametrize("row, words", [
    ({"name": "noise"}, "row noise names no load"),
    ({"name": "pm", "at": {"cload": "100p"}}, "load '100p' is not in nF"),
])
def test_row_without_loads_in_nanofarads_is_refused(row, words):
    with pytest.raises(project.ProjectError, match=words):
        project.loads_nf(row)
