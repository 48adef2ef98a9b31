from pathlib import Path

import pytest

from pwm import flow
from pwm.flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# SLACK AND POWER REPORT

def test_slow_corner_worst_in_setup_and_fast_in_hold():
    report = flow.parse_report(case("flow_report_slow_worst.log"))
    assert report["setup_slack_slow_ns"] == -0.25
    assert report["hold_slack_fast_ns"] == 0.05
    assert flow.worst_slacks(report) == (-0.25, 0.05)


def test_fast_corner_worst_in_setup_and_slow_in_hold():
    report = flow.parse_report(case("flow_report_fast_worst.log"))
    assert flow.worst_slacks(report) == (-0.3, -0.02)


def test_power_known_answer():
    report = flow.parse_report(case("flow_report_slow_worst.log"))
    assert report["power_w"] == pytest.approx(74.69981e-6, rel=1e-6)
    values = flow.power_figures(report["power_w"])
    assert values["power_uw"] == pytest.approx(74.69981, rel=1e-6)
    assert values["current_ua"] == pytest.approx(41.49990, rel=1e-6)


@pytest.mark.parametrize("name", [
    "flow_report_unconstrained.log",
    "flow_report_no_fast_hold.log",
    "flow_report_garbled_slack.log",
    "flow_report_unclean.log",
    "flow_report_unannotated.log",
    "flow_report_power_mismatch.log",
])
def test_bad_report_fails(name):
    with pytest.raises(FlowError):
        flow.parse_report(case(name))


def test_empty_report_fails():
    with pytest.raises(FlowError):
        flow.parse_report("")


def test_repeated_line_fails():
    text = case("flow_report_fast_worst.log")
    with pytest.raises(FlowError):
        flow.parse_report(text + "flow_report setup_slack fast 3.0000\n")


# ROUTE VIOLATIONS

def test_two_violations_agree_with_metrics():
    assert flow.route_violations(case("flow_drc_two.rpt"), case("flow_route_metrics_two.json")) == 2


def test_clean_route():
    assert flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_metrics_clean.json")) == 0


def test_report_and_metrics_disagreeing_fails():
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_drc_two.rpt"), case("flow_route_metrics_clean.json"))
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_drc_clean.rpt"), case("flow_route_metrics_two.json"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError):
        flow.count_route_violations(case("flow_drc_garbled.rpt"))


@pytest.mark.parametrize("metrics", ["", "{\"detailedroute__route__drc_errors\": \"0\"}", "{}"])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(FlowError):
        flow.route_violations(case("flow_drc_clean.rpt"), metrics)


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read_file(tmp_path / "5_route_drc.rpt")


# SETTINGS, ACTIVITY AND SIZE

def test_settings():
    settings = flow.parse_settings(case("flow_settings.log"))
    assert settings["SLOW_LIB_FILES"].endswith("sky130_fd_sc_hd__ss_n40C_1v60.lib")
    assert settings["FAST_LIB_FILES"].endswith("sky130_fd_sc_hd__ff_n40C_1v95.lib")
    assert len(settings["CELL_MODELS"].split()) == 2


def test_missing_setting_fails():
    text = "\n".join(line for line in case("flow_settings.log").splitlines()
                     if not line.startswith("LOG_DIR"))
    with pytest.raises(FlowError):
        flow.parse_settings(text)


def test_activity_frames():
    assert flow.activity_frames(case("flow_activity.log")) == 65
    with pytest.raises(FlowError):
        flow.activity_frames(case("flow_activity_short.log"))
    with pytest.raises(FlowError):
        flow.activity_frames("VCD info: dumpfile activity.vcd opened for output.\n")


def test_block_size():
    assert flow.block_size(case("flow_final_metrics.json")) == (276, 4414.23)
    with pytest.raises(FlowError):
        flow.block_size(case("flow_route_metrics_clean.json"))
