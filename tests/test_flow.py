"""Report reader of the stock flow"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def read_case(name):
    return (CASES / name).read_text()


def test_drc_report_counts_every_marker():
    assert flow_run.count_drc_report(CASES / "flow_drc_two.rpt") == 2


def test_clean_drc_report_is_empty():
    assert flow_run.count_drc_report(CASES / "flow_drc_clean.rpt") == 0


def test_missing_drc_report_is_refused(tmp_path):
    with pytest.raises(flow_run.FlowError, match="no such file"):
        flow_run.count_drc_report(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("name", ["flow_drc_truncated.rpt", "flow_drc_headless.rpt"])
def test_cut_drc_report_is_refused(name):
    with pytest.raises(flow_run.FlowError):
        flow_run.count_drc_report(CASES / name)


def test_report_gives_every_figure():
    figures = flow_run.parse_report(read_case("flow_report_slow.log"), "flow_report_slow.log")
    assert figures == {
        "setup_slack_ns": 67.1685,
        "hold_slack_ns": 0.23,
        "drc_markers": 0,
        "antenna_nets": 0,
        "unrouted_nets": 0,
    }


def test_truncated_report_is_refused():
    with pytest.raises(flow_run.FlowError, match="no antenna_nets, unrouted_nets"):
        flow_run.parse_report(read_case("flow_report_truncated.log"), "flow_report_truncated.log")


def test_unconstrained_slack_is_refused():
    with pytest.raises(flow_run.FlowError, match="no constrained path"):
        flow_run.parse_report(read_case("flow_report_unconstrained.log"), "flow_report_unconstrained.log")


def test_unparsed_figure_is_refused():
    text = read_case("flow_report_slow.log").replace("unrouted_nets = 0", "unrouted_nets = none")
    with pytest.raises(flow_run.FlowError, match="not a number"):
        flow_run.parse_report(text, "edited report")
