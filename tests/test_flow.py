"""Tests of the flow bench's report parsing."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bustar.waves import MeasurementError
import flow

CASES = ROOT / "tests/cases"


# Routing violations

def test_clean_route():
    assert flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_two_violations():
    assert flow.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


def test_report_and_log_disagree():
    with pytest.raises(MeasurementError, match="lists 2 violations"):
        flow.route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_clean.log")
    with pytest.raises(MeasurementError, match="lists 0 violations"):
        flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_two.log")


def test_unfinished_route_fails():
    with pytest.raises(MeasurementError, match="no violation count"):
        flow.route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_unfinished.log")


def test_garbled_drc_report_fails():
    with pytest.raises(MeasurementError, match="not understood"):
        flow.route_violations(CASES / "flow_drc_garbled.rpt", CASES / "flow_route_two.log")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing report"):
        flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route_clean.log")


# Slacks

def test_known_slacks():
    setup, hold = flow.worst_slacks(CASES / "flow_timing_known.rpt")
    assert setup == pytest.approx(0.44257, abs=1e-6)
    assert hold == pytest.approx(0.01844, abs=1e-6)


def test_worst_corner_in_both_orders():
    # Setup is worst at slow and hold at fast in one report, the other way round in the other
    setup, hold = flow.worst_slacks(CASES / "flow_timing_swapped.rpt")
    assert setup == pytest.approx(0.2518, abs=1e-6)
    assert hold == pytest.approx(-0.00725, abs=1e-6)


def test_time_unit_is_read():
    setup, hold = flow.worst_slacks(CASES / "flow_timing_ns.rpt")
    assert setup == pytest.approx(0.44)
    assert hold == pytest.approx(0.02)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError, match="no max slack at fast"):
        flow.worst_slacks(CASES / "flow_timing_no_fast.rpt")


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="not understood"):
        flow.worst_slacks(CASES / "flow_timing_garbled.rpt")


def test_missing_or_empty_timing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing report"):
        flow.worst_slacks(tmp_path / "timing.rpt")
    (tmp_path / "timing.rpt").write_text("")
    with pytest.raises(MeasurementError, match="empty report"):
        flow.worst_slacks(tmp_path / "timing.rpt")


# Power

def test_known_power():
    assert flow.total_power_mw(CASES / "flow_power_known.rpt") == pytest.approx(0.151)


def test_garbled_power_fails():
    with pytest.raises(MeasurementError, match="not understood"):
        flow.total_power_mw(CASES / "flow_power_garbled.rpt")


def test_missing_power_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing report"):
        flow.total_power_mw(tmp_path / "power.rpt")
