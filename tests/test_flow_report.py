from pathlib import Path

import pytest

from kauri import flow_report as fr

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ONE CORNER

def test_slow_corner_figures():
    figures = fr.corner(case("flow_timing_slow.log"))
    assert figures["setup_slack_ns"] == pytest.approx(-8.5283, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.414, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(3.28, rel=1e-6)
    assert figures["cells"] == 4327
    assert figures["area_um2"] == pytest.approx(38048.98, abs=0.01)


def test_fast_corner_figures():
    figures = fr.corner(case("flow_timing_fast.log"))
    assert figures["setup_slack_ns"] == pytest.approx(0.681, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1828, abs=1e-4)
    assert figures["power_mw"] == pytest.approx(4.64, rel=1e-6)


@pytest.mark.parametrize("name, says", [
    ("flow_timing_truncated.log", "no section cells"),
    ("flow_timing_garbled.log", "not a number"),
    ("flow_timing_unconstrained.log", "unconstrained endpoint"),
    ("flow_timing_unannotated.log", "2 drivers with loads"),
])
def test_bad_timing_logs_fail(name, says):
    with pytest.raises(fr.FlowReportError, match=says):
        fr.corner(case(name))


def test_wrong_time_unit_fails():
    with pytest.raises(fr.FlowReportError, match="time unit"):
        fr.corner(case("flow_timing_slow.log").replace(" time 1ns", " time 1ps"))


def test_power_table_without_total_fails():
    text = case("flow_timing_slow.log").replace("Total                  2.13e-03", "Sum                    2.13e-03")
    with pytest.raises(fr.FlowReportError, match="Total row"):
        fr.corner(text)


def test_cell_rows_that_miss_their_total_fail():
    text = case("flow_timing_slow.log").replace("Inverter                                139", "Inverter                                 39")
    with pytest.raises(fr.FlowReportError, match="add up"):
        fr.corner(text)


def test_missing_log_fails(tmp_path):
    with pytest.raises(fr.FlowReportError, match="can't read"):
        fr.read(tmp_path / "timing_slow.log", "slow timing log")


# WORST OVER CORNERS

def test_worst_is_the_lower_slack_in_either_order():
    slow_worse = {"slow": {"setup_slack_ns": -1.5}, "fast": {"setup_slack_ns": 0.5}}
    fast_worse = {"slow": {"setup_slack_ns": 0.5}, "fast": {"setup_slack_ns": -1.5}}
    assert fr.worst(slow_worse, "setup_slack_ns", ("slow", "fast")) == (-1.5, "slow")
    assert fr.worst(fast_worse, "setup_slack_ns", ("slow", "fast")) == (-1.5, "fast")


def test_worst_of_real_corners():
    corners = {"slow": fr.corner(case("flow_timing_slow.log")), "fast": fr.corner(case("flow_timing_fast.log"))}
    assert fr.worst(corners, "setup_slack_ns", ("slow", "fast")) == (pytest.approx(-8.5283), "slow")
    assert fr.worst(corners, "hold_slack_ns", ("fast", "slow")) == (pytest.approx(0.1828), "fast")


def test_worst_with_a_corner_missing_fails():
    with pytest.raises(fr.FlowReportError, match="missing at fast"):
        fr.worst({"slow": {"hold_slack_ns": 0.2}}, "hold_slack_ns", ("slow", "fast"))


# ROUTING

def test_clean_route_after_antenna_repair():
    log = case("flow_route_clean.log")
    assert fr.route_violations("", log) == 0
    assert fr.antenna_violations(log) == 0


def test_violations_left_after_routing():
    log = case("flow_route_left.log")
    assert fr.route_violations(case("flow_route_left_drc.rpt"), log) == 2
    assert fr.antenna_violations(log) == 1


def test_report_that_disagrees_with_the_log_fails():
    with pytest.raises(fr.FlowReportError, match="lists 0 violations"):
        fr.route_violations("", case("flow_route_left.log"))


def test_route_cut_short_fails():
    log = case("flow_route_cut.log")
    with pytest.raises(fr.FlowReportError, match="finished route"):
        fr.route_violations("", log)
    with pytest.raises(fr.FlowReportError, match="finished route"):
        fr.antenna_violations(log)


def test_garbled_drc_report_fails():
    with pytest.raises(fr.FlowReportError, match="no violation entries"):
        fr.route_violations("Short at met1\n", case("flow_route_clean.log"))
