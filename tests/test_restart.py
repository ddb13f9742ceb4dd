"""Restart measurement tests"""

import numpy as np
import pytest

from bustar.restart import droop, running_state, standby_current, window_mean
from bustar.waves import MeasurementError

VDD = 0.7


def ring_wave(freq=2.4e9, rail=0.41, current=3.8e-3, stop=40e-9, step=1e-12):
    time = np.arange(0, stop, step)
    return {"time": time,
            "v(out_div)": np.where(np.sin(2 * np.pi * freq * time) >= 0, VDD, 0.0),
            "v(xvco.vr)": rail + 2e-3 * np.sin(2 * np.pi * freq * 5 * time),
            "i(vsupply)": np.full_like(time, -current)}


def test_window_mean_of_a_ramp():
    print("mean of a ramp over a window")
    time = np.linspace(0, 10e-9, 1001)
    wave = {"time": time, "v(xvco.vr)": time / 10e-9}
    assert window_mean(wave, "v(xvco.vr)", 2e-9, 6e-9) == pytest.approx(0.4, abs=1e-3)


def test_window_mean_weights_by_time():
    print("uneven samples weigh by their spacing")
    time = np.array([0, 1, 1.1, 1.2, 1.3, 10]) * 1e-9
    wave = {"time": time, "v(xvco.vr)": np.array([0.4, 0.6, 0.6, 0.6, 0.6, 0.4])}
    # Trapezoids give 5.03 V ns over 10 ns, where the plain mean of the samples is 0.533 V
    assert window_mean(wave, "v(xvco.vr)", 0, 10e-9) == pytest.approx(0.503, abs=1e-6)


def test_window_mean_fails_without_samples_or_node():
    print("empty window and missing node")
    wave = {"time": np.linspace(0, 1e-9, 11), "v(xvco.vr)": np.zeros(11)}
    with pytest.raises(MeasurementError):
        window_mean(wave, "v(xvco.vr)", 2e-9, 3e-9)
    with pytest.raises(MeasurementError):
        window_mean(wave, "v(xvco.ptune)", 0, 1e-9)


def test_running_state_of_a_known_ring():
    print("rail, period and current of a 2.4 GHz ring at 0.41 V and 3.8 mA")
    state = running_state(ring_wave(), VDD, 24e-9, 40e-9)
    assert state["period"] == pytest.approx(1 / 2.4e9, rel=1e-3)
    assert state["rail"] == pytest.approx(0.41, abs=1e-4)
    assert state["current"] == pytest.approx(3.8e-3, rel=1e-6)


def test_running_state_tells_two_rings_apart():
    print("a ring twice as fast reads half the period")
    slow = running_state(ring_wave(freq=1.2e9), VDD, 24e-9, 40e-9)
    fast = running_state(ring_wave(freq=2.4e9), VDD, 24e-9, 40e-9)
    assert slow["period"] / fast["period"] == pytest.approx(2, rel=2e-3)


def test_running_state_fails_on_a_bad_wave():
    print("missing rail, rail beyond the supply, no current, no edges")
    wave = ring_wave()
    del wave["v(xvco.vr)"]
    with pytest.raises(MeasurementError):
        running_state(wave, VDD, 24e-9, 40e-9)
    with pytest.raises(MeasurementError):
        running_state(ring_wave(rail=0.8), VDD, 24e-9, 40e-9)
    with pytest.raises(MeasurementError):
        running_state(ring_wave(current=-1e-3), VDD, 24e-9, 40e-9)
    stopped = ring_wave()
    stopped["v(out_div)"] = np.zeros_like(stopped["time"])
    with pytest.raises(MeasurementError):
        running_state(stopped, VDD, 24e-9, 40e-9)


def test_standby_current_reads_before_the_release():
    print("3.7 mA stopped, 4.0 mA running")
    time = np.linspace(0, 10e-9, 1001)
    wave = {"time": time, "i(vsupply)": np.where(time < 1e-9, -3.7e-3, -4.0e-3)}
    assert standby_current(wave, 1e-9) == pytest.approx(3.7e-3, rel=1e-9)
    with pytest.raises(MeasurementError):
        standby_current(wave, 0)
    with pytest.raises(MeasurementError):
        standby_current({"time": time}, 1e-9)


def test_droop_of_a_known_leak():
    print("3.4 pA into 2.4 pF for 10 us, both signs")
    assert droop(3.4e-12, 2.4e-12) == pytest.approx(14.17e-6, rel=1e-3)
    assert droop(-3.4e-12, 2.4e-12) == pytest.approx(-14.17e-6, rel=1e-3)
    assert droop(3.4e-12, 1.2e-12) == pytest.approx(2 * droop(3.4e-12, 2.4e-12))


def test_droop_fails_without_a_capacitance():
    print("zero capacitance and a current that is not a number")
    with pytest.raises(MeasurementError):
        droop(1e-12, 0)
    with pytest.raises(MeasurementError):
        droop(float("nan"), 2e-12)
