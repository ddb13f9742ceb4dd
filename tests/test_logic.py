"""Tests of the logic bench's traces and expected sequences."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bustar import logic
from bustar.waves import MeasurementError
import logic_reset

CASES = ROOT / "tests/cases"
BAND = ["band0", "band1", "band2", "band3"]


@pytest.fixture(scope="module")
def known():
    return logic.read_vcd(CASES / "logic_known.vcd")


# Traces

def test_levels_and_edges(known):
    ref = known["ref"]
    assert ref.at(999e-12) == 0
    assert ref.at(1001e-12) == 1
    assert ref.at(3001e-12) == 0
    rises = ref.edges(1)
    falls = ref.edges(0)
    assert len(rises) == 12 and len(falls) == 12
    assert rises[0] == pytest.approx(1e-9)
    assert falls[0] == pytest.approx(3e-9)


def test_rate_is_the_clock_frequency(known):
    assert logic.rate(known["ref"].edges(1), 0, 1) == pytest.approx(250e6)
    assert logic.rate(known["fdiv"].edges(1), 0, 1) == pytest.approx(1 / 3.9e-9)


def test_bus_least_significant_bit_first(known):
    assert logic.bus(known, BAND, 10e-9) == 8
    assert logic.bus(known, BAND, 30e-9) == 12
    assert logic.bus(known, BAND, 45e-9) == 10


def test_unknown_bit_reads_none(known):
    assert known["band1"].at(100e-12) is None
    assert logic.bus(known, BAND, 100e-12) is None


def test_segments_hold_one_value_each(known):
    found = logic.segments(known, BAND, 1e-9, 50e-9)
    assert [value for _, _, value in found] == [8, 12, 10]
    assert found[1][0] == pytest.approx(20e-9)
    assert found[1][1] == pytest.approx(40e-9)


def test_missing_and_garbled_files_fail():
    with pytest.raises(MeasurementError):
        logic.read_vcd(CASES / "no_such_file.vcd")
    with pytest.raises(MeasurementError):
        logic.read_vcd(CASES / "logic_garbled.vcd")


def test_too_few_edges_fail(known):
    with pytest.raises(MeasurementError):
        logic.rate(known["ref"].edges(1), 0, 2e-9)


# Band search

def test_search_to_the_slow_side_passes():
    trials = [(8, 122.4), (12, 155.7), (10, 138.1), (9, 130.0)]
    assert logic.check_search(trials, 9) == []


def test_search_keeps_the_nearer_neighbour_in_either_order():
    # The slow band is nearer here, the fast one in the next case
    assert logic.check_search([(8, 147.0), (4, 116.0), (6, 131.0), (5, 126.5)], 5) == []
    assert logic.check_search([(8, 147.0), (4, 116.0), (6, 129.0), (5, 118.0)], 6) == []
    assert logic.check_search([(8, 147.0), (4, 116.0), (6, 129.0), (5, 118.0)], 5) != []


def test_search_with_the_wrong_sign_fails():
    # Band 8 counts fast, so its bit must be dropped
    assert logic.check_search([(8, 147.0), (12, 160.0), (14, 170.0), (15, 175.0)], 8) != []


def test_search_must_count_band_0_where_it_ends_there():
    steps = [(8, 230.0), (4, 190.0), (2, 160.0), (1, 140.0)]
    assert logic.check_search(steps, 1) != []
    assert logic.check_search(steps + [(0, 131.0)], 0) == []
    assert logic.check_search(steps + [(0, 131.0)], 1) != []


def test_search_that_ends_elsewhere_counts_no_fifth_band():
    assert logic.check_search([(8, 122.0), (12, 155.0), (10, 138.0), (9, 131.0), (0, 60.0)], 9) != []


def test_search_with_too_few_trials_fails():
    assert logic.check_search([(8, 122.0), (12, 155.0)], 12) != []


# Gain trim

def test_trim_code_from_known_counts():
    # D = 232 gives 2322 / 232 = 10.0 units, code 6; D = 105 needs 22 units, past code 15,
    # and D = 774 needs 3, below code 0
    assert logic.trim_codes(1916.0, 2148.0, slack=0) == {6}
    assert logic.trim_codes(1916.0, 2021.0, slack=0) == {15}
    assert logic.trim_codes(1916.0, 2690.0, slack=0) == {0}


def test_trim_code_near_a_step_allows_both():
    # Code 6 serves D from 2322 / 10.5 = 221.1 up to 2322 / 9.5 = 244.4, so D of 241 to 247 spans the step
    assert logic.trim_codes(1966.0, 2210.0, slack=3) == {5, 6}


def test_trim_with_swapped_taps_fails():
    with pytest.raises(MeasurementError):
        logic.trim_codes(2202.0, 1966.0)


def test_judged_counts_extend_by_13_32_of_the_difference():
    assert logic.judged_counts(2000.0, 2320.0) == pytest.approx((1870.0, 2450.0))


def test_judged_window_stays_inside_the_range_window():
    # The taps sit at 0.35 and 0.65 vdd; the judged ends must stay within 0.15 V of each rail
    for vdd in (0.665, 0.7, 0.735):
        bottom = 0.35 * vdd - logic.TRIM_EXTEND * 0.3 * vdd
        top = 0.65 * vdd + logic.TRIM_EXTEND * 0.3 * vdd
        print(f"vdd {vdd} V: judged window {bottom:.4f} to {top:.4f} V")
        assert bottom >= 0.15 and top <= vdd - 0.15
    # At the lowest supply it reaches within 2 mV of 0.15 V
    assert 0.35 * 0.665 - logic.TRIM_EXTEND * 0.3 * 0.665 < 0.152


def test_band_reach_over_the_judged_window():
    # Target between the taps
    assert logic.reaches(1966.0, 2202.0) is True
    # Target below the low tap but inside the window: band 0 at ff at 1609.375 MHz, which
    # counts 2147.8 at the low tap and holds the target from about 0.19 V
    assert logic.reaches(2147.8, 2476.0) is True
    assert logic.reaches(1700.0, 2000.0) is True
    # Target beyond the judged window at either end
    assert logic.reaches(2100.0, 2200.0) is False
    assert logic.reaches(1800.0, 1950.0) is False
    # No gain, or the taps the wrong way round
    assert logic.reaches(2202.0, 1966.0) is False
    # The low end lands on the target itself
    assert logic.reaches(2100.0, 2228.0) is None


def test_park_at_the_last_tap_near_the_target():
    # D = 300: the low tap holds where 2048 - low is under 75, the high tap where high - 2048 is
    assert logic.park_taps(2100.0, 2400.0, logic.TAP_LOW, slack=0) == {logic.TAP_LOW}
    assert logic.park_taps(2000.0, 2300.0, logic.TAP_LOW, slack=0) == {logic.TAP_LOW}
    assert logic.park_taps(1900.0, 2200.0, logic.TAP_LOW, slack=0) == {logic.TAP_MID}
    assert logic.park_taps(1700.0, 2000.0, logic.TAP_HIGH, slack=0) == {logic.TAP_HIGH}
    assert logic.park_taps(1800.0, 2100.0, logic.TAP_HIGH, slack=0) == {logic.TAP_HIGH}
    assert logic.park_taps(1900.0, 2200.0, logic.TAP_HIGH, slack=0) == {logic.TAP_MID}
    # A quarter of the span away either may be right
    assert logic.park_taps(1973.0, 2273.0, logic.TAP_LOW) == {logic.TAP_LOW, logic.TAP_MID}


def test_park_from_bad_counts_fails():
    with pytest.raises(MeasurementError):
        logic.park_taps(2200.0, 1900.0, logic.TAP_LOW)
    with pytest.raises(MeasurementError):
        logic.park_taps(1900.0, 2200.0, logic.TAP_MID)


def test_tap_order_follows_the_search():
    assert logic.tap_orders(133.0, slack=0) == [(logic.TAP_HIGH, logic.TAP_LOW)]
    assert logic.tap_orders(124.0, slack=0) == [(logic.TAP_LOW, logic.TAP_HIGH)]
    # The counter holds 128 or 129 for a rate of 128.7, and either runs fast
    assert logic.tap_orders(128.7, slack=0) == [(logic.TAP_HIGH, logic.TAP_LOW)]
    assert logic.tap_orders(127.5, slack=0) == [(logic.TAP_HIGH, logic.TAP_LOW), (logic.TAP_LOW, logic.TAP_HIGH)]


def test_rtl_trim_constants_match():
    trim = (ROOT / "rtl/ctrl_gain_trim.sv").read_text()
    top = (ROOT / "rtl/bustar_ctrl.sv").read_text()

    def parameter(text, name):
        found = re.findall(rf"parameter int {name} = (\d+)", text)
        assert len(found) == 1, f"parameter {name} not found once"
        return int(found[0])

    assert parameter(trim, "BASE") == logic.TRIM_BASE
    assert parameter(trim, "TRIM_TARGET") == logic.TRIM_TARGET == parameter(top, "TRIM_TARGET")
    assert parameter(trim, "WINDOW_CYCLES") == logic.TRIM_WINDOW
    assert parameter(trim, "EXTEND") / 32 == logic.TRIM_EXTEND


def test_trim_target_for_1g45():
    # Icp R1 per unit and volt of supply, 250 nA x 27 kohm / 0.7 V, against D per Kvco / N
    icp_r1 = 250e-9 * 27e3 / 0.7
    target = 2 * np.pi * 1.45e6 * 2048 * 0.3 / (icp_r1 * 250e6)
    assert round(target) == logic.TRIM_TARGET


# Phase errors

def test_phase_error_sign_and_size():
    ref = np.arange(10) * 4e-9
    late = ref[2:8] + 100e-12
    early = ref[2:8] - 50e-12
    assert logic.phase_errors(ref, late, 0, 1) == pytest.approx(np.full(6, 100e-12))
    assert logic.phase_errors(ref, early, 0, 1) == pytest.approx(np.full(6, -50e-12))
    with pytest.raises(MeasurementError):
        logic.phase_errors(ref, late, 1, 2)


# Reset test log

def test_reset_log_counts_each_bit_once():
    text = (CASES / "logic_reset_known.log").read_text()
    assert logic_reset.unknown_outputs(text) == ["int_n[0]", "lock"]


def test_reset_log_that_stopped_early_fails():
    with pytest.raises(MeasurementError):
        logic_reset.unknown_outputs((CASES / "logic_reset_short.log").read_text())
    with pytest.raises(MeasurementError):
        logic_reset.unknown_outputs("unknown lock in_reset_addr0\n")


def test_garbled_reset_log_fails():
    with pytest.raises(MeasurementError):
        logic_reset.unknown_outputs((CASES / "logic_reset_garbled.log").read_text())
