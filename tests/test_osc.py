"""Ring oscillator measurement tests"""

import numpy as np
import pytest

from bustar.osc import edges, frequency, overlap_pct, restart_error, settled_frequency, slope, tie_pp, vctrl_for
from bustar.waves import MeasurementError, mean_frequency, read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def square(freq, stop, step=1e-12, delay=0.0):
    time = np.arange(0, stop, step)
    value = np.where(np.sin(2 * np.pi * freq * (time - delay)) >= 0, 0.7, 0.0)
    return {"time": time, "v(out_div)": value}


def test_frequency_of_a_known_square():
    print("frequency of a 2.4 GHz square")
    wave = square(2.4e9, 10e-9)
    assert frequency(wave, "v(out_div)", 0.35, 1e-9) == pytest.approx(2.4e9, rel=1e-3)


def test_rising_edges_only():
    print("rising edges of a square that starts low")
    wave = square(1e9, 5e-9, delay=0.25e-9)
    rising = edges(wave, "v(out_div)", 0.35)
    assert rising[0] == pytest.approx(0.25e-9, abs=2e-12)
    assert np.allclose(np.diff(rising), 1e-9, atol=2e-12)


def test_missing_node_fails():
    print("a waveform without out_div")
    with pytest.raises(MeasurementError):
        frequency({"time": np.arange(10.0)}, "v(out_div)", 0.35, 0)


def test_file_from_ngspice_reads_and_garbled_fails():
    print("wrdata file, good and garbled")
    wave = read_wrdata(CASES / "osc_square.txt")
    assert frequency(wave, "v(out_div)", 0.35, 0) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "osc_garbled.txt")
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "osc_missing.txt")


def test_overlap_known_value():
    print("overlap of three bands, 40 % then 20 %")
    bottom = [1.0, 1.06, 1.16]
    top = [1.1, 1.2, 1.3]
    assert overlap_pct(bottom, top) == pytest.approx(28.5714, rel=1e-4)


def test_overlap_worst_in_either_order():
    print("least overlap, worst pair first and last")
    first = overlap_pct([1.0, 1.08, 1.1], [1.1, 1.2, 1.3])
    last = overlap_pct([1.0, 1.02, 1.164], [1.1, 1.2, 1.3])
    assert first == pytest.approx(20.0)
    assert last == pytest.approx(20.0)


def test_overlap_swapped_edges_fail():
    print("bands given top for bottom")
    with pytest.raises(MeasurementError):
        overlap_pct([1.1, 1.2], [1.0, 1.08])
    with pytest.raises(MeasurementError):
        overlap_pct([1.0], [1.1])
    with pytest.raises(MeasurementError):
        overlap_pct([1.0, np.nan], [1.1, 1.2])


def test_tie_of_sine_modulated_edges():
    print("edges with 5 ps peak modulation and a drift")
    count = np.arange(400)
    times = count / 2.4e9 + 5e-12 * np.sin(2 * np.pi * count / 24) + 1e-15 * count
    assert tie_pp(times, 0, 1) == pytest.approx(10e-12, rel=0.02)


def test_tie_of_clean_clock_is_zero_and_few_edges_fail():
    print("clean clock, then too few edges")
    times = np.arange(100) / 2.4e9
    assert tie_pp(times, 0, 1) < 1e-15
    with pytest.raises(MeasurementError):
        tie_pp(times[:5], 0, 1)


def test_restart_error_sign():
    print("restart with a slow and a fast first cycle")
    period = 400e-12
    slow = 1e-9 + 100e-12 + np.arange(25) * period
    slow[1:] += 30e-12
    fast = 1e-9 + 100e-12 + np.arange(25) * period
    fast[1:] -= 30e-12
    assert restart_error(slow, 1e-9, period) == pytest.approx(30e-12)
    assert restart_error(fast, 1e-9, period) == pytest.approx(-30e-12)


def test_restart_error_needs_edges_and_period():
    print("restart with too few edges or no period")
    with pytest.raises(MeasurementError):
        restart_error(np.arange(10) * 1e-9, 0, 1e-9)
    with pytest.raises(MeasurementError):
        restart_error(np.arange(30) * 1e-9, 0, 0)


def test_vctrl_and_slope():
    print("vctrl for a target and gain of a straight curve")
    assert vctrl_for(2.4e9, [0.15, 0.35, 0.55], [2.0e9, 2.2e9, 2.6e9]) == pytest.approx(0.45)
    assert slope([0.3, 0.4], [2.0e9, 2.13e9]) == pytest.approx(1.3e9)
    with pytest.raises(MeasurementError):
        vctrl_for(3e9, [0.15, 0.35, 0.55], [2.0e9, 2.2e9, 2.6e9])
    with pytest.raises(MeasurementError):
        vctrl_for(2.1e9, [0.15, 0.35], [2.2e9, 2.0e9])


def first_order_edges(tau, step=20e-9, stop=60e-9, f0=2.4e9, f1=2.41e9):
    """Edges of a clock whose frequency moves from f0 to f1 with one pole after step."""
    time = np.arange(0, stop, 0.05e-12)
    frequency = np.where(time < step, f0, f1 - (f1 - f0) * np.exp(-(time - step) / tau))
    phase = np.cumsum(frequency) * 0.05e-12
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def test_step_time_constant_of_a_known_pole():
    print("timing a one-pole frequency step")
    from bustar.osc import step_time_constant
    for tau in (3e-9, 6e-9):
        edges_in = first_order_edges(tau)
        found = step_time_constant(edges_in, 20e-9, 55e-9, (10e-9, 20e-9), (55e-9, 60e-9))
        assert found == pytest.approx(tau, rel=0.05)


def test_step_time_constant_with_a_falling_step():
    from bustar.osc import step_time_constant
    edges_in = first_order_edges(4e-9, f0=2.41e9, f1=2.4e9)
    assert step_time_constant(edges_in, 20e-9, 55e-9, (10e-9, 20e-9), (55e-9, 60e-9)) == pytest.approx(4e-9, rel=0.05)


def test_step_time_constant_needs_a_step():
    from bustar.osc import step_time_constant
    edges_in = first_order_edges(4e-9, f1=2.4e9)
    with pytest.raises(MeasurementError):
        step_time_constant(edges_in, 20e-9, 55e-9, (10e-9, 20e-9), (55e-9, 60e-9))
    with pytest.raises(MeasurementError):
        step_time_constant([1e-9, 0.5e-9, 2e-9], 0, 1, (0, 1), (1, 2))


def test_share_of_nominal():
    print("spread and gain ratio against a nominal, both ways")
    from bustar.osc import share_pct
    assert share_pct(1.76e9, 2.2e9) == pytest.approx(80.0)
    assert share_pct(2.2e9, 1.76e9) == pytest.approx(125.0)
    for value, nominal in ((0.0, 2.2e9), (2.2e9, -1.0), (np.nan, 2.2e9), (2.2e9, np.inf)):
        with pytest.raises(MeasurementError):
            share_pct(value, nominal)


def settling_wave(tau=100e-9, stop=1e-6, final=0.18):
    time = np.linspace(0, stop, 20001)
    return time, final * (1 - np.exp(-time / tau))


def test_settling_time_of_a_known_exponential():
    print("settling of a 100 ns and a 200 ns exponential to 0.25 mV")
    from bustar.osc import settling_time
    for tau in (100e-9, 200e-9):
        time, value = settling_wave(tau, stop=2e-6)
        expected = tau * np.log(0.18 / 0.25e-3)
        assert settling_time(time, value, 0.25e-3) == pytest.approx(expected, rel=0.01)


def test_settling_time_of_a_falling_node_and_an_unsettled_one():
    print("a node that falls, then one still moving at the end")
    from bustar.osc import settling_time
    time, value = settling_wave(100e-9)
    assert settling_time(time, 0.5 - value, 0.25e-3) == pytest.approx(100e-9 * np.log(720), rel=0.01)
    time, value = settling_wave(1e-6)
    with pytest.raises(MeasurementError):
        settling_time(time, value, 0.25e-3)
    with pytest.raises(MeasurementError):
        settling_time(time[:2], value[:2], 0.25e-3)


def test_settled_state_names_and_missing_node():
    print("end state of the bias run under the oscillator's node names")
    from bustar.osc import BIAS_NODES, settled
    time = np.linspace(0, 1e-6, 1001)
    wave = {"time": time, "v(nbias)": np.full_like(time, 0.18), "v(xbias.nraw)": np.where(time > 0.9e-6, 0.2, 0.1),
            "v(xbias.a)": np.full_like(time, 0.45), "v(xbias.b)": np.where(time > 0.9e-6, 0.4, 0.6),
            "v(xbias.d)": np.full_like(time, 0.28)}
    state = settled(wave, BIAS_NODES, 0.95e-6, 1e-6)
    assert state == {"xvco.nbias": pytest.approx(0.18), "xvco.xbias.nraw": pytest.approx(0.2),
                     "xvco.xbias.a": pytest.approx(0.45), "xvco.xbias.b": pytest.approx(0.4),
                     "xvco.xbias.d": pytest.approx(0.28)}
    del wave["v(xbias.a)"]
    with pytest.raises(MeasurementError):
        settled(wave, BIAS_NODES, 0.95e-6, 1e-6)
    with pytest.raises(MeasurementError):
        settled({"time": time, **{vector: time for vector in BIAS_NODES}}, BIAS_NODES, 2e-6, 3e-6)


def test_bias_drift_either_way():
    print("largest move of the bias node, up and down")
    from bustar.osc import bias_drift
    time = np.linspace(0, 30e-9, 301)
    up = 0.18 + 0.3e-3 * time / time[-1]
    down = 0.18 - 0.5e-3 * np.sin(np.pi * time / time[-1])
    assert bias_drift({"time": time, "v(xvco.nbias)": up}) == pytest.approx(0.3e-3)
    assert bias_drift({"time": time, "v(xvco.nbias)": down}) == pytest.approx(0.5e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        bias_drift({"time": time})


def test_ring_deck_needs_a_settled_bias(tmp_path):
    print("a ring deck without the bias state")
    from bustar.osc import ring_deck
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    with pytest.raises(MeasurementError):
        ring_deck("t", tmp_path / "h.sp", netlist, tmp_path / "vco.sp", 0.7, 8, 0.35, "t.txt", "2p", "4n", 0.1e-9)


def test_lumped_ring_deck_loads(tmp_path):
    print("ring deck with the divider's clock gates and resistor-driven band bits")
    from bustar.osc import ring_deck
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    state = {"xvco.nbias": 0.18}
    arguments = ("t", tmp_path / "h.sp", netlist, tmp_path / "vco.sp", 0.7, 5, 0.35, "t.txt", "2p", "4n", 0.1e-9)
    cell = ring_deck(*arguments, initial=state)
    lumped = ring_deck(*arguments, initial=state, lumped=True)
    assert "\nxdivload " in cell and "\nNband0p " in cell
    assert "\nxdivload " not in lumped and "\nNband" not in lumped
    assert "Ndivp divin out_div vddload vddload pmos_lvt l=20n nfin=8" in lumped
    assert "Ndivn divin out_div 0 0 nmos_lvt l=20n nfin=12" in lumped
    for net in ("out_div", "out_buf", "divin", "bufin"):
        assert f"\ncwire_{net} {net} 0 {{0.15f*wires}}\n" in lumped
    assert "cwire_" not in cell

    # Held gates keep a drain each at their source, so no gate drives a node of its own
    held = ring_deck(*arguments, initial=state, lumped=True, held=True)
    assert "Ndivp divp out_div vddload vddload pmos_lvt l=20n nfin=8" in held
    assert "Ndivn divn out_div 0 0 nmos_lvt l=20n nfin=12" in held
    assert "Nbufp bufp out_buf vddload vddload" in held and "Nbufn bufn out_buf 0 0" in held
    assert "divin" not in held and "bufin" not in held
    for net in ("out_div", "out_buf", "divp", "divn", "bufp", "bufn"):
        assert f"\ncwire_{net} {net} 0 {{0.15f*wires}}\n" in held
    assert held.replace("divp", "divin").replace("divn", "divin").replace("bufp", "bufin").replace(
        "bufn", "bufin").count("\n") == lumped.count("\n") + 2
    with pytest.raises(MeasurementError):
        ring_deck(*arguments, initial=state, held=True)

    # Band 5 sets bits 0 and 2, high at the band pins, where the inverters take the complement
    for bit, level in enumerate([0.7, 0.0, 0.7, 0.0]):
        assert f"vband{bit} bandsource{bit} 0 {level}" in lumped
        assert f"rband{bit} bandsource{bit} band{bit} 1k" in lumped
        assert f"vband{bit} bandb{bit} 0 {round(0.7 - level, 3)}" in cell


def test_bias_settles_once_a_run(tmp_path, monkeypatch):
    print("a second bias settling at the same corner reuses the first")
    from bustar import osc
    runs = []

    def fake_run(build, steps):
        path = build(steps[0])
        runs.append(path)
        time = np.arange(0, 6.001e-6, 1e-9)
        level = 0.18 + 0.02 * (len(runs) - 1)
        node = level * (1 - np.exp(-time / 0.5e-6))
        rows = "\n".join(f"{t:.6e} " + " ".join([f"{v:.9e}"] * 5) for t, v in zip(time, node))
        path.with_name("bias.txt").write_text(f"time v(nbias) v(xbias.nraw) v(xbias.a) v(xbias.b) v(xbias.d)\n{rows}\n")

    monkeypatch.setattr(osc, "run_with_retry", fake_run)
    monkeypatch.setattr(osc, "SETTLED_BIAS", {})
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    arguments = (tmp_path / "h.sp", netlist, tmp_path / "vco.sp")
    first, settle = osc.settle_bias(tmp_path, *arguments, 0.7)
    again, settle_again = osc.settle_bias(tmp_path / "elsewhere", *arguments, 0.7)
    assert len(runs) == 1
    assert again == first and settle_again == settle
    assert first["xvco.nbias"] == pytest.approx(0.18, rel=1e-3)
    assert 2e-6 < settle < 4e-6

    # Another supply runs again
    other, _ = osc.settle_bias(tmp_path, *arguments, 0.665)
    assert len(runs) == 2
    assert other["xvco.nbias"] == pytest.approx(0.20, rel=1e-3)


# Settled read of a tuning point
SETTLED_HZ = 2.4e9


def relaxing_edges(tau, stop, offset=0.034, release=0.1e-9, pattern=3e-12):
    """Rising edges of a ring whose frequency relaxes to 2.4 GHz with one time constant after release.

    offset is the starting error as a share of the settled frequency, and pattern the amplitude of
    the 250 MHz time error that the reference's switched capacitors put on the edges.
    """
    step = 0.05e-12
    time = np.arange(release, stop, step)
    frequency = SETTLED_HZ * (1 + offset * np.exp(-(time - release) / tau))
    cycles = np.cumsum(frequency) * step
    edges = np.interp(np.arange(1, int(cycles[-1])), cycles, time)
    return edges + pattern * np.sin(2 * np.pi * 250e6 * edges)


def frequency_at(tau, when, offset=0.034, release=0.1e-9):
    return SETTLED_HZ * (1 + offset * np.exp(-(when - release) / tau))


def test_early_read_of_a_relaxing_ring_is_off():
    print("a read from 4 ns of a ring relaxing with 4.5 ns is about 1 % off")
    edges = relaxing_edges(4.5e-9, 7.6e-9)
    early = mean_frequency(edges, 4e-9, 7.5e-9) / frequency_at(4.5e-9, 40e-9) - 1
    assert 0.008 < early < 0.013


@pytest.mark.parametrize("offset", [0.034, -0.034])
def test_settled_read_of_a_relaxing_ring(offset):
    print(f"settled read of a ring relaxing with 4.5 ns from {offset * 100:+.1f} %")
    edges = relaxing_edges(4.5e-9, 32e-9, offset)
    found = settled_frequency(edges, 0.1e-9, 32e-9)
    assert found == pytest.approx(frequency_at(4.5e-9, 40e-9, offset), rel=1e-3)
    # The same ring cut off at 12 ns has not settled
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 0.1e-9, 12e-9)


@pytest.mark.parametrize("offset", [0.034, -0.034])
def test_slower_relaxation_is_read_late_or_refused(offset):
    print(f"a ring relaxing with 9 ns from {offset * 100:+.1f} %")
    edges = relaxing_edges(9e-9, 60e-9, offset)
    for stop in np.arange(12e-9, 60e-9, 2e-9):
        try:
            found = settled_frequency(edges, 0.1e-9, stop)
        except MeasurementError:
            continue
        assert found == pytest.approx(frequency_at(9e-9, 40e-9, offset), rel=1e-3)
        assert stop > 30e-9
    assert settled_frequency(edges, 0.1e-9, 60e-9) == pytest.approx(frequency_at(9e-9, 40e-9, offset), rel=1e-3)
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 0.1e-9, 30e-9)


def test_settled_read_takes_out_the_reference_pattern():
    print("a settled ring with 5 ps of 250 MHz time error and alternate periods 2 ps apart")
    edges = relaxing_edges(4.5e-9, 20e-9, offset=0.0, pattern=5e-12)
    edges[1::2] += 1e-12
    assert settled_frequency(edges, 0.1e-9, 20e-9) == pytest.approx(SETTLED_HZ, rel=2e-5)


def test_settled_read_of_a_step_reads_the_new_frequency():
    print("a ring that steps from 2.0 to 2.4 GHz at 10 ns")
    edges = np.concatenate([np.arange(1, 21) / 2.0e9, 10e-9 + np.arange(1, 60) / 2.4e9])
    assert settled_frequency(edges, 10e-9, edges[-1] + 1e-12) == pytest.approx(2.4e9, rel=1e-6)
    # A read across the step has not settled
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 0, 16e-9)


def test_settled_read_of_short_or_garbled_edges_fails():
    print("short, stopped, unordered and garbled edges")
    edges = relaxing_edges(4.5e-9, 32e-9, offset=0.0)
    for bad in (edges[:10], np.array([]), edges[::-1], np.where(np.arange(len(edges)) == 40, np.nan, edges),
                edges[::12]):
        with pytest.raises(MeasurementError):
            settled_frequency(bad, 0.1e-9, 32e-9)
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 32e-9, 0.1e-9)
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 0.1e-9, 32e-9, periods=1)


def test_ring_run_ends_on_a_whole_step():
    print("rounding a ring run up to whole steps")
    from bustar.osc import whole_steps
    assert whole_steps(5.757e-9, "2p") == pytest.approx(5.758e-9, rel=1e-12)
    assert whole_steps(5.758e-9, "2p") == pytest.approx(5.758e-9, rel=1e-12)
    assert whole_steps(5.757e-9, "1p") == pytest.approx(5.757e-9, rel=1e-12)
    assert whole_steps(6.1361e-9, "1.5p") == pytest.approx(6.1365e-9, rel=1e-12)
    for stop, step in [(5e-9, "2n"), (5e-9, "2"), (5e-9, "0p"), (0.0, "2p"), (-1e-9, "1p")]:
        with pytest.raises(MeasurementError):
            whole_steps(stop, step)


def test_ring_run_that_may_step_finer_ends_on_every_step():
    print("a run that may go from 5 ps to 2 ps and 1 ps ends on a whole 10 ps")
    from bustar.osc import READ_STEPS, whole_steps
    assert whole_steps(5.757e-9, READ_STEPS) == pytest.approx(5.76e-9, rel=1e-12)
    assert whole_steps(5.765e-9, ("5p", "1p")) == pytest.approx(5.765e-9, rel=1e-12)
    assert whole_steps(5.757e-9, ("2p",)) == pytest.approx(5.758e-9, rel=1e-12)
    for steps in [(), ("5p", "2n"), ("5p", "0p")]:
        with pytest.raises(MeasurementError):
            whole_steps(5e-9, steps)


def test_bend_either_way():
    print("bend of a curve steeper below mid-rail, then above")
    from bustar.osc import bend
    assert bend(0.55, 0.37) == pytest.approx(0.55 / 0.37)
    assert bend(0.37, 0.55) == pytest.approx(0.55 / 0.37)
    assert bend(0.5, 0.5) == pytest.approx(1.0)
    for low, high in ((0.0, 0.5), (0.5, -0.1), (np.nan, 0.5)):
        with pytest.raises(MeasurementError):
            bend(low, high)


def test_band_schedule_in_a_lumped_deck(tmp_path):
    print("band bits of a deck stepped from band 7 to band 8 at 30 ns")
    from bustar.osc import ring_deck
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    arguments = ("t", tmp_path / "h.sp", netlist, tmp_path / "vco.sp", 0.7)
    deck = ring_deck(*arguments, [(0.0, 7), (30e-9, 8)], 0.35, "t.txt", "2p", "44n", 0.1e-9,
                     initial={"xvco.nbias": 0.18}, lumped=True)
    assert "vband0 bandsource0 0 pwl(0 0.7 3e-08 0.7 3.002e-08 0)" in deck
    assert "vband3 bandsource3 0 pwl(0 0 3e-08 0 3.002e-08 0.7)" in deck
    for schedule, lumped in (([(0.0, 7), (30e-9, 8)], False), ([(1e-9, 7)], True), ([(0.0, 16)], True)):
        with pytest.raises(MeasurementError):
            ring_deck(*arguments, schedule, 0.35, "t.txt", "2p", "44n", 0.1e-9, initial={"xvco.nbias": 0.18},
                      lumped=lumped)


def test_band_and_control_voltage_search_on_a_known_ring():
    print("band search and secant search on a ring of known curves")
    from bustar.core_deck import choose_band, lock_vctrl

    def ring(band, vctrl):
        return 1.5e9 + 0.1e9 * band + 0.9e9 * (vctrl - 0.35) - 0.5e9 * (vctrl - 0.35) ** 2

    target = 2406.25e6
    band, frequency = choose_band(ring, target, 0.7)
    assert band == 9 and frequency == pytest.approx(2.4e9)
    vctrl = lock_vctrl(ring, target, 0.7, band, frequency)
    assert ring(band, vctrl) == pytest.approx(target, rel=20e-6)

    # The nearer neighbour is kept, above as well as below
    assert choose_band(ring, 2.49e9, 0.7)[0] == 10
    assert choose_band(ring, 2.41e9, 0.7)[0] == 9

    # A band that cannot reach the target fails
    with pytest.raises(MeasurementError):
        lock_vctrl(ring, 2.9e9, 0.7, 9, ring(9, 0.35))


def test_nearest_band_among_those_measured():
    print("nearest band at mid-rail, nearer above and nearer below, with bands left out")
    from bustar.osc import nearest_band
    middle = np.full(16, np.nan)
    middle[[0, 7, 8, 9, 10, 15]] = [1.4e9, 2.2e9, 2.3e9, 2.4e9, 2.5e9, 3.1e9]
    assert nearest_band(middle, 2.41e9) == 9
    assert nearest_band(middle, 2.49e9) == 10
    assert nearest_band(middle, 1.2e9) == 0
    assert nearest_band(middle, 3.3e9) == 15

    # An unmeasured band could be nearer, or the bands do not rise
    with pytest.raises(MeasurementError):
        nearest_band(middle, 2.16e9)
    falling = middle.copy()
    falling[9] = 2.25e9
    with pytest.raises(MeasurementError):
        nearest_band(falling, 2.41e9)
    with pytest.raises(MeasurementError):
        nearest_band(np.full(16, np.nan), 2.41e9)


def test_plateau_grows_with_the_capacitor_switched_on():
    print("plateaus after steps that switch on bank bits 0 to 3, and in the top bands")
    from bustar.osc import BAND_PLATEAU, WIDE_PLATEAU, WIDEST_PLATEAU, band_plateau
    assert band_plateau(0, 1) == BAND_PLATEAU
    assert band_plateau(1, 2) == BAND_PLATEAU
    assert band_plateau(3, 4) == WIDE_PLATEAU
    assert band_plateau(7, 8) == WIDEST_PLATEAU
    assert band_plateau(0, 8) == WIDEST_PLATEAU
    assert band_plateau(12, 13) == WIDE_PLATEAU
    assert band_plateau(9, 8) == BAND_PLATEAU
    assert BAND_PLATEAU < WIDE_PLATEAU < WIDEST_PLATEAU


def test_settled_read_near_a_half_reference_harmonic():
    print("a settled 1.625 GHz ring, 6.5 periods a reference period, with 11 ps peak to peak of 250 MHz pattern")
    edges = np.arange(1, 60) / 1.625e9
    edges = edges + 5.5e-12 * np.sin(2 * np.pi * 250e6 * edges + 0.3)
    assert settled_frequency(edges, 0, edges[-1] + 1e-12) == pytest.approx(1.625e9, rel=1e-4)


def test_settled_read_of_a_ring_run_at_ff():
    print("band 2 at ff, 0.15 V: a run whose 250 MHz pattern moved the windows by up to 300 ppm")
    edges = np.loadtxt(CASES / "osc_ff_band2_edges.txt")
    assert settled_frequency(edges, 0.1e-9, 36.1e-9) == pytest.approx(1.6301e9, rel=2e-4)
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 0.1e-9, 16e-9)
    with pytest.raises(MeasurementError):
        settled_frequency(edges[::-1], 0.1e-9, 36.1e-9)


def test_column_with_a_band_listed_twice_fails(tmp_path):
    from bustar.osc import tuning_column
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    for bands in ([], [3, 5, 3]):
        with pytest.raises(MeasurementError):
            tuning_column(tmp_path, "t", tmp_path / "h.sp", netlist, tmp_path / "vco.sp", 0.7, 0.35, bands,
                          {"xvco.nbias": 0.18})


def test_finer_step_stays_on_its_ladder(tmp_path, monkeypatch):
    print("a 2 ps deck that needed 1 ps moves the next 2 ps deck, not a 5 ps read, and the other way round")
    from bustar import osc
    monkeypatch.setattr(osc, "FINER_STEP", [])
    tried = []

    def fake_retry(build, steps):
        tried.append(list(steps))
        path = build(steps[-1] if stall[0] else steps[0])
        return ""

    stall = [True]
    monkeypatch.setattr(osc, "run_with_retry", fake_retry)
    monkeypatch.setattr(osc, "read_wrdata", lambda path: {})
    monkeypatch.setattr(osc, "ring_deck", lambda *arguments, **keywords: f"tran {arguments[8]} 4n\n")
    run = lambda steps: osc.run_ring(tmp_path, "t", "h", "n", "a", 0.7, 5, 0.35, "4n", {"x": 1}, steps=steps)
    run(osc.RING_STEPS)
    assert osc.FINER_STEP == ["1p"]
    stall[0] = False
    run(osc.READ_STEPS)
    run(osc.RING_STEPS)
    assert tried[1] == list(osc.READ_STEPS) and tried[2] == ["1p"]

    # A read that needed 2 ps starts the next read there and leaves 2 ps decks alone
    osc.FINER_STEP.clear()
    stall[0] = True
    tried.clear()
    run(osc.READ_STEPS)
    assert osc.FINER_STEP == ["5p:1p"]
    stall[0] = False
    run(osc.READ_STEPS)
    run(osc.RING_STEPS)
    assert tried[1] == ["1p"] and tried[2] == list(osc.RING_STEPS)
