import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_sh_ctrl", ROOT / "scripts" / "flow_sh_ctrl.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def test_worst_slack_listed_first():
    result = flow.parse_timing_report(case("flow_timing_worst_first.rpt"))
    assert result["setup"] == pytest.approx(-0.140)
    assert result["hold"] == pytest.approx(0.170)
    assert result["derate"] == pytest.approx(5.0)
    assert result["unrouted"] == 0


def test_worst_slack_listed_last_in_full_paths():
    result = flow.parse_timing_report(case("flow_timing_worst_last.rpt"))
    assert result["setup"] == pytest.approx(5.070)
    assert result["hold"] == pytest.approx(-0.016)
    assert result["unrouted"] == 2


def test_smaller_derate_of_cell_and_net_counts():
    assert flow.parse_timing_report(case("flow_timing_worst_last.rpt"))["derate"] == pytest.approx(3.0)


def test_missing_net_derate_counts_as_none():
    assert flow.parse_timing_report(case("flow_timing_cell_derate_only.rpt"))["derate"] == 0


@pytest.mark.parametrize("name, words", [
    ("flow_timing_no_hold.rpt", "no hold section"),
    ("flow_timing_garbled_slack.rpt", "no slack"),
    ("flow_timing_cut_short.rpt", "end marker"),
    ("flow_timing_garbled_derate.rpt", "unreadable derate"),
    ("flow_timing_unconstrained.rpt", "check_setup"),
])
def test_bad_timing_report_fails(name, words):
    with pytest.raises(flow.FlowError, match=words):
        flow.parse_timing_report(case(name))


def test_route_counts_from_the_last_iteration_and_the_drc_list():
    log = case("flow_route.log")
    assert flow.route_violations(log, "") == 3
    assert flow.route_violations(log, case("flow_route_drc.rpt")) == 4
    assert flow.antenna_violations(log) == 1


def test_route_log_without_counts_fails():
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.route_violations(case("flow_route_drc.rpt"), "")
    with pytest.raises(flow.FlowError, match="ANT-0002"):
        flow.antenna_violations(case("flow_route_drc.rpt"))
