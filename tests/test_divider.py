"""Divider count tests."""

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bustar import divider, loop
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


def test_mod_applies_to_the_period_it_starts():
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    ratios = [9 + bit for bit in bits[:-1]]
    inputs, outputs = divided(ratios)
    time, level = mod_wave(outputs, bits)
    errors, seen, wanted = divider.ratio_errors(9, inputs, outputs, time, level, 0.35, 5)
    assert errors == 0
    assert list(seen) == [10, 9, 10, 10, 9, 10, 9]


def test_mod_taken_a_period_late_is_counted():
    bits = [1, 0, 1, 1, 0, 1, 0, 0]
    ratios = [9] + [9 + bit for bit in bits[:-2]]
    inputs, outputs = divided(ratios)
    time, level = mod_wave(outputs, bits)
    errors, _, _ = divider.ratio_errors(9, inputs, outputs, time, level, 0.35, 5)
    assert errors == 6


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
        divider.ratio_errors(9, inputs, outputs, time, level, 0.35, 4)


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
    assert list(seen) == [10, 9, 10, 10, 9, 10, 9, 10]


def test_known_waveform_with_a_swapped_edge_or_sign():
    data = read_wrdata(CASES / "div_n9_known.txt")
    inputs = crossings(data["time"], data["v(in)"], 0.35, "rise")
    falling = crossings(data["time"], data["v(out)"], 0.35, "fall")
    assert divider.first_edge_count(inputs, falling, 0.0) == 10
    outputs = crossings(data["time"], data["v(out)"], 0.35, "rise")
    errors, _, _ = divider.ratio_errors(9, inputs, outputs, data["time"], 0.7 - data["v(mod)"], 0.35, 6)
    assert errors == 8


def test_garbled_case_file_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "div_garbled.txt")


def carries(fraction, count, preset=8):
    """Carries of a first-order accumulator of modulus 16."""
    out, total = [], preset
    for _ in range(count):
        total += fraction
        out.append(total >> 4)
        total &= 15
    return out


def test_every_window_of_the_pattern_holds_the_fraction():
    counts = [9 + bit for bit in carries(10, 24)]
    runs = loop.long_cycles(counts, 9)
    assert len(runs) == 9 and list(runs) == [10] * 9
    assert loop.window_errors(counts, 9, 10) == 0


def test_a_carry_lost_after_release_shows_in_the_first_window():
    counts = [9] + [9 + bit for bit in carries(10, 23)]
    runs = loop.long_cycles(counts, 9)
    assert runs[0] == 9 and list(runs[1:]) == [10] * 8
    assert loop.window_errors(counts, 9, 10) == 1


def test_extra_long_period_first_or_last():
    for place in (0, 15):
        counts = [9] * 16
        counts[place] = 10
        assert list(loop.long_cycles(counts, 9)) == [1]
        assert loop.window_errors(counts, 9, 10) == 1
        assert loop.window_errors(counts, 9, 1) == 0


def test_a_period_of_neither_ratio_fails_its_windows():
    counts = [9 + bit for bit in carries(10, 20)]
    counts[17] = 11
    runs = loop.long_cycles(counts, 9)
    assert list(runs[:2]) == [10, 10] and list(runs[2:]) == [-1, -1, -1]
    assert loop.window_errors(counts, 9, 10) == 3


def test_too_few_or_garbled_periods_fail():
    with pytest.raises(MeasurementError):
        loop.long_cycles([9, 10] * 7, 9)
    with pytest.raises(MeasurementError):
        loop.long_cycles([[9] * 16, [10] * 16], 9)


def carry_wave(edges, delays, levels):
    """Carry stepping to levels[k] delays[k] after fdiv edge k, with 10 ps edges."""
    time, value = [0.0], [0.0]
    for edge, delay, level in zip(edges, delays, levels):
        time += [edge + delay - 5e-12, edge + delay + 5e-12]
        value += [value[-1], 0.7 * level]
    time.append(edges[-1] + 1e-9)
    value.append(value[-1])
    return np.array(time), np.array(value)


def test_carry_delays_of_a_known_wave():
    edges = 4e-9 * np.arange(1, 7)
    time, carry = carry_wave(edges, [40e-12, 60e-12, 50e-12, 45e-12, 70e-12], [1, 0, 1, 1, 0])
    delays = divider.carry_delays(time, edges, carry, 0.35)
    assert np.allclose(delays, [40e-12, 60e-12, 50e-12, 70e-12])


def test_latest_carry_in_either_place():
    edges = 4e-9 * np.arange(1, 5)
    for order in ([30e-12, 90e-12, 30e-12], [90e-12, 30e-12, 30e-12]):
        time, carry = carry_wave(edges, order, [1, 0, 1])
        assert divider.carry_delays(time, edges, carry, 0.35).max() == pytest.approx(90e-12)


def test_a_carry_that_never_changes_fails():
    edges = 4e-9 * np.arange(1, 5)
    with pytest.raises(MeasurementError):
        divider.carry_delays(np.array([0.0, 20e-9]), edges, np.array([0.0, 0.0]), 0.35)
    with pytest.raises(MeasurementError):
        divider.carry_delays(np.array([0.0, 20e-9]), edges, np.array([0.0]), 0.35)


# Behavioural divider over every change of N

MODEL = Path(__file__).resolve().parents[1] / "model/div_model.v"
MODEL_BENCH = Path(__file__).parent / "div_model_tb.v"
CHANGES = 2 * 8 * sum(range(6, 14)) + 8 * 8


def model_bench(model, folder):
    """Run the ratio-change bench around one divider model in Icarus; its summary and missed cases."""
    image = folder / "div_model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(MODEL_BENCH), str(model)],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stderr.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    summary = re.findall(r"^div_model_tb: (\d+) cases, (\d+) failures$", ran.stdout, re.M)
    if ran.returncode != 0 or len(summary) != 1:
        raise MeasurementError(f"the model bench gave no summary, exit code {ran.returncode}")
    misses = re.findall(r"^miss: mod (\d), N (\d+) to (\d+) after (\d+) edges, (.*)$", ran.stdout, re.M)
    cases, failures = (int(value) for value in summary[0])
    if failures != len(misses):
        raise MeasurementError(f"{failures} failures counted, {len(misses)} listed")
    return cases, misses


def test_model_keeps_every_period_over_every_change(tmp_path):
    cases, misses = model_bench(MODEL, tmp_path)
    print(f"test_divider: model over {cases} changes of N, {len(misses)} missed")
    assert cases == CHANGES
    assert misses == []


def test_model_bench_finds_the_hang_of_the_old_model(tmp_path):
    cases, misses = model_bench(CASES / "div_model_hang.v", tmp_path)
    print(f"test_divider: old model over {cases} changes of N, {len(misses)} missed")
    assert cases == CHANGES
    # A hung output rises at most once after the change, so it stops by input edge 24
    hung = {(int(old), int(new), int(at)) for carry, old, new, at, rest in misses
            if rest.startswith("rises at") and int(rest.split()[-1]) <= 24}
    assert hung == {(6, new, at) for new in (12, 13) for at in range(6)}


def test_model_bench_finds_the_late_take_of_the_cycle_end_model(tmp_path):
    cases, misses = model_bench(CASES / "div_model_cycle_end.v", tmp_path)
    print(f"test_divider: cycle-end model over {cases} changes of N, {len(misses)} missed")
    assert cases == CHANGES
    # Only a write before the first input edge of a cycle tells the two rules apart
    late = {(int(carry), int(old), int(new)) for carry, old, new, at, _ in misses if at == "0"}
    assert len(misses) == len(late) == 2 * 8 * 7
    assert late == {(carry, old, new) for carry in (0, 1) for old in range(6, 14) for new in range(6, 14)
                    if new != old}


def test_model_bench_without_a_model_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model_bench(tmp_path / "absent.v", tmp_path)
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module div_model(pins, out);\n   input wire [6:0] pins;\n   always begin\nendmodule\n")
    with pytest.raises(MeasurementError):
        model_bench(garbled, tmp_path)


# Hand-over of N between the ends of the range

def n_waves(outputs, ratios, delay=150e-12):
    """Bit waveforms of N, ratios[k] written delay after output edge k, 10 ps edges."""
    time = [0.0]
    levels = [[0.7 * (ratios[0] >> bit & 1)] for bit in range(4)]
    for edge, ratio in zip(outputs[1:], ratios[1:]):
        time += [edge + delay - 5e-12, edge + delay + 5e-12]
        for bit in range(4):
            levels[bit] += [levels[bit][-1], 0.7 * (ratio >> bit & 1)]
    time.append(outputs[-1] + 1e-9)
    for bit in range(4):
        levels[bit].append(levels[bit][-1])
    return np.array(time), [np.array(level) for level in levels]


def handover_case(ratios, carries, written=None):
    """Edges of a divider taking ratios plus carries, the N of each period written just after its first edge.

    The output stays high for one input period, 250 ps, after each rising edge.
    """
    inputs, outputs = divided([ratio + carry for ratio, carry in zip(ratios, carries)])
    n_time, n_bits = n_waves(outputs, written or ratios)
    mod_time, mod = mod_wave(outputs, carries + [0])
    time = np.union1d(n_time, mod_time)
    return (inputs, outputs, outputs + INPUT, time, [np.interp(time, n_time, bit) for bit in n_bits],
            np.interp(time, mod_time, mod))


def test_handover_of_known_ratios():
    ratios, carries = [6, 6, 12, 12, 6, 6], [0, 0, 1, 1, 0, 0]
    inputs, outputs, falls, time, bits, mod = handover_case(ratios, carries)
    assert list(divider.ratio_at_edges(outputs, falls, time, bits, 0.35)) == ratios
    errors, seen, wanted = divider.handover_errors(inputs, outputs, falls, time, bits, mod, 0.35, 6)
    assert errors == 0
    assert list(seen) == [6, 6, 13, 13, 6, 6] and list(wanted) == list(seen)


def test_a_mixed_word_or_a_late_ratio_is_counted():
    ratios, carries = [6, 6, 12, 12, 6, 6], [0, 0, 1, 1, 0, 0]
    inputs, outputs, falls, time, bits, mod = handover_case([6, 6, 8, 12, 6, 6], carries, ratios)
    errors, seen, _ = divider.handover_errors(inputs, outputs, falls, time, bits, mod, 0.35, 6)
    assert errors == 1 and seen[2] == 9
    inputs, outputs, falls, time, bits, mod = handover_case([6, 6, 6, 12, 12, 6], carries, ratios)
    errors, seen, _ = divider.handover_errors(inputs, outputs, falls, time, bits, mod, 0.35, 6)
    assert errors == 2 and list(seen) == [6, 6, 7, 13, 12, 6]


def test_n_read_at_the_rising_edge_is_a_period_early():
    ratios = [6, 6, 12, 12, 6, 6]
    _, outputs, falls, time, bits, _ = handover_case(ratios, [0] * 6)
    assert list(divider.ratio_at_edges(outputs, outputs + 1e-12, time, bits, 0.35)) == [6, 6, 6, 12, 12, 6]


def test_bits_in_the_wrong_order_read_another_ratio():
    ratios = [6, 6, 12, 12, 6, 6]
    _, outputs, falls, time, bits, _ = handover_case(ratios, [0] * 6)
    assert list(divider.ratio_at_edges(outputs, falls, time, bits[::-1], 0.35)) == [6, 6, 3, 3, 6, 6]


def test_writes_while_high_pass_and_after_the_fall_fail():
    _, outputs, falls, time, bits, _ = handover_case([6, 6, 12, 12, 6, 6], [0] * 6)
    changes = divider.write_places(time, bits, outputs, falls, 0.35)
    assert len(changes) == 4
    with pytest.raises(MeasurementError):
        divider.write_places(time, bits, outputs, outputs + 100e-12, 0.35)


def test_a_period_without_one_fall_fails():
    inputs, outputs, falls, time, bits, mod = handover_case([6, 6, 12, 12, 6, 6], [0] * 6)
    with pytest.raises(MeasurementError):
        divider.handover_errors(inputs, outputs, np.delete(falls, 2), time, bits, mod, 0.35, 6)


def test_n_between_levels_or_short_fails():
    inputs, outputs, falls, time, bits, mod = handover_case([6, 6, 12, 12, 6, 6], [0] * 6)
    with pytest.raises(MeasurementError):
        divider.handover_errors(inputs, outputs, falls, time, bits[:3], mod, 0.35, 6)
    bits[1] = np.full_like(bits[1], 0.35)
    with pytest.raises(MeasurementError):
        divider.handover_errors(inputs, outputs, falls, time, bits, mod, 0.35, 6)
    inputs, outputs, falls, time, bits, mod = handover_case([6, 6, 12, 12, 6, 6], [0] * 6)
    with pytest.raises(MeasurementError):
        divider.handover_errors(inputs, outputs, falls, time, bits, mod, 0.35, 7)
