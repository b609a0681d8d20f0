"""Simulation driver arguments and decks"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cesloadbuffer import post, sim

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def test_known_corner_and_numbers_pass():
    assert sim.resolve("ss", "-40", "1.62") == ("ss", "ss", "high", -40.0, 1.62)


@pytest.mark.parametrize("corner, process, passives, temperature, supply", [
    ("tt", "tt", "typical", 27, 1.8),
    ("ss_hot", "ss", "high", 125, 1.62),
    ("ss_cold", "ss", "high", -40, 1.62),
    ("ff_cold", "ff", "low", -40, 1.98),
])
def test_locked_corner_brings_its_own_condition(corner, process, passives, temperature, supply):
    print(f"resolving {corner}")
    assert sim.resolve(corner) == (corner, process, passives, temperature, supply)


def test_locked_corners_come_from_the_locked_limits():
    print("reading the corners of signoff/cesloadbuffer.limits.toml")
    assert list(sim.locked_corners()) == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_corner_with_r_and_c_apart_is_refused():
    with pytest.raises(ValueError, match="corner ss_mixed gives R and C apart"):
        sim.locked_corners(CASES / "sim_corner_rc_apart.toml")


def test_given_temperature_supply_and_passives_override_a_locked_corner():
    print("resolving ss_cold at 27 C, 1.8 V, R and C low")
    assert sim.resolve("ss_cold", "27", None, None)[1:] == ("ss", "high", 27.0, 1.62)
    assert sim.resolve("ss_cold", None, "1.8", None)[1:] == ("ss", "high", -40.0, 1.8)
    assert sim.resolve("ss_hot", None, None, "low")[1:] == ("ss", "low", 125.0, 1.62)


@pytest.mark.parametrize("process, passives", [
    ("tt", "typical"), ("ss", "high"), ("ff", "low"), ("sf", "typical"), ("fs", "typical"),
])
def test_process_letter_takes_its_passives_and_the_typical_condition(process, passives):
    print(f"resolving the process {process}")
    assert sim.resolve(process) == (process, process, passives, 27.0, 1.8)
    assert sim.resolve(process, rc="low").passives == "low"
    assert sim.resolve(process, rc="high").passives == "high"


def test_condition_names_its_passives():
    print("writing the condition lines")
    assert sim.resolve("ss", "-40").text() == "ss, R and C high, -40 C, 1.8 V"
    assert sim.resolve("ss_cold").text() == "ss_cold (ss, R and C high), -40 C, 1.62 V"
    assert sim.resolve("ff", rc="typical").text() == "ff, R and C typical, 27 C, 1.8 V"
    assert sim.resolve("ss_cold").stem() == sim.resolve("ss", "-40", "1.62").stem() == "ss_rchigh_-40C_1.62V"
    assert sim.resolve("ss", "-40", "1.62", "low").stem() == "ss_rclow_-40C_1.62V"
    assert sim.resolve("tt").typical() and not sim.resolve("tt", rc="high").typical()
    assert not sim.resolve("ff_cold", "27", "1.8").typical()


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
    with pytest.raises(sim.SimulationError, match=words.replace("(", r"\(")):
        sim.resolve(corner, temp, vdd, rc)


def test_deck_takes_corner_temperature_and_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = f"{tmp_path}/sky130A/libs.tech/combined"
    deck = sim.deck_for("stability", sim.resolve("ff_cold"))
    lines = deck.splitlines()
    assert not any(line.startswith(".lib") for line in lines)
    assert lines[-3:] == [".temp -40", ".param vdd=1.98", ".end"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)
    assert any(path.endswith("/cells/cesloadbuffer.spice") for path in includes)

    # Process, R and C as the kit's parameter and rescap files
    assert {f"{kit}/continuous/parameters_fet_ff.spice", f"{kit}/continuous/parameters_res_low.spice",
            f"{kit}/continuous/parameters_cap_low.spice", f"{kit}/corners/ff.spice",
            f"{kit}/rescap/res_low__cap_low.spice", f"{kit}/rescap/res_low__cap_low__lin.spice"} <= set(includes)
    assert not any("_tt" in path or "high" in path or "nom" in path or "typical" in path for path in includes)
    assert includes.index(f"{kit}/continuous/parameters_fet_ff.spice") < includes.index(
        f"{kit}/continuous/models_fet.spice")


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
    lines = sim.model_lines("ss", passives)
    files = [Path(line.split()[1]) for line in lines if line.startswith(".include")]
    assert all(path.is_file() for path in files), [str(path) for path in files if not path.is_file()]
    names = [path.name for path in files]
    assert f"parameters_res_{parameters}.spice" in names and f"parameters_cap_{parameters}.spice" in names
    assert f"{rescap}.spice" in names and f"{rescap}__lin.spice" in names
    assert ".param mismatch_factor=1" in lines


@pytest.mark.parametrize("variables, expected", [
    ([], "--corner tt"),
    (["CORNER=ss_cold"], "--corner ss_cold"),
    (["CORNER=ss", "TEMP=-40"], "--corner ss --temp -40"),
    (["CORNER=ss_hot", "VDD=1.8", "RC=typical"], "--corner ss_hot --vdd 1.8 --rc typical"),
])
def test_make_passes_only_the_condition_that_was_given(variables, expected):
    print(f"make -n sim {' '.join(variables)}")
    environment = {name: value for name, value in os.environ.items() if name not in ("TEMP", "VDD", "RC", "CORNER")}
    run = subprocess.run(["make", "-n", "--no-print-directory", "sim", *variables], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    command = next(line for line in run.stdout.splitlines() if "cesloadbuffer.sim sim" in line)
    assert command.split("cesloadbuffer.sim sim ")[1].strip() == expected


def test_wrong_command_line_exits_with_status_2_and_one_line(capsys):
    print("running sim with a process that the kit does not have")
    capsys.readouterr()
    assert sim.main(["sim", "--corner", "nokit"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and "unknown corner 'nokit'" in err
    with pytest.raises(SystemExit) as exit:
        sim.main(["scan"])
    assert exit.value.code == 2
    assert capsys.readouterr().err.count("\n") == 1


# Figures that the operating-point and current benches print on stdout
PRINTED = "iq_ma = 0.65\ngm3_ms = 10\ngmf2_ms = 9\ngm_out_ms = 19\nidd_ma = 1.03\n"
LAST_RUN = {
    "loopgain.txt": "measure_rc_loopgain.txt",
    "step.txt": "measure_rc_step.txt",
    "step.meta": "measure_rc_step.meta",
    "noise.txt": "measure_rc_noise.txt",
}


def stub_tree(tmp_path, monkeypatch, script):
    """A project tree, a kit and an ngspice stub, all under tmp_path."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    stub = bin_folder / "ngspice"
    stub.write_text("#!/bin/sh\n" + script)
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")

    models = tmp_path / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    root = tmp_path / "root"
    (root / "build").mkdir(parents=True)
    (root / "build/tm_ctrl_gates.spice").write_text("")
    (root / "benches").symlink_to(ROOT / "benches")
    monkeypatch.setattr(sim, "ROOT", root)


@pytest.mark.parametrize("job", ["sim", "noise"])
@pytest.mark.parametrize("script", ["exit 0\n", f"printf '{PRINTED}'\nexit 0\n"], ids=["silent", "printing"])
def test_ngspice_that_writes_nothing_fails_the_run(tmp_path, monkeypatch, capsys, job, script):
    print(f"running {job} on an ngspice stub after a good run")
    stub_tree(tmp_path, monkeypatch, script)

    # Leave a good run's files in the folder
    condition = sim.resolve("tt")
    folder = sim.run_folder(job, condition)
    folder.mkdir(parents=True)
    for name, source in LAST_RUN.items():
        shutil.copy(CASES / source, folder / name)
    assert post.stability(folder) and post.settling(folder) and post.noise(folder)
    capsys.readouterr()

    assert sim.main([job]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    lines = err.splitlines()
    assert lines[0] == f"cesloadbuffer.sim: {job} at tt, R and C typical, 27 C, 1.8 V"
    errors = [line for line in lines[1:] if not line.startswith("running ")]
    assert len(errors) == 1 and errors[0].startswith("cesloadbuffer.sim: ")
    if "printf" in script:
        wanted = "loopgain.txt" if job == "sim" else "noise.txt"
        assert errors[0].endswith(f"{wanted}: no such file")
