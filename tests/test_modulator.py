"""Modulator measurement tests."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from bustar import modulator
from bustar.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
VDD = 0.7


def load_bench():
    spec = importlib.util.spec_from_file_location("modulator_bench", ROOT / "benches/modulator.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def test_ideal_sequence_from_preset():
    print("checking ideal carries from preset 8")
    assert modulator.ideal_carries(10, 8) == [1, 0, 1, 1, 0, 1, 0, 1]
    assert modulator.ideal_carries(1, 16) == [0] * 7 + [1] + [0] * 8
    assert modulator.ideal_carries(0, 16) == [0] * 16
    for fraction in range(16):
        assert sum(modulator.ideal_carries(fraction, 16)) == fraction


def test_fraction_out_of_range_fails():
    with pytest.raises(ValueError):
        modulator.ideal_carries(16, 4)


def test_count_error():
    print("checking count errors")
    good = modulator.ideal_carries(5, 32)
    assert not modulator.count_error(good, 5)
    assert modulator.count_error(good, 10)
    extra = list(good)
    extra[0] = 1 - extra[0]
    extra[16] = 1 - extra[16]
    assert modulator.count_error(extra, 5)
    drifting = good[:16] + good[17:32] + [good[0]]
    assert sum(drifting[16:]) == 5 and modulator.count_error(drifting, 5)
    with pytest.raises(MeasurementError):
        modulator.count_error(good[:31], 5)


def test_count_error_without_repeat():
    print("checking single counts")
    good = modulator.ideal_carries(5, 16)
    assert not modulator.count_error(good, 5, repeat=False)
    assert modulator.count_error(good, 6, repeat=False)
    assert modulator.count_error(modulator.ideal_carries(6, 16), 5, repeat=False)
    drifting = modulator.ideal_carries(5, 32)
    drifting = drifting[:16] + drifting[17:32] + [drifting[0]]
    assert not modulator.count_error(drifting, 5, repeat=False)
    with pytest.raises(MeasurementError):
        modulator.count_error(good[:15], 5, repeat=False)


def test_reset_cycles():
    print("checking reset cycles")
    ideal = modulator.ideal_carries(10, 32)
    assert modulator.reset_cycles(ideal, ideal) == 0
    first_wrong = [1 - ideal[0]] + ideal[1:]
    assert modulator.reset_cycles(first_wrong, ideal) == 1
    two_wrong = [1 - ideal[0], 1 - ideal[1]] + ideal[2:]
    assert modulator.reset_cycles(two_wrong, ideal) == 2
    late = [0] + ideal[:-1]
    assert modulator.reset_cycles(late, ideal) >= 30
    with pytest.raises(MeasurementError):
        modulator.reset_cycles(ideal[:-1], ideal)


def clock_and_carry(period, rise_delay, fall_delay, pattern, step=1e-12, ramp=10e-12):
    """Clock rising at k * period and a carry that follows a pattern with its own delays."""
    time = np.arange(0, period * (len(pattern) + 1), step)
    clock = VDD * (np.mod(time, period) < period / 2)
    carry = np.zeros_like(time)
    level = 0.0
    for cycle, bit in enumerate(pattern):
        edge = (cycle + 1) * period
        delay = rise_delay if bit > level else fall_delay
        change = edge + delay - ramp
        ramp_share = np.clip((time - change) / ramp, 0, 1)
        carry = np.where(time >= change, level * VDD + (bit - level) * VDD * ramp_share, carry)
        level = bit
    return time, clock, carry


def test_settle_takes_the_slower_edge_either_way():
    print("checking carry settling")
    period = 1 / 600e6
    pattern = [1, 0, 1, 1, 0]
    time, clock, carry = clock_and_carry(period, 60e-12, 90e-12, pattern)
    assert modulator.settle_times(time, clock, carry, VDD).max() == pytest.approx(90e-12, abs=2e-12)
    time, clock, carry = clock_and_carry(period, 90e-12, 60e-12, pattern)
    delays = modulator.settle_times(time, clock, carry, VDD)
    assert delays.max() == pytest.approx(90e-12, abs=2e-12)
    assert delays.min() == pytest.approx(60e-12, abs=2e-12)


def test_settle_skips_a_preset_by_reset():
    print("checking that a reset clear is not taken as settling")
    period = 1 / 600e6
    time, clock, carry = clock_and_carry(period, 60e-12, 60e-12, [1, 1, 0, 1])
    cleared = (time > 2.75 * period) & (time < 3 * period + 40e-12)
    carry = np.where(cleared, 0.0, carry)
    with_reset = modulator.settle_times(time, clock, carry, VDD, [2.75 * period - 1e-12])
    assert with_reset.max() == pytest.approx(60e-12, abs=2e-12)
    assert modulator.settle_times(time, clock, carry, VDD).max() > 0.7 * period


def test_settle_needs_a_carry_change():
    time, clock, carry = clock_and_carry(1 / 600e6, 60e-12, 60e-12, [0, 0, 0])
    with pytest.raises(MeasurementError):
        modulator.settle_times(time, clock, carry, VDD)


def test_sampling_rejects_a_level_between_rails():
    time = np.array([0.0, 1.0, 2.0])
    assert modulator.sample_bits(time, np.array([0.0, 0.7, 0.7]), [0.1, 1.5], VDD) == [0, 1]
    with pytest.raises(MeasurementError):
        modulator.sample_bits(time, np.array([0.0, 0.35, 0.35]), [1.5], VDD)
    with pytest.raises(MeasurementError):
        modulator.sample_bits(time, np.array([0.0, 0.7, 0.7]), [2.5], VDD)


def ideal_run(bench, path, late=False, stuck=None, mode="nominal"):
    """Waveform file of an ideal modulator driven as the bench drives it."""
    step = 5e-12
    period = bench.PERIOD
    segment = bench.SEGMENT[mode]
    stop = bench.START + segment * len(bench.ORDER) * period
    time = np.arange(0, stop, step)
    clock = VDD * (np.mod(time - bench.START, period) < period / 2) * (time >= bench.START)
    reset = np.zeros_like(time)
    carry = np.zeros_like(time)
    for index, fraction in enumerate(bench.ORDER):
        first = segment * index
        rise = bench.START + (first + bench.PHASE) * period
        reset[(time >= rise) & (time < rise + period)] = VDD
        bits = modulator.ideal_carries(fraction, segment - 2)
        if late:
            bits = [0] + bits[:-1]
        if stuck is not None and fraction == stuck:
            bits = [1] * len(bits)
        for cycle, bit in enumerate(bits):
            edge = bench.START + (first + 2 + cycle) * period + 50e-12
            carry[(time >= edge) & (time < edge + period)] = VDD * bit
    current = np.full_like(time, -10e-6)
    lines = [" time v(clk) v(rst) v(carry) i(vsdm)"]
    lines += [f"{a:.6e} {b:.4f} {c:.4f} {d:.4f} {e:.3e}" for a, b, c, d, e in zip(time, clock, reset, carry, current)]
    path.write_text("\n".join(lines) + "\n")


def test_bench_reads_an_ideal_modulator(tmp_path):
    print("measuring an ideal modulator's waveform")
    bench = load_bench()
    path = tmp_path / "ideal.txt"
    ideal_run(bench, path)
    errors, cycles, settle, power = bench.measure(path, VDD)
    assert (errors, cycles) == (0, 0)
    assert settle == pytest.approx(50e-12, abs=6e-12)
    assert power == pytest.approx(7e-6, rel=0.01)


def test_seed_runs_read_one_count(tmp_path):
    print("measuring a mismatch seed's short run")
    bench = load_bench()
    path = tmp_path / "seed.txt"
    ideal_run(bench, path, mode="seed")
    assert bench.measure(path, VDD, "seed")[:2] == (0, 0)
    ideal_run(bench, path, mode="seed", stuck=3)
    assert bench.measure(path, VDD, "seed")[0] == 1


def test_bench_sees_a_late_reset_and_a_stuck_carry(tmp_path):
    print("measuring a late and a stuck modulator")
    bench = load_bench()
    path = tmp_path / "late.txt"
    ideal_run(bench, path, late=True)
    errors, cycles, _, _ = bench.measure(path, VDD)
    assert cycles > 1 and errors > 0
    ideal_run(bench, path, stuck=3)
    errors, cycles, _, _ = bench.measure(path, VDD)
    assert errors == 1


def test_bench_fails_on_a_garbled_or_missing_file(tmp_path):
    bench = load_bench()
    with pytest.raises(MeasurementError):
        bench.measure(ROOT / "tests/cases/sdm_garbled.txt", VDD)
    with pytest.raises(MeasurementError):
        bench.measure(tmp_path / "none.txt", VDD)
