"""Test program: logs, limits and exit status"""

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cesloadbuffer import project, spice, tester

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
SUPPLY_LINE = "supply_ma = 1.027875e+00"
NORMAL_RANGE = "light_load low, 1 nF and 25 kOhm"
LIGHT_RANGE = "light_load high, 0.1 nF and 25 kOhm"
TYPICAL = "tt, R and C typical, 27 C, 1.8 V"


def case(name):
    return (CASES / name).read_text()


def with_figure(log, name, value):
    """A stored log with one printed figure changed."""
    line = next(line for line in log.splitlines() if line.startswith(f"{name} = "))
    return log.replace(line, f"{name} = {value}")


def run_on_log(monkeypatch, capsys, tmp_path, arguments, log):
    """Run the program with ngspice replaced by a stored log."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(project, "need_tools", lambda: None)
    monkeypatch.setattr(tester, "run_ngspice", lambda folder, text: log)
    capsys.readouterr()
    status = tester.main(arguments)
    out, err = capsys.readouterr()
    return status, out, err


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


@pytest.mark.parametrize("mode", tester.MODES)
def test_every_figure_of_a_stored_run_is_read(mode):
    print(f"reading the {mode} log")
    figures = tester.parse_log(case(f"tester_{mode}.log"), mode)
    assert set(figures) == {limit.name for limit in tester.limits_of(mode)}
    assert all(math.isfinite(value) for value in figures.values())


def test_limits_table_bounds_every_figure():
    print("checking the limits table")
    for mode in tester.MODES:
        limits = tester.limits_of(mode)
        assert limits and len({limit.name for limit in limits}) == len(limits)
        assert all(limit.low is not None or limit.high is not None for limit in limits)
    assert tester.limits_of("bias")[0].text() == "3 to 8"


def test_every_limit_is_read_from_its_row():
    print("comparing each limit with its row in the sign-off configuration")
    rows = project.rows()
    for figure, limit in zip(tester.FIGURES, tester.limits()):
        row = rows[figure.row]
        assert (limit.low, limit.high, limit.unit) == (row.get("min"), row.get("max"), row["unit"])
        assert limit.corners == tuple(row.get("corners", ()))
    assert {figure.row for figure in tester.FIGURES} == {
        "function", "supply_current", "tester_current_off", "iddq", "iddq_out", "tester_current"}
    assert next(limit for limit in tester.limits() if limit.name == "supply_ma").corners == ("tt",)


def test_readme_names_the_row_of_every_figure():
    print("checking the README's window table against the figures' rows")
    section = (ROOT / "README.md").read_text().split("## Test program", 1)[1].split("\n## ", 1)[0]
    starts = tuple(f"| {mode} |" for mode in tester.MODES)
    rows = [line.split(" | ") for line in section.splitlines() if line.startswith(starts)]
    named = [(cells[0][2:], cells[-1][:-2]) for cells in rows]
    assert named == [(figure.mode, figure.row) for figure in tester.FIGURES]


@pytest.mark.parametrize("change, words", [
    (lambda rows: rows.pop("iddq_out"),
     "no row iddq_out for the output voltage 8 us after the frame in cesloadbuffer.toml or its includes"),
    (lambda rows: rows["function"].update(unit="uV"),
     "row function is in uV, but the tester prints track_0v4_mv in mV"),
    (lambda rows: [rows["tester_current"].pop(key) for key in ("min", "max")], "row tester_current has no limit"),
])
def test_missing_or_wrong_row_breaks_the_run(monkeypatch, capsys, tmp_path, change, words):
    print(f"running with a configuration where {words}")
    rows = project.rows()
    change(rows)
    monkeypatch.setattr(project, "rows", lambda: rows)
    tester.limits.cache_clear()
    try:
        status, out, err = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal"], case("tester_normal.log"))
    finally:
        tester.limits.cache_clear()
    assert status == tester.BROKEN and out == ""
    assert err == f"cesloadbuffer.tester: {words}\n"


@pytest.mark.parametrize("mode", tester.MODES)
def test_good_log_passes(monkeypatch, capsys, tmp_path, mode):
    print(f"judging the {mode} log")
    status, out, err = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", mode], case(f"tester_{mode}.log"))
    assert status == tester.PASSED, err
    lines = out.splitlines()
    assert lines[0] == f"cesloadbuffer tester, {mode} mode, {NORMAL_RANGE}, {TYPICAL}"
    assert len(lines) == len(tester.limits_of(mode)) + 3
    assert all(line.endswith("PASS") for line in lines[2:])
    assert "FAIL" not in out


def test_figure_outside_its_limit_fails(monkeypatch, capsys, tmp_path):
    print("judging a supply current of 1.25 mA")
    log = case("tester_normal.log").replace(SUPPLY_LINE, "supply_ma = 1.250000e+00")
    status, out, _ = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal"], log)
    assert status == tester.FAILED
    row = next(line for line in out.splitlines() if line.startswith("supply current"))
    assert row.split()[2:] == ["1.250", "mA", "at", "most", "1.2", "at", "tt", "FAIL"]
    assert out.splitlines()[-1] == "normal mode: FAIL (1 of 5 figures)"


def test_open_out_hold_fails_the_iddq_screen(monkeypatch, capsys, tmp_path):
    # Without the hold only the load discharges out, from 0.4 V with 25 us,
    # which leaves about 290 mV 8 us after the frame.
    print("judging an output of 290 mV in IDDQ mode")
    log = with_figure(case("tester_iddq.log"), "out_mv", "2.900000e+02")
    status, out, _ = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "iddq"], log)
    assert status == tester.FAILED
    row = next(line for line in out.splitlines() if line.startswith("output voltage"))
    assert row.split()[-4:] == ["at", "most", "20", "FAIL"]


def test_supply_current_is_judged_at_typical_alone(monkeypatch, capsys, tmp_path):
    print("judging a supply current of 1.25 mA at 125 C")
    log = case("tester_normal.log").replace(SUPPLY_LINE, "supply_ma = 1.250000e+00")
    status, out, _ = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal", "--temp", "125"], log)
    assert status == tester.PASSED
    row = next(line for line in out.splitlines() if line.startswith("supply current"))
    assert row.endswith("at tt  not judged")
    assert out.splitlines()[-1] == "normal mode: PASS"

    # The tracking limit still holds away from typical
    status, out, _ = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal", "--temp", "125"],
                                with_figure(log, "track_0v4_mv", "5.0"))
    assert status == tester.FAILED


def test_tester_pin_current_below_its_range_fails(monkeypatch, capsys, tmp_path):
    print("judging a tester-pin current of 2.5 uA")
    log = with_figure(case("tester_bias.log"), "pin_ua", "2.500000e+00")
    status, out, _ = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "bias"], log)
    assert status == tester.FAILED
    assert "bias mode: FAIL (1 of 2 figures)" in out


@pytest.mark.parametrize("name, words", [
    ("tester_garbled.log", "supply_ma = '1.02 Reference value :  4.19316e-05' is not a number"),
    ("tester_truncated.log", "cut short"),
])
def test_damaged_log_is_never_a_pass(monkeypatch, capsys, tmp_path, name, words):
    print(f"reading {name}")
    with pytest.raises(tester.TesterError, match=words):
        tester.parse_log(case(name), "normal")
    status, out, err = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal"], case(name))
    assert status == tester.BROKEN
    assert out == ""
    progress, error = err.splitlines()
    assert progress.startswith("cesloadbuffer.tester: running normal mode")
    assert error.startswith("cesloadbuffer.tester: ") and words in error


@pytest.mark.parametrize("old, new, words", [
    (SUPPLY_LINE, "supply_ma = nan", "is not a number"),
    (SUPPLY_LINE, "supply_ma = 1e999", "is not finite"),
    (SUPPLY_LINE, "", "holds no supply_ma"),
    (SUPPLY_LINE, SUPPLY_LINE + "\n" + SUPPLY_LINE, "more than once"),
    ("run_end_us = 4.200000e+01", "run_end_us = 3.100000e+01", "did not reach 42 us"),
    (SUPPLY_LINE, "doAnalyses: TRAN:  Timestep too small; time = 3.1e-05", "Timestep too small"),
    (SUPPLY_LINE, "Error: no such vector supply_a", "no such vector"),
    ("tester, normal mode", "tester, bias mode", "not of a normal run"),
])
def test_faulty_log_names_its_fault(old, new, words):
    print(f"reading a log with '{new[:40]}'")
    log = case("tester_normal.log")
    assert old in log
    with pytest.raises(tester.TesterError, match=words):
        tester.parse_log(log.replace(old, new, 1), "normal")


@pytest.mark.parametrize("arguments, words", [
    (["--mode", "scan"], "unknown mode 'scan'; allowed: normal, iddq, bias"),
    (["--mode", "iddq", "--corner", "nokit"], "unknown corner 'nokit'; allowed: tt, ss_hot, ss_cold, ff_cold, or a process"),
    (["--mode", "iddq", "--corner", "ss_cold", "--rc", "nom"], "unknown R and C 'nom'; allowed: typical, high, low"),
    (["--mode", "normal", "--corner", "ss_hot", "--temp", "130"], "allowed: -40 to 125"),
    (["--mode", "iddq", "--temp", "150"], "allowed: -40 to 125"),
    (["--mode", "bias", "--vdd", "2.5"], "allowed: 1.62 to 1.98"),
    (["--mode", "iddq", "--light-load"], "--light-load runs normal mode alone, not iddq mode"),
    (["--mode", "bias", "--light-load"], "--light-load runs normal mode alone, not bias mode"),
])
def test_wrong_command_line_fails_with_one_line(capsys, arguments, words):
    print(f"running with {' '.join(arguments)}")
    capsys.readouterr()
    assert tester.main(arguments) == tester.USAGE
    out, err = capsys.readouterr()
    assert out == ""
    assert err.count("\n") == 1 and words in err


def test_missing_mode_fails_with_one_line(capsys):
    print("running without --mode")
    capsys.readouterr()
    with pytest.raises(SystemExit) as exit:
        tester.main([])
    assert exit.value.code == tester.USAGE
    assert capsys.readouterr().err.count("\n") == 1


def test_missing_ngspice_fails_with_one_line():
    print("running with PATH emptied")
    run = subprocess.run([sys.executable, "-m", "cesloadbuffer.tester", "--mode", "normal"], cwd=ROOT,
                         env=dict(os.environ, PATH="", PYTHONPATH=str(ROOT)), capture_output=True, text=True)
    assert run.returncode == tester.BROKEN
    assert run.stdout == ""
    assert run.stderr == "cesloadbuffer.tester: ngspice is not on PATH; install ngspice 45 with XSPICE\n"


def test_missing_models_and_gate_netlist_fail(monkeypatch, capsys, tmp_path):
    print("running without the models, then without the gate netlist")
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", "exit 0\n")))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert tester.main(["--mode", "iddq"]) == tester.BROKEN
    assert "sky130.lib.spice is missing" in capsys.readouterr().err

    models = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("")
    monkeypatch.setattr(project, "ROOT", tmp_path)
    assert tester.main(["--mode", "iddq"]) == tester.BROKEN
    assert capsys.readouterr().err == (
        "cesloadbuffer.tester: build/tm_ctrl_gates.spice is missing; run make logic first\n")


@pytest.mark.parametrize("printed, status, words", [
    ("Error: fatal", 1, "Error: fatal"),
    ("Error: fatal", 0, "Error: fatal"),
    ("done", 1, "exit status 1"),
])
def test_failing_ngspice_run_is_refused(monkeypatch, tmp_path, printed, status, words):
    print(f"running an ngspice that prints '{printed}' and exits with status {status}")
    monkeypatch.setenv("PATH", str(fake_ngspice(tmp_path / "bin", f"echo '{printed}'\nexit {status}\n")))
    folder = tmp_path / "run"
    with pytest.raises(spice.SpiceError) as error:
        tester.run_ngspice(folder, "* deck\n.end\n")
    assert str(error.value) == f"ngspice on tester.sp failed: {words}; see {folder / 'tester.log'}"
    assert (folder / "tester.log").read_text() == printed + "\n"
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()


def test_deck_takes_mode_corner_temperature_and_supply(monkeypatch, tmp_path):
    print("writing a bias deck at ss, R and C high, -40 C, 1.62 V")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit = f"{tmp_path}/sky130A/libs.tech/combined"
    lines = tester.deck("bias", project.resolve("ss", "-40", "1.62")).splitlines()
    assert lines[0] == "* cesloadbuffer tester, bias mode"
    assert not any(line.startswith(".lib") for line in lines)
    assert {f".include {kit}/continuous/parameters_fet_ss.spice", f".include {kit}/corners/ss.spice",
            f".include {kit}/continuous/parameters_res_high.spice",
            f".include {kit}/rescap/res_high__cap_high.spice"} <= set(lines)
    assert {".temp -40", ".param vdd=1.62", "set num_threads=1", "tran 20n 26u"} <= set(lines)
    assert any(line.startswith("xframe ") and line.endswith("code1=1 code0=0") for line in lines)
    assert any(line.endswith("/build/tm_ctrl_gates.spice") for line in lines)
    assert not any("d_cosim" in line or "tm_ctrl_cosim" in line for line in lines)


@pytest.mark.parametrize("arguments, title, folder, passives, temperature", [
    (["--corner", "ss_hot"], "ss_hot (ss, R and C high), 125 C, 1.62 V", "bias_ss_rchigh_125C_1.62V", "high", "125"),
    (["--corner", "ss", "--temp", "125"], "ss, R and C high, 125 C, 1.8 V", "bias_ss_rchigh_125C_1.8V", "high", "125"),
    (["--corner", "ss", "--temp", "125", "--rc", "typical"], "ss, R and C typical, 125 C, 1.8 V",
     "bias_ss_rctypical_125C_1.8V", "typical", "125"),
    (["--corner", "ff_cold", "--vdd", "1.62"], "ff_cold (ff, R and C low), -40 C, 1.62 V", "bias_ff_rclow_-40C_1.62V",
     "low", "-40"),
])
def test_corner_sets_the_title_deck_and_folder(monkeypatch, capsys, tmp_path, arguments, title, folder, passives,
                                               temperature):
    print(f"running bias mode with {' '.join(arguments)}")
    decks = []
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    monkeypatch.setattr(project, "need_tools", lambda: None)
    monkeypatch.setattr(tester, "run_ngspice",
                        lambda where, text: decks.append((where, text)) or case("tester_bias.log"))
    capsys.readouterr()
    assert tester.main(["--mode", "bias", *arguments]) == tester.PASSED
    out, err = capsys.readouterr()
    assert out.splitlines()[0] == f"cesloadbuffer tester, bias mode, {NORMAL_RANGE}, {title}"
    assert err.startswith(f"cesloadbuffer.tester: running bias mode with {NORMAL_RANGE} at {title} "
                          f"in build/tester/{folder}\n")

    where, text = decks[0]
    assert where == project.ROOT / "build" / "tester" / folder
    assert f"/rescap/res_{passives}__cap_{passives}.spice\n" in text
    assert f"\n.temp {temperature}\n" in text


def test_supply_current_is_not_judged_away_from_typical_passives(monkeypatch, capsys, tmp_path):
    print("judging a supply current of 1.25 mA at tt with R and C high")
    log = case("tester_normal.log").replace(SUPPLY_LINE, "supply_ma = 1.250000e+00")
    status, out, _ = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal", "--rc", "high"], log)
    assert status == tester.PASSED
    assert next(line for line in out.splitlines() if line.startswith("supply current")).endswith("not judged")


def test_light_range_log_is_read_and_judged_by_the_same_rows(monkeypatch, capsys, tmp_path):
    print("judging the light-range log of normal mode")
    figures = tester.parse_log(case("tester_normal_light.log"), "normal", light=True)
    assert set(figures) == {limit.name for limit in tester.limits_of("normal")}
    status, out, err = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal", "--light-load"],
                                  case("tester_normal_light.log"))
    assert status == tester.PASSED, err
    lines = out.splitlines()
    assert lines[0] == f"cesloadbuffer tester, normal mode, {LIGHT_RANGE}, {TYPICAL}"
    assert err.startswith(f"cesloadbuffer.tester: running normal mode with {LIGHT_RANGE} at {TYPICAL} "
                          "in build/tester/normal_light_tt_rctypical_27C_1.8V\n")

    # Each figure keeps the normal range's limit
    for limit, line in zip(tester.limits_of("normal"), lines[2:-1]):
        cells = [cell.strip() for cell in line.split("  ") if cell.strip()]
        assert (cells[0], cells[-2], cells[-1]) == (limit.figure, limit.text(), "PASS")


def test_light_range_tracking_outside_its_limit_fails(monkeypatch, capsys, tmp_path):
    print("judging a tracking error of 5 mV at 0.2 V in the light range")
    log = with_figure(case("tester_normal_light.log"), "track_0v2_mv", "5.0")
    status, out, _ = run_on_log(monkeypatch, capsys, tmp_path, ["--mode", "normal", "--light-load"], log)
    assert status == tester.FAILED
    row = next(line for line in out.splitlines() if line.startswith("tracking error at 0.2 V"))
    assert row.split()[-4:] == ["at", "most", "4", "FAIL"]
    assert out.splitlines()[-1] == "normal mode: FAIL (1 of 5 figures)"


@pytest.mark.parametrize("log, light, words", [
    ("tester_normal.log", True, "not of a normal run with light_load high, 0.1 nF and 25 kOhm"),
    ("tester_normal_light.log", False, "not of a normal run with light_load low, 1 nF and 25 kOhm"),
])
def test_log_of_the_other_range_is_refused(log, light, words):
    print(f"reading {log} as a run with light_load {'high' if light else 'low'}")
    with pytest.raises(tester.TesterError, match=words):
        tester.parse_log(case(log), "normal", light)


@pytest.mark.parametrize("light, tie, load", [(False, "ell light_load 0 vdd 0 0", "cl out 0 1n"),
                                              (True, "ell light_load 0 vdd 0 1", "cl out 0 0.1n")])
def test_deck_ties_the_range_pin_and_loads_out(monkeypatch, tmp_path, light, tie, load):
    print(f"writing a normal deck with light_load {'high' if light else 'low'}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    lines = tester.deck("normal", project.resolve("tt"), light).splitlines()
    assert lines[0] == "* cesloadbuffer tester, normal mode" + (", light_load high" if light else "")
    assert {tie, load, "rl out 0 25k"} <= set(lines)
    assert sum(line.startswith(("vll ", "ell ")) for line in lines) == 1
    assert sum(line.startswith("cl ") for line in lines) == 1
