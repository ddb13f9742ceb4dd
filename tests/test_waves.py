import os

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


def test_stalled_rung_keeps_its_deck_and_log(tmp_path, monkeypatch):
    run, _ = stalling_runner(2)
    monkeypatch.setattr(waves, "run_ngspice", run)
    waves.run_with_retry(deck_builder(tmp_path), [(5e-12, "trap"), (2.5e-12, "gear"), (1.5e-12, "trap")])
    assert (tmp_path / "bench_stalled_5p_trap.sp").read_text() == ".tran 1p 1n 0 (5e-12, 'trap')\n"
    assert "Timestep too small" in (tmp_path / "bench_stalled_2.5p_gear.log").read_text()
    assert (tmp_path / "bench.log").read_text() == "BUSTAR_DONE\n"
    assert waves.rung_name("2p") == "2p"
    print(f"test_waves: kept {sorted(path.name for path in tmp_path.glob('*_stalled_*'))}")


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


# Runner and CPU parts

FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys, time
deck = open(sys.argv[-1]).read()
if "SPIN" in deck:
    end = time.process_time() + 0.3
    while time.process_time() < end:
        pass
if "HANG" in deck:
    time.sleep(30)
if "NICE" in deck:
    print(f"nice {os.nice(0)}")
print("BUSTAR_DONE" if "GOOD" in deck else "Error: no such model")
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    script = tools / "ngspice"
    script.write_text(FAKE_NGSPICE)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setattr(waves, "_part_minutes", {})
    return tmp_path


def write_deck(folder, name, text):
    path = folder / name / f"{name}.sp"
    path.parent.mkdir()
    path.write_text(f"* {name}\n{text}\n")
    return path


def test_run_charges_its_part(fake_ngspice):
    print("running a spinning deck under part fit")
    deck = write_deck(fake_ngspice, "spin", "GOOD SPIN")
    with waves.charged_to("fit"):
        log = waves.run_ngspice(deck)
    assert "BUSTAR_DONE" in log and deck.with_suffix(".log").read_text() == log
    assert 0.25 / 60 < waves.part_minutes()["fit"] < 2.0 / 60


def test_side_by_side_keeps_order_and_parts(fake_ngspice):
    print("running three decks on worker threads")
    decks = [write_deck(fake_ngspice, f"deck{index}", "GOOD SPIN") for index in range(3)]
    logs = waves.side_by_side(lambda deck: (deck.name, waves.run_ngspice(deck)), decks, part="steps")
    assert [name for name, _ in logs] == ["deck0.sp", "deck1.sp", "deck2.sp"]
    assert 0.75 / 60 < waves.part_minutes()["steps"] < 6.0 / 60
    assert "fit" not in waves.part_minutes()


def test_run_errors_and_time_out(fake_ngspice):
    print("running a deck that reports an error, and one that hangs")
    with pytest.raises(waves.MeasurementError, match="no such model"):
        waves.run_ngspice(write_deck(fake_ngspice, "bad", "BAD"))
    with pytest.raises(waves.MeasurementError, match="ran past 1 s"):
        waves.run_ngspice(write_deck(fake_ngspice, "hang", "GOOD HANG"), timeout=1)


def test_side_by_side_raises_a_worker_error(fake_ngspice):
    print("running a good and a bad deck side by side")
    decks = [write_deck(fake_ngspice, "good", "GOOD"), write_deck(fake_ngspice, "worse", "BAD")]
    with pytest.raises(waves.MeasurementError, match="worse.sp"):
        waves.side_by_side(waves.run_ngspice, decks)


def test_free_workers_follow_the_runnable_count(tmp_path, monkeypatch):
    print("choosing workers from runnable counts on eight cores")
    monkeypatch.setattr(waves.os, "sched_getaffinity", lambda pid: set(range(8)))
    loadavg = tmp_path / "loadavg"
    for running, workers in ((12, 1), (9, 1), (8, 1), (7, 2), (6, 3), (1, 3)):
        loadavg.write_text(f"7.50 7.10 6.90 {running}/412 12345\n")
        assert waves.free_workers(3, loadavg) == workers, running
    assert waves.free_workers(8, loadavg) == 8
    loadavg.write_text("7.50 7.10 6.90\n")
    assert waves.free_workers(3, loadavg) == 1
    assert waves.free_workers(3, tmp_path / "missing") == 1


def test_later_workers_yield(fake_ngspice):
    print("running two decks side by side and reading their niceness")
    base = os.nice(0)
    decks = [write_deck(fake_ngspice, f"nice{index}", "GOOD NICE") for index in range(2)]
    logs = waves.side_by_side(waves.run_ngspice, decks, workers=2)
    assert f"nice {base}" in logs[0]
    assert f"nice {base + waves.YIELD_NICE}" in logs[1]
    assert f"nice {base}" in waves.run_ngspice(write_deck(fake_ngspice, "alone", "GOOD NICE"))


def test_tally_counts_its_own_runs_and_its_workers(fake_ngspice):
    print("tallying a thread's runs beside a run that another thread makes")
    import threading
    beside = threading.Thread(target=waves.run_ngspice, args=(write_deck(fake_ngspice, "beside", "GOOD SPIN"),))
    beside.start()
    with waves.tally() as outer:
        waves.run_ngspice(write_deck(fake_ngspice, "own", "GOOD SPIN"))
        with waves.tally() as inner:
            decks = [write_deck(fake_ngspice, f"worker{index}", "GOOD SPIN") for index in range(2)]
            waves.side_by_side(waves.run_ngspice, decks, workers=2)
    beside.join()
    assert 0.5 / 60 < inner.minutes < 4.0 / 60
    assert 0.75 / 60 < outer.minutes < 6.0 / 60
    assert outer.minutes - inner.minutes > 0.25 / 60
    assert outer.minutes - inner.minutes < 0.55 / 60
    with waves.tally() as after:
        pass
    assert after.minutes == 0.0


@pytest.mark.parametrize("value, lean", [(None, False), ("0", False), ("1", True), ("1.0", True)])
def test_lean_run_from_signoff(monkeypatch, value, lean):
    print(f"checking SIGNOFF_LEAN={value!r} gives a {'lean' if lean else 'whole'} run")
    if value is None:
        monkeypatch.delenv("SIGNOFF_LEAN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_LEAN", value)
    assert waves.lean_run() is lean


@pytest.mark.parametrize("value", ["yes", "2", "", "0.5"])
def test_garbled_lean_fails(monkeypatch, value):
    print(f"checking that SIGNOFF_LEAN={value!r} fails")
    monkeypatch.setenv("SIGNOFF_LEAN", value)
    with pytest.raises(MeasurementError):
        waves.lean_run()
