"""Simulation driver arguments and decks"""

import os
import shutil
from pathlib import Path

import pytest

from cesloadbuffer import post, sim

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


def test_known_corner_and_numbers_pass():
    assert sim.check_arguments("ss", "-40", "1.62") == (-40.0, 1.62)


@pytest.mark.parametrize("corner, temp, vdd, words", [
    ("xx", "27", "1.8", "unknown corner 'xx'; allowed: tt, ss, ff, sf, fs"),
    ("nokit", "27", "1.8", "unknown corner 'nokit'"),
    ("tt", "abc", "1.8", "TEMP 'abc' is not a number"),
    ("tt", "nan", "1.8", "not a finite number"),
    ("tt", "150", "1.8", "allowed: -40 to 125"),
    ("tt", "27", "2.5", "allowed: 1.62 to 1.98"),
    ("tt", "27", "1.8V", "VDD '1.8V' is not a number"),
])
def test_wrong_arguments_name_the_fault_and_the_choices(corner, temp, vdd, words):
    with pytest.raises(sim.SimulationError, match=words.replace("(", r"\(")):
        sim.check_arguments(corner, temp, vdd)


def test_deck_takes_corner_temperature_and_supply(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    deck = sim.deck_for("stability", "ff", -40, 1.98)
    lines = deck.splitlines()
    assert f".lib {tmp_path}/sky130A/libs.tech/combined/sky130.lib.spice ff" in lines
    assert lines[-3:] == [".temp -40", ".param vdd=1.98", ".end"]
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes and all(path.startswith("/") for path in includes)
    assert any(path.endswith("/cells/cesloadbuffer.spice") for path in includes)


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
    folder = sim.run_folder(job, "tt", 27, 1.8)
    folder.mkdir(parents=True)
    for name, source in LAST_RUN.items():
        shutil.copy(CASES / source, folder / name)
    assert post.stability(folder) and post.settling(folder) and post.noise(folder)
    capsys.readouterr()

    assert sim.main([job]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    errors = [line for line in err.splitlines() if not line.startswith("running ")]
    assert len(errors) == 1 and errors[0].startswith("cesloadbuffer.sim: ")
    if "printf" in script:
        wanted = "loopgain.txt" if job == "sim" else "noise.txt"
        assert errors[0].endswith(f"{wanted}: no such file")
