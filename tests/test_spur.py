"""Fractional spur measurements"""

import numpy as np
import pytest

from bustar import spur
from bustar.fit import Fit
from bustar.waves import MeasurementError

OFFSET = 15.625e6


class FlatLoop:
    """Loop stub whose closed-loop transfer G/(1+G) is a fixed real value."""

    def __init__(self, closed):
        self.closed = closed

    def gain(self, frequency):
        return np.full(np.shape(frequency), self.closed / (1 - self.closed), dtype=complex)


def uneven_record(amplitude, frequency, span=600e-9, seed=3):
    """A sine with offset and drift on unevenly spaced samples."""
    steps = np.random.default_rng(seed).uniform(1e-12, 40e-12, int(2 * span / 20e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= span]
    value = 0.39 + 2e3 * time * 1e-3 + amplitude * np.sin(2 * np.pi * frequency * time + 0.7)
    return time, value


def test_tone_reads_a_known_sine():
    print("1 mV at 15.625 MHz on uneven samples with drift")
    time, value = uneven_record(1e-3, OFFSET)
    assert spur.tone(time, value, OFFSET, 8) == pytest.approx(1e-3, rel=0.01)


def test_tone_rejects_other_frequencies():
    print("2 mV at 31.25 MHz leaves the 15.625 MHz bin empty")
    time, value = uneven_record(2e-3, 2 * OFFSET)
    assert spur.tone(time, value, OFFSET, 8) < 2e-5


def test_tone_refuses_bad_records():
    print("short, garbled and backward records")
    time, value = uneven_record(1e-3, OFFSET, span=100e-9)
    with pytest.raises(MeasurementError):
        spur.tone(time, value, OFFSET, 8)
    time, value = uneven_record(1e-3, OFFSET)
    garbled = value.copy()
    garbled[100] = np.nan
    with pytest.raises(MeasurementError):
        spur.tone(time, garbled, OFFSET, 8)
    with pytest.raises(MeasurementError):
        spur.tone(time[::-1], value, OFFSET, 8)
    with pytest.raises(MeasurementError):
        spur.tone(time, value[:-1], OFFSET, 8)


def test_fm_sideband_of_a_known_ripple():
    print("1 GHz/V with 1 mV at 15.625 MHz")
    expected = 20 * np.log10(1e9 * 1e-3 / (2 * OFFSET))
    assert spur.fm_spur_dbc(1e9, 1e-3, OFFSET) == pytest.approx(expected, abs=1e-6)
    assert spur.fm_spur_dbc(1e9, 2e-3, OFFSET) == pytest.approx(expected + 6.0206, abs=1e-3)
    assert spur.fm_spur_dbc(1e9, 1e-3, OFFSET, pole_hz=OFFSET) == pytest.approx(expected - 3.0103, abs=1e-3)
    with pytest.raises(MeasurementError):
        spur.fm_spur_dbc(1e9, 0.0, OFFSET)
    with pytest.raises(MeasurementError):
        spur.fm_spur_dbc(-1e9, 1e-3, OFFSET)


def test_linear_spur_of_the_sawtooth():
    print("first line of the F = 1 pattern through closed loops of 1 and 0.1")
    first = 1 / (16 * np.sin(np.pi / 16))
    assert spur.linear_spur_dbc(FlatLoop(1 - 1e-12)) == pytest.approx(20 * np.log10(np.pi * first), abs=1e-6)
    assert spur.linear_spur_dbc(FlatLoop(0.1)) == pytest.approx(20 * np.log10(0.1 * np.pi * first), abs=1e-6)


def straight_fit():
    """Fit whose bands are straight lines, 100 MHz apart at mid-rail."""
    vctrl = np.array([0.15, 0.35, 0.55])
    tuning = np.array([[f - 2e8, f, f + 2e8] for f in 1.5e9 + 1e8 * np.arange(16)])
    return Fit(corner="tt", vdd=0.7, temp=25, rscale=1, cscale=1, wires=1, vctrl=vctrl, tuning=tuning,
               pole_hz=22.7e6, iunit_up=1e-7, iunit_dn=1e-7, hold_leak=1e-10, pfd_reset=60e-12,
               divider_delay=50e-12)


def test_operating_point_picks_the_nearest_band():
    print("band, vctrl and gain for 2265.625 MHz")
    point = spur.operating_point(straight_fit(), {2406.25e6: {"band": 9, "code": 8, "vctrl": 0.35}})
    assert point["band"] == 8
    assert point["vctrl"] == pytest.approx(0.35 + (2265.625e6 - 2.3e9) / 1e9, abs=1e-6)
    assert point["kvco"] == pytest.approx(1e9)
    assert point["code"] == 8
    with pytest.raises(MeasurementError):
        spur.operating_point(straight_fit(), {1609.375e6: {"band": 1, "code": 8, "vctrl": 0.35}})


def test_seeded_fit_takes_the_seed_pump():
    from bustar.pump import Seed
    print("fit with the units and leakage of a mismatch seed")
    window = np.array([2.0e-6, 2.4e-6, 2.8e-6])
    seed = Seed(3, 4, window, window * 0.98, -0.3e-9)
    seeded = spur.seeded_fit(straight_fit(), seed)
    assert seeded.iunit_up == pytest.approx(2.4e-6 / 8)
    assert seeded.iunit_dn == pytest.approx(2.4e-6 * 0.98 / 8)
    assert seeded.hold_leak == -0.3e-9
    # The fit itself keeps its own pump
    assert straight_fit().iunit_up == 1e-7
    with pytest.raises(MeasurementError):
        spur.seeded_fit(straight_fit(), Seed(1, 4, window, -window, 0.0))
