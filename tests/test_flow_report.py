"""Known-answer tests of the flow script's readers (flow/run.py) on tests/cases/flow."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))

import run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_slacks_of_a_routed_run():
    slacks = run.read_slacks(case("slack_routed.rpt"))
    assert slacks["slow"] == pytest.approx((397.2642842686167, 0.3830341707782852))
    assert slacks["fast"] == pytest.approx((398.4138571824604, 0.18709134770975971))
    assert run.worst(slacks) == pytest.approx((397.2642842686167, 0.18709134770975971))


def test_worst_in_either_order():
    # slow worse on setup and hold, then fast worse on both, with a negative setup slack
    assert run.worst(run.read_slacks(case("slack_slow_worse.rpt"))) == pytest.approx((12.5, 0.042))
    assert run.worst(run.read_slacks(case("slack_fast_worse.rpt"))) == pytest.approx((-0.15, 0.042))


@pytest.mark.parametrize("name", ["slack_one_corner.rpt", "slack_garbled.rpt", "slack_twice.rpt"])
def test_bad_slack_reports_fail(name):
    with pytest.raises(run.FlowError):
        run.read_slacks(case(name))


def test_empty_slack_report_fails():
    with pytest.raises(run.FlowError):
        run.read_slacks("")


def test_route_violations():
    # the final count, not an iteration's; the last of repeated metrics (antenna re-route)
    assert run.read_violations(case("route_clean.json"), case("route_clean.rpt")) == 0
    assert run.read_violations(case("route_dirty.json"), case("route_dirty.rpt")) == 2


@pytest.mark.parametrize("metrics, report", [
    ("route_garbled.json", "route_clean.rpt"),
    ("route_missing.json", "route_clean.rpt"),
    ("route_clean.json", "route_dirty.rpt"),
    ("route_dirty.json", "route_clean.rpt"),
])
def test_bad_route_reports_fail(metrics, report):
    with pytest.raises(run.FlowError):
        run.read_violations(case(metrics), case(report))


def test_area():
    assert run.read_area(case("finish.json")) == (183, pytest.approx(1536.47), pytest.approx(3743.59))


def test_truncated_metrics_fail():
    with pytest.raises(run.FlowError):
        run.read_area(case("finish_truncated.json"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(run.FlowError):
        run.read(str(tmp_path / "7_corner_slack.rpt"))
