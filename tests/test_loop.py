import numpy as np
import pytest

from bustar.loop import (average_power, correction, cycle_counts, drift_at_edges, drift_removed, phase_errors,
                         phase_residual, ring_drift, settled_drift, window_errors)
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


def slow_start_ring(count, period, lag, settle):
    """Edges of a ring that starts slow and loses lag seconds in all, decaying over settle edges."""
    steps = period + lag * (1 - np.exp(-1 / settle)) * np.exp(-np.arange(count) / settle)
    return np.concatenate(([0.0], np.cumsum(steps)))


def test_ring_drift_of_a_slow_start():
    period = 416e-12
    edges = slow_start_ring(120, period, 70e-12, 5)
    times, drift = ring_drift(edges, 0.0, 60 * period)
    assert drift[0] == 0
    assert drift[-1] == pytest.approx(70e-12, abs=1e-12)
    assert drift[5] == pytest.approx(70e-12 * (1 - np.exp(-1)), abs=1e-12)


def test_fast_start_drifts_negative():
    edges = slow_start_ring(120, 416e-12, -30e-12, 5)
    assert ring_drift(edges, 0.0, 60 * 416e-12)[1][-1] == pytest.approx(-30e-12, abs=1e-12)


def test_drift_is_taken_from_the_first_divider_edge_on():
    times = np.array([0.0, 1e-9, 2e-9, 3e-9])
    drift = np.array([0.0, 40e-12, 60e-12, 70e-12])
    fdiv = np.array([1e-9, 3e-9, 5e-9])
    residual = np.array([200e-12, 150e-12, 120e-12])
    out = drift_removed(residual, fdiv, times, drift)
    assert list(np.round(out * 1e12, 6)) == [200.0, 120.0, 90.0]


def test_drift_at_edges_starts_at_zero_and_holds_its_last_value():
    times = np.array([0.0, 1e-9, 2e-9, 3e-9])
    drift = np.array([0.0, 40e-12, 60e-12, 70e-12])
    lag = drift_at_edges([1e-9, 1.5e-9, 3e-9, 9e-9], times, drift)
    assert list(np.round(lag * 1e12, 6)) == [0.0, 10.0, 30.0, 30.0]
    assert list(np.round(drift_at_edges([1e-9, 3e-9], times, -drift) * 1e12, 6)) == [0.0, -30.0]
    with pytest.raises(MeasurementError):
        drift_at_edges([], times, drift)
    with pytest.raises(MeasurementError):
        drift_at_edges([0.5e-9, 1e-9], times[1:], drift[1:])


def test_drift_run_must_cover_the_first_edge():
    with pytest.raises(MeasurementError):
        drift_removed([1e-12, 2e-12], [0.5e-9, 1e-9], np.array([1e-9, 2e-9]), np.array([0.0, 1e-12]))
    with pytest.raises(MeasurementError):
        ring_drift(np.arange(5) * 1e-10, 0.0, 0.2e-9)


def test_settled_drift_ignores_ripple_and_keeps_sign_free():
    time = np.linspace(0, 40e-9, 40001)
    ripple = 3e-3 * np.sin(2 * np.pi * time / 4e-9)
    assert settled_drift(time, 0.4 + ripple, 4e-9) == pytest.approx(0, abs=2e-5)
    ramp = 0.4 - 2e-3 * time / 40e-9
    assert settled_drift(time, ramp + ripple, 4e-9) == pytest.approx(1.9e-3, abs=1e-4)
    assert settled_drift(time, 0.4 + 2e-3 * time / 40e-9, 4e-9) == pytest.approx(1.9e-3, abs=1e-4)


def test_settled_drift_needs_a_whole_period():
    with pytest.raises(MeasurementError):
        settled_drift([0.0, 1e-9], [0.4, 0.4], 4e-9)
