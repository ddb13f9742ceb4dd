import numpy as np
import pytest

from bustar.loop import (average_power, correction, cycle_counts, phase_errors, phase_residual,
                         window_errors)
from bustar.waves import MeasurementError

REF = 250e6
N, F = 9, 10


def modulator(fraction, cycles, start=8):
    accumulator, carries = start, []
    for _ in range(cycles):
        accumulator += fraction
        carries.append(1 if accumulator >= 16 else 0)
        accumulator %= 16
    return np.array(carries)


def locked_edges(cycles, lag, fraction=F, drift=0.0):
    """Oscillator and divider edges of a loop whose error starts at lag and decays by drift a cycle."""
    vco_period = 1 / (REF * (N + fraction / 16))
    carries = modulator(fraction, cycles)
    vco, fdiv, time = [], [], lag
    ref = np.arange(cycles + 2) / REF
    for cycle, carry in enumerate(carries):
        fdiv.append(time)
        period = vco_period * (1 - drift) if cycle < cycles else vco_period
        for _ in range(N + carry):
            vco.append(time)
            time += period
    fdiv.append(time)
    vco.append(time)
    return ref, np.array(vco), np.array(fdiv), carries


def test_counts_follow_the_modulator():
    _, vco, fdiv, carries = locked_edges(32, 200e-12)
    counts = cycle_counts(vco, fdiv)
    assert list(counts) == list(N + carries)
    assert window_errors(counts, N, F) == 0


def test_one_wrong_period_spoils_every_window_through_it():
    _, vco, fdiv, carries = locked_edges(32, 0.0)
    counts = cycle_counts(vco, fdiv)
    counts[20] += 1
    assert window_errors(counts, N, F) == 12


def test_wrong_fraction_is_counted():
    _, vco, fdiv, _ = locked_edges(32, 0.0, fraction=9)
    assert window_errors(cycle_counts(vco, fdiv), N, F) == 17


def test_locked_loop_has_flat_residual():
    ref, vco, fdiv, _ = locked_edges(40, 200e-12)
    errors = phase_errors(ref, fdiv, 1 / REF)
    residual = phase_residual(errors, cycle_counts(vco, fdiv), N, F, REF)
    # from preset 8 at F = 10 the pattern's mean lies 1/16 of a period above the first edge
    vco_period = 1 / (REF * (N + F / 16))
    assert np.allclose(residual, 200e-12 + vco_period / 16, atol=1e-15)
    assert correction(residual) == pytest.approx(0.0, abs=1e-15)


def test_correction_sign_and_size():
    # a fast oscillator pulls a lagging divider back toward the reference
    ref, vco, fdiv, _ = locked_edges(40, 200e-12, drift=0.001)
    residual = phase_residual(phase_errors(ref, fdiv, 1 / REF), cycle_counts(vco, fdiv), N, F, REF)
    expected = 200e-12 + 1 / (REF * (N + F / 16)) / 16 - residual[-8:].mean()
    assert correction(residual) == pytest.approx(expected)
    assert correction(residual) > 100e-12
    # the same pull on a leading divider moves it away from lock
    ref, vco, fdiv, _ = locked_edges(40, -200e-12, drift=0.001)
    residual = phase_residual(phase_errors(ref, fdiv, 1 / REF), cycle_counts(vco, fdiv), N, F, REF)
    assert correction(residual) < -100e-12


def test_phase_error_pairs_with_nearest_reference():
    ref = np.arange(10) * 4e-9
    errors = phase_errors(ref, ref[3:] + 150e-12, 4e-9)
    assert np.allclose(errors, 150e-12)
    errors = phase_errors(ref, ref[3:] - 150e-12, 4e-9)
    assert np.allclose(errors, -150e-12)


def test_edges_that_do_not_span_fail():
    with pytest.raises(MeasurementError):
        cycle_counts([1e-9, 2e-9], [0.5e-9, 1.5e-9])
    with pytest.raises(MeasurementError):
        cycle_counts([1e-9], [1e-9])
    with pytest.raises(MeasurementError):
        window_errors([9] * 10, N, F)
    with pytest.raises(MeasurementError):
        phase_errors(np.arange(3) * 4e-9, [], 4e-9)


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert average_power(time, current, 0.7, 0, 10e-9) == pytest.approx(1.4e-3, rel=1e-2)
    assert average_power(time, current, 0.7, 6e-9, 10e-9) == pytest.approx(2.1e-3, rel=1e-6)
    with pytest.raises(MeasurementError):
        average_power(time, current, 0.7, 20e-9, 30e-9)
