"""Charge pump, ladder and buffer measurements"""

from pathlib import Path

import numpy as np
import pytest

from bustar import pump
from bustar.waves import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def sweep(values, name="i(vout)"):
    points = 2 * pump.SWEEP_SUBSTEPS + 1
    return {"v-sweep": np.linspace(0.15, 0.55, points), name: np.interp(
        np.linspace(0, 2, points), [0, 1, 2], values)}


def square(frequency, low, high, time):
    return np.where((time * frequency) % 1 < 0.5, high, low)


# Pump currents
def test_up_current_keeps_sign():
    print("checking up current sign")
    data = pump.window_points(sweep([2e-6, 2.5e-6, 3e-6]))
    assert pump.pump_current(data, "up") == pytest.approx([2e-6, 2.5e-6, 3e-6])


def test_down_current_is_negated():
    data = pump.window_points(sweep([-2e-6, -2.5e-6, -3e-6]))
    assert pump.pump_current(data, "dn") == pytest.approx([2e-6, 2.5e-6, 3e-6])


def test_swapped_direction_fails():
    data = pump.window_points(sweep([2e-6, 2.5e-6, 3e-6]))
    with pytest.raises(MeasurementError):
        pump.pump_current(data, "dn")


def test_window_points_needs_full_sweep():
    data = {"v-sweep": np.array([0.15, 0.35, 0.55]), "i(vout)": np.array([1e-6, 1e-6, 1e-6])}
    with pytest.raises(MeasurementError):
        pump.window_points(data)


def test_missing_current_fails():
    with pytest.raises(MeasurementError):
        pump.pump_current({"v-sweep": np.array([0.15])}, "up")


def test_garbled_sweep_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "cp_garbled_sweep.txt")


def test_missing_sweep_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "cp_no_such_sweep.txt")


# Mismatch
def test_mismatch_known_answer():
    print("checking mismatch")
    up = [2.0e-6, 2.5e-6, 3.0e-6]
    down = [2.0e-6, 2.5e-6, 2.7e-6]
    assert pump.mismatch_pct(up, down) == pytest.approx(0.3 / 2.85 * 100)


def test_mismatch_either_order():
    up = [2.0e-6, 2.5e-6, 3.0e-6]
    down = [1.8e-6, 2.5e-6, 2.9e-6]
    worst = 0.2 / 1.9 * 100
    assert pump.mismatch_pct(up, down) == pytest.approx(worst)
    assert pump.mismatch_pct(down, up) == pytest.approx(worst)
    assert pump.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(worst)


def test_mismatch_rejects_negative_current():
    with pytest.raises(MeasurementError):
        pump.mismatch_pct([2e-6, 2e-6], [-2e-6, 2e-6])


def test_mismatch_rejects_unequal_lengths():
    with pytest.raises(MeasurementError):
        pump.mismatch_pct([2e-6, 2e-6], [2e-6])


def test_worst_mismatch_picks_the_code():
    print("checking worst mismatch over codes")
    even = [2.0e-6, 2.0e-6, 2.0e-6]
    currents = {("up", 0): even, ("dn", 0): [2.0e-6, 2.1e-6, 2.0e-6],
                ("up", 15): even, ("dn", 15): [2.0e-6, 2.0e-6, 1.6e-6]}
    assert pump.worst_mismatch(currents) == pytest.approx((0.4 / 1.8 * 100, 15))
    swapped = {("up", 0): currents["dn", 15], ("dn", 0): even, ("up", 15): even, ("dn", 15): currents["dn", 0]}
    assert pump.worst_mismatch(swapped) == pytest.approx((0.4 / 1.8 * 100, 0))


def test_worst_mismatch_needs_both_directions():
    with pytest.raises(MeasurementError):
        pump.worst_mismatch({("up", 4): [2e-6, 2e-6, 2e-6]})
    with pytest.raises(MeasurementError):
        pump.worst_mismatch({})


def test_compliance_known_answer():
    print("checking compliance")
    assert pump.compliance_pct([5.3e-6, 5.0e-6, 4.5e-6]) == pytest.approx(-10)
    assert pump.compliance_pct([4.5e-6, 5.0e-6, 5.3e-6]) == pytest.approx(-10)
    assert pump.compliance_pct([5.6e-6, 5.0e-6, 4.9e-6]) == pytest.approx(12)


def test_compliance_garbled_fails():
    with pytest.raises(MeasurementError):
        pump.compliance_pct([5.0e-6, 4.5e-6])
    with pytest.raises(MeasurementError):
        pump.compliance_pct([5.3e-6, -5.0e-6, 4.5e-6])


def test_unit_current_known_answer():
    assert pump.BASE_UNITS == 4
    assert pump.unit_current(2e-6, 4) == pytest.approx(250e-9)
    assert pump.unit_current(4.75e-6, 15) == pytest.approx(250e-9)
    assert pump.unit_current(1e-6, 0) == pytest.approx(250e-9)
    with pytest.raises(MeasurementError):
        pump.unit_current(2.5e-6, 16)
    with pytest.raises(MeasurementError):
        pump.unit_current(-2.5e-6, 4)


def test_header_param_known_and_missing():
    assert pump.header_param(CASES / "pump_header_ss.spice", "rscale") == pytest.approx(1.2)
    assert pump.header_param(CASES / "pump_header_ss.spice", "vdd") == pytest.approx(0.665)
    with pytest.raises(MeasurementError):
        pump.header_param(CASES / "fit_header_garbled.spice", "cscale")
    with pytest.raises(MeasurementError):
        pump.header_param(CASES / "pump_no_such_header.spice", "rscale")


# Static phase offset and seeds
def test_static_offset_known_answer():
    print("checking static phase offset")
    up, down = [2.5e-6, 2.5e-6, 2.5e-6], [2.5e-6, 2.25e-6, 2.5e-6]
    mismatch_only = 60e-12 * 0.25 / 2.375
    assert pump.static_offset(up, down, 0.0) == pytest.approx(mismatch_only)
    assert pump.static_offset(down, up, 0.0) == pytest.approx(mismatch_only)
    leak_only = 1e-9 / 2.375e-6 * 4e-9
    assert pump.static_offset(up, down, 1e-9) == pytest.approx(mismatch_only + leak_only)
    assert pump.static_offset(up, down, -1e-9) == pytest.approx(mismatch_only + leak_only)
    assert pump.static_offset(up, up, 1e-9) == pytest.approx(1e-9 / 2.5e-6 * 4e-9)


def test_static_offset_garbled_fails():
    with pytest.raises(MeasurementError):
        pump.static_offset([2.5e-6, 2.5e-6], [2.5e-6], 0.0)
    with pytest.raises(MeasurementError):
        pump.static_offset([2.5e-6], [2.5e-6], float("nan"))
    with pytest.raises(MeasurementError):
        pump.static_offset([2.5e-6], [-2.5e-6], 0.0)


def seed(number, up, down, leak=-1e-10):
    return pump.Seed(number, 4, np.array(up), np.array(down), leak)


def test_seed_units_at_mid_rail():
    result = seed(0, [2.08e-6, 2.0e-6, 1.84e-6], [2.16e-6, 1.6e-6, 1.76e-6])
    assert result.up_unit == pytest.approx(250e-9)
    assert result.down_unit == pytest.approx(200e-9)
    assert result.mismatch_pct == pytest.approx(0.4 / 1.8 * 100)


def test_worst_seed_either_order():
    print("checking worst seed")
    mild = seed(0, [2.5e-6] * 3, [2.4e-6] * 3)
    wide = seed(1, [2.5e-6] * 3, [1.5e-6] * 3)
    assert pump.worst_seed([mild, wide]).seed == 1
    assert pump.worst_seed([wide, mild]).seed == 1
    with pytest.raises(MeasurementError):
        pump.worst_seed([])


def test_seed_deck_sweeps_one_code_and_one_hold():
    from benches import pump as pump_bench

    env = {"vdd": 0.7, "header": "header.spice", "netlist": str(CASES / "pump_cells.spice")}
    text = pump_bench.sweep_deck(env, codes=(4,), holds=("hold",), hold_code=4)
    assert text.count("\ndc vout") == 3
    assert "wrdata up4.txt" in text and "wrdata dn4.txt" in text and "wrdata hold.txt" in text
    assert "hold_up" not in text and "up8.txt" not in text
    # Code 4 sets code2 alone
    assert "alter vcode2 dc=0.7" in text and "alter vcode3 dc=0" in text


def test_seed_currents_without_netlist_fails(tmp_path):
    env = {"vdd": 0.7, "header": str(CASES / "pump_header_ss.spice"),
           "netlist": str(CASES / "pump_no_such_netlist.sp")}
    with pytest.raises(MeasurementError):
        pump.seed_currents(env, tmp_path, seeds=1)


def test_code_ratio():
    assert pump.code_ratio(3.1e-6, 1.6e-6) == pytest.approx(1.9375)
    with pytest.raises(MeasurementError):
        pump.code_ratio(3.1e-6, -1.6e-6)


# Leakage and ladder
def test_worst_leak_either_order():
    print("checking leakage")
    assert pump.worst_leak([1e-10, -3e-9, 2e-9]) == pytest.approx(3e-9)
    assert pump.worst_leak([2e-9, -3e-9, 1e-10][::-1]) == pytest.approx(3e-9)


def test_worst_abs_keeps_sign():
    assert pump.worst_abs([0.004, -0.009]) == pytest.approx(-0.009)
    assert pump.worst_abs([-0.009, 0.004]) == pytest.approx(-0.009)
    with pytest.raises(MeasurementError):
        pump.worst_abs([])


def test_forcing_resistance_known_answer():
    data = {"i-sweep": np.array([0.0, 1e-6]), "v(vcp)": np.array([0.248, 0.253])}
    assert pump.forcing_resistance(data, "v(vcp)") == pytest.approx(5000)


def test_forcing_resistance_rejects_falling_voltage():
    data = {"i-sweep": np.array([0.0, 1e-6]), "v(vcp)": np.array([0.253, 0.248])}
    with pytest.raises(MeasurementError):
        pump.forcing_resistance(data, "v(vcp)")


def test_forcing_resistance_needs_its_column():
    data = {"i-sweep": np.array([0.0, 1e-6]), "v(tapout)": np.array([0.248, 0.253])}
    with pytest.raises(MeasurementError):
        pump.forcing_resistance(data, "v(vcp)")


# Tap error into the filter
def settling(time, target, step, tau):
    return target + step * np.exp(-time / tau)


def test_window_error_known_settling():
    print("checking tap error over a count window")
    time = np.linspace(0, 12e-6, 24001)
    tau, step, start, stop = 2e-6, -0.2, 3e-6, 11e-6
    value = settling(time, 0.455, step, tau)
    expected = step * tau / (stop - start) * (np.exp(-start / tau) - np.exp(-stop / tau))
    assert pump.window_error(time, value, start, stop, 0.455) == pytest.approx(expected, rel=1e-4)
    assert expected < 0


def test_window_error_weights_by_time():
    # Dense points at 1 V in the first half and two points at 0 V in the second half average to 0.5 V
    time = np.concatenate((np.linspace(0, 1e-6, 1001), [1.000001e-6, 2e-6]))
    value = np.concatenate((np.ones(1001), [0.0, 0.0]))
    assert pump.window_error(time, value, 0, 2e-6, 0.0) == pytest.approx(0.5, abs=1e-3)


def test_window_error_outside_trace_fails():
    time = np.linspace(0, 5e-6, 501)
    with pytest.raises(MeasurementError):
        pump.window_error(time, np.zeros_like(time), 3e-6, 8e-6, 0.0)
    with pytest.raises(MeasurementError):
        pump.window_error(time, np.zeros_like(time), 2e-6, 2e-6, 0.0)
    with pytest.raises(MeasurementError):
        pump.window_error(time, np.zeros(10), 1e-6, 2e-6, 0.0)


def test_trim_cycles_from_rtl():
    root = Path(__file__).resolve().parents[1]
    assert pump.trim_cycles(root / "rtl/ctrl_gain_trim.sv") == (768, 2048)


def test_trim_cycles_garbled_fails():
    with pytest.raises(MeasurementError):
        pump.trim_cycles(CASES / "trim_garbled.sv")
    with pytest.raises(MeasurementError):
        pump.trim_cycles(CASES / "trim_no_such_file.sv")


# Trim deck sources
def test_force_steps_keep_their_order():
    from benches import pump as pump_bench

    print("checking force step times")
    late = 11.776e-6
    text = pump_bench.pwl([0, late, late + pump_bench.EDGE, 23e-6], [0, 0, 0.7, 0.7])
    numbers = [float(field) for field in text[4:-1].split()]
    times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
    assert np.all(np.diff(times) > 0)
    assert levels[np.argmin(np.abs(times - late))] == pytest.approx(0)
    assert levels[np.argmin(np.abs(times - late - pump_bench.EDGE))] == pytest.approx(0.7)


# Buffer swing, delay and power
def test_swing_known_answer():
    print("checking swing")
    time = np.arange(0, 5e-9, 1e-12)
    value = square(1e9, 0.05, 0.65, time)
    assert pump.swing_pct(time, value, 0.7, 0) == pytest.approx(600 / 7)


def test_swing_takes_least_cycle():
    time = np.arange(0, 6e-9, 1e-12)
    high = np.where(time < 3e-9, 0.7, 0.6)
    value = np.where((time * 1e9) % 1 < 0.5, high, 0.0)
    assert pump.swing_pct(time, value, 0.7, 0) == pytest.approx(600 / 7, rel=1e-3)
    reversed_high = np.where(time < 3e-9, 0.6, 0.7)
    value = np.where((time * 1e9) % 1 < 0.5, reversed_high, 0.0)
    assert pump.swing_pct(time, value, 0.7, 0) == pytest.approx(600 / 7, rel=1e-3)


def test_swing_without_edges_fails():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        pump.swing_pct(time, np.full_like(time, 0.35), 0.7, 0)


def test_delay_known_answer():
    print("checking delay")
    time = np.arange(0, 5e-9, 1e-12)
    source = square(1e9, 0, 0.7, time)
    target = square(1e9, 0, 0.7, time - 80e-12)
    assert pump.delay(time, source, target, 0.35, 1e-9) == pytest.approx(80e-12, abs=2e-12)
    inverted = square(1e9, 0.7, 0, time - 80e-12)
    assert pump.delay(time, source, inverted, 0.35, 1e-9, invert=True) == pytest.approx(80e-12, abs=2e-12)
    assert pump.delay(time, source, inverted, 0.35, 1e-9) > 400e-12


def test_power_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    assert pump.mean_power(time, np.full_like(time, 2e-3), 0.7, 0, 1e-9) == pytest.approx(1.4e-3)
    with pytest.raises(MeasurementError):
        pump.mean_power(time, np.full_like(time, -2e-3), 0.7, 0, 1e-9)


# Pump supply power from the DC sweeps
def test_dc_power_known_answer():
    print("checking pump supply power")
    up = np.array([20e-6, 21e-6, 22e-6])
    down = np.array([17e-6, 18e-6, 19e-6])
    assert pump.dc_power([up, down], 0.7) == pytest.approx(0.7 * 19.5e-6)
    assert pump.dc_power([down, up], 0.7) == pytest.approx(0.7 * 19.5e-6)
    assert pump.dc_power([down], 0.7) == pytest.approx(0.7 * 18e-6)


def test_dc_power_wrong_sign_or_missing_fails():
    with pytest.raises(MeasurementError):
        pump.dc_power([np.array([-20e-6, -21e-6])], 0.7)
    with pytest.raises(MeasurementError):
        pump.dc_power([np.array([20e-6]), np.array([])], 0.7)
    with pytest.raises(MeasurementError):
        pump.dc_power([], 0.7)
    with pytest.raises(MeasurementError):
        pump.dc_power([np.array([20e-6, np.nan])], 0.7)
