"""Datasheet tables"""

import shutil
from pathlib import Path

import pytest

from cesloadbuffer import datasheet, tester
from cesloadbuffer.datasheet import DatasheetError

ROOT = Path(__file__).parent.parent


def fake_run(folder, skip=None):
    """values.csv of every configuration, each row at tt and ss_hot with made-up numbers."""
    for config in datasheet.CONFIGS:
        lines = ["row,where,value,unit,netlist"]
        for name in datasheet.load_rows(config):
            if name == skip:
                continue
            lines.append(f"{name},tt vcm=0.2,2.0,V,schematic")
            lines.append(f'{name},"ss_hot vcm=0.6, 3sigma of 30 samples",3.0,V,schematic')
        spec = folder / config / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_every_row_has_an_entry():
    print("datasheet: checking that every configured row has a name and a source")
    for config in datasheet.CONFIGS:
        assert set(datasheet.load_rows(config)) <= set(datasheet.ROWS)


def test_tables_are_written_between_the_markers(tmp_path, monkeypatch):
    print("datasheet: writing both tables from a made-up run")
    for name in ("DATASHEET", "README"):
        copy = tmp_path / Path(getattr(datasheet, name)).name
        shutil.copy(getattr(datasheet, name), copy)
        monkeypatch.setattr(datasheet, name, copy)
    assert datasheet.main(["--signoff", str(fake_run(tmp_path / "signoff")), "--run", "a made-up run"]) == 0

    text = (tmp_path / "datasheet.md").read_text()
    assert "sign-off values of a made-up run." in text
    assert "| phase margin, 0.7 to 1.3 nF | 2.00 | 2.00 | 3.00 | V | at least 45 | extracted |" in text
    readme = (tmp_path / "README.md").read_text()
    assert '| phase margin, 0.7 to 1.3 nF | at least 45 | 2.00 | V | tt vcm=0.2 | extracted |' in readme


def test_a_row_without_a_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match="row noise has no value"):
        datasheet.gather(fake_run(tmp_path, skip="noise"))


def test_a_run_without_values_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.gather(tmp_path)


def test_limits_and_worst_values():
    assert datasheet.limit_text({"min": -6, "max": 6}, 1) == "within 6"
    assert datasheet.limit_text({"min": 3, "max": 8}, 1) == "3 to 8"
    assert datasheet.limit_text({"min": 1e6}, 1e-6) == "at least 1"
    assert datasheet.limit_text({"max": 0}, 1) == "at most 0"
    values = [("tt", "tt", 5.0, "uA"), ("ss_hot", "ss_hot", 3.2, "uA"), ("ff_cold", "ff_cold", 7.5, "uA")]
    assert datasheet.worst({"min": 3, "max": 8}, values)[1] == "ss_hot"
    assert datasheet.worst({"max": 8}, values)[1] == "ff_cold"


def test_datasheet_quotes_the_test_program_limits():
    print("datasheet: checking the production test table against LIMITS")
    text = (ROOT / "doc" / "datasheet.md").read_text()
    for limit in tester.LIMITS:
        assert f"| {limit.mode} | {limit.figure} | {limit.text()} | {limit.unit} |" in text
