"""Post-processing command"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"

# RC low-pass of measure_rc.sp: 1 kOhm, 1 nF, loop gain of ten, 10 ns input edge
TAU = 1e-6
RC_UGB_HZ = math.sqrt(99) / (2 * math.pi * TAU)
RC_PM_DEG = 180 - math.degrees(math.atan(math.sqrt(99)))
RC_SETTLE_US = TAU * math.log(100 * (math.exp(0.01) - 1) / 0.01) * 1e6
RC_SLEW_VUS = 0.6 * 0.4 / (TAU * math.log(4)) * 1e-6
RC_NOISE_NV = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3) * 1e9


def run_post(*arguments, environment=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    run = subprocess.run(
        [sys.executable, "-m", "cesloadbuffer.post", *arguments],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )
    figures = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return run, figures


def rc_folder(folder):
    for stored, name in [
        ("measure_rc_loopgain.txt", "loopgain.txt"),
        ("measure_rc_step.txt", "step.txt"),
        ("measure_rc_step.meta", "step.meta"),
        ("measure_rc_noise.txt", "noise.txt"),
    ]:
        shutil.copy(CASES / stored, folder / name)
    return folder


def check_rc_figures(folder):
    run, figures = run_post("stability", str(folder))
    assert run.returncode == 0, run.stderr
    assert figures["ugb_hz"] == pytest.approx(RC_UGB_HZ, rel=2e-3)
    assert figures["pm_deg"] == pytest.approx(RC_PM_DEG, abs=0.1)
    assert figures["gm_db"] == 999

    # Final value sits 31 uV short after 9 time constants, which moves the band edge by 8 ns
    run, figures = run_post("settling", str(folder))
    assert run.returncode == 0, run.stderr
    for edge in ["rise", "fall"]:
        assert figures[f"settle_{edge}_us"] == pytest.approx(RC_SETTLE_US, abs=0.012)
        assert figures[f"slew_{edge}_vus"] == pytest.approx(RC_SLEW_VUS, rel=2e-3)
    assert figures["settle_us"] == max(figures["settle_rise_us"], figures["settle_fall_us"])

    run, figures = run_post("noise", str(folder))
    assert run.returncode == 0, run.stderr
    assert figures["vn_10k_nv"] == pytest.approx(RC_NOISE_NV, rel=1e-4)
    assert figures["vn_int_uv"] == pytest.approx(RC_NOISE_NV * 1e-3 * math.sqrt(1e5 - 10), rel=1e-4)


def test_stored_rc_records(tmp_path):
    check_rc_figures(rc_folder(tmp_path))


def test_fresh_ngspice_rc_run(tmp_path):
    run = subprocess.run(
        ["ngspice", "-b", str(CASES / "measure_rc.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert run.returncode == 0, run.stdout + run.stderr
    check_rc_figures(tmp_path)


def test_folder_from_signoff_dir(tmp_path):
    run, figures = run_post("noise", environment={"SIGNOFF_DIR": str(rc_folder(tmp_path))})
    assert run.returncode == 0, run.stderr
    assert list(figures) == ["vn_10k_nv", "vn_int_uv"]


@pytest.mark.parametrize("bench, missing", [("stability", "loopgain.txt"), ("settling", "step.txt"), ("noise", "noise.txt")])
def test_missing_file_fails_on_one_line(tmp_path, bench, missing):
    rc_folder(tmp_path)
    (tmp_path / missing).unlink()
    run, figures = run_post(bench, str(tmp_path))
    assert run.returncode == 1
    assert figures == {}
    assert len(run.stderr.splitlines()) == 1
    assert f"{missing}: no such file" in run.stderr


@pytest.mark.parametrize("bench, name", [("stability", "loopgain.txt"), ("settling", "step.txt"), ("noise", "noise.txt")])
def test_file_cut_within_a_row_fails(tmp_path, bench, name):
    rc_folder(tmp_path)
    text = (tmp_path / name).read_text()
    cut = text.index("\n", len(text) * 2 // 3) + 20
    (tmp_path / name).write_text(text[:cut])
    run, figures = run_post(bench, str(tmp_path))
    assert run.returncode == 1
    assert figures == {}
    assert len(run.stderr.splitlines()) == 1
    assert "cut short" in run.stderr


@pytest.mark.parametrize(
    "bench, name, message",
    [
        ("stability", "loopgain.txt", "below ten times the unity-gain frequency"),
        ("settling", "step.txt", "less than the 1e-05 s between the steps"),
        ("noise", "noise.txt", "do not cover"),
    ],
)
def test_file_cut_on_a_row_boundary_fails(tmp_path, bench, name, message):
    rc_folder(tmp_path)
    text = (tmp_path / name).read_text()
    cut = text.index("\n", len(text) * 2 // 3) + 1
    (tmp_path / name).write_text(text[:cut])
    run, figures = run_post(bench, str(tmp_path))
    assert run.returncode == 1
    assert figures == {}
    assert len(run.stderr.splitlines()) == 1
    assert message in run.stderr


def test_garbled_loop_gain_fails(tmp_path):
    rc_folder(tmp_path)
    shutil.copy(CASES / "measure_garbled.txt", tmp_path / "loopgain.txt")
    run, figures = run_post("stability", str(tmp_path))
    assert run.returncode == 1
    assert figures == {}
    assert "is not a number" in run.stderr


def test_missing_folder_fails(tmp_path):
    run, figures = run_post("stability", str(tmp_path / "absent"))
    assert run.returncode == 1
    assert len(run.stderr.splitlines()) == 1


@pytest.mark.parametrize("arguments", [[], ["psrr", "."], ["noise", ".", "extra"]])
def test_wrong_command_line_fails(arguments):
    run, figures = run_post(*arguments)
    assert run.returncode == 2
    assert len(run.stderr.splitlines()) == 1
    assert "usage" in run.stderr


def test_no_folder_and_no_signoff_dir_fails():
    run, figures = run_post("noise")
    assert run.returncode == 2
    assert "SIGNOFF_DIR" in run.stderr
