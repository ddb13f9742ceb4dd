from pathlib import Path

import numpy as np
import pytest

from bustar.detector import (cycle_power, cycle_windows, delay, held_low_errors, least_width, net_widths, pulses,
                             sign_errors, wide_errors, width_error)
from bustar.waves import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 0.7
LEVEL = VDD / 2
PERIOD = 4e-9
STEP = 0.5e-12


def train(time, starts, widths, edge=10e-12):
    """Trapezoid pulses of given starts and widths, measured at half swing."""
    value = np.zeros_like(time)
    for start, width in zip(starts, widths):
        rise = np.clip((time - start + edge / 2) / edge, 0, 1)
        fall = np.clip((time - start - width + edge / 2) / edge, 0, 1)
        value = np.maximum(value, VDD * (rise - fall))
    return value


def detector_waves(phase, cycles=5, reset=60e-12):
    """Ideal detector outputs for a fixed phase error, fb lagging positive."""
    time = np.arange(0, (cycles + 1) * PERIOD, STEP)
    edges = 1e-9 + PERIOD * np.arange(cycles)
    up_starts, dn_starts = edges, edges + phase
    end = np.maximum(up_starts, dn_starts) + reset
    up = train(time, up_starts, end - up_starts)
    dn = train(time, dn_starts, end - dn_starts)
    return time, up, dn, edges


def test_pulse_start_and_width():
    time = np.arange(0, 10e-9, STEP)
    value = train(time, [1e-9, 5e-9], [200e-12, 60e-12])
    found = pulses(time, value, LEVEL)
    assert found[:, 0] == pytest.approx([1e-9, 5e-9], abs=0.1e-12)
    assert found[:, 1] == pytest.approx([200e-12, 60e-12], abs=0.1e-12)
    assert len(pulses(time, value, LEVEL, 2e-9, 10e-9)) == 1


def test_pulse_that_never_ends_fails():
    time = np.arange(0, 2e-9, STEP)
    with pytest.raises(MeasurementError):
        pulses(time, train(time, [1e-9], [5e-9]), LEVEL)


@pytest.mark.parametrize("phase", [-200e-12, -20e-12, -5e-12, 5e-12, 20e-12, 200e-12])
def test_net_width_follows_phase(phase):
    time, up, dn, edges = detector_waves(phase)
    nets = net_widths(time, up, dn, LEVEL, edges)
    assert len(nets) == 3
    assert nets == pytest.approx(phase, abs=0.2e-12)


def test_swapped_outputs_give_wrong_sign():
    time, up, dn, edges = detector_waves(20e-12)
    nets = net_widths(time, dn, up, LEVEL, edges)
    assert nets == pytest.approx(-20e-12, abs=0.2e-12)
    assert sign_errors([(20e-12, nets)]) == 1
    assert sign_errors([(20e-12, -nets)]) == 0


def test_width_tolerance():
    assert not width_error(200e-12, 222e-12)
    assert width_error(200e-12, 224e-12)
    assert width_error(200e-12, 176e-12)
    assert not width_error(5e-12, 8e-12)
    assert width_error(5e-12, 9e-12)
    assert width_error(5e-12, -0.1e-12)
    assert width_error(-5e-12, 0.1e-12)


def test_a_case_counts_once():
    assert sign_errors([(20e-12, [0, 0]), (5e-12, [5e-12, 5e-12])]) == 1
    assert sign_errors([(5e-12, [5e-12, 5e-12]), (20e-12, [20e-12, -20e-12])]) == 1


def test_no_cases_fail():
    with pytest.raises(MeasurementError):
        sign_errors([])
    with pytest.raises(MeasurementError):
        sign_errors([(20e-12, [])])


def test_least_width_in_both_orders():
    narrow = np.array([[1e-9, 61e-12], [5e-9, 58e-12]])
    broad = np.array([[1e-9, 64e-12]])
    assert least_width(narrow, broad) == pytest.approx(58e-12)
    assert least_width(broad, narrow) == pytest.approx(58e-12)
    with pytest.raises(MeasurementError):
        least_width(broad, np.zeros((0, 2)))


def test_reset_pulse_of_ideal_detector():
    time, up, dn, edges = detector_waves(0.0, reset=60e-12)
    start = cycle_windows(edges)[0][0]
    assert least_width(pulses(time, up, LEVEL, start), pulses(time, dn, LEVEL, start)) == pytest.approx(
        60e-12, abs=0.2e-12)


def test_held_low_counts_each_window():
    time = np.arange(0, 12e-9, STEP)
    quiet = np.full_like(time, 0.05)
    glitch = train(time, [6e-9], [30e-12]) * 0.3
    windows = [(0, 4e-9), (4e-9, 8e-9), (8e-9, 12e-9)]
    assert held_low_errors(time, quiet, quiet, VDD / 4, windows) == 0
    assert held_low_errors(time, glitch, quiet, VDD / 4, windows) == 1
    assert held_low_errors(time, quiet, glitch, VDD / 4, windows) == 1
    with pytest.raises(MeasurementError):
        held_low_errors(time, quiet, quiet, VDD / 4, [])


def test_delay_of_a_known_step():
    time = np.arange(0, 3e-9, STEP)
    source = VDD - train(time, [0.5e-9], [2e-9])
    target = VDD - train(time, [1.8e-9], [1e-9])
    assert delay(time, source, target, LEVEL, "fall", "fall") == pytest.approx(1.3e-9, abs=0.1e-12)
    with pytest.raises(MeasurementError):
        delay(time, target, source, LEVEL, "fall", "fall")


def test_wide_checked_at_each_edge():
    time = np.arange(0, 20e-9, STEP)
    edges = 1e-9 + PERIOD * np.arange(5)
    wide = train(time, [8e-9], [6e-9])
    assert wide_errors(time, wide, LEVEL, edges, [False, False, True, True, False]) == 0
    assert wide_errors(time, wide, LEVEL, edges, [None, None, False, True, False]) == 1
    assert wide_errors(time, wide, LEVEL, edges, [True, True, False, False, True]) == 5


def test_wide_needs_edges_and_a_judged_cycle():
    time = np.arange(0, 20e-9, STEP)
    wide = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        wide_errors(time, wide, LEVEL, [1e-9, 5e-9], [False, False, False])
    with pytest.raises(MeasurementError):
        wide_errors(time, wide, LEVEL, [1e-9, 5e-9], [None, None])
    with pytest.raises(MeasurementError):
        wide_errors(time, wide, LEVEL, [1e-9, 25e-9], [False, False])


def test_waveform_file_with_known_pulses():
    data = read_wrdata(CASES / "pfd_lagging.txt")
    edges = 1e-9 + PERIOD * np.arange(3)
    nets = net_widths(data["time"], data["v(up)"], data["v(dn)"], LEVEL, edges)
    assert nets == pytest.approx([20e-12], abs=0.5e-12)


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "pfd_garbled.txt")
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "pfd_missing.txt")


def test_mismatched_arrays_fail():
    with pytest.raises(MeasurementError):
        pulses([0, 1e-9, 2e-9], [0, 0.7], LEVEL)
    with pytest.raises(MeasurementError):
        pulses([0, 1e-9], [0, np.nan], LEVEL)


def supply_current(charges, edges, leak=1e-6, width=40e-12):
    """Leakage plus a triangular charge pulse after each rising and each falling edge."""
    time = np.arange(0, edges[-1] + PERIOD, STEP)
    current = np.full_like(time, leak)
    for (rising, falling), edge in zip(charges, edges):
        for charge, start in ((rising, edge + 10e-12), (falling, edge + PERIOD / 2 + 10e-12)):
            current += 2 * charge / width * np.clip(1 - np.abs(time - start - width / 2) / (width / 2), 0, None)
    return time, current


def test_cycle_power_known_answer():
    print("checking detector supply power")
    edges = 1e-9 + PERIOD * np.arange(5)
    charges = [(90e-15, 90e-15), (10e-15, 4e-15), (30e-15, 6e-15), (90e-15, 90e-15), (90e-15, 90e-15)]
    time, current = supply_current(charges, edges)
    expected = VDD * (1e-6 + (10e-15 + 4e-15 + 30e-15 + 6e-15) / 2 / PERIOD)
    assert cycle_power(time, current, VDD, edges, [1, 2]) == pytest.approx(expected, rel=1e-6)
    assert cycle_power(time, current, VDD, edges, [2]) == pytest.approx(VDD * (1e-6 + 36e-15 / PERIOD), rel=1e-6)


def test_cycle_power_counts_the_falling_edge():
    edges = 1e-9 + PERIOD * np.arange(3)
    time, current = supply_current([(0, 0), (0, 20e-15), (0, 0)], edges, leak=0)
    assert cycle_power(time, current, VDD, edges, [1]) == pytest.approx(VDD * 20e-15 / PERIOD, rel=1e-6)


def test_cycle_power_bad_input_fails():
    edges = 1e-9 + PERIOD * np.arange(3)
    time, current = supply_current([(10e-15, 10e-15)] * 3, edges)
    with pytest.raises(MeasurementError):
        cycle_power(time, -current, VDD, edges, [1])
    with pytest.raises(MeasurementError):
        cycle_power(time, current, VDD, edges, [])
    with pytest.raises(MeasurementError):
        cycle_power(time, current, VDD, edges, [3])
    with pytest.raises(MeasurementError):
        cycle_power(time, current[:-1], VDD, edges, [1])
    with pytest.raises(MeasurementError):
        cycle_power(time, current, VDD, edges + [0, 0, 9e-9], [2])

