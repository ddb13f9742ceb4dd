import numpy as np
import pytest

from bustar import waves
from bustar.waves import MeasurementError, check_log, crossings, mean_frequency, read_wrdata


def square(frequency, duration, step=1e-12, delay=0.0):
    time = np.arange(0, duration, step)
    value = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * frequency * (time - delay)))
    return time, value


def test_rising_and_falling_edges_of_a_sine():
    time = np.linspace(0.1e-9, 1.9e-9, 18001)
    value = np.sin(2 * np.pi * 1e9 * time)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    assert np.allclose(rise, [1e-9], atol=1e-13)
    assert np.allclose(fall, [0.5e-9, 1.5e-9], atol=1e-13)


def test_level_is_interpolated():
    edges = crossings([0, 1e-12], [0.0, 0.7], 0.35, "rise")
    assert edges == pytest.approx([0.5e-12])


def test_bad_edge_name_fails():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_a_known_clock():
    time, value = square(2.4e9, 10e-9, delay=0.1e-9)
    edges = crossings(time, value, 0.35, "rise")
    assert mean_frequency(edges) == pytest.approx(2.4e9, rel=1e-3)
    assert mean_frequency(edges, 5e-9, 10e-9) == pytest.approx(2.4e9, rel=2e-3)


def test_frequency_needs_edges():
    with pytest.raises(MeasurementError):
        mean_frequency([1e-9, 2e-9])


def test_wrdata_round_trip(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text(" time v(a) v(b)\n0 0 1\n1e-12 0.5 0.7\n2e-12 0.7 0.1\n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(a)", "v(b)"]
    assert data["v(b)"][1] == pytest.approx(0.7)


@pytest.mark.parametrize("text", ["", " time v(a)\n0 0\n1e-12\n2e-12 1\n",
                                  " time v(a)\n0 0\n1e-12 x\n2e-12 1\n",
                                  " time v(a)\n0 0\n2e-12 1\n1e-12 1\n"])
def test_garbled_wrdata_fails(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt")


def test_log_checks():
    check_log("... BUSTAR_DONE\n")
    check_log("Warning: singular matrix:  check node x\nNote: Starting source stepping\nBUSTAR_DONE\n")
    with pytest.raises(MeasurementError):
        check_log("Error: The operating point could not be simulated successfully.\nBUSTAR_DONE\n")
    with pytest.raises(MeasurementError):
        check_log("Error: timestep too small\nBUSTAR_DONE\n")
    with pytest.raises(MeasurementError):
        check_log("run cut short\n")
    with pytest.raises(MeasurementError):
        check_log("BUSTAR_DONE\n", returncode=1)


def stalling_runner(stalls, message="doAnalyses: TRAN:  Timestep too small; time = 1e-9"):
    """Stand-in for run_ngspice that fails the first runs with the given log line."""
    calls = []

    def run(path):
        calls.append(path.read_text())
        if len(calls) <= stalls:
            path.with_suffix(".log").write_text(message + "\n")
            raise MeasurementError(f"{path.name}: {message}")
        path.with_suffix(".log").write_text("BUSTAR_DONE\n")
        return "BUSTAR_DONE"
    return run, calls


def deck_builder(folder):
    def build(step):
        path = folder / "bench.sp"
        path.write_text(f".tran 1p 1n 0 {step}\n")
        return path
    return build


def test_stalled_run_goes_again_at_the_finer_step(tmp_path, monkeypatch):
    run, calls = stalling_runner(1)
    monkeypatch.setattr(waves, "run_ngspice", run)
    waves.run_with_retry(deck_builder(tmp_path), ["3p", "1p"])
    assert calls == [".tran 1p 1n 0 3p\n", ".tran 1p 1n 0 1p\n"]


def test_run_that_stalls_at_every_step_fails(tmp_path, monkeypatch):
    run, calls = stalling_runner(2)
    monkeypatch.setattr(waves, "run_ngspice", run)
    with pytest.raises(MeasurementError):
        waves.run_with_retry(deck_builder(tmp_path), ["3p", "1p"])
    assert len(calls) == 2


def test_other_failures_are_not_run_again(tmp_path, monkeypatch):
    run, calls = stalling_runner(1, message="Error: unknown subckt")
    monkeypatch.setattr(waves, "run_ngspice", run)
    with pytest.raises(MeasurementError):
        waves.run_with_retry(deck_builder(tmp_path), ["3p", "1p"])
    assert len(calls) == 1
