"""Divider count tests."""

from pathlib import Path

import numpy as np
import pytest

from bustar import divider
from bustar.waves import MeasurementError, crossings, read_wrdata

INPUT = 0.25e-9


def divided(ratios, delay=60e-12, lead=3):
    """Input edges and the output edges of a divider taking the given ratios in turn."""
    total = lead + sum(ratios) + 20
    inputs = INPUT * np.arange(1, total + 1)
    marks = lead + np.cumsum([0] + list(ratios))
    return inputs, inputs[marks - 1] + delay


def mod_wave(outputs, bits):
    """Mod changing 100 ps after each output edge, bits[k] held through period k."""
    time = [0.0]
    level = [0.7 * bits[0]]
    for edge, bit in zip(outputs, bits):
        time += [edge + 90e-12, edge + 110e-12]
        level += [level[-1], 0.7 * bit]
    time.append(outputs[-1] + 1e-9)
    level.append(level[-1])
    return np.array(time), np.array(level)


def test_counts_of_known_ratios():
    inputs, outputs = divided([9, 10, 9, 13, 6])
    assert list(divider.counts_per_period(inputs, outputs)) == [9, 10, 9, 13, 6]


def test_mod_applies_to_the_period_after_next():
    bits = [0, 1, 1, 0, 0, 1, 0, 0]
    ratios = [9] + [9 + bit for bit in bits[:-2]]
    inputs, outputs = divided(ratios)
    time, level = mod_wave(outputs, bits)
    errors, seen, wanted = divider.ratio_errors(9, inputs, outputs, time, level, 0.35, 5)
    assert errors == 0
    assert list(seen) == [9, 10, 10, 9, 9, 10]


def test_mod_taken_a_period_early_is_counted():
    bits = [0, 1, 1, 0, 0, 1, 0, 0]
    ratios = [9] + [9 + bit for bit in bits[1:-1]]
    inputs, outputs = divided(ratios)
    time, level = mod_wave(outputs, bits)
    errors, _, _ = divider.ratio_errors(9, inputs, outputs, time, level, 0.35, 5)
    assert errors == 4


def test_one_wrong_period_in_either_place():
    for ratios in ([8, 8, 16, 8, 8, 8, 8, 8], [8, 8, 8, 8, 8, 8, 8, 4]):
        inputs, outputs = divided(ratios)
        time, level = mod_wave(outputs, [0] * len(outputs))
        errors, _, _ = divider.ratio_errors(8, inputs, outputs, time, level, 0.35, 5)
        assert errors == 1


def test_first_edge_after_release():
    inputs, outputs = divided([9, 9, 9], lead=9)
    assert divider.first_edge_count(inputs, outputs, 0.1e-9) == 9
    assert divider.first_edge_count(inputs, outputs, inputs[2] + 1e-12) == 6


def test_falling_edges_give_a_different_count():
    time = np.arange(0, 20e-9, 1e-12)
    clock = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * time + 0.1))
    out = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 0.25e9 * time - 1.0))
    rise = crossings(time, clock, 0.35, "rise")
    fall = crossings(time, out, 0.35, "fall")
    good = divider.first_edge_count(rise, crossings(time, out, 0.35, "rise"), 0.0)
    assert good != divider.first_edge_count(rise, fall, 0.0)


def test_too_few_periods_fail():
    inputs, outputs = divided([9, 9, 9])
    time, level = mod_wave(outputs, [0, 0, 0, 0])
    with pytest.raises(MeasurementError):
        divider.ratio_errors(9, inputs, outputs, time, level, 0.35, 6)


def test_no_output_edges_fail():
    with pytest.raises(MeasurementError):
        divider.counts_per_period(INPUT * np.arange(10), [1e-9])
    with pytest.raises(MeasurementError):
        divider.first_edge_count(INPUT * np.arange(10), [], 0.0)


def test_unordered_or_short_input_fails():
    inputs, outputs = divided([9, 9])
    with pytest.raises(MeasurementError):
        divider.counts_per_period(inputs[::-1], outputs)
    with pytest.raises(MeasurementError):
        divider.counts_per_period(inputs[:5], outputs)


def test_mod_between_levels_fails():
    inputs, outputs = divided([9] * 8)
    time = np.array([0.0, outputs[-1] + 1e-9])
    with pytest.raises(MeasurementError):
        divider.ratio_errors(9, inputs, outputs, time, np.array([0.35, 0.35]), 0.35, 5)


def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent.txt")
    case = tmp_path / "garbled.txt"
    case.write_text(" time v(in0) v(out0)\n0 0 0\n1e-12 0.7\n2e-12 x 0.7\n")
    with pytest.raises(MeasurementError):
        read_wrdata(case)


CASES = Path(__file__).parent / "cases"


def test_known_waveform_file():
    data = read_wrdata(CASES / "div_n9_known.txt")
    inputs = crossings(data["time"], data["v(in)"], 0.35, "rise")
    outputs = crossings(data["time"], data["v(out)"], 0.35, "rise")
    assert divider.first_edge_count(inputs, outputs, 0.0) == 9
    errors, seen, _ = divider.ratio_errors(9, inputs, outputs, data["time"], data["v(mod)"], 0.35, 6)
    assert errors == 0
    assert list(seen) == [10, 10, 9, 9, 10, 10, 9]


def test_known_waveform_with_a_swapped_edge_or_sign():
    data = read_wrdata(CASES / "div_n9_known.txt")
    inputs = crossings(data["time"], data["v(in)"], 0.35, "rise")
    falling = crossings(data["time"], data["v(out)"], 0.35, "fall")
    assert divider.first_edge_count(inputs, falling, 0.0) == 11
    outputs = crossings(data["time"], data["v(out)"], 0.35, "rise")
    errors, _, _ = divider.ratio_errors(9, inputs, outputs, data["time"], 0.7 - data["v(mod)"], 0.35, 6)
    assert errors == 7


def test_garbled_case_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "div_garbled.txt")
