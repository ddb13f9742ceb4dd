"""Ring oscillator measurement tests"""

import numpy as np
import pytest

from bustar.osc import edges, frequency, overlap_pct, restart_error, slope, tie_pp, vctrl_for
from bustar.waves import MeasurementError, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(freq, stop, step=1e-12, delay=0.0):
    time = np.arange(0, stop, step)
    value = np.where(np.sin(2 * np.pi * freq * (time - delay)) >= 0, 0.7, 0.0)
    return {"time": time, "v(out_div)": value}


def test_frequency_of_a_known_square():
    print("frequency of a 2.4 GHz square")
    wave = square(2.4e9, 10e-9)
    assert frequency(wave, "v(out_div)", 0.35, 1e-9) == pytest.approx(2.4e9, rel=1e-3)


def test_rising_edges_only():
    print("rising edges of a square that starts low")
    wave = square(1e9, 5e-9, delay=0.25e-9)
    rising = edges(wave, "v(out_div)", 0.35)
    assert rising[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert np.allclose(np.diff(rising), 1e-9, atol=2e-12)


def test_missing_node_fails():
    print("a waveform without out_div")
    with pytest.raises(MeasurementError):
        frequency({"time": np.arange(10.0)}, "v(out_div)", 0.35, 0)


def test_file_from_ngspice_reads_and_garbled_fails():
    print("wrdata file, good and garbled")
    wave = read_wrdata(CASES / "osc_square.txt")
    assert frequency(wave, "v(out_div)", 0.35, 0) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "osc_garbled.txt")
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "osc_missing.txt")


def test_overlap_known_value():
    print("overlap of three bands, 40 % then 20 %")
    bottom = [1.0, 1.06, 1.16]
    top = [1.1, 1.2, 1.3]
    assert overlap_pct(bottom, top) == pytest.approx(28.5714, rel=1e-4)


def test_overlap_worst_in_either_order():
    print("least overlap, worst pair first and last")
    first = overlap_pct([1.0, 1.08, 1.1], [1.1, 1.2, 1.3])
    last = overlap_pct([1.0, 1.02, 1.164], [1.1, 1.2, 1.3])
    assert first == pytest.approx(20.0)
    assert last == pytest.approx(20.0)


def test_overlap_swapped_edges_fail():
    print("bands given top for bottom")
    with pytest.raises(MeasurementError):
        overlap_pct([1.1, 1.2], [1.0, 1.08])
    with pytest.raises(MeasurementError):
        overlap_pct([1.0], [1.1])
    with pytest.raises(MeasurementError):
        overlap_pct([1.0, np.nan], [1.1, 1.2])


def test_tie_of_sine_modulated_edges():
    print("edges with 5 ps peak modulation and a drift")
    count = np.arange(400)
    times = count / 2.4e9 + 5e-12 * np.sin(2 * np.pi * count / 24) + 1e-15 * count
    assert tie_pp(times, 0, 1) == pytest.approx(10e-12, rel=0.02)


def test_tie_of_clean_clock_is_zero_and_few_edges_fail():
    print("clean clock, then too few edges")
    times = np.arange(100) / 2.4e9
    assert tie_pp(times, 0, 1) < 1e-15
    with pytest.raises(MeasurementError):
        tie_pp(times[:5], 0, 1)


def test_restart_error_sign():
    print("restart with a slow and a fast first cycle")
    period = 400e-12
    slow = 1e-9 + 100e-12 + np.arange(25) * period
    slow[1:] += 30e-12
    fast = 1e-9 + 100e-12 + np.arange(25) * period
    fast[1:] -= 30e-12
    assert restart_error(slow, 1e-9, period) == pytest.approx(30e-12)
    assert restart_error(fast, 1e-9, period) == pytest.approx(-30e-12)


def test_restart_error_needs_edges_and_period():
    print("restart with too few edges or no period")
    with pytest.raises(MeasurementError):
        restart_error(np.arange(10) * 1e-9, 0, 1e-9)
    with pytest.raises(MeasurementError):
        restart_error(np.arange(30) * 1e-9, 0, 0)


def test_vctrl_and_slope():
    print("vctrl for a target and gain of a straight curve")
    assert vctrl_for(2.4e9, [0.15, 0.35, 0.55], [2.0e9, 2.2e9, 2.6e9]) == pytest.approx(0.45)
    assert slope([0.3, 0.4], [2.0e9, 2.13e9]) == pytest.approx(1.3e9)
    with pytest.raises(MeasurementError):
        vctrl_for(3e9, [0.15, 0.35, 0.55], [2.0e9, 2.2e9, 2.6e9])
    with pytest.raises(MeasurementError):
        vctrl_for(2.1e9, [0.15, 0.35], [2.2e9, 2.0e9])


def first_order_edges(tau, step=20e-9, stop=60e-9, f0=2.4e9, f1=2.41e9):
    """Edges of a clock whose frequency moves from f0 to f1 with one pole after step."""
    time = np.arange(0, stop, 0.05e-12)
    frequency = np.where(time < step, f0, f1 - (f1 - f0) * np.exp(-(time - step) / tau))
    phase = np.cumsum(frequency) * 0.05e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_step_time_constant_of_a_known_pole():
    print("timing a one-pole frequency step")
    from bustar.osc import step_time_constant
    for tau in (3e-9, 6e-9):
        edges_in = first_order_edges(tau)
        found = step_time_constant(edges_in, 20e-9, 55e-9, (10e-9, 20e-9), (55e-9, 60e-9))
        assert found == pytest.approx(tau, rel=0.05)


def test_step_time_constant_with_a_falling_step():
    from bustar.osc import step_time_constant
    edges_in = first_order_edges(4e-9, f0=2.41e9, f1=2.4e9)
    assert step_time_constant(edges_in, 20e-9, 55e-9, (10e-9, 20e-9), (55e-9, 60e-9)) == pytest.approx(4e-9, rel=0.05)


def test_step_time_constant_needs_a_step():
    from bustar.osc import step_time_constant
    edges_in = first_order_edges(4e-9, f1=2.4e9)
    with pytest.raises(MeasurementError):
        step_time_constant(edges_in, 20e-9, 55e-9, (10e-9, 20e-9), (55e-9, 60e-9))
    with pytest.raises(MeasurementError):
        step_time_constant([1e-9, 0.5e-9, 2e-9], 0, 1, (0, 1), (1, 2))
