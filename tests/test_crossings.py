"""Crossings driver: reading and judging figures"""

import csv
import tomllib

import pytest

from cesloadbuffer import crossings, project, spice

STABILITY = next(run for run in crossings.RUNS if run.bench == "stability")
STARTUP = next(run for run in crossings.RUNS if run.bench == "startup")
PM = crossings.Check("pm", {"cload": "1.3n"})
PM_ROW = {"name": "pm", "figure": "stability.pm_deg", "min": 45, "unit": "deg", "source": "specification"}
STARTUP_ROW = {"name": "startup", "figure": "startup.start_us", "max": 20, "unit": "us", "source": "specification"}
OFFSET_ROW = {"name": "offset_systematic", "figure": "offset.offset_mv", "min": -0.5, "max": 0.5,
              "unit": "mV", "source": "project"}
CURRENT = next(run for run in crossings.RUNS if run.bench == "current")
CURRENT_ROW = {"name": "supply_current_corners", "figure": "current.idd_ma", "max": 1.2, "unit": "mA",
               "stretch": True, "source": "project"}

STABILITY_OUTPUT = """\
stability ss_cold_rc_low cload=1n vcm=0.2: iq_ma=0.75232, ugb_hz=2.0632e+06, pm_deg=66.704, gm_db=17.064
stability ss_cold_rc_low cload=1n vcm=0.6: iq_ma=0.81219, ugb_hz=1.9632e+06, pm_deg=67.24, gm_db=18.827
stability ss_cold_rc_low cload=1.3n vcm=0.2: iq_ma=0.75232, ugb_hz=2.0302e+06, pm_deg=62.817, gm_db=16.407
stability ss_cold_rc_low cload=1.3n vcm=0.6: iq_ma=0.81219, ugb_hz=1.9334e+06, pm_deg=63.368, gm_db=18.024
row pm, met on the schematic: 62.817 deg (at least 45) at ss_cold_rc_low cload=1.3n vcm=0.2
Not a sign-off. Schematic of bias, testmode and 12 more; runs in build/crossings/ss_cold_rc_low/stability/spec
"""


def judge_stability(output, status=0, check=PM, row=PM_ROW):
    points, garbled = crossings.parse_output(output, "stability", "ss_cold_rc_low")
    failure = spice.failure(status, output, "signoff sim", "run.log")
    return crossings.judge("ss_cold_rc_low", STABILITY, check, row, points, garbled, failure)


def test_figures_of_each_point_are_read():
    print("reading four stability points")
    points, garbled = crossings.parse_output(STABILITY_OUTPUT, "stability", "ss_cold_rc_low")
    assert garbled == []
    assert len(points) == 4
    point = crossings.point_key({"cload": "1.3n", "vcm": "0.6"})
    assert points[point]["pm_deg"] == [63.368]


def test_range_and_float_conditions_are_read():
    print("reading a range and a temperature printed as a float")
    points, garbled = crossings.parse_output(
        "iddq ff_hot_1v62 temp=125.0: iddq_ua=0.042306, pd_v=1.62\n"
        "startup ff_hot_1v62: start_us=0..1.2644, vdd_end=1.62\n", "iddq", "ff_hot_1v62")
    assert garbled == []
    assert points[crossings.point_key({"temp": "125"})]["iddq_ua"] == [0.042306]
    points, _ = crossings.parse_output("startup ff_hot_1v62: start_us=-0.5..1.2644\n", "startup", "ff_hot_1v62")
    assert points[()]["start_us"] == [-0.5, 1.2644]


def test_met_row_passes_at_its_worst_point():
    print("judging the phase margin at 1.3 nF")
    verdict = judge_stability(STABILITY_OUTPUT)
    assert verdict.passed
    assert verdict.worst == 62.817
    assert verdict.where == "cload=1.3n vcm=0.2"


def test_missed_limit_fails():
    print("judging a phase margin under its limit")
    verdict = judge_stability(STABILITY_OUTPUT.replace("pm_deg=63.368", "pm_deg=44.9"))
    assert not verdict.passed
    assert verdict.worst == 44.9
    assert verdict.note == ""


def test_two_sided_row_fails_on_either_side():
    print("judging the systematic offset against both limits")
    run = next(run for run in crossings.RUNS if run.bench == "offset")
    check = crossings.Check("offset_systematic")
    for low, high, passed in [(-0.11, 0.05, True), (-0.6, 0.05, False), (-0.11, 0.51, False)]:
        output = (f"offset tt vcm=0.2: offset_mv={low}, pair_margin_v=0.27\n"
                  f"offset tt vcm=0.6: offset_mv={high}, pair_margin_v=0.6\n")
        points, garbled = crossings.parse_output(output, "offset", "tt")
        verdict = crossings.judge("tt", run, check, OFFSET_ROW, points, garbled)
        assert verdict.passed is passed


@pytest.mark.parametrize("damage", [
    ("stability ss_cold_rc_low cload=1.3n vcm=0.6: iq_ma=0.81219, ugb_hz=1.9334e+06, pm_deg=63.368, gm_db=18.024\n", ""),
    ("pm_deg=63.368", "pm_deg=63.3x8"),
    ("pm_deg=63.368", "pm_deg=nan"),
    ("pm_deg=63.368", "pm_deg=inf"),
    ("pm_deg=63.368", "pm_deg="),
    ("pm_deg=63.368", "pm_deg=1..2..3"),
    ("pm_deg=63.368", "phase=63.368"),
    (", pm_deg=63.368", " pm_deg=63.368"),
    ("cload=1.3n vcm=0.6:", "cload=1.3n vcm=0.6"),
    ("stability ss_cold_rc_low cload=1.3n vcm=0.6: iq_ma=0.81219",
     "stability ss_cold_rc_low cload=1.3n vcm=0.6: void\nstability ss_cold_rc_low cload=1.3n vcm=0.6: iq_ma=0.81219"),
    ("stability ss_cold_rc_low cload=1.3n vcm=0.6: iq_ma=0.81219",
     "stability ss_cold_rc_low cload=1.3n vcm=0.2: iq_ma=0.81219"),
])
def test_garbled_or_missing_figure_fails(damage):
    print(f"judging output with {damage[0]!r} changed")
    output = STABILITY_OUTPUT.replace(*damage)
    assert output != STABILITY_OUTPUT
    verdict = judge_stability(output)
    assert not verdict.passed
    assert verdict.note


def test_failed_run_fails_even_with_figures():
    print("judging a run that exited with status 1")
    verdict = judge_stability(STABILITY_OUTPUT, status=1)
    assert not verdict.passed
    assert verdict.note == "signoff sim failed: exit status 1; see run.log"


def test_empty_output_fails_every_row():
    print("judging a run that printed nothing")
    for check in STABILITY.checks:
        row = dict(PM_ROW, figure="stability." + {"pm": "pm_deg", "gain_margin": "gm_db", "ugb": "ugb_hz"}[check.row])
        verdict = judge_stability("", check=check, row=row)
        assert not verdict.passed
        assert "no readable line" in verdict.note
    points, garbled = crossings.parse_output("", "startup", "tt")
    verdict = crossings.judge("tt", STARTUP, crossings.Check("startup"), STARTUP_ROW, points, garbled)
    assert not verdict.passed


def test_row_of_another_bench_is_refused():
    print("judging a row against the wrong bench")
    with pytest.raises(ValueError):
        judge_stability(STABILITY_OUTPUT, row=STARTUP_ROW)


def test_every_check_names_a_row_of_its_bench():
    print("matching each check to a row of the configuration")
    rows = project.rows()
    for run in crossings.RUNS:
        for check in run.checks:
            assert rows[check.row]["figure"].split(".")[0] == run.bench
            assert all(value in run.at[name] for name, value in check.where.items())


def judge_current(output, status=0):
    points, garbled = crossings.parse_output(output, "current", "ff_hot_rc_low")
    check = crossings.Check("supply_current_corners")
    failure = spice.failure(status, output, "signoff sim", "run.log")
    return crossings.judge("ff_hot_rc_low", CURRENT, check, CURRENT_ROW, points, garbled, failure)


def test_stretch_row_over_its_limit_fails_nothing():
    print("judging a supply current over the typical limit at a hot crossing")
    verdict = judge_current("current ff_hot_rc_low: idd_a=-0.0014924, idd_ma=1.4924\n")
    assert not verdict.passed and not verdict.failed
    assert verdict.result == "over (stretch)"
    assert verdict.worst == 1.4924 and verdict.netlist == "extracted"
    verdict = judge_current("current ff_hot_rc_low: idd_a=-0.0010641, idd_ma=1.0641\n")
    assert verdict.passed and verdict.result == "pass"


@pytest.mark.parametrize("output, status", [
    ("", 0),
    ("current ff_hot_rc_low: idd_a=-0.0014924\n", 0),
    ("current ff_hot_rc_low: idd_a=-0.0014924, idd_ma=1.4x\n", 0),
    ("current ff_hot_rc_low: idd_a=-0.0014924, idd_ma=1.4924\n", 1),
])
def test_stretch_row_that_cannot_be_read_fails(output, status):
    print(f"judging the supply current from {output!r} with status {status}")
    verdict = judge_current(output, status)
    assert verdict.failed and verdict.result == "FAIL"
    assert verdict.note


def test_every_crossing_reads_the_supply_current():
    print("checking that the current bench runs at every crossing on the extracted core")
    assert CURRENT.extracted and [check.row for check in CURRENT.checks] == ["supply_current_corners"]
    assert project.rows()["supply_current_corners"].get("stretch") is True
    names = [corner["name"] for corner in crossings.CROSSINGS]
    assert len(names) == len(set(names))
    hot = next(corner for corner in crossings.CROSSINGS if corner["name"] == "ff_hot_1v62_rc_low")
    assert (hot["process"], hot["vdd"], hot["temp"], hot["res"], hot["cap"]) == ("ff", 1.62, 125, "low", "low")


def test_report_and_table_name_the_run(tmp_path):
    print("writing the report and the table of a made-up run at one crossing")
    corner = next(corner for corner in crossings.CROSSINGS if corner["name"] == "ff_hot_rc_low")
    verdicts = [judge_current("current ff_hot_rc_low: idd_a=-0.0014924, idd_ma=1.4924\n")]
    outcomes = [crossings.Outcome("ff_hot_rc_low", CURRENT, 0, 38.0, "", "build/crossings/logs/x.log")]
    text = crossings.report_text(verdicts, outcomes, 40.0, [corner], "a made-up run")
    assert "| ff_hot_rc_low | ff | 1.98 | 125 | low |" in text
    assert "| 1.492 | mA | - | over (stretch) |" in text
    assert "Every row was met at every crossing." in text
    assert "- supply_current_corners at ff_hot_rc_low (current): 1.492 mA against at most 1.2." in text
    assert "| ff_hot_rc_low | current | extracted | - | 0 | 38 |" in text
    assert "The figures are from a made-up run, which took 40 s of wall time." in text

    path = tmp_path / "crossings.csv"
    crossings.write_table(path, crossings.table_rows(verdicts, [corner], "a made-up run"))
    with open(path, newline="") as table:
        records = list(csv.DictReader(table))
    assert list(records[0]) == crossings.TABLE_FIELDS
    assert records[0]["crossing"] == "ff_hot_rc_low" and float(records[0]["worst"]) == 1.4924
    assert (records[0]["vdd"], records[0]["temp"], records[0]["res"]) == ("1.98", "125", "low")
    assert records[0]["netlist"] == "extracted" and records[0]["run"] == "a made-up run"


def test_only_refuses_an_unknown_crossing(capsys):
    print("refusing --only with a crossing that is not listed")
    with pytest.raises(SystemExit) as stop:
        crossings.main(["--only", "tt_warm"])
    assert stop.value.code == 2
    assert "invalid choice" in capsys.readouterr().err


def test_written_configuration_reads_back():
    print("reading back the crossings configuration")
    project = {"library": {"cells": ["bias"], "schematic": "cells/{cell}.spice"},
               "bench": [{"name": "stability", "post": 'python3 -m cesloadbuffer.post stability "$SIGNOFF_DIR"'}]}
    locked = {"kind": "models", "kit": "sky130", "models": {"no_liberty": "no Liberty view"}}
    config = tomllib.loads(crossings.config_text(project, locked, crossings.CROSSINGS))
    assert config["kind"] == "models" and config["models"] == locked["models"]
    assert config["corner"] == crossings.CROSSINGS
    assert config["bench"] == project["bench"]
    assert "spec" not in config and "cell" not in config


def test_schematic_configuration_drops_the_layouts():
    print("reading back the crossings configuration on the schematic netlists")
    project = {"library": {"cells": ["core", "bias"], "layout": "build/gds/{cell}.gds",
                           "schematic": "cells/{cell}.spice", "parasitics": "c"}, "bench": []}
    locked = {"kind": "models", "kit": "sky130", "models": {"no_liberty": "no Liberty view"}}
    schematic = {"cells": ["bias", "input_stage"], "schematic": "cells/{cell}.spice"}
    config = tomllib.loads(crossings.config_text(project, locked, crossings.CROSSINGS, library=schematic))
    assert config["library"] == schematic
    config = tomllib.loads(crossings.config_text(project, locked, crossings.CROSSINGS))
    assert config["library"] == {"cells": ["core", "bias"], "schematic": "cells/{cell}.spice"}


def test_extracted_configuration_holds_the_drawn_blocks():
    print("reading back the crossings configuration with the extracted blocks")
    project = tomllib.loads((crossings.ROOT / crossings.PROJECT_CONFIG).read_text())
    locked = next(part for part in crossings.included(project) if "kind" in part)
    config = tomllib.loads(crossings.config_text(project, locked, crossings.CROSSINGS, extracted=True))
    assert "cell" not in config
    assert config["library"] == project["library"]
    assert config["library"]["layout"] == "build/gds/{cell}.gds"
    assert config["corner"] == crossings.CROSSINGS
    assert "spec" not in config
