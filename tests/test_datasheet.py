"""Datasheet tables"""

import shutil
from pathlib import Path

import pytest

from cesloadbuffer import crossings, datasheet, project, tester
from cesloadbuffer.datasheet import DatasheetError

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"


# Units of the rows that the load-range table reads, V for every other row
UNITS = {"ugb": "Hz", "ugb_light": "Hz", "pm": "deg", "pm_light": "deg"}


def fake_run(folder, skip=None):
    """values.csv of every configuration, each row at tt and ss_hot with made-up numbers."""
    for config in datasheet.CONFIGS:
        lines = ["row,where,value,unit,netlist"]
        for name in datasheet.load_rows(config):
            if name == skip:
                continue
            unit = UNITS.get(name, "V")
            lines.append(f"{name},tt vcm=0.2,2.0,{unit},schematic")
            lines.append(f'{name},"ss_hot vcm=0.6, 3sigma of 30 samples",3.0,{unit},schematic')
        spec = folder / config / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def fake_crossings(path, unit="V", top=4.0, change=None):
    """crossings.csv with a supply current at every crossing, the largest at ff_hot_rc_low."""
    records = []
    for index, corner in enumerate(crossings.CROSSINGS):
        value = top if corner["name"] == "ff_hot_rc_low" else 2.5 + 0.1 * index
        verdict = crossings.Verdict(corner["name"], "cesloadbuffer", "current", "supply_current_corners",
                                    "project", "at most 1.2", unit, value, "-", False, "", True, "extracted")
        records += crossings.table_rows([verdict], crossings.CROSSINGS, "a made-up crossings run")
    if change:
        change(records)
    crossings.write_table(path, records)
    return path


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
    assert datasheet.main(["--signoff", str(fake_run(tmp_path / "signoff")), "--run", "a made-up run",
                           "--crossings", str(fake_crossings(tmp_path / "crossings.csv"))]) == 0

    text = (tmp_path / "datasheet.md").read_text()
    assert "sign-off values of a made-up run. The supply current's minimum and maximum also cover" in text
    assert "every crossing of a made-up crossings run (doc/crossings.md)." in text
    assert "| phase margin, 0.7 to 1.3 nF | 2.00 | 2.00 | 3.00 | deg | at least 45 | extracted |" in text
    assert "| high | 0.1 to 0.3 | ss_hot | 3e-06 | 3.00 |" in text
    readme = (tmp_path / "README.md").read_text()
    assert '| phase margin, 0.7 to 1.3 nF | at least 45 | 2.00 | deg | tt vcm=0.2 | extracted |' in readme


def test_supply_events_are_given_at_each_corner(tmp_path):
    print("datasheet: the release, re-engage, dip and droop figures at each corner with values")
    lines = datasheet.supply_table(fake_run(tmp_path / "signoff"))
    assert lines[2:] == ["| tt | 2.00 | 2.00 | 2.00 | 2.00 | 2.00 |", "| ss_hot | 3.00 | 3.00 | 3.00 | 3.00 | 3.00 |"]
    with pytest.raises(DatasheetError, match="row droop_error has no value at tt"):
        datasheet.supply_table(fake_run(tmp_path / "again", skip="droop_error"))


def test_a_row_without_a_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match="row noise has no value"):
        datasheet.gather(fake_run(tmp_path, skip="noise"))


def test_a_pending_row_without_a_value_is_printed_open(tmp_path, monkeypatch):
    print("datasheet: a row listed in signoff/pending with no value is printed as not built")
    pending = tmp_path / "pending"
    pending.write_text("# open items\ncesloadbuffer:spec:ugb_light  not built yet\n")
    monkeypatch.setattr(datasheet, "PENDING", pending)
    rows = datasheet.gather(fake_run(tmp_path / "signoff", skip="ugb_light"))
    assert ("ugb_light", datasheet.load_rows("cesloadbuffer")["ugb_light"], None) in rows
    values, _ = datasheet.load_crossings(fake_crossings(tmp_path / "crossings.csv"))
    assert ("| unity-gain bandwidth, light load, 0.1 and 0.3 nF | | | | MHz | at least 1 | "
            "not built, open in signoff/pending |") in datasheet.characteristics(rows, values)
    assert ("| unity-gain bandwidth, light load, 0.1 and 0.3 nF | at least 1 | not built | MHz | "
            "open in signoff/pending | not simulated |") in datasheet.worst_table(rows)

    pending.write_text("# open items\n")
    with pytest.raises(DatasheetError, match="row ugb_light has no value"):
        datasheet.gather(fake_run(tmp_path / "again", skip="ugb_light"))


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
    for limit in tester.limits():
        assert f"| {limit.mode} | {limit.figure} | {limit.text()} | {limit.unit} |" in text


def test_supply_current_gives_the_maximum_over_the_ranges(tmp_path):
    print("datasheet: folding the locked corners and the crossings into the supply-current row")
    rows = datasheet.gather(fake_run(tmp_path / "signoff"))
    values, run = datasheet.load_crossings(fake_crossings(tmp_path / "crossings.csv"))
    assert run == "a made-up crossings run"
    lines = datasheet.characteristics(rows, values)
    assert ("| supply current, normal mode | 2.00 | 2.00 | 4.00 (ff, 1.98 V, 125 C, R and C low) | V "
            "| at most 1.2 at typical | extracted |") in lines
    assert not any("every locked corner" in line for line in lines)

    values, _ = datasheet.load_crossings(fake_crossings(tmp_path / "low.csv", top=2.9))
    lines = datasheet.characteristics(rows, values)
    assert "| 2.00 | 2.00 | 3.00 (ss, 1.62 V, 125 C, R and C high) | V | at most 1.2 at typical |" in "\n".join(lines)


def test_readme_lists_the_corner_row():
    print("datasheet: the supply current over every corner stays in the README table, not guaranteed")
    spec = datasheet.load_rows("cesloadbuffer")["supply_current_corners"]
    assert spec["stretch"] is True
    assert datasheet.label("supply_current_corners", spec).endswith("every characterised corner (not guaranteed)")


def words_case():
    """The rows of a small configuration and its limits, with their values."""
    specs = project.rows(CASES / "datasheet_words.toml")
    values = datasheet.read_values(CASES / "datasheet_words.csv")
    return [(name, spec, values[name]) for name, spec in specs.items()]


def test_rows_are_named_for_the_user():
    print("datasheet: naming a specification row, a design target and two rows that are not guaranteed")
    rows = words_case()
    assert [row["source"] for _, row, _ in rows] == ["specification", "specification", "project", "project"]
    characteristics = datasheet.characteristics(rows, [])
    assert characteristics[2:] == [
        "| phase margin, 0.7 to 1.3 nF | 63.5 | 64.7 | 64.7 | deg | at least 45 | extracted |",
        "| supply rejection at 10 kHz, input at 0.4 V (not guaranteed) | 71.9 | 76.1 | 76.1 | dB | at least 60 | extracted |",
        "| overshoot of either step, 0.7 to 1.3 nF (design target) | 6.87 | 6.87 | 7.36 | % | at most 10 | extracted |",
    ]
    assert datasheet.worst_table(rows)[2:] == [
        "| phase margin, 0.7 to 1.3 nF | at least 45 | 63.5 | deg | ss_hot cload=1.3n vcm=0.6 | extracted |",
        "| supply rejection at 10 kHz, input at 0.4 V (not guaranteed) | at least 60 | 71.9 | dB | ss_cold | extracted |",
        "| overshoot of either step, 0.7 to 1.3 nF (design target) | at most 10 | 7.36 | % | ff_cold cload=1.3n "
        "| extracted |",
        "| supply current, normal mode, every characterised corner (not guaranteed) | at most 1.2 | 1.08 | mA "
        "| ss_hot | extracted |",
    ]


PLANNING_WORDS = ("own row", "stretch", "locked corner", "the plan's")


def test_generated_tables_speak_to_the_user(tmp_path):
    print("datasheet: checking every generated row name and the tables of a made-up run")
    for config in datasheet.CONFIGS:
        for name, spec in datasheet.load_rows(config).items():
            assert not any(words in datasheet.label(name, spec) for words in PLANNING_WORDS), name
    rows = datasheet.gather(fake_run(tmp_path / "signoff"))
    values, _ = datasheet.load_crossings(fake_crossings(tmp_path / "crossings.csv"))
    text = "\n".join(datasheet.characteristics(rows, values) + datasheet.worst_table(rows))
    assert not any(words in text for words in PLANNING_WORDS)
    assert "(design target)" in text and "(not guaranteed)" in text


@pytest.mark.parametrize("document", ["README.md", "doc/datasheet.md"])
def test_user_documents_speak_to_the_user(document):
    print(f"datasheet: reading {document} for the words of the planning documents")
    text = (ROOT / document).read_text().lower()
    assert [words for words in PLANNING_WORDS if words in text] == []


def test_missing_crossings_fail(tmp_path):
    print("datasheet: refusing a run without the crossings' table")
    with pytest.raises(DatasheetError, match="no such file; run make crossings"):
        datasheet.load_crossings(tmp_path / "crossings.csv")
    copy = tmp_path / "datasheet.md"
    shutil.copy(datasheet.DATASHEET, copy)
    before = copy.read_text()
    arguments = ["--signoff", str(fake_run(tmp_path / "signoff")), "--run", "a made-up run",
                 "--crossings", str(tmp_path / "crossings.csv")]
    assert datasheet.main(arguments) == 1
    assert copy.read_text() == before


def drop_first(records):
    del records[0]


def blank_value(records):
    records[1]["worst"] = ""
    records[1]["result"] = "FAIL"


def on_schematic(records):
    records[2]["netlist"] = "schematic"


def second_run(records):
    records[3]["run"] = "another run"


@pytest.mark.parametrize("change, message", [
    (drop_first, "0 supply currents at crossing ss_cold_rc_low"),
    (lambda records: records.append(dict(records[0])), "2 supply currents at crossing ss_cold_rc_low"),
    (blank_value, "was not read"),
    (on_schematic, "not the extracted core"),
    (second_run, "do not name one run"),
])
def test_incomplete_crossings_fail(tmp_path, change, message):
    print(f"datasheet: refusing a crossings' table with {change.__name__}")
    with pytest.raises(DatasheetError, match=message):
        datasheet.load_crossings(fake_crossings(tmp_path / "crossings.csv", change=change))


def test_crossings_in_another_unit_fail(tmp_path):
    rows = datasheet.gather(fake_run(tmp_path / "signoff"))
    values, _ = datasheet.load_crossings(fake_crossings(tmp_path / "crossings.csv", unit="uA"))
    with pytest.raises(DatasheetError, match="not all in V"):
        datasheet.characteristics(rows, values)


def test_old_crossings_table_fails(tmp_path):
    path = tmp_path / "crossings.csv"
    path.write_text("crossing,row,worst,unit\nff_hot_1v62,offset_systematic,-1.056,mV\n")
    with pytest.raises(DatasheetError, match="no column"):
        datasheet.load_crossings(path)


def range_run(folder, lines):
    spec = folder / "cesloadbuffer" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text((CASES / "datasheet_ranges.csv").read_text() + "".join(
        line + "\n" for line in lines))
    return folder


LIGHT_VALUES = ["ugb_light,tt cload=0.1n vcm=0.2 light_load=1,4.41e6,Hz,schematic",
                "ugb_light,tt cload=0.3n vcm=0.6 light_load=1,4.02e6,Hz,schematic",
                "pm_light,tt cload=0.1n vcm=0.2 light_load=1,68.6,deg,schematic",
                "pm_light,tt cload=0.3n vcm=0.6 light_load=1,63.1,deg,schematic"]


def test_load_ranges_give_the_least_of_each_row_at_each_corner(tmp_path):
    print("datasheet: writing the load-range table from both ranges at tt and ss_cold")
    lines, note = datasheet.range_table(range_run(tmp_path, LIGHT_VALUES))
    assert lines == [
        "| light_load | Load (nF) | Corner | Unity-gain bandwidth (MHz) | Phase margin (deg) |",
        "|---|---|---|---|---|",
        "| low | 0.7 to 1.3 | tt | 1.53 | 64.7 |",
        "| low | 0.7 to 1.3 | ss_cold | 1.08 | 70.2 |",
        "| high | 0.1 to 0.3 | tt | 4.02 | 63.1 |",
    ]
    assert note == (" Each figure is the least over both input levels and the loads of its row, and the bandwidth "
                     "with light_load low is read at 1 nF.")


def test_open_light_range_is_printed_as_not_built(tmp_path, monkeypatch):
    print("datasheet: the light range without values, listed in signoff/pending and not")
    pending = tmp_path / "pending"
    pending.write_text("cesloadbuffer:spec:ugb_light  open\ncesloadbuffer:spec:pm_light  open\n")
    monkeypatch.setattr(datasheet, "PENDING", pending)
    lines, _ = datasheet.range_table(range_run(tmp_path / "open", []))
    assert lines[-1] == "| high | 0.1 to 0.3 | | not built, open in signoff/pending | |"

    pending.write_text("cesloadbuffer:spec:ugb_light  open\n")
    with pytest.raises(DatasheetError, match="rows ugb_light and pm_light have no value"):
        datasheet.range_table(range_run(tmp_path / "closed", []))


@pytest.mark.parametrize("values, words", [
    (LIGHT_VALUES[:2], "row pm_light has no value at tt"),
    ([line.replace(",Hz,", ",dB,") for line in LIGHT_VALUES], "row ugb_light is not all in MHz at tt"),
])
def test_incomplete_load_range_fails(tmp_path, values, words):
    print(f"datasheet: refusing a load range where {words}")
    with pytest.raises(DatasheetError, match=words):
        datasheet.range_table(range_run(tmp_path, values))
