# ------------------------------------------------------------------------------
# test_flow_reports.py  Known-answer tests of the flow's report reading
# ------------------------------------------------------------------------------

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ---- endpoint slacks

def test_endpoint_slacks_of_one_corner():
    slacks = flow.endpoint_slacks(case("endpoints_slow_max.rpt"), "max")
    assert len(slacks) == 6
    assert slacks["en_meta$_DFF_PN0_/RESET_B (sg13g2_dfrbpq_1)"] == pytest.approx(24412.8730)
    assert slacks["az (output)"] == pytest.approx(24413.4023)
    assert min(slacks.values()) == pytest.approx(24412.8730)


def test_worst_setup_over_corners_in_both_orders():
    slow, fast = case("endpoints_slow_max.rpt"), case("endpoints_fast_max.rpt")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        slack, corner, endpoints = flow.worst_slack(reports, "max")
        assert slack == pytest.approx(24412.8730)
        assert corner == "slow"
        assert endpoints == 6


def test_worst_hold_over_corners_in_both_orders():
    slow, fast = case("endpoints_slow_min.rpt"), case("endpoints_fast_min.rpt")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        slack, corner, endpoints = flow.worst_slack(reports, "min")
        assert slack == pytest.approx(0.1163)
        assert corner == "fast"
        assert endpoints == 5


def test_negative_hold_slack_stays_negative():
    # The fast hold excerpt with the slack of ready_meta/D set to a miss.
    slow, fast = case("endpoints_slow_min.rpt"), case("endpoints_fast_min_violated.rpt")
    for reports in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        slack, corner, _ = flow.worst_slack(reports, "min")
        assert slack == pytest.approx(-0.0420)
        assert corner == "fast"


def test_corners_timing_different_endpoints_fail():
    reports = {"slow": case("endpoints_slow_min.rpt"), "fast": case("endpoints_garbled.rpt")}
    with pytest.raises(flow.FlowError):
        flow.worst_slack(reports, "min")
    shorter = case("endpoints_fast_min.rpt").replace("rst (output)                            0.1893    0.3079    0.1186 (MET)\n", "")
    with pytest.raises(flow.FlowError, match="endpoints"):
        flow.worst_slack({"slow": case("endpoints_slow_min.rpt"), "fast": shorter}, "min")


def test_miss_below_last_digit_stays_negative():
    text = case("endpoints_fast_min.rpt").replace("0.1163 (MET)", "-0.0000 (VIOLATED)")
    assert min(flow.endpoint_slacks(text, "min").values()) < 0


def test_verdict_against_sign_fails():
    text = case("endpoints_fast_min.rpt").replace("0.1163 (MET)", "0.1163 (VIOLATED)")
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.endpoint_slacks(text, "min")


def test_setup_report_read_as_hold_fails():
    with pytest.raises(flow.FlowError, match="max_delay/setup group"):
        flow.endpoint_slacks(case("endpoints_slow_max.rpt"), "min")


def test_garbled_endpoint_report_fails():
    with pytest.raises(flow.FlowError, match="unread line"):
        flow.endpoint_slacks(case("endpoints_garbled.rpt"), "max")


def test_report_without_paths_fails():
    with pytest.raises(flow.FlowError):
        flow.endpoint_slacks(case("endpoints_none.rpt"), "max")
    with pytest.raises(flow.FlowError, match="no endpoint"):
        flow.endpoint_slacks("", "max")


def test_slack_of_a_whole_period_fails():
    text = case("endpoints_slow_max.rpt").replace("30517.4258    1.5144 30515.9102", "30517.5781    0.0000 30517.5781")
    with pytest.raises(flow.FlowError, match="whole period"):
        flow.worst_slack({"slow": text}, "max")


def test_missing_report_fails():
    with pytest.raises(flow.FlowError, match="missing report"):
        flow.read(os.path.join(CASES, "endpoints_typical_max.rpt"))


# ---- violations

def test_route_violations_of_a_clean_route():
    assert flow.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_route_violations_left_over():
    assert flow.route_violations(case("route_stopped.log"), case("route_stopped_drc.rpt")) == 1


def test_route_log_and_report_disagreeing_fails():
    with pytest.raises(flow.FlowError, match="listed 1"):
        flow.route_violations(case("route_clean.log"), case("route_stopped_drc.rpt"))


def test_route_log_without_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations(case("route_clean.log").replace("DRT-0199", "DRT-0000"), "")


def test_antenna_violations():
    assert flow.antenna_violations(case("route_clean.log")) == 0
    # The last check counts, after repair.
    text = case("route_clean.log").replace("Found 0 net violations.\n[INFO ANT-0001] Found 0 pin",
                                           "Found 2 net violations.\n[INFO ANT-0001] Found 3 pin", 1)
    assert flow.antenna_violations(text) == 0
    assert flow.antenna_violations(text + "[INFO ANT-0002] Found 2 net violations.\n"
                                          "[INFO ANT-0001] Found 3 pin violations.\n") == 2


def test_antenna_count_missing_fails():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.antenna_violations(case("route_stopped.log"))


def test_finish_violations():
    text = case("finish.rpt")
    assert flow.finish_violations(text) == 0
    text = text.replace("max slew violation count 0", "max slew violation count 3")
    text = text.replace("hold violation count 0", "hold violation count 2")
    assert flow.finish_violations(text) == 5


def test_finish_count_missing_fails():
    text = case("finish.rpt").replace("max cap violation count 0\n", "")
    with pytest.raises(flow.FlowError, match="max cap"):
        flow.finish_violations(text)


def test_drc_errors():
    assert flow.drc_errors(case("drc_clean.lyrdb"), case("drc_clean.log")) == 0
    assert flow.drc_errors(case("drc_density.lyrdb"), case("drc_density.log")) == 15


def test_drc_log_disagreeing_fails():
    with pytest.raises(flow.FlowError, match="confirm"):
        flow.drc_errors(case("drc_density.lyrdb"), case("drc_clean.log"))


def test_garbled_drc_database_fails():
    text = case("drc_density.lyrdb")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.drc_errors(text[: len(text) // 2], case("drc_density.log"))


# ---- power and area

def test_power_of_each_corner():
    text = case("finish.rpt")
    assert flow.corner_power(text, "slow") == pytest.approx(2.04e-07)
    assert flow.corner_power(text, "fast") == pytest.approx(1.87e-07)


def test_power_corner_order_does_not_matter():
    text = case("finish.rpt")
    head, power = text.split("Corner: slow\nGroup", 1)
    slow, fast = ("Corner: slow\nGroup" + power).split("Corner: fast\n")
    swapped = head + "Corner: fast\n" + fast + slow
    assert flow.corner_power(swapped, "slow") == pytest.approx(2.04e-07)
    assert flow.corner_power(swapped, "fast") == pytest.approx(1.87e-07)


def test_power_of_missing_corner_fails():
    with pytest.raises(flow.FlowError, match="0 sections"):
        flow.corner_power(case("finish.rpt"), "typical")


def test_garbled_power_fails():
    text = case("finish.rpt").replace("2.04e-07 100.0%", "-nan 100.0%")
    with pytest.raises(flow.FlowError, match="nan W"):
        flow.corner_power(text, "slow")
    text = case("finish.rpt").replace("2.04e-07 100.0%", "2.04e-0? 100.0%")
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.corner_power(text, "slow")


def test_design_metrics():
    metrics = flow.design_metrics(case("metrics.json"))
    assert metrics["area_um2"] == pytest.approx(2590.96)
    assert metrics["core_area_um2"] == pytest.approx(7264.86)
    assert metrics["cells"] == 172


def test_missing_metric_fails():
    text = case("metrics.json").replace("finish__design__core__area", "finish__design__core__areas")
    with pytest.raises(flow.FlowError, match="core__area"):
        flow.design_metrics(text)
    with pytest.raises(flow.FlowError, match="unreadable"):
        flow.design_metrics(case("metrics.json")[:40])
