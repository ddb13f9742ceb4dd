"""Supply-induced time error"""

import numpy as np
import pytest

from bustar.ripple import paired_error, period_jitter_pp, spur_dbc, supply_tie_pp, tone_amplitude
from bustar.waves import MeasurementError

PERIOD = 1 / 2.4e9


def quiet_edges(count=120, pattern=5e-12):
    """Ideal edges carrying a reference-rate pattern that is not supply-induced."""
    edges = np.arange(count) * PERIOD + 1e-9
    return edges + pattern * np.sin(2 * np.pi * 250e6 * edges)


def test_known_sine_gives_twice_its_amplitude():
    quiet = quiet_edges()
    # A cosine over whole periods of the window is untouched by the straight-line fit
    rippled = quiet + 4e-12 * np.cos(2 * np.pi * 100e6 * (quiet - 5e-9))
    assert supply_tie_pp(rippled, quiet, 5e-9, 45e-9) == pytest.approx(8e-12, rel=0.03)


def test_quiet_pattern_cancels_but_scales_with_ripple():
    quiet = quiet_edges(pattern=20e-12)
    small = quiet + 2e-12 * np.sin(2 * np.pi * 100e6 * quiet)
    large = quiet + 4e-12 * np.sin(2 * np.pi * 100e6 * quiet)
    assert supply_tie_pp(large, quiet, 5e-9, 45e-9) == pytest.approx(2 * supply_tie_pp(small, quiet, 5e-9, 45e-9),
                                                                       rel=0.02)


def test_difference_has_the_sign_of_the_delay():
    quiet = quiet_edges()
    times, difference = paired_error(quiet + 3e-12, quiet, 5e-9, 45e-9)
    assert np.all(difference > 0)
    times, difference = paired_error(quiet, quiet + 3e-12, 5e-9, 45e-9)
    assert np.all(difference < 0)


def test_mean_frequency_shift_is_taken_out():
    quiet = quiet_edges()
    rippled = quiet * (1 + 1e-4)
    assert supply_tie_pp(rippled, quiet, 5e-9, 45e-9) < 1e-14


def test_slipped_cycle_fails():
    quiet = quiet_edges()
    with pytest.raises(MeasurementError):
        supply_tie_pp(quiet[1:], quiet, 5e-9, 45e-9)


def test_garbled_and_short_inputs_fail():
    quiet = quiet_edges()
    garbled = quiet.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError):
        supply_tie_pp(garbled, quiet, 5e-9, 45e-9)
    with pytest.raises(MeasurementError):
        supply_tie_pp(quiet[::-1], quiet, 5e-9, 45e-9)
    with pytest.raises(MeasurementError):
        supply_tie_pp(quiet, quiet, 40e-9, 41e-9)
    with pytest.raises(MeasurementError):
        supply_tie_pp([], quiet, 5e-9, 45e-9)


def tone_edges(amplitude, count=160, period=PERIOD, phase=0.3):
    edges = np.arange(count) * period + 1e-9
    return edges + amplitude * np.sin(2 * np.pi * 250e6 * edges + phase)


def test_known_tone_gives_its_amplitude_and_spur():
    print("fitting a 5.24 ps tone at 250 MHz on a 2.42 GHz clock")
    edges = tone_edges(5.24e-12, period=1 / 2.42e9)
    assert tone_amplitude(edges, 5e-9, 60e-9, 250e6) == pytest.approx(5.24e-12, rel=0.01)
    # 2 pi x 2.42 GHz x 5.24 ps of deviation is about 0.0797 rad
    assert spur_dbc(edges, 5e-9, 60e-9, 250e6) == pytest.approx(-28.0, abs=0.1)


def test_twice_the_tone_is_six_db_up():
    small = spur_dbc(tone_edges(1e-12), 5e-9, 60e-9, 250e6)
    large = spur_dbc(tone_edges(2e-12), 5e-9, 60e-9, 250e6)
    assert large - small == pytest.approx(6.02, abs=0.05)
    assert tone_amplitude(tone_edges(2e-12), 5e-9, 60e-9, 250e6) == pytest.approx(2e-12, rel=0.01)


def test_other_tones_and_drift_are_not_counted():
    edges = np.arange(160) * PERIOD + 1e-9
    # A 100 MHz tone, a slow bend of the period and a frequency offset
    edges = edges + 6e-12 * np.sin(2 * np.pi * 100e6 * edges) + 2e-12 * (edges / 60e-9) ** 2
    edges = edges * (1 + 2e-4) + 1e-12 * np.cos(2 * np.pi * 250e6 * edges)
    assert tone_amplitude(edges, 5e-9, 60e-9, 250e6) == pytest.approx(1e-12, rel=0.05)


def test_period_jitter_of_a_known_tone():
    # Periods of a tone of amplitude A at f move by 2 A sin(pi f T) either way
    amplitude = 2e-12
    edges = tone_edges(amplitude, count=400, phase=0.0)
    expected = 4 * amplitude * np.sin(np.pi * 250e6 * PERIOD)
    assert period_jitter_pp(edges, 5e-9, 160e-9) == pytest.approx(expected, rel=0.03)
    assert period_jitter_pp(tone_edges(2 * amplitude, count=400, phase=0.0), 5e-9, 160e-9) == pytest.approx(
        2 * expected, rel=0.03)


def test_clean_clock_has_no_period_jitter_and_no_tone():
    edges = np.arange(160) * PERIOD + 1e-9
    assert period_jitter_pp(edges, 5e-9, 60e-9) < 1e-16
    assert tone_amplitude(edges, 5e-9, 60e-9, 250e6) < 1e-16
    assert spur_dbc(edges, 5e-9, 60e-9, 250e6) < -150


def test_garbled_or_short_edges_fail_the_spur():
    edges = tone_edges(1e-12)
    garbled = edges.copy()
    garbled[50] = np.nan
    for bad in (garbled, edges[::-1], edges[:5], [], [[1e-9, 2e-9]]):
        with pytest.raises(MeasurementError):
            spur_dbc(bad, 5e-9, 60e-9, 250e6)
        with pytest.raises(MeasurementError):
            period_jitter_pp(bad, 5e-9, 60e-9)
    # A window of less than two reference periods cannot separate the tone
    with pytest.raises(MeasurementError):
        spur_dbc(edges, 5e-9, 11e-9, 250e6)
    with pytest.raises(MeasurementError):
        tone_amplitude(edges, 5e-9, 60e-9, 0)
