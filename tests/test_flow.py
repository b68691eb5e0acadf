"""Reports and figures of the trim register's flow run."""

from pathlib import Path

import pytest

from tidmix import flow
from tidmix.flow import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_drc_report_gives_its_count():
    assert flow.drc_count(case("drc_two.rpt"), case("route_two.log")) == 2


def test_empty_drc_report_is_clean_only_when_the_log_says_so():
    assert flow.drc_count("", case("route_clean.log")) == 0
    with pytest.raises(FlowError, match="lists 0 violations, the routing log 2"):
        flow.drc_count("", case("route_two.log"))


def test_drc_count_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError, match="lists 2 violations, the routing log 0"):
        flow.drc_count(case("drc_two.rpt"), case("route_clean.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="line 4"):
        flow.drc_count(case("drc_garbled.rpt"), case("route_two.log"))


def test_detail_line_before_any_entry_fails():
    with pytest.raises(FlowError, match="line 1"):
        flow.drc_count("\tsrcs: net:_05_\n", case("route_clean.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no final violation count"):
        flow.drc_count("", "[INFO DRT-0198] Complete detail routing.\n")


def test_timing_figures_are_read():
    found = flow.figures(case("timing_slow.log"), ["setup_slack_ns", "hold_slack_ns", "unannotated_drivers"])
    assert found == {"setup_slack_ns": 32.8023, "hold_slack_ns": 0.3, "unannotated_drivers": 0}


def test_figure_names_with_digits_are_read():
    assert flow.figures("core_area_um2 = 2432.3\n", ["core_area_um2"]) == {"core_area_um2": 2432.3}


@pytest.mark.parametrize("text, message", [
    ("setup_slack_ns = 1.0\n", "no hold_slack_ns"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2\nhold_slack_ns = 0.3\n", "printed twice"),
    ("setup_slack_ns = 1.0\nhold_slack_ns = 0.2ns\n", "not a number"),
    ("setup_slack_ns = nan\nhold_slack_ns = 0.2\n", "is nan"),
])
def test_missing_or_garbled_figure_fails(text, message):
    with pytest.raises(FlowError, match=message):
        flow.figures(text, ["setup_slack_ns", "hold_slack_ns"])


@pytest.mark.parametrize("slow, fast", [(-0.05, 0.12), (0.12, -0.05)])
def test_worst_slack_is_picked_in_either_order(slow, fast):
    slacks = {("slow", "setup"): 32.8, ("slow", "hold"): slow, ("fast", "setup"): 34.1, ("fast", "hold"): fast}
    value, where = flow.worst_slack(slacks)
    assert value == -0.05
    assert where == (("slow", "hold") if slow < fast else ("fast", "hold"))


def test_worst_slack_keeps_its_sign():
    value, where = flow.worst_slack({("slow", "setup"): -3.0, ("fast", "setup"): 3.0})
    assert (value, where) == (-3.0, ("slow", "setup"))


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="no path was timed"):
        flow.worst_slack({("slow", "setup"): 1e30, ("slow", "hold"): 0.3})


def test_no_slack_fails():
    with pytest.raises(FlowError):
        flow.worst_slack({})


def test_missing_tool_fails(monkeypatch):
    monkeypatch.setattr(flow.shutil, "which", lambda tool: None if tool == "openroad" else "/bin/true")
    with pytest.raises(FlowError, match="missing: openroad"):
        flow.main()
