# ============================================================================
# test_flow_figures.py     report parsing of the sequencer flow script
# ============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Slack reports
# ----------------------------------------------------------------------------
def test_slack_known_values():
    assert flow_figures.parse_slack_report(case("sta_slow_met.rpt"), "slow") == (0.0747, 0.2218)


def test_slack_sign_kept():
    setup, hold = flow_figures.parse_slack_report(case("sta_slow_setup_violated.rpt"), "slow")
    assert setup == -0.0747
    assert hold == 0.2218
    setup, hold = flow_figures.parse_slack_report(case("sta_fast_hold_violated.rpt"), "fast")
    assert setup == 0.5421
    assert hold == -0.0606


def test_slack_report_of_other_corner_fails():
    with pytest.raises(FigureError):
        flow_figures.parse_slack_report(case("sta_slow_met.rpt"), "fast")


@pytest.mark.parametrize("name", ["sta_slow_no_hold.rpt", "sta_slow_garbled.rpt"])
def test_slack_report_incomplete_or_garbled_fails(name):
    with pytest.raises(FigureError):
        flow_figures.parse_slack_report(case(name), "slow")


def test_slack_report_empty_fails():
    with pytest.raises(FigureError):
        flow_figures.parse_slack_report("", "slow")


def test_slack_given_twice_fails():
    text = case("sta_slow_met.rpt") + "worst slack max 1.0\n"
    with pytest.raises(FigureError):
        flow_figures.parse_slack_report(text, "slow")


# ----------------------------------------------------------------------------
# Router log and report
# ----------------------------------------------------------------------------
def test_route_takes_last_iteration_not_smallest():
    assert flow_figures.parse_route_log(case("route_clean.log")) == 0
    assert flow_figures.parse_route_log(case("route_dirty.log")) == 3


def test_route_log_without_count_fails():
    with pytest.raises(FigureError):
        flow_figures.parse_route_log(case("route_truncated.log"))


def test_drc_report_count():
    assert flow_figures.count_drc_report(case("route_drc_three.rpt")) == 3
    assert flow_figures.count_drc_report("") == 0


# ----------------------------------------------------------------------------
# Whole read of a run
# ----------------------------------------------------------------------------
def test_missing_run_fails(tmp_path):
    with pytest.raises(FigureError):
        flow_figures.figures(str(tmp_path), rerun=False)


def test_script_prints_no_figure_on_failure(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert flow_figures.main(["flow_figures.py", "--reports-only"]) == 1
    assert "=" not in capsys.readouterr().out
