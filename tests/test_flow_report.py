from pathlib import Path

import pytest

from tdc import flow_report

CASES = Path(__file__).parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def reversed_paths(report):
    units, *paths = report.split("Startpoint:")
    return units + "".join("Startpoint:" + path for path in reversed(paths))


def run(capsys, slow="timing_slow.rpt", fast="timing_fast.rpt",
        log="route_clean.log", drc="route_drc_clean.rpt"):
    status = flow_report.main(["--slow", str(CASES / slow), "--fast", str(CASES / fast),
                               "--route-log", str(CASES / log), "--route-drc", str(CASES / drc)])
    return status, capsys.readouterr().out


# TIMING

def test_worst_of_each_kind():
    assert flow_report.worst_slacks(text("timing_slow.rpt")) == (-0.214, 0.1678)
    assert flow_report.worst_slacks(text("timing_fast.rpt")) == (7.1836, -0.0412)


@pytest.mark.parametrize("name", ["timing_slow.rpt", "timing_fast.rpt"])
def test_path_order_does_not_matter(name):
    report = text(name)
    assert flow_report.worst_slacks(reversed_paths(report)) == flow_report.worst_slacks(report)


def test_figures_keep_their_corner(capsys):
    status, out = run(capsys)
    assert status == 0
    assert out.splitlines() == ["setup_slack_slow_ns = -0.214", "hold_slack_slow_ns = 0.1678",
                                "setup_slack_fast_ns = 7.1836", "hold_slack_fast_ns = -0.0412",
                                "route_violations = 0"]


def test_corners_follow_their_options(capsys):
    status, out = run(capsys, slow="timing_fast.rpt", fast="timing_slow.rpt")
    assert status == 0
    assert "setup_slack_slow_ns = 7.1836" in out
    assert "hold_slack_fast_ns = 0.1678" in out


def test_missing_timing_report_prints_no_slack_of_that_corner(capsys):
    status, out = run(capsys, fast="nothing.rpt")
    assert status == 1
    assert "_fast_ns" not in out
    assert "setup_slack_slow_ns = -0.214" in out


@pytest.mark.parametrize("old, new", [
    ("-0.2140   slack (VIOLATED)", "-0.2140   slack (MET)"),
    ("0.1678   slack (MET)", "nan   slack (MET)"),
    (" time 1ns", " time 1ps"),
    ("Path Type: min", "Path Type: minimum"),
])
def test_garbled_timing_report(old, new):
    report = text("timing_slow.rpt")
    assert old in report
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(report.replace(old, new, 1))


def test_report_cut_short():
    report = text("timing_slow.rpt")
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(report[:report.rindex("0.6745   slack")])
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(report[:report.index("Path Type: min")])


def test_tool_error_in_report():
    with pytest.raises(flow_report.ReportError):
        flow_report.worst_slacks(text("timing_fast.rpt") + "Error: timing.tcl, 4 cannot read file 6_final.spef.\n")


# ROUTING

def test_clean_route():
    assert flow_report.route_violations(text("route_clean.log"), text("route_drc_clean.rpt")) == 0


def test_route_with_violations(capsys):
    assert flow_report.route_violations(text("route_dirty.log"), text("route_drc_dirty.rpt")) == 2
    status, out = run(capsys, log="route_dirty.log", drc="route_drc_dirty.rpt")
    assert status == 0
    assert "route_violations = 2" in out


def test_route_log_and_report_disagree():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text("route_clean.log"), text("route_drc_dirty.rpt"))


def test_garbled_route_reports():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text("route_clean.log").replace("DRT-0199", "DRT-0099"), "")
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations(text("route_clean.log"), "detailed route stopped\n")


def test_missing_route_report(capsys):
    status, out = run(capsys, drc="nothing.rpt")
    assert status == 1
    assert "route_violations" not in out
    assert "hold_slack_fast_ns = -0.0412" in out
