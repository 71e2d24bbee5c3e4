# =============================================================================
# test_flow_report.py  Tests of the figures read from the stock flow's reports
# =============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))

import flow_report  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
REPORT = os.path.join(CASES, "flow_report.log")
ROUTE = os.path.join(CASES, "flow_route.log")
DRC = os.path.join(CASES, "flow_drc.rpt")


def edited(tmp_path, path, old, new):
    text = open(path).read()
    assert old in text
    copy = tmp_path / os.path.basename(path)
    copy.write_text(text.replace(old, new))
    return str(copy)


def empty(tmp_path):
    clean = tmp_path / "clean.rpt"
    clean.write_text("")
    return str(clean)


def test_known_report(tmp_path, capsys):
    assert flow_report.main([REPORT, ROUTE, empty(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 5.990", "hold_slack_ns = 0.166", "violations = 0"]


def test_listed_violations_and_antennas_count(tmp_path, capsys):
    report = edited(tmp_path, REPORT, "antenna violations = 0", "antenna violations = 3")
    assert flow_report.main([report, ROUTE, DRC]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "violations = 5"


def test_negative_slack_is_reported_not_refused(tmp_path, capsys):
    report = edited(tmp_path, REPORT, "worst slack min fast = 0.1660", "worst slack min fast = -0.0420")
    assert flow_report.main([report, ROUTE, DRC]) == 0
    assert "hold_slack_ns = -0.042" in capsys.readouterr().out


@pytest.mark.parametrize("old, new", [
    ("worst slack max slow = 5.9898", "worst slack max slow = nan"),
    ("worst slack min fast = 0.1660", "worst slack min fast = 0.1,660"),
    ("worst slack max fast = 7.2297\n", ""),
    ("worst slack min slow = 0.6482", "worst slack min slow = 1e+30"),
    ("antenna violations = 0", "antenna violations ="),
    ("set_timing_derate -late 1.0500", "set_timing_derate -late 1.0200"),
    ("set_timing_derate -early 0.9500\n", ""),
    ("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
    ("== antennas\n", "== antennas\nError: report.tcl, 52 STA-0562\n"),
])
def test_garbled_report_fails(tmp_path, capsys, old, new):
    report = edited(tmp_path, REPORT, old, new)
    assert flow_report.main([report, ROUTE, DRC]) == 1
    assert capsys.readouterr().out == ""


def test_unfinished_routing_fails(tmp_path, capsys):
    route = edited(tmp_path, ROUTE, "[INFO DRT-0198] Complete detail routing.", "")
    assert flow_report.main([REPORT, route, DRC]) == 1
    assert capsys.readouterr().out == ""


def test_missing_reports_fail(tmp_path, capsys):
    missing = str(tmp_path / "missing.log")
    for arguments in ([missing, ROUTE, DRC], [REPORT, missing, DRC], [REPORT, ROUTE, missing]):
        assert flow_report.main(arguments) == 1
    assert capsys.readouterr().out == ""
