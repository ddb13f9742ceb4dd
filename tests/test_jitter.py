"""Jitter estimate measurements"""

import re
from pathlib import Path

import numpy as np
import pytest

from bustar import budget, jitter
from bustar.waves import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
PARTS = {"r1": 27e3, "c1": 50e-12, "c2": 0.58e-12, "r3": 80e3, "c3": 0.18e-12}


class FlatLoop:
    """Loop stub whose closed-loop transfer G/(1+G) is a fixed real value."""

    def __init__(self, closed):
        self.closed = closed

    def gain(self, frequency):
        return np.full(np.shape(frequency), self.closed / (1 - self.closed), dtype=complex)


def test_quantisation_error_follows_the_accumulator():
    print("modulator pattern at F = 10 and F = 1")
    error = jitter.quantisation_error(10)
    accumulator = np.array([8, 2, 12, 6, 0, 10, 4, 14])
    assert len(error) == 8
    assert np.allclose(error, -(accumulator - accumulator.mean()) / 16)
    assert len(jitter.quantisation_error(1)) == 16
    with pytest.raises(MeasurementError):
        jitter.quantisation_error(16)


def test_pattern_lines_give_a_known_amplitude():
    print("cosine pattern of 0.3 at 15.625 MHz")
    pattern = 0.3 * np.cos(2 * np.pi * np.arange(16) / 16 + 0.4)
    frequencies, amplitudes = jitter.pattern_lines(pattern)
    assert frequencies[0] == pytest.approx(15.625e6)
    assert abs(amplitudes[0]) == pytest.approx(0.3, rel=1e-9)
    assert np.all(np.abs(amplitudes[1:]) < 1e-12)
    with pytest.raises(MeasurementError):
        jitter.pattern_lines([0.1])


def test_pump_transimpedance_matches_the_loop_gain():
    print("pump node to ring input, against the budget's loop")
    frequency = np.geomspace(1e3, 1e9, 7)
    loop = budget.Loop(icp=2.5e-6, kvco=1.3e9, n=9.625, **PARTS)
    s = 2j * np.pi * frequency
    ring = loop.kvco / (loop.n * s)
    control = loop.gain(frequency) / (loop.icp * ring * np.exp(-s * loop.delay))
    assert np.allclose(jitter.filter_transimpedances(frequency, PARTS)["pump"], control, rtol=1e-9)


def test_resistor_noise_transimpedances():
    print("R1 and R3 noise currents as series voltages")
    frequency = np.geomspace(1e3, 1e9, 7)
    s = 2j * np.pi * frequency
    r1, c1, c2, r3, c3 = (PARTS[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    found = jitter.filter_transimpedances(frequency, PARTS)

    # R3: the current enters the pump node, so its series voltage pulls the ring input down
    left = 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)))
    expected_r3 = -r3 * (1 / (s * c3)) / (r3 + 1 / (s * c3) + left)
    assert np.allclose(found["r3"], expected_r3, rtol=1e-9)

    # R1: a series voltage i R1 in the R1 C1 branch, then through R3 C3
    beside = 1 / (s * c2 + 1 / (r3 + 1 / (s * c3)))
    expected_r1 = r1 * beside / (beside + r1 + 1 / (s * c1)) / (1 + s * r3 * c3)
    assert np.allclose(found["r1"], expected_r1, rtol=1e-9)


def test_integrated_rms_of_known_densities():
    print("flat and 1/f^2 densities")
    frequency = np.geomspace(1e3, 1e9, 50)
    assert jitter.integrated_rms(frequency, np.full(50, 1e-12)) == pytest.approx(np.sqrt(1e-12 * (1e8 - 1e4)),
                                                                                 rel=1e-3)
    assert jitter.integrated_rms(frequency, 1e2 / frequency ** 2) == pytest.approx(
        np.sqrt(1e2 * (1 / 1e4 - 1 / 1e8)), rel=1e-3)


def test_integrated_rms_refuses_bad_input():
    print("short, negative and mismatched densities")
    frequency = np.geomspace(1e5, 1e9, 10)
    with pytest.raises(MeasurementError):
        jitter.integrated_rms(frequency, np.ones(10))
    frequency = np.geomspace(1e3, 1e9, 10)
    with pytest.raises(MeasurementError):
        jitter.integrated_rms(frequency, -np.ones(10))
    with pytest.raises(MeasurementError):
        jitter.integrated_rms(frequency, np.ones(9))
    with pytest.raises(MeasurementError):
        jitter.integrated_rms(frequency[::-1], np.ones(10))


def test_jitter_seconds_of_a_flat_density():
    print("flat phase density at 2406.25 MHz")
    frequency = np.geomspace(1e3, 1e9, 20)
    found = jitter.jitter_seconds(frequency, np.full(20, 1e-14), 2406.25e6)
    assert found == pytest.approx(np.sqrt(1e-14 * (1e8 - 1e4)) / (2 * np.pi * 2406.25e6), rel=1e-3, abs=0)


def test_deterministic_jitter_through_the_loop():
    print("pattern rms through a closed loop of 1 and of 0.5")
    error = jitter.quantisation_error(10)
    carrier = 2406.25e6
    assert jitter.deterministic_jitter(FlatLoop(1.0 - 1e-12), error, carrier) == pytest.approx(
        np.std(error) / carrier, rel=1e-6, abs=0)
    assert jitter.deterministic_jitter(FlatLoop(0.5), error, carrier) == pytest.approx(
        0.5 * np.std(error) / carrier, rel=1e-6, abs=0)
    with pytest.raises(MeasurementError):
        jitter.deterministic_jitter(FlatLoop(0.5), [np.nan, 0.1], carrier)


def test_flicker_and_white_parts():
    print("A/f + B recovered from a sweep")
    frequency = np.geomspace(1e3, 1e10, 71)
    flicker, white = jitter.flicker_white(frequency, 3e-17 / frequency + 2e-23)
    assert flicker == pytest.approx(3e-17, rel=1e-3, abs=0)
    assert white == pytest.approx(2e-23, rel=1e-3, abs=0)
    with pytest.raises(MeasurementError):
        jitter.flicker_white(frequency, 3e-17 / frequency + 2e-23 * (1 + 4 * (np.abs(frequency - 1e7) < 5e6)))
    with pytest.raises(MeasurementError):
        jitter.flicker_white(frequency, -np.ones(71))
    with pytest.raises(MeasurementError):
        jitter.flicker_white(frequency[:1], np.ones(1))


def test_read_spectrum_squares_the_density():
    print("noise sweep files, known and garbled")
    frequency, density = jitter.read_spectrum(CASES / "noise_known.txt")
    assert np.allclose(frequency, [1e3, 1e6, 1e9])
    assert np.allclose(density, [4e-20, 1e-22, 4e-24])
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(CASES / "noise_garbled.txt")
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(CASES / "noise_missing.txt")


def test_switched_noise_folds_white_and_keeps_slow_noise():
    print("switched sources: white noise scales with duty, slow noise with its square")
    frequency = np.geomspace(1e3, 1e10, 141)
    offsets = np.array([1e4, 1e6])
    white = jitter.switched_density(offsets, frequency, np.full(141, 1e-24), 0.1)
    assert np.allclose(white, 0.1 * 1e-24, rtol=0.03)

    # Noise far below the reference is only windowed
    slow = np.where(frequency < 1e7, 1e-20, 1e-40)
    assert np.allclose(jitter.switched_density(offsets, frequency, slow, 0.1), 0.01 * 1e-20, rtol=1e-3)
    with pytest.raises(MeasurementError):
        jitter.switched_density(offsets, frequency, np.full(141, 1e-24), 1.5)
    with pytest.raises(MeasurementError):
        jitter.switched_density(offsets, frequency[:40], np.full(40, 1e-24), 0.1)
    with pytest.raises(MeasurementError):
        jitter.switched_density(offsets, frequency, -np.ones(141), 0.1)


def test_pump_duties_from_the_pattern():
    print("late edges open up, early edges open down")
    up, down = jitter.pump_duties([0.5, -0.5, 0.0, 0.0], 1e9, 60e-12)
    assert up == pytest.approx((0.125e-9 + 60e-12) * 250e6)
    assert down == pytest.approx(up)
    up, down = jitter.pump_duties([1.0, 0.0, 0.0, -0.2], 1e9, 0.0)
    assert up == pytest.approx(0.25e-9 * 250e6)
    assert down == pytest.approx(0.05e-9 * 250e6)


def test_kick_phases_and_edge_shift():
    print("kick phases and edge pairing")
    period = 400e-12
    rises = 1e-9 + period * np.arange(20)
    phases = jitter.kick_phases([1.1e-9, 1.5e-9, 2.59e-9], rises, period)
    assert np.allclose(phases, [0.25, 0.25, 0.975])
    with pytest.raises(MeasurementError):
        jitter.kick_phases([0.5e-9], rises, period)

    # Each phase is read on its own cycle's length
    uneven = np.array([1e-9, 1.4e-9, 1.9e-9])
    assert np.allclose(jitter.kick_phases([1.1e-9, 1.65e-9], uneven, period), [0.25, 0.5])

    edges, shift = jitter.edge_shift(rises, rises - 1e-13, period)
    assert np.allclose(shift, -1e-13)
    with pytest.raises(MeasurementError):
        jitter.edge_shift(rises, rises[:15], period)
    with pytest.raises(MeasurementError):
        jitter.edge_shift(rises, rises + period / 2, period)

    # A kicked record with one extra edge in front pairs off by one cycle and must fail
    with pytest.raises(MeasurementError):
        jitter.edge_shift(rises[1:], rises, period)


def test_phase_gap_is_circular():
    print("widest empty stretch of the cycle")
    assert jitter.phase_gap([0.0, 0.25, 0.5]) == pytest.approx(0.5)
    assert jitter.phase_gap([0.9, 0.1]) == pytest.approx(0.8)
    assert jitter.phase_gap([0.1, 0.9]) == pytest.approx(0.8)
    assert jitter.phase_gap(np.arange(24) / 24) == pytest.approx(1 / 24)


def test_kick_schedule_covers_the_cycle_off_target():
    print("kick schedule on rings 3 % slow and 3 % fast, alternate periods unequal")
    target = 1 / 2406.25e6
    for scale in (1.03, 0.97):
        period = scale * target
        rises = 1e-9 + period * np.arange(100) + 2e-12 * (np.arange(100) % 2)
        times, _, found = jitter.kick_schedule(rises, 9e-9)
        assert found == pytest.approx(period, rel=1e-9, abs=0)
        assert len(times) == jitter.KICKS
        assert times[0] == pytest.approx(rises[rises <= 9e-9][-1] + period, rel=1e-9, abs=0)
        assert np.all(np.diff(times) > jitter.KICK_PERIODS * period)
        assert jitter.phase_gap(jitter.kick_phases(times, rises, period)) < 0.07

        # A ring that drifts 0.5 % over the kicks still leaves no wide gap
        drifting = 1e-9 + np.cumsum(period * (1 + 0.005 * np.arange(200) / 200) * np.ones(200))
        times, _, _ = jitter.kick_schedule(drifting, 9e-9)
        assert jitter.phase_gap(jitter.kick_phases(times, drifting, period)) < 0.1
    with pytest.raises(MeasurementError):
        jitter.kick_schedule(rises, rises[3])


def synthetic_kicks(step, settling, rail_step, rail_settling, tau):
    """Edge shifts of a ring whose node and rail respond to kicks as the fit assumes."""
    period = 415e-12
    edges = 1e-9 + period * np.arange(160)
    count = 24
    times = 2e-9 + (3 * period + period / count) * np.arange(count)
    phases = (0.1 + np.arange(count) / count) % 1
    rails = times[-1] + 5e-9 * np.arange(1, 4)
    shift = np.zeros_like(edges)
    for when, phase in zip(times, phases):
        since = edges - when
        shift += np.where(since > 0, 2e-15 * (step(phase) + settling(phase) * (1 - np.exp(-since / tau))), 0)
    for when in rails:
        since = edges - when
        shift += np.where(since > 0, 20e-15 * (rail_step + rail_settling * (1 - np.exp(-since / tau))), 0)
    kicks = [(when, phase, 2e-15) for when, phase in zip(times, phases)]
    return edges, shift, kicks, [(when, 20e-15) for when in rails]


def test_fit_kicks_recovers_a_known_response():
    print("kick fit on a synthetic ring")
    edges, shift, kicks, rails = synthetic_kicks(lambda x: -80 * np.sin(2 * np.pi * x),
                                                 lambda x: -150 + 60 * np.cos(2 * np.pi * x), -30, -190, 3e-9)
    isf = jitter.fit_kicks(edges, shift, kicks, rails)
    assert isf["tau"] == pytest.approx(3e-9, rel=0.1)
    assert isf["residual"] < 1e-3 * isf["signal"]
    phase = np.array([0.0, 0.25, 0.5])
    advance = jitter.sensitivity(isf, phase, np.array([1.0, 1e12]))
    assert np.allclose(advance[:, 0].real, 80 * np.sin(2 * np.pi * phase) + 150 - 60 * np.cos(2 * np.pi * phase),
                       atol=3)
    assert np.allclose(advance[:, 1].real, 80 * np.sin(2 * np.pi * phase), atol=3)
    assert isf["rail_step"] + isf["rail_settling"] == pytest.approx(-220, rel=0.02)
    with pytest.raises(MeasurementError):
        jitter.fit_kicks(edges, shift, kicks[:5], rails)


def test_fit_kicks_refuses_kicks_on_part_of_the_cycle():
    print("kicks that sweep a quarter of the cycle, as with a ring 1 % off its target")
    edges, shift, kicks, rails = synthetic_kicks(lambda x: -80 * np.sin(2 * np.pi * x),
                                                 lambda x: -150 + 0 * x, -30, -190, 3e-9)
    crowded = [(when, 0.06 + 0.22 * index / len(kicks), charge) for index, (when, _, charge) in enumerate(kicks)]
    with pytest.raises(MeasurementError):
        jitter.fit_kicks(edges, shift, crowded, rails)


VDD = 0.7
RING_PERIOD = 419e-12
TAP_DELAY = 60e-12


def ring_record(node_times, rail_times, node_response, rail_response, tau, stop, step=0.5e-12):
    """Waveforms of a ring whose edges move by known amounts per kick, as the ring decks write them.

    node_response(phase) gives the step and the settling part of the edge delay (s) for one node
    kick at that phase, and rail_response the same pair for a rail kick. The tap is node 3
    inverted and delayed by TAP_DELAY. Each kick's delay builds up over 2 ps, so that no crossing
    is cut.
    """
    time = np.arange(0, stop, step)
    lag = np.zeros_like(time)

    # Each node kick lands at the phase of the ring already moved by the kicks before it
    for when in sorted(node_times) + sorted(rail_times):
        phase = ((when - 1e-9 - np.interp(when, time, lag)) / RING_PERIOD) % 1
        jump, settling = node_response(phase) if when in node_times else rail_response
        since = time - when
        lag += np.clip(since / 2e-12, 0, 1) * jump + np.where(since > 0, settling * (1 - np.exp(-since / tau)), 0)

    def node(at, delay):
        phase = (at - 1e-9 - delay) / RING_PERIOD
        return VDD / 2 * (1 + np.tanh(4 * np.sin(2 * np.pi * phase)))

    tapped = VDD - node(time - TAP_DELAY, np.interp(time - TAP_DELAY, time, lag))
    return {"time": time, "v(out_div)": tapped, "v(kick)": node(time, lag),
            "v(xvco.node2)": VDD - node(time + RING_PERIOD / 10, 0), "v(rail)": np.full_like(time, 0.44),
            "v(xvco.nbias)": np.full_like(time, 0.17)}


def ring_runs(step, settling, rail, tau=3e-9, scales=(1.0, 0.5), power=1.0):
    """Unkicked and kicked records of the synthetic ring, kicks placed as the bench places them.

    The delay of a kick goes as its charge to the given power, so power 1 is a linear ring.
    """
    rises = 1e-9 + RING_PERIOD * np.arange(40)
    node_times, _, _ = jitter.kick_schedule(rises, jitter.RELEASE + jitter.SETTLE)
    rail_times = node_times[-1] + jitter.RAIL_SPACING * (1 + np.arange(jitter.RAIL_KICKS))
    stop = rail_times[-1] + jitter.TAIL
    waves = {"unkicked": ring_record(node_times, rail_times, lambda x: (0.0, 0.0), (0.0, 0.0), tau, stop)}
    for name, scale in zip(("kicked", "kicked_half"), scales):
        node_charge = scale * jitter.KICK_CHARGE
        rail_charge = scale * jitter.RAIL_CHARGE
        size = scale ** power

        def node_response(phase):
            return size * jitter.KICK_CHARGE * step(phase), size * jitter.KICK_CHARGE * settling(phase)

        rail_response = (size * jitter.RAIL_CHARGE * rail[0], size * jitter.RAIL_CHARGE * rail[1])
        waves[name] = ring_record(node_times, rail_times, node_response, rail_response, tau, stop)
    return waves, node_times, rail_times


def whole(isf, phase):
    return jitter.basis(phase, isf["order"]) @ (isf["step"] + isf["settling"])


def test_ring_sensitivity_recovers_a_known_edge_record():
    print("synthetic ring with 60 ps tap delay: known delay per kick, both kick sizes")
    step = lambda x: 60 + 45 * np.sin(2 * np.pi * x)
    settling = lambda x: 40 - 20 * np.cos(2 * np.pi * x)
    waves, node_times, rail_times = ring_runs(step, settling, (-10.0, -200.0))
    phase = np.arange(8) / 8
    fits = {}
    for name, scale in jitter.KICK_RUNS.items():
        isf, bias = jitter.ring_sensitivity(waves, node_times, rail_times, VDD, scale * jitter.KICK_CHARGE,
                                            scale * jitter.RAIL_CHARGE, run=name)
        print(f"  {name}: residual {isf['residual'] * 1e15:.2f} fs of {isf['signal'] * 1e15:.1f} fs, "
              f"tau {isf['tau'] * 1e9:.2f} ns, tap delay {isf['tap_delay'] * 1e12:.1f} ps")
        assert isf["period"] == pytest.approx(RING_PERIOD, rel=1e-3, abs=0)
        assert isf["tap_delay"] == pytest.approx(TAP_DELAY, rel=0.01, abs=0)
        assert jitter.phase_gap(isf["phases"]) < 0.1

        # Later edges for positive kicks, of the size given, at the right phase
        assert np.allclose(jitter.basis(phase, isf["order"]) @ isf["step"], step(phase), atol=3)
        assert np.allclose(whole(isf, phase), step(phase) + settling(phase), atol=4)
        assert isf["rail_step"] + isf["rail_settling"] == pytest.approx(-210, rel=0.03)
        assert isf["tau"] == pytest.approx(3e-9, rel=0.15)
        fits[name] = isf
    assert len(bias["phase"]) == jitter.PHASE_POINTS
    assert jitter.kick_linearity(fits["kicked"], fits["kicked_half"]) < 0.05


def test_a_nonlinear_kick_response_is_caught():
    print("synthetic ring whose delay goes as the square of the charge")
    waves, node_times, rail_times = ring_runs(lambda x: 60 + 45 * np.sin(2 * np.pi * x), lambda x: 40 + 0 * x,
                                              (-10.0, -200.0), power=2.0)
    fits = {name: jitter.ring_sensitivity(waves, node_times, rail_times, VDD, scale * jitter.KICK_CHARGE,
                                          scale * jitter.RAIL_CHARGE, run=name)[0]
            for name, scale in jitter.KICK_RUNS.items()}
    assert jitter.kick_linearity(fits["kicked"], fits["kicked_half"]) == pytest.approx(0.5, rel=0.1)
    assert jitter.kick_linearity(fits["kicked"], fits["kicked_half"]) > jitter.LINEARITY_LIMIT


def test_ring_sensitivity_refuses_bad_records():
    print("records with a missing column, no kicked run, and a ring that stops before the kicks")
    waves, node_times, rail_times = ring_runs(lambda x: 50 + 0 * x, lambda x: 0 * x, (-10.0, -200.0))
    broken = dict(waves)
    broken["kicked"] = {key: value for key, value in waves["kicked"].items() if key != "v(out_div)"}
    with pytest.raises(MeasurementError):
        jitter.ring_sensitivity(broken, node_times, rail_times, VDD)
    with pytest.raises(MeasurementError):
        jitter.ring_sensitivity({"unkicked": waves["unkicked"]}, node_times, rail_times, VDD)

    # A kicked run that stopped early has fewer edges than its reference
    short = {key: value[waves["kicked"]["time"] < 30e-9] for key, value in waves["kicked"].items()}
    with pytest.raises(MeasurementError):
        jitter.ring_sensitivity({"unkicked": waves["unkicked"], "kicked": short}, node_times, rail_times, VDD)

    # The ring of the case file stops after 3 ns
    record = read_wrdata(CASES / "jitter_ring_stopped.txt")
    with pytest.raises(MeasurementError):
        jitter.ring_sensitivity({"unkicked": record, "kicked": record}, node_times, rail_times, VDD)
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "jitter_ring_garbled.txt")


def test_kick_linearity_takes_the_worst_part():
    print("two kick fits, the difference in the step, the settling part and the rail, in both orders")
    full = {"order": 1, "step": np.array([1.0, 0.5, 0.0]), "settling": np.array([2.0, 0.0, 0.0]),
            "rail_step": -1.0, "rail_settling": -3.0}
    assert jitter.kick_linearity(full, dict(full)) == pytest.approx(0.0)

    # A step 10 % larger in the half run
    stepped = dict(full, step=1.1 * full["step"])
    assert jitter.kick_linearity(full, stepped) == pytest.approx(0.1)

    # A rail response 30 % larger beside it, then 5 % beside a step 20 % larger
    assert jitter.kick_linearity(full, dict(stepped, rail_settling=-4.2)) == pytest.approx(0.3)
    assert jitter.kick_linearity(full, dict(full, step=1.2 * full["step"], rail_settling=-3.2)) == pytest.approx(0.2)
    with pytest.raises(MeasurementError):
        jitter.kick_linearity(full, dict(full, order=2))
    with pytest.raises(MeasurementError):
        jitter.kick_linearity(dict(full, rail_step=0.0, rail_settling=0.0), full)


def test_sensitivity_of_a_pull_up_takes_the_rail_away():
    print("node and rail sensitivities")
    isf = {"order": 1, "step": np.array([1.0, 0, 0]), "settling": np.zeros(3), "rail_step": -2.0,
           "rail_settling": 0.0, "tau": 1e-9}
    assert np.allclose(jitter.sensitivity(isf, [0.3], [1e6]), -1.0)
    assert np.allclose(jitter.sensitivity(isf, [0.3], [1e6], rail=True), -3.0)


def test_rail_noise_through_the_rail_kicks():
    print("rail current noise on a known gain, shaped by the rail kicks' settling")
    isf = {"rail_step": -20.0, "rail_settling": -100.0, "tau": 2.5e-9}
    carrier = 2.4e9
    corner = 1 / (2 * np.pi * isf["tau"])
    offsets = np.array([1e5, 1e6, 1e3 * corner])

    # Slow current moves the frequency by the gain given, here carrier x 120 s/C per ampere
    gain = carrier * 120.0
    found = jitter.rail_phase_density(offsets, carrier, isf, np.full(3, 1e-22), gain)
    assert found[:2] == pytest.approx(gain ** 2 * 1e-22 / offsets[:2] ** 2, rel=1e-3, abs=0)

    # Far above the rail's corner only the step's share is left
    assert found[2] == pytest.approx((gain / 6) ** 2 * 1e-22 / offsets[2] ** 2, rel=1e-2, abs=0)

    # Twice the gain gives four times the density
    doubled = jitter.rail_phase_density(offsets, carrier, isf, np.full(3, 1e-22), 2 * gain)
    assert doubled == pytest.approx(4 * found, rel=1e-9)
    with pytest.raises(MeasurementError):
        jitter.rail_phase_density(offsets, carrier, isf, np.full(2, 1e-22), gain)
    with pytest.raises(MeasurementError):
        jitter.rail_phase_density(offsets, carrier, isf, np.full(3, -1e-22), gain)
    with pytest.raises(MeasurementError):
        jitter.rail_phase_density(offsets, carrier, isf, np.full(3, 1e-22), 0.0)


def test_loop_and_rail_noise_take_one_gain():
    print("loop Kvco and the ring's gain to rail current from one fitted gain")
    loop = budget.Loop(icp=2.5e-6, kvco=1.3e9, n=9.625, r1=27e3, c1=50e-12, c2=0.6e-12, r3=80e3, c3=0.18e-12)
    conductance = 3e-3
    gains = jitter.ring_gains(loop, conductance)
    assert gains["kvco"] == loop.kvco
    assert gains["rail"] * conductance == pytest.approx(loop.kvco, rel=1e-12)
    with pytest.raises(MeasurementError):
        jitter.ring_gains(loop, 0.0)

    # The chain's conductance is the root of its rail noise over the same noise referred to vctrl
    assert jitter.chain_conductance([9e-24, 1e-24], [1e-18, 1e-18]) == pytest.approx(3e-3)
    with pytest.raises(MeasurementError):
        jitter.chain_conductance([9e-24], [1e-18, 1e-18])
    with pytest.raises(MeasurementError):
        jitter.chain_conductance([0.0], [1e-18])


def test_rail_kicks_must_agree_with_the_fitted_gain():
    print("rail kicks against the fitted gain, in both orders and at twice")
    isf = {"rail_step": -20.0, "rail_settling": -100.0, "tau": 2.5e-9}
    kicked = jitter.kick_gain(isf, 2.4e9)
    assert kicked == pytest.approx(2.4e9 * 120.0)
    assert jitter.check_gains(kicked, kicked * 1.1) == pytest.approx(1 / 1.1)
    assert jitter.check_gains(kicked * 1.1, kicked) == pytest.approx(1.1)
    for fitted in (kicked / 1.94, kicked * 1.94, kicked / 2, kicked * 2, 0.0):
        with pytest.raises(MeasurementError):
            jitter.check_gains(kicked, fitted)


def test_known_sensitivity_gives_hajimiri_phase_noise():
    print("white and flicker noise on a known sensitivity")
    carrier = 2e9
    offsets = np.array([1e5, 1e6, 1e7])
    phases = np.arange(64) / 64
    peak = 300.0
    white = 1e-22
    advance = (peak * np.sin(2 * np.pi * phases))[:, None] * np.ones((1, 3))
    found = jitter.ring_phase_density(offsets, carrier, advance, np.zeros(64), np.full(64, white))

    # Gamma over q_max is the carrier's angular frequency times the advance per charge
    gamma_rms = 2 * np.pi * carrier * peak / np.sqrt(2)
    expected = 10 * np.log10(5 * gamma_rms ** 2 * white / (2 * (2 * np.pi * offsets) ** 2))
    assert np.allclose(jitter.single_sideband_dbc(found), expected, atol=0.01)

    # A sensitivity of zero mean does not turn flicker up; a constant one does
    quiet = jitter.ring_phase_density(offsets, carrier, advance, np.full(64, 1e-15), np.zeros(64))
    assert np.all(quiet < 1e-12 * found)
    steady = jitter.ring_phase_density(offsets, carrier, np.full((64, 3), peak), np.full(64, 1e-15),
                                       np.zeros(64), stages=1)
    assert np.allclose(steady, (2 * np.pi * carrier * peak) ** 2 * 1e-15 / offsets / (2 * np.pi * offsets) ** 2)
    with pytest.raises(MeasurementError):
        jitter.ring_phase_density(offsets, carrier, advance[:, :2], np.zeros(64), np.zeros(64))


def test_assembly_and_stage_copies_refuse_changed_netlists(tmp_path, monkeypatch):
    print("kicked assembly and split stage from garbled netlists")
    monkeypatch.setattr(jitter, "VCO_ASSEMBLY", CASES / "jitter_vco_garbled.sp")
    with pytest.raises(MeasurementError):
        jitter.kicked_assembly(tmp_path)
    monkeypatch.setattr(jitter, "LEAVES", CASES / "jitter_leaves")
    with pytest.raises(MeasurementError):
        jitter.split_stage(tmp_path)


def test_kicked_assembly_needs_the_reference_port(tmp_path, monkeypatch):
    print("kicked assembly from the current and the earlier port list")
    monkeypatch.setattr(jitter, "VCO_ASSEMBLY", CASES / "jitter_vco.sp")
    text = jitter.kicked_assembly(tmp_path).read_text()
    assert ".subckt vco_kick vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf node3 vr" in text
    monkeypatch.setattr(jitter, "VCO_ASSEMBLY", CASES / "jitter_vco_noref.sp")
    with pytest.raises(MeasurementError):
        jitter.kicked_assembly(tmp_path)


def test_kick_deck_starts_from_the_settled_bias(tmp_path, monkeypatch):
    print("kick deck from a settled state, and without one")
    monkeypatch.setattr(jitter, "VCO_ASSEMBLY", CASES / "jitter_vco.sp")
    env = {"vdd": 0.7, "header": "header.spice", "netlist": str(CASES / "jitter_vco.sp")}
    initial = {"xvco.nbias": 0.1675, "xvco.xgm.ns": 0.05}
    path = jitter.kick_deck(env, tmp_path, "kicked", 10, 0.38, [1e-9, 2e-9], [3e-9], 2e-15, 20e-15, "2p", 4e-9,
                            initial)
    text = path.read_text()
    assert "xvco vdd 0 ref vctrl band0 band1 band2 band3 run out_div out_buf kick rail vco_kick" in text
    assert "v(xvco.nbias)=0.1675" in text
    assert "wrdata kicked.txt v(out_div) v(kick) v(xvco.node2) v(rail) v(xvco.nbias)" in text
    with pytest.raises(MeasurementError):
        jitter.kick_deck(env, tmp_path, "kicked", 10, 0.38, [1e-9], [3e-9], 2e-15, 20e-15, "2p", 4e-9, None)


def test_kick_triangles_carry_their_charge():
    print("triangle current sources of 2 fC at two times, and none")
    text = jitter.triangles([1e-9, 2e-9], 2e-15)
    values = np.array(text[len("pwl("):-1].split(), dtype=float).reshape(-1, 2)
    assert np.trapezoid(values[:, 1], values[:, 0]) == pytest.approx(4e-15, rel=1e-6, abs=0)
    assert values[np.argmax(values[:, 1]), 0] == pytest.approx(1e-9, rel=1e-6, abs=0)
    assert jitter.triangles([], 2e-15) == "0"


def resistance(expression, cscale=1.2, wires=1.0):
    """Value of a resistor expression written by the switched-capacitor copy."""
    text = expression.strip("{}").replace("cscale", repr(cscale)).replace("wires", repr(wires))
    return eval(re.sub(r"(\d)f\b", r"\1e-15", text))


def test_switched_capacitors_become_their_resistors(tmp_path, monkeypatch):
    print("switched capacitors of the bias and transconductor as resistors of 1/(C fref)")
    monkeypatch.setattr(jitter, "LEAVES", CASES / "jitter_leaves")
    path, resistors = jitter.switched_equivalent(tmp_path, "ring_bias")
    lines = path.read_text().splitlines()
    assert lines[0] == ".subckt ring_bias_equivalent vdd vss ref nbias"
    fields = next(line for line in lines if line.startswith("rsc_cb")).split()
    assert fields[1:3] == ["vdd", "nraw"]
    assert resistance(fields[3]) == pytest.approx(1 / ((195e-15 * 1.2 + 0.15e-15) * 250e6), rel=1e-9)
    assert not any(line.split()[0] in ("NSa", "NSb", "Cb", "cwire_cb") for line in lines[1:-1])
    assert sum(line.split()[0] in ("NN0", "Rf", "Cnb", "cwire_nraw") for line in lines) == 4

    # Both degeneration capacitors, one on each side of the transconductor
    path, resistors = jitter.switched_equivalent(tmp_path, "ring_gm")
    assert sorted(resistors) == ["rsc_cn", "rsc_cp"]
    assert sorted(resistors["rsc_cn"][0]) == ["ns", "vss"]
    assert sorted(resistors["rsc_cp"][0]) == ["ps", "vddp"]
    text = path.read_text()
    assert "NS1" not in text and "NS4" not in text and "xinv" in text and "Chn" in text

    # A clocked node that drives a gate is not a switched capacitor
    with pytest.raises(MeasurementError):
        jitter.switched_equivalent(tmp_path, "ring_clocked")
    with pytest.raises(MeasurementError):
        jitter.switched_equivalent(tmp_path, "ring_missing")


def test_device_shares_take_each_device_total():
    print("device noise shares, in both orders, and contributions that fall short")
    frequency = np.array([1e3, 1e6])
    density = np.array([4e-18, 1e-18])
    shares = jitter.device_shares(CASES / "noise_devices.txt", frequency, density)
    assert sorted(shares) == ["n.x.n1", "r.x.r1"]
    assert np.allclose(shares["n.x.n1"], [0.75, 0.25])
    assert np.allclose(shares["r.x.r1"], [0.25, 0.75])
    with pytest.raises(MeasurementError):
        jitter.device_shares(CASES / "noise_devices_short.txt", frequency, density)
    with pytest.raises(MeasurementError):
        jitter.device_shares(CASES / "noise_devices.txt", frequency * 2, density)
    with pytest.raises(MeasurementError):
        jitter.device_shares(CASES / "noise_missing.txt", frequency, density)
