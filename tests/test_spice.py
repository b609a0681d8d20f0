"""ngspice runner and its callers"""

import os

import pytest

from cesloadbuffer import crossings, model, project, sim, spice, tester
from cesloadbuffer.spice import SpiceError


def test_run_writes_the_deck_and_spiceinit_and_returns_the_log(tmp_path, monkeypatch, ngspice_stub):
    print("running a deck on an ngspice that lists its folder")
    ngspice_stub("echo \"deck $2\"\necho 'x_error_pct = 1' >&2\n")
    folder = tmp_path / "run"
    text = spice.run("* title\n.end\n", folder, "bench")
    assert text == "deck bench.sp\nx_error_pct = 1\n"
    assert (folder / "bench.log").read_text() == text
    assert (folder / "bench.sp").read_text() == "* title\n.end\n"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()


def test_run_clears_the_last_run_outputs(tmp_path, monkeypatch, ngspice_stub):
    print("running after a run that left loopgain.txt and a log")
    ngspice_stub("exit 0\n")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "loopgain.txt").write_text("old\n")
    (folder / "kept.txt").write_text("other\n")
    (folder / "bench.log").write_text("old log\n")
    spice.run("* title\n.end\n", folder, "bench", ["loopgain.txt"])
    assert not (folder / "loopgain.txt").exists()
    assert (folder / "kept.txt").exists()
    assert (folder / "bench.log").read_text() == ""


@pytest.mark.parametrize("printed, status, words", [
    ("Error: no such vector ugb", 0, "Error: no such vector ugb"),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.1e-05", 0, "doAnalyses: TRAN:  Timestep too small"),
    ("run simulation(s) aborted", 0, "run simulation(s) aborted"),
    ("fatal: out of memory", 0, "fatal: out of memory"),
    ("ugb_hz = 1.5e6", 1, "exit status 1"),
])
def test_error_line_or_exit_status_fails_the_run(tmp_path, monkeypatch, printed, status, words, ngspice_stub):
    print(f"running an ngspice that prints '{printed}' and exits with status {status}")
    ngspice_stub(f"echo '{printed}'\nexit {status}\n")
    folder = tmp_path / "run"
    with pytest.raises(SpiceError) as error:
        spice.run("* title\n.end\n", folder, "bench")
    assert str(error.value).startswith(f"ngspice on bench.sp failed: {words}")
    assert str(error.value).endswith(f"; see {folder / 'bench.log'}")


def test_failure_names_the_first_error_and_the_log():
    print("reading the failure of a finished command")
    assert spice.failure(0, "ugb_error_pct = 1.2\nerr_track = 3\n", "signoff sim", "run.log") is None
    assert spice.failure(2, "", "signoff sim", "run.log") == "signoff sim failed: exit status 2; see run.log"
    assert (spice.failure(1, "a\nError: two\nError: three\n", "signoff sim", "run.log")
            == "signoff sim failed: Error: two; see run.log")


def test_missing_ngspice_is_one_line(tmp_path, monkeypatch):
    print("running with no ngspice on PATH")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="^ngspice is not on PATH; install ngspice 45 with XSPICE$"):
        spice.run("* title\n.end\n", tmp_path / "run", "bench")


def test_command_that_cannot_start_is_one_line(tmp_path):
    print("starting a command that does not exist")
    with pytest.raises(SpiceError, match="nokit-sim could not be started"):
        spice.command(["nokit-sim"], tmp_path, tmp_path / "run.log", {"PATH": str(tmp_path)})


def test_every_caller_fails_the_same_way(tmp_path, monkeypatch, ngspice_stub):
    print("running the driver, the test program and the model bench on a failing ngspice")
    ngspice_stub("echo 'Error: unknown subckt'\nexit 1\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    runs = {
        "stability": lambda folder: sim.run_bench("stability", folder, project.resolve("tt")),
        "tester": lambda folder: tester.run_ngspice(folder, "* deck\n.end\n"),
        "core": lambda folder: model.run_ngspice("* deck\n.end\n", folder, "core"),
    }
    for name, run in runs.items():
        folder = tmp_path / name
        with pytest.raises(SpiceError) as error:
            run(folder)
        assert str(error.value) == f"ngspice on {name}.sp failed: Error: unknown subckt; see {folder / (name + '.log')}"


def test_crossings_runs_keep_the_log_and_the_failure(tmp_path, monkeypatch):
    print("running a crossing on a signoff that fails")
    folder = tmp_path / "bin"
    folder.mkdir()
    stub = folder / "signoff"
    stub.write_text("#!/bin/sh\necho 'stability tt: ugb_hz=1e6'\necho 'Error: no deck' >&2\nexit 1\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    run = next(run for run in crossings.RUNS if run.bench == "stability")
    outcome = crossings.simulate("ss_cold_rc_low", run)
    assert outcome.status == 1
    assert outcome.output == "stability tt: ugb_hz=1e6\nError: no deck\n"
    assert (tmp_path / outcome.log).read_text() == outcome.output
    assert outcome.failure == f"signoff sim failed: Error: no deck; see {outcome.log}"
