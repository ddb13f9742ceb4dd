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
    good = modulator.ideal_carries(5, 16)
    assert not modulator.count_error(good, 5, [8, 8])
    assert modulator.count_error(good, 6, [8, 8])
    assert modulator.count_error(modulator.ideal_carries(6, 16), 5, [8, 8])
    extra = list(good)
    extra[0] = 1 - extra[0]
    assert modulator.count_error(extra, 5, [8, 8])
    with pytest.raises(MeasurementError):
        modulator.count_error(good[:15], 5, [8, 8])


def test_count_error_needs_the_accumulator_back_at_its_start():
    print("checking that the accumulator must come back")
    good = modulator.ideal_carries(5, 16)
    assert not modulator.count_error(good, 5, [3, 3])
    assert modulator.count_error(good, 5, [8, 9])
    assert modulator.count_error(good, 5, [9, 8])
    with pytest.raises(MeasurementError):
        modulator.count_error(good, 5, [8])
    with pytest.raises(MeasurementError):
        modulator.count_error(good, 5, [])


def test_sampled_words_put_bit_0_lowest():
    print("checking accumulator words")
    time = np.array([0.0, 1.0, 2.0, 3.0])
    low, high = np.zeros(4), np.full(4, VDD)
    assert modulator.sample_words(time, [high, low, low, low], [0.5, 2.5], VDD) == [1, 1]
    assert modulator.sample_words(time, [low, low, low, high], [0.5], VDD) == [8]
    rising = np.array([0.0, 0.0, VDD, VDD])
    assert modulator.sample_words(time, [rising, high, low, rising], [0.5, 2.5], VDD) == [2, 11]
    with pytest.raises(MeasurementError):
        modulator.sample_words(time, [np.full(4, 0.5 * VDD), low, low, low], [0.5], VDD)
    with pytest.raises(MeasurementError):
        modulator.sample_words(time, [], [0.5], VDD)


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


def ideal_run(bench, path, mode="nominal", late=False, stuck=None, drift=None, columns=None):
    """Waveform file of an ideal modulator driven as the bench drives it."""
    period = bench.PERIOD
    stop = bench.stop_time(mode)
    segment = bench.SEGMENT[mode]
    phase, width = bench.RESET[mode]
    first_edge = int(phase + width) + 1

    # Place two points 1 ps apart around every clock, reset and carry edge
    halves = bench.START + period / 2 * np.arange(int((stop - bench.START) / (period / 2)) + 1)
    resets = bench.START + (segment * np.arange(len(bench.ORDER)) + phase) * period
    events = np.concatenate([halves, halves + 50e-12, resets, resets + width * period, resets + 20e-12])
    time = np.unique(np.concatenate([np.arange(0, stop, 25e-12), events - 0.5e-12, events + 0.5e-12]))
    time = time[(time >= 0) & (time < stop)]
    clock = VDD * (np.mod(time - bench.START, period) < period / 2) * (time >= bench.START)
    reset = np.zeros_like(time)
    carry = np.zeros_like(time)
    accumulator = np.full_like(time, modulator.PRESET)
    for index, fraction in enumerate(bench.ORDER):
        first = segment * index
        rise = bench.START + (first + phase) * period
        reset[(time >= rise) & (time < rise + width * period)] = VDD
        accumulator[time >= rise + 20e-12] = modulator.PRESET
        bits = modulator.ideal_carries(fraction, bench.OBSERVED)
        if late:
            bits = [0] + bits[:-1]
        if stuck is not None and fraction == stuck:
            bits = [1] * len(bits)
        for cycle, bit in enumerate(bits):
            edge = bench.START + (first + first_edge + cycle) * period + 50e-12
            carry[(time >= edge) & (time < edge + period)] = VDD * bit
            word = (modulator.PRESET + (cycle + 1) * fraction) % 16
            if drift is not None and fraction == drift and cycle == len(bits) - 1:
                word = (word + 1) % 16
            accumulator[time >= edge] = word
    current = np.full_like(time, -10e-6)
    waves = {"v(clk)": clock, "v(rst)": reset, "v(carry)": carry, "i(vsdm)": current}
    for bit in range(4):
        waves[f"v(xdut.q{bit})"] = VDD * ((accumulator.astype(int) >> bit) & 1)
    names = columns or list(waves)
    lines = [" time " + " ".join(names)]
    lines += [f"{moment:.6e} " + " ".join(f"{waves[name][row]:.4g}" for name in names)
              for row, moment in enumerate(time)]
    path.write_text("\n".join(lines) + "\n")


def test_bench_reads_an_ideal_modulator(tmp_path):
    print("measuring an ideal modulator's waveform")
    bench = load_bench()
    path = tmp_path / "ideal.txt"
    ideal_run(bench, path)
    errors, cycles, settle, power = bench.measure(path, VDD)
    assert (errors, cycles) == (0, 0)
    assert settle == pytest.approx(50e-12, abs=2e-12)
    assert power == pytest.approx(7e-6, rel=0.01)


def test_seed_runs_spend_no_edge_on_the_reset(tmp_path):
    print("measuring a mismatch seed's run")
    bench = load_bench()
    assert bench.SEGMENT["seed"] == bench.OBSERVED
    path = tmp_path / "seed.txt"
    ideal_run(bench, path, mode="seed")
    errors, cycles, settle, _ = bench.measure(path, VDD)
    assert (errors, cycles) == (0, 0)
    assert settle == pytest.approx(50e-12, abs=2e-12)
    ideal_run(bench, path, mode="seed", stuck=3)
    assert bench.measure(path, VDD)[0] == 1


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


def test_bench_sees_an_accumulator_that_does_not_come_back(tmp_path):
    print("measuring a modulator whose accumulator drifts")
    bench = load_bench()
    path = tmp_path / "drift.txt"
    ideal_run(bench, path, drift=7)
    errors, cycles, _, _ = bench.measure(path, VDD)
    assert (errors, cycles) == (1, 0)


def test_bench_fails_on_a_garbled_or_missing_file(tmp_path):
    bench = load_bench()
    with pytest.raises(MeasurementError):
        bench.measure(ROOT / "tests/cases/sdm_garbled.txt", VDD)
    with pytest.raises(MeasurementError):
        bench.measure(tmp_path / "none.txt", VDD)
    path = tmp_path / "short.txt"
    ideal_run(bench, path, columns=["v(clk)", "v(rst)", "v(carry)", "i(vsdm)"])
    with pytest.raises(MeasurementError):
        bench.measure(path, VDD)
