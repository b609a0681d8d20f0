"""Simulation driver arguments and decks"""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from cesloadbuffer import post, project, sim

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def test_deck_takes_corner_temperature_and_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = f"{tmp_path}/sky130A/libs.tech/combined"
    deck = sim.deck_for("stability", project.resolve("ff_cold"))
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

    print("running noise with --light-load")
    capsys.readouterr()
    assert sim.main(["noise", "--light-load"]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err == "cesloadbuffer.sim: --light-load runs the sim job alone\n"


@pytest.mark.parametrize("light, folder, parameters", [
    (False, "tt_rctypical_27C_1.8V", {}),
    (True, "light_tt_rctypical_27C_1.8V", {"light_load": 1, "cload": "0.1n"}),
])
def test_light_load_ties_the_pin_high_into_0_1_nf(monkeypatch, light, folder, parameters):
    print(f"running sim with light_load {'high' if light else 'low'} on recorded benches")
    runs = []
    monkeypatch.setattr(sim, "run_bench", lambda bench, where, condition, given=None: runs.append(
        (bench, where, given or {})) or PRINTED)
    monkeypatch.setattr(post, "stability", lambda where: {"ugb_hz": 1e6})
    monkeypatch.setattr(post, "settling", lambda where: {"settle_us": 1.0})
    sim.simulate(project.resolve("tt"), light=light)
    assert [bench for bench, _, _ in runs] == ["operating_point", "stability", "settling", "current"]
    assert all(where == project.ROOT / "build" / "sim" / folder for _, where, _ in runs)
    assert all(given == parameters for _, _, given in runs)


def test_light_deck_sets_the_pin_and_load_last(monkeypatch, tmp_path):
    print("writing the stability deck with light_load = 1 into 0.1 nF")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = sim.deck_for("stability", project.resolve("tt"), {"light_load": 1, "cload": "0.1n"}).splitlines()
    assert lines[-5:] == [".param light_load=1", ".param cload=0.1n", ".temp 27", ".param vdd=1.8", ".end"]
    assert "ell light_load 0 vdd 0 {light_load}" in lines


def test_make_runs_the_light_range_in_the_tester_and_the_plots():
    print("make -n tester plots")
    environment = {name: value for name, value in os.environ.items() if name not in ("TEMP", "VDD", "RC", "CORNER")}
    run = subprocess.run(["make", "-n", "--no-print-directory", "tester", "plots"], cwd=ROOT, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "cesloadbuffer.tester --mode normal --light-load --corner tt || status=1" in run.stdout
    assert "cesloadbuffer.sim sim --light-load --plot doc/plots/tt_light\n" in run.stdout


# Figures that the operating-point and current benches print on stdout
PRINTED = "iq_ma = 0.65\ngm3_ms = 10\ngmf2_ms = 9\ngm_out_ms = 19\nidd_ma = 1.03\n"
LAST_RUN = {
    "loopgain.txt": "measure_rc_loopgain.txt",
    "step.txt": "measure_rc_step.txt",
    "step.meta": "measure_rc_step.meta",
    "noise.txt": "measure_rc_noise.txt",
}


def stub_tree(tmp_path, monkeypatch, ngspice_stub, script):
    """A project tree, a kit and an ngspice stub, all under tmp_path."""
    ngspice_stub(script)

    models = tmp_path / "pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    root = tmp_path / "root"
    (root / "build").mkdir(parents=True)
    (root / "build/tm_ctrl_gates.spice").write_text("")
    (root / "benches").symlink_to(ROOT / "benches")
    monkeypatch.setattr(project, "ROOT", root)


@pytest.mark.parametrize("job", ["sim", "noise"])
@pytest.mark.parametrize("script", ["exit 0\n", f"printf '{PRINTED}'\nexit 0\n"], ids=["silent", "printing"])
def test_ngspice_that_writes_nothing_fails_the_run(tmp_path, monkeypatch, capsys, ngspice_stub, job, script):
    print(f"running {job} on an ngspice stub after a good run")
    stub_tree(tmp_path, monkeypatch, ngspice_stub, script)

    # Leave a good run's files in the folder
    condition = project.resolve("tt")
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
