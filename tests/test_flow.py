"""The report readers of phase_ctrl's flow script."""

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")

spec = importlib.util.spec_from_file_location("flow_run", os.path.join(ROOT, "flow", "run.py"))
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return flow.read_text(os.path.join(CASES, name))


def test_known_timing_logs_give_their_slacks():
    assert flow.worst_slacks(case("timing_slow.log"), "slow") == (6.9629, 0.4362)
    assert flow.worst_slacks(case("timing_fast.log"), "fast") == (7.5720, 0.1827)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_is_picked_in_either_order(order):
    slacks = {corner: flow.worst_slacks(case(f"timing_{corner}.log"), corner) for corner in order}
    assert flow.worst_of(slacks) == ((6.9629, "slow"), (0.1827, "fast"))


def test_negative_slack_is_the_worst():
    assert flow.worst_of({"slow": (-0.2, 0.3), "fast": (0.5, -0.01)}) == ((-0.2, "slow"), (-0.01, "fast"))


def test_no_corner_fails():
    with pytest.raises(flow.FlowError):
        flow.worst_of({})


@pytest.mark.parametrize("name", ["timing_untimed.log", "timing_cut_short.log", "timing_garbled.log"])
def test_unreadable_timing_log_fails(name):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(case(name), name)


def test_repeated_slack_fails():
    text = case("timing_slow.log") + "worst slack max 1.0000\n"
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text, "repeated")


def test_known_route_reports_give_their_counts():
    assert flow.route_violations(case("route_drc_12.rpt"), "12") == 12
    assert flow.route_violations(case("route_drc_clean.rpt"), "clean") == 0
    assert flow.router_final_count(case("route_12.log"), "12") == 12
    assert flow.router_final_count(case("route_clean.log"), "clean") == 0


@pytest.mark.parametrize("name", ["route_drc_cut_short.rpt", "route_drc_garbled.rpt"])
def test_garbled_route_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.route_violations(case(name), name)


def test_unfinished_router_log_fails():
    with pytest.raises(flow.FlowError):
        flow.router_final_count(case("route_unfinished.log"), "unfinished")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(str(tmp_path / "5_route_drc.rpt"))
