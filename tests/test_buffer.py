"""Output buffer duty cycle and edge times"""

from pathlib import Path

import numpy as np
import pytest

from bustar import pump
from bustar.waves import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 0.7
PERIOD = 312.5e-12


def trapezoid(cycles, rise, fall, high, period=PERIOD, low_level=0.0, high_level=VDD):
    """Corner points of a clock with linear edges; high is the time between the half-swing crossings."""
    times, values = [0.0], [low_level]
    for cycle in range(cycles):
        begin = 20e-12 + cycle * period
        times += [begin, begin + rise, begin + rise / 2 + high - fall / 2, begin + rise / 2 + high + fall / 2]
        values += [low_level, high_level, high_level, low_level]
    times.append(cycles * period + 20e-12)
    values.append(low_level)
    return np.array(times), np.array(values)


# Duty cycle
def test_duty_known_answer():
    print("checking duty cycle")
    time, value = trapezoid(8, 40e-12, 80e-12, 0.4 * PERIOD)
    assert pump.duty_pct(time, value, VDD / 2, 2 * PERIOD) == pytest.approx(40.0, abs=1e-6)


def test_duty_is_not_its_complement():
    time, value = trapezoid(8, 40e-12, 80e-12, 0.4 * PERIOD)
    assert pump.duty_pct(time, VDD - value, VDD / 2, 2 * PERIOD) == pytest.approx(60.0, abs=1e-6)


def test_duty_counts_only_after_start():
    first, value = trapezoid(4, 40e-12, 40e-12, 0.25 * PERIOD)
    later, tail = trapezoid(4, 40e-12, 40e-12, 0.5 * PERIOD)
    time = np.concatenate((first, later[1:] + first[-1]))
    value = np.concatenate((value, tail[1:]))
    assert pump.duty_pct(time, value, VDD / 2, first[-1]) == pytest.approx(50.0, abs=1e-6)


def test_duty_without_edges_fails():
    time = np.linspace(0, 2e-9, 101)
    with pytest.raises(MeasurementError):
        pump.duty_pct(time, np.full_like(time, VDD / 2 + 0.1), VDD / 2, 0)
    with pytest.raises(MeasurementError):
        pump.duty_pct(time, np.zeros(10), VDD / 2, 0)


# Rise and fall times
def test_edge_times_known_answer():
    print("checking rise and fall times")
    time, value = trapezoid(8, 40e-12, 80e-12, 0.45 * PERIOD)
    rise, fall = pump.edge_times(time, value, 0.2 * VDD, 0.8 * VDD, 2 * PERIOD)
    assert rise == pytest.approx(24e-12, abs=1e-16)
    assert fall == pytest.approx(48e-12, abs=1e-16)


def test_edge_times_of_inverted_clock_swap():
    time, value = trapezoid(8, 40e-12, 80e-12, 0.45 * PERIOD)
    rise, fall = pump.edge_times(time, VDD - value, 0.2 * VDD, 0.8 * VDD, 2 * PERIOD)
    assert rise == pytest.approx(48e-12, abs=1e-16)
    assert fall == pytest.approx(24e-12, abs=1e-16)


def test_edge_times_of_partial_swing():
    # Edges from 0.05 to 0.65 V cross 0.14 and 0.56 V over 0.7 of their length
    time, value = trapezoid(8, 40e-12, 60e-12, 0.5 * PERIOD, low_level=0.05, high_level=0.65)
    rise, fall = pump.edge_times(time, value, 0.2 * VDD, 0.8 * VDD, 2 * PERIOD)
    assert rise == pytest.approx(28e-12, rel=1e-9)
    assert fall == pytest.approx(42e-12, rel=1e-9)


def test_edge_short_of_the_far_level_fails():
    time, value = trapezoid(8, 40e-12, 40e-12, 0.5 * PERIOD, high_level=0.75 * VDD)
    with pytest.raises(MeasurementError):
        pump.edge_times(time, value, 0.2 * VDD, 0.8 * VDD, 2 * PERIOD)
    time, value = trapezoid(8, 40e-12, 40e-12, 0.5 * PERIOD, low_level=0.25 * VDD)
    with pytest.raises(MeasurementError):
        pump.edge_times(time, value, 0.2 * VDD, 0.8 * VDD, 2 * PERIOD)


def test_edge_times_need_edges_and_ordered_levels():
    time, value = trapezoid(8, 40e-12, 40e-12, 0.5 * PERIOD)
    with pytest.raises(MeasurementError):
        pump.edge_times(time, value, 0.2 * VDD, 0.8 * VDD, 7.5 * PERIOD)
    with pytest.raises(MeasurementError):
        pump.edge_times(time, value, 0.8 * VDD, 0.2 * VDD, 2 * PERIOD)
    with pytest.raises(MeasurementError):
        pump.edge_times(time, value[:-1], 0.2 * VDD, 0.8 * VDD, 2 * PERIOD)


# Far end trace from a file
def test_far_end_file_known_answer():
    data = read_wrdata(CASES / "buffer_far_known.txt")
    assert pump.duty_pct(data["time"], data["v(far)"], VDD / 2, 4 * PERIOD) == pytest.approx(47.0, abs=1e-3)
    rise, fall = pump.edge_times(data["time"], data["v(far)"], 0.2 * VDD, 0.8 * VDD, 4 * PERIOD)
    assert rise == pytest.approx(30e-12, abs=1e-15)
    assert fall == pytest.approx(36e-12, abs=1e-15)


def test_garbled_or_missing_far_end_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "buffer_far_garbled.txt")
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "buffer_far_missing.txt")
