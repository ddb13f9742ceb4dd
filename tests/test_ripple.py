"""Supply-induced time error"""

import numpy as np
import pytest

from bustar.ripple import paired_error, supply_tie_pp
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
