import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from bustar import agreement, core_deck, relock
from bustar.core_deck import REF_DELAY, REF_PERIOD, RELEASE, placed_release
from bustar.fit import Fit
from bustar.loop import cycle_counts, phase_errors
from bustar.waves import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
REF = 250e6
N, F = 9, 10
TARGET = REF * (N + F / 16)


def lock_bench():
    spec = importlib.util.spec_from_file_location("lock_bench", ROOT / "benches/lock.py")
    module = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(ROOT))
    spec.loader.exec_module(module)
    return module


def step_edges(cycles, errors, fraction=F):
    """Oscillator and divider edges of a locked loop whose residual error follows errors, one per edge."""
    vco_period = 1 / (REF * (N + fraction / 16))
    counts = agreement.expected_counts(N, fraction, cycles)
    carries = np.concatenate(([0], np.cumsum(counts - N)))
    pattern = vco_period * (carries - np.arange(cycles + 1) * fraction / 16)
    period = agreement.pattern_period(fraction)
    ref = np.arange(cycles + 3) * REF_PERIOD
    fdiv = ref[:cycles + 1] + np.asarray(errors) + pattern - pattern[:period].mean()
    vco = []
    for index, count in enumerate(counts):
        vco += list(np.linspace(fdiv[index], fdiv[index + 1], count, endpoint=False))
    vco.append(fdiv[-1])
    return ref, np.array(vco), fdiv


def hand_fit(kvco_per_v=0.55, centre=2.4e9, vdd=0.7):
    """A fit whose band 10 is a straight line through centre at mid-rail."""
    window = np.array([0.15, vdd / 2, vdd - 0.15])
    tuning = np.full((16, 3), np.nan)
    tuning[10] = centre * (1 + kvco_per_v * (window - vdd / 2))
    return Fit(corner="tt", vdd=vdd, temp=25, rscale=1, cscale=1, wires=1, vctrl=window, tuning=tuning,
               pole_hz=22e6, iunit_up=108e-9, iunit_dn=108e-9, hold_leak=-0.1e-9, pfd_reset=60e-12,
               divider_delay=20e-12)


# Modulator sequence and count errors

def test_pattern_period_of_the_first_order_modulator():
    assert agreement.pattern_period(10) == 8
    assert agreement.pattern_period(1) == 16
    assert agreement.pattern_period(0) == 1
    with pytest.raises(MeasurementError):
        agreement.pattern_period(16)


def test_expected_counts_from_the_preset():
    # The transistor loop bench counted this sequence at tt
    assert list(agreement.expected_counts(N, F, 8)) == [10, 9, 10, 10, 9, 10, 9, 10]
    assert list(agreement.expected_counts(N, 0, 4)) == [9, 9, 9, 9]
    assert sum(agreement.expected_counts(N, 7, 16) - N) == 7


def test_count_errors_find_each_wrong_period():
    counts = agreement.expected_counts(N, F, 10)
    assert agreement.count_errors(counts, N, F) == 0
    swapped = counts.copy()
    swapped[[0, 1]] = swapped[[1, 0]]
    assert agreement.count_errors(swapped, N, F) == 2
    late = np.concatenate(([9], counts[:-1]))
    assert agreement.count_errors(late, N, F) > 0
    with pytest.raises(MeasurementError):
        agreement.count_errors([], N, F)


# Ten-cycle residual and correction

def test_residual_recovers_a_decaying_step_of_either_sign():
    for start in (100e-12, -100e-12):
        wanted = start * (1 - 0.03 * np.arange(11))
        ref, vco, fdiv = step_edges(10, wanted)
        counts = cycle_counts(vco, fdiv)
        errors = phase_errors(ref, fdiv, REF_PERIOD)
        residual = agreement.step_residual(errors, counts, N, F, REF)
        assert np.allclose(residual, wanted, atol=1e-15)
        # Error removed from the first edge to the mean of the last four: 3 % a cycle
        assert agreement.step_correction(residual) == pytest.approx(100e-12 * 0.03 * 8.5, rel=1e-6)


def test_correction_is_negative_when_the_error_grows():
    assert agreement.step_correction([100e-12] * 6 + [120e-12] * 4) == pytest.approx(-20e-12)
    assert agreement.step_correction([-100e-12] * 6 + [-120e-12] * 4) == pytest.approx(-20e-12)
    with pytest.raises(MeasurementError):
        agreement.step_correction([0.0] * 10)
    with pytest.raises(MeasurementError):
        agreement.step_correction([100e-12] * 3)


# Agreement

def test_agreement_is_the_largest_gap_over_the_start_error():
    measured = np.array([100, 90, 80, 72]) * 1e-12
    modelled = np.array([100, 95, 84, 72]) * 1e-12
    assert agreement.agreement_pct(measured, modelled) == pytest.approx(5.0)
    # The gap is taken wherever it is largest, early or late
    assert agreement.agreement_pct(measured, np.array([100, 98, 80, 75]) * 1e-12) == pytest.approx(8.0)
    assert agreement.agreement_pct(measured, np.array([100, 93, 80, 64]) * 1e-12) == pytest.approx(8.0)
    # A model started a picosecond off is compared from its own start
    assert agreement.agreement_pct(measured, modelled + 1e-12) == pytest.approx(5.0)
    # The share is of the measured start, of either sign
    assert agreement.agreement_pct(-measured, -modelled) == pytest.approx(5.0)
    assert agreement.agreement_pct(measured / 2, modelled / 2) == pytest.approx(5.0)


def test_agreement_is_not_symmetric_in_its_reference():
    measured = np.array([100, 50]) * 1e-12
    modelled = np.array([200, 100]) * 1e-12
    assert agreement.agreement_pct(measured, modelled) == pytest.approx(50.0)
    assert agreement.agreement_pct(modelled, measured) == pytest.approx(25.0)


def test_agreement_refuses_short_or_garbled_responses():
    with pytest.raises(MeasurementError):
        agreement.agreement_pct([100e-12, 90e-12, 80e-12], [100e-12, 90e-12])
    with pytest.raises(MeasurementError):
        agreement.agreement_pct([0.0, 10e-12], [0.0, 10e-12])
    with pytest.raises(MeasurementError):
        agreement.agreement_pct([100e-12, np.nan], [100e-12, 90e-12])
    with pytest.raises(MeasurementError):
        agreement.agreement_pct([100e-12], [100e-12])


# Fitted ring: locked voltage and trim code

def test_locked_vctrl_on_a_straight_curve():
    fit = hand_fit()
    vctrl = agreement.locked_vctrl(fit, 10, TARGET)
    assert vctrl == pytest.approx(0.35 + (TARGET / 2.4e9 - 1) / 0.55, abs=1e-9)
    with pytest.raises(MeasurementError):
        agreement.locked_vctrl(fit, 10, 10e9)


# Band and control voltage search from the fitted table

def made_up_ring(band, vctrl, vdd=0.7):
    """A ring whose bands step by 4.5 % and bend a little along vctrl."""
    middle = 1.6e9 * 1.045 ** band
    offset = vctrl - vdd / 2
    return middle * (1 + 0.9 * offset - 0.4 * offset ** 2)


def counted(oscillator):
    runs = []

    def run(band, vctrl):
        runs.append((band, vctrl))
        return oscillator(band, vctrl)
    return run, runs


def table_fit(ring, vdd=0.7):
    fit = hand_fit(vdd=vdd)
    fit.tuning = np.array([[ring(band, vctrl) for vctrl in fit.vctrl] for band in range(16)])
    return fit


def test_lock_point_from_the_fitted_table_in_few_runs():
    oscillator, runs = counted(made_up_ring)
    band, vctrl = core_deck.lock_point(oscillator, TARGET, 0.7, table_fit(made_up_ring))
    print(f"test_lock: band {band}, vctrl {vctrl:.5f} V in {len(runs)} runs")
    searched = core_deck.choose_band(made_up_ring, TARGET, 0.7)[0]
    assert band == searched == 9
    assert made_up_ring(band, vctrl) / TARGET - 1 == pytest.approx(0, abs=20e-6)
    assert 1 <= len(runs) <= 3 and all(point[0] == band for point in runs)


def test_lock_point_from_a_slope_off_by_two():
    oscillator, runs = counted(made_up_ring)
    fit = table_fit(lambda band, vctrl: made_up_ring(band, 0.35 + (vctrl - 0.35) / 2))
    fit.tuning *= 1.004
    band, vctrl = core_deck.lock_point(oscillator, TARGET, 0.7, fit)
    print(f"test_lock: half the slope, 0.4 % fast: vctrl {vctrl:.5f} V in {len(runs)} runs")
    assert band == 9 and made_up_ring(band, vctrl) / TARGET - 1 == pytest.approx(0, abs=20e-6)
    assert len(runs) <= 4


def test_lock_point_falls_back_where_the_fitted_band_misses():
    # The fit puts the target on band 9, which on the ring holds it only above vdd - 0.15 V
    def slow_band(band, vctrl):
        return made_up_ring(band, vctrl) * (0.86 if band == 9 else 1)

    oscillator, runs = counted(slow_band)
    band, vctrl = core_deck.lock_point(oscillator, TARGET, 0.7, table_fit(made_up_ring))
    print(f"test_lock: fitted band missed, band {band}, vctrl {vctrl:.5f} V after {len(runs)} runs")
    assert any(point[0] == 9 and point[1] == pytest.approx(0.55) for point in runs)
    assert band == 10 and slow_band(band, vctrl) / TARGET - 1 == pytest.approx(0, abs=20e-6)
    assert any(point == (band, 0.35) for point in runs)


def test_trim_code_follows_the_ring_gain():
    # Counts differ by 2048 x 0.3 x 0.7 x 0.55 x 2.4 / 2.40625 = 236, and (4 + 6.5) x 236 reaches 2322
    assert agreement.trim_code(hand_fit(0.55), 10, TARGET, 0.7) == 6
    # Well over twice the gain needs fewer units than code 0 gives, so the code falls to its floor
    assert agreement.trim_code(hand_fit(1.30), 10, TARGET, 0.7) == 0
    # Under half the gain cannot be reached and takes the top code
    assert agreement.trim_code(hand_fit(0.24), 10, TARGET, 0.7) == 15
    assert agreement.trim_code(hand_fit(0.30), 10, TARGET, 0.7) == 14
    with pytest.raises(MeasurementError):
        agreement.trim_code(hand_fit(0.55), 3, TARGET, 0.7)


# Release placement

def test_release_puts_the_first_divider_edge_at_the_start_error():
    latency, lag = 3.7183e-9, 10e-12
    for error in (100e-12, -100e-12, 200e-12):
        plan = placed_release(latency, lag, error, 10)
        first = plan["release"] + latency
        pair = plan["pair"]
        assert first - pair == pytest.approx(error, abs=1e-18)
        assert (pair - REF_DELAY - lag) / REF_PERIOD == pytest.approx(round((pair - REF_DELAY - lag) / REF_PERIOD))
        assert plan["release"] >= RELEASE
        assert plan["hold_fall"] == pytest.approx(pair - REF_PERIOD / 2)
        assert plan["release"] < plan["hold_fall"]
        assert plan["stop"] == pytest.approx(pair + 10.5 * REF_PERIOD)
    with pytest.raises(MeasurementError):
        placed_release(2.1e-9, lag, 100e-12, 10)


# Settling run figures

def test_settle_ppm_from_ring_edges():
    bench = lock_bench()
    stop = 500e-9
    for offset in (50e-6, -80e-6):
        edges = np.arange(0, stop, 1 / (TARGET * (1 + offset)))
        ppm = bench.settle_ppm(edges, edges[-1], TARGET)
        assert ppm == pytest.approx(offset * 1e6, abs=0.5)
    with pytest.raises(MeasurementError):
        bench.settle_ppm(np.array([1e-9, 2e-9]), 500e-9, TARGET)


def test_lock_flag_at_the_end_and_its_last_rise():
    bench = lock_bench()
    time = np.linspace(0, 500e-9, 5001)
    flag = np.where((time > 150e-9) & (time < 200e-9) | (time > 260e-9), 0.7, 0.0)
    assert bench.flag_figures(time, flag, 0.7, 10e-9) == (1, pytest.approx(250e-9, abs=0.2e-9))
    dropped = np.where((time > 150e-9) & (time < 400e-9), 0.7, 0.0)
    assert bench.flag_figures(time, dropped, 0.7, 10e-9) == (0, None)


def test_lock_flag_refuses_garbled_input():
    bench = lock_bench()
    time = np.linspace(0, 500e-9, 5001)
    flag = np.where(time > 100e-9, 0.7, 0.0)
    assert bench.flag_figures(time, flag, 0.7, 10e-9)[1] == pytest.approx(90e-9, abs=0.2e-9)
    with pytest.raises(MeasurementError):
        bench.flag_figures(time[:-1], flag, 0.7, 10e-9)
    flag[300] = np.nan
    with pytest.raises(MeasurementError):
        bench.flag_figures(time, flag, 0.7, 10e-9)
    with pytest.raises(MeasurementError):
        bench.flag_figures(time, np.zeros_like(time), 0.7, 600e-9)


# Standby current

def standby_wave(static=42e-6, release=1.4e-9, ref_edge=1.02e-9):
    """A run whose core draws a static current until the reference's first edge, then 1 mA."""
    time = np.linspace(0, 5e-9, 2501)
    current = np.where(time < ref_edge, static, 1e-3)
    ref = np.where(time < ref_edge, 0.0, 0.7)
    return {"time": time, "i(vcore)": current, "v(ref)": ref}


def test_standby_current_of_a_known_core():
    bench = lock_bench()
    assert bench.standby_current(standby_wave(), 0.7, 1.4e-9) == pytest.approx(42e-6, rel=1e-6)
    # An early release ends the window first
    assert bench.standby_current(standby_wave(release=0.5e-9), 0.7, 0.5e-9) == pytest.approx(42e-6, rel=1e-6)


def test_standby_current_leaves_out_the_first_reference_edge():
    bench = lock_bench()
    wave = standby_wave(ref_edge=0.6e-9)
    assert bench.standby_current(wave, 0.7, 1.4e-9) == pytest.approx(42e-6, rel=1e-6)
    wave["v(ref)"] = np.zeros_like(wave["time"])
    assert bench.standby_current(wave, 0.7, 1.4e-9) > 100e-6


def test_standby_current_refuses_a_sourcing_core_or_no_window():
    bench = lock_bench()
    with pytest.raises(MeasurementError):
        bench.standby_current(standby_wave(static=-42e-6), 0.7, 1.4e-9)
    with pytest.raises(MeasurementError):
        bench.standby_current(standby_wave(), 0.7, 0.05e-9)
    wave = standby_wave()
    wave["i(vcore)"] = wave["i(vcore)"][:-3]
    with pytest.raises(MeasurementError):
        bench.standby_current(wave, 0.7, 1.4e-9)


def test_worst_standby_in_either_order():
    bench = lock_bench()
    assert bench.worst_standby({"late": {"standby": 40e-6}, "early": {"standby": 45e-6}}) == 45e-6
    assert bench.worst_standby({"late": {"standby": 45e-6}, "early": {"standby": 40e-6}}) == 45e-6
    with pytest.raises(MeasurementError):
        bench.worst_standby({"late": {"standby": 40e-6}, "early": {}})


# Relock

def test_ring_frequency_from_the_resonator_phase():
    time = np.linspace(0, 100e-9, 40001)
    for frequency in (1.6e9, 3.2e9):
        phase = 2 * np.pi * frequency * time + 0.3
        measured = relock.ring_frequency(time, np.cos(phase), np.sin(phase), 20e-9, 84e-9)
        assert measured == pytest.approx(frequency, rel=1e-6)
    # A resonator turning the other way reads negative
    assert relock.ring_frequency(time, np.cos(-phase), np.sin(-phase), 20e-9, 84e-9) < 0
    with pytest.raises(MeasurementError):
        relock.ring_frequency(time, np.cos(phase), np.sin(phase), 50e-9, 120e-9)


def test_relock_time_waits_for_both_the_flag_and_the_frequency():
    ends = 20e-6 + np.arange(10) * 100e-9
    errors = [500, 300, 150, 90, 120, 60, 40, 20, 10, 5]
    # Frequency settles after the window ending at 20.4 us, the flag rises at 20.2 us
    assert relock.relock_time(ends, errors, [5e-6, 20.2e-6], [9e-6], 20e-6) == pytest.approx(0.5e-6)
    # and the other way round
    assert relock.relock_time(ends, errors, [5e-6, 20.7e-6], [9e-6], 20e-6) == pytest.approx(0.7e-6)
    # Negative errors count by their size
    assert relock.relock_time(ends, -np.array(errors), [20.2e-6], [], 20e-6) == pytest.approx(0.5e-6)


def test_relock_time_is_none_when_either_is_missing():
    ends = 20e-6 + np.arange(4) * 100e-9
    assert relock.relock_time(ends, [10, 10, 10, 200], [20.1e-6], [], 20e-6) is None
    assert relock.relock_time(ends, [10, 10, 10, 10], [5e-6], [9e-6], 20e-6) is None
    assert relock.relock_time(ends, [10, 10, 10, 10], [20.1e-6], [20.2e-6], 20e-6) is None
    with pytest.raises(MeasurementError):
        relock.relock_time(ends, [10, 10], [20.1e-6], [], 20e-6)


def test_ring_table_is_read_from_the_card():
    ring = "v0=0.15 v1=0.35 v2=0.55\n+ f10_0=2.1e9 f10_1=2.37e9 f10_2=2.62e9\n+ pole=2.2e7 trap_step=1e-11"
    assert relock.ring_table(ring, 10) == [2.1e9, 2.37e9, 2.62e9]
    with pytest.raises(MeasurementError):
        relock.ring_table(ring, 1)


def test_exit_events_stretch_and_restore_the_band():
    ring = "f8_0=2e9 f8_1=2.2e9 f8_2=2.4e9"
    late = relock.exit_events(ring, 8, 18e-6, 1)
    early = relock.exit_events(ring, 8, 18e-6, -1)
    assert late[0][0] < 18e-6 < late[1][0]
    scale = 1 - relock.EXIT_ERROR / relock.EXIT_SPAN
    assert late[0][1][0] == f"altermod ringcard f8_0 = {2e9 * scale:.9g}"
    assert early[0][1][0] == f"altermod ringcard f8_0 = {2e9 * (2 - scale):.9g}"
    assert late[1][1] == early[1][1] == [f"altermod ringcard f8_{column} = {value:.9g}"
                                         for column, value in enumerate((2e9, 2.2e9, 2.4e9))]


def test_worst_sign_takes_each_figure_from_its_own_worst_run():
    bench = lock_bench()
    late = {"count_errors": 0, "correction": 12e-12, "agreement": 4.0}
    early = {"count_errors": 2, "correction": 40e-12, "agreement": 9.0}
    for signs in ({"late": late, "early": early}, {"early": early, "late": late}):
        assert bench.worst_sign(signs) == {"count_errors": 2, "correction": 12e-12, "agreement": 9.0}
    mixed = {"late": late | {"agreement": 15.0}, "early": early}
    assert bench.worst_sign(mixed)["agreement"] == 15.0
    with pytest.raises(MeasurementError):
        bench.worst_sign({})


def test_pattern_offset_starts_the_residual_at_the_step():
    offset = agreement.pattern_offset(N, F, REF)
    # The loop bench's raw 200 ps start gave a residual of 225.9 ps at tt
    assert offset == pytest.approx(-25.97e-12, abs=0.05e-12)
    assert agreement.pattern_offset(N, 0, REF) == 0.0
    for step in (100e-12, -100e-12):
        wanted = np.full(11, step)
        ref, vco, fdiv = step_edges(10, wanted)
        counts = cycle_counts(vco, fdiv)
        errors = phase_errors(ref, fdiv, REF_PERIOD)
        assert errors[0] == pytest.approx(step + offset, abs=1e-15)


def test_shunted_cells_rename_the_hierarchy_and_shunt_every_net(tmp_path):
    bench = lock_bench()
    gate = tmp_path / "inv.sp"
    gate.write_text(".subckt inv vdd vss a y wn=2 wp=2\nN1 y a vdd vdd pmos_lvt nfin={wp}\n"
                    "N2 y a vss vss nmos_lvt nfin={wn}\n.ends\n")
    block = tmp_path / "pair.sp"
    block.write_text(".subckt pair vdd vss a y\nx1 vdd vss a mid inv wn=1 wp=1\nx2 vdd vss mid y inv\n"
                     "cwire_mid mid 0 {0.15f*wires}\n.ends\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{gate}"\n.include "{block}"\n')
    text = bench.shunted_cells(cells, tmp_path).read_text()
    assert ".subckt inv_shunted vdd vss a y wn=2 wp=2" in text
    assert "x1 vdd vss a mid inv_shunted wn=1 wp=1" in text
    assert "x2 vdd vss mid y inv_shunted" in text
    pair = text[text.index(".subckt pair_shunted"):]
    shunted = {line.split()[1] for line in pair.splitlines() if line.startswith("rshunt_")}
    assert shunted == {"vdd", "vss", "a", "y", "mid"}
    assert all(line.endswith(" 0 1e9") for line in text.splitlines() if line.startswith("rshunt_"))


def test_shunted_cells_refuse_a_missing_cell(tmp_path):
    bench = lock_bench()
    cells = tmp_path / "cells.spice"
    cells.write_text(f'* cells\n.include "{tmp_path / "gone.sp"}"\n')
    with pytest.raises(MeasurementError):
        bench.shunted_cells(cells, tmp_path)
    with pytest.raises(MeasurementError):
        bench.shunted_cells(tmp_path / "none.spice", tmp_path)
    cells.write_text("* no cells\n")
    with pytest.raises(MeasurementError):
        bench.shunted_cells(cells, tmp_path)


def test_check_ring_refuses_a_ring_away_from_its_fit():
    bench = lock_bench()
    time = np.linspace(0, 6e-9, 60001)
    wave = {"time": time, "v(ring)": 0.35 * (1 + np.sign(np.sin(2 * np.pi * TARGET * time)))}
    assert bench.check_ring(wave, 0.7, TARGET) == pytest.approx(TARGET, rel=2e-4)
    with pytest.raises(MeasurementError):
        bench.check_ring(wave, 0.7, TARGET * 0.95)
    with pytest.raises(MeasurementError):
        bench.check_ring(wave, 0.7, TARGET * 1.05)


# Step response free of the ring's restart drift

def restart_drift(edges=11, size=13e-12):
    """Lag of a ring that restarts slow, most of it in the first cycle."""
    return size * (1 - np.exp(-np.arange(edges) / 0.8))


def test_step_difference_cancels_a_drift_common_to_both_signs():
    step = 100e-12 * (1 - 0.01 * np.arange(11))
    drift = restart_drift() - 6e-12
    response = agreement.step_difference(drift + step, drift - step)
    # Half the difference, so the step and not twice the step
    assert np.allclose(response, step, atol=1e-18)
    assert agreement.step_correction(response) == pytest.approx(8.5e-12, rel=1e-9)
    # The drift alone would turn the late run's correction negative
    assert agreement.step_correction(drift + step) < 0 < agreement.step_correction(response)


def test_step_difference_keeps_a_correction_of_the_wrong_sign():
    growing = 100e-12 * (1 + 0.02 * np.arange(11))
    response = agreement.step_difference(growing, -growing)
    assert agreement.step_correction(response) == pytest.approx(-100e-12 * 0.02 * 8.5, rel=1e-9)


def test_step_difference_refuses_swapped_or_garbled_runs():
    late, early = np.full(11, 100e-12), np.full(11, -100e-12)
    with pytest.raises(MeasurementError):
        agreement.step_difference(early, late)
    with pytest.raises(MeasurementError):
        agreement.step_difference(late, late)
    with pytest.raises(MeasurementError):
        agreement.step_difference(late, early[:10])
    with pytest.raises(MeasurementError):
        agreement.step_difference(late, np.where(np.arange(11) == 5, np.nan, early))
    with pytest.raises(MeasurementError):
        agreement.step_difference(late[:1], early[:1])
    with pytest.raises(MeasurementError):
        agreement.step_difference([], [])


def test_common_drift_of_a_slow_and_a_fast_restart():
    step = 100e-12 * (1 - 0.02 * np.arange(11))
    drift = restart_drift()
    expected = drift[-4:].mean()
    assert agreement.common_drift(drift + step, drift - step) == pytest.approx(expected, rel=1e-9)
    assert agreement.common_drift(-drift + step, -drift - step) == pytest.approx(-expected, rel=1e-9)
    # The step itself moves nothing in common
    assert agreement.common_drift(step, -step) == pytest.approx(0, abs=1e-24)
    with pytest.raises(MeasurementError):
        agreement.common_drift(step[:4], -step[:4])
    with pytest.raises(MeasurementError):
        agreement.common_drift(step, -step[:10])


def test_with_drift_adds_each_lag_step_through_the_step_response():
    modelled = 200e-12 * 0.9 ** np.arange(8)
    # A lag of 10 ps appearing before edge 3 decays from there as the start error does
    drift = np.where(np.arange(8) >= 3, 10e-12, 0.0)
    added = agreement.with_drift(modelled, drift) - modelled
    assert np.allclose(added[:3], 0, rtol=0, atol=1e-24)
    assert np.allclose(added[3:], 10e-12 * 0.9 ** np.arange(5), rtol=1e-9, atol=1e-18)
    # The shape is the model's own, whatever the sign of its start
    assert np.allclose(agreement.with_drift(-modelled, drift) + modelled, added, rtol=1e-9, atol=1e-18)
    # A lead is added with its sign, and two increments add up
    assert np.allclose(agreement.with_drift(modelled, -drift) - modelled, -added, rtol=1e-9, atol=1e-18)
    twice = np.where(np.arange(8) >= 5, 20e-12, drift)
    expected = added + np.where(np.arange(8) >= 5, 10e-12 * 0.9 ** (np.arange(8) - 5), 0.0)
    assert np.allclose(agreement.with_drift(modelled, twice) - modelled, expected, rtol=1e-9, atol=1e-18)


def test_with_drift_of_nothing_changes_nothing_and_refuses_garbled_input():
    modelled = 200e-12 * 0.9 ** np.arange(8)
    assert np.array_equal(agreement.with_drift(modelled, np.zeros(8)), modelled)
    with pytest.raises(MeasurementError):
        agreement.with_drift(modelled, np.full(8, 1e-12))
    with pytest.raises(MeasurementError):
        agreement.with_drift(modelled, np.zeros(7))
    with pytest.raises(MeasurementError):
        agreement.with_drift(np.zeros(8), np.zeros(8))
    with pytest.raises(MeasurementError):
        agreement.with_drift(modelled, np.where(np.arange(8) == 2, np.inf, 0.0))


def test_step_figures_judge_the_difference_not_the_worse_sign():
    bench = lock_bench()
    step = 100e-12 * (1 - 0.015 * np.arange(11))
    model = 100e-12 * (1 - 0.01 * np.arange(11))
    drift = restart_drift()
    measured = {"late": {"residual": drift + step}, "early": {"residual": drift - step}}
    modelled = {"late": {"residual": model}, "early": {"residual": -model}}
    for order in (measured, dict(reversed(list(measured.items())))):
        figures = bench.step_figures(order, modelled)
        assert figures["correction"] == pytest.approx(100e-12 * 0.015 * 8.5, rel=1e-9)
        assert figures["model_correction"] == pytest.approx(100e-12 * 0.01 * 8.5, rel=1e-9)
        # Largest gap 0.5 % a cycle over ten cycles
        assert figures["agreement"] == pytest.approx(5.0, rel=1e-9)
        assert figures["drift"] == pytest.approx(drift[-4:].mean(), rel=1e-9)
    with pytest.raises(MeasurementError):
        bench.step_figures({"late": measured["late"]}, modelled)
    with pytest.raises(MeasurementError):
        bench.step_figures(measured, {"late": modelled["late"], "both": modelled["early"]})


# Step pacer of the settling run

def pacer_corners(text):
    words = text.split("pwl(")[1].split(")")[0].split()
    return np.array([float(word) for word in words[0::2]])


def test_pacer_holds_the_fine_step_across_each_event():
    bench = lock_bench()
    text = bench.pacer([1.7e-9, 3.0e-9], 5e-12, "pacer.osdi")
    times = pacer_corners(text)
    assert np.all(np.diff(times) > 0)
    for event in (1.7e-9, 3.0e-9):
        inside = times[(times >= event - 20e-12) & (times <= event + 290e-12)]
        assert len(inside) > 100 and np.diff(inside).max() <= 2.5e-12 * 1.001
    assert "pre_osdi pacer.osdi" in text and "before=1e-10 after=3.5e-10 fine=2.5e-12" in text
    # The fdiv pacer's window ends where its lagged copy comes within 5 % of vdd
    assert "npace_fdiv fdiv pacer_fdiv" in text and "tau=6.676e-11 level=0.035 " in text
    # Windows that overlap still give rising corners, and a fine step needs no pacer
    assert np.all(np.diff(pacer_corners(bench.pacer([1.0e-9, 1.1e-9], 5e-12, "pacer.osdi"))) > 0)
    assert bench.pacer([1.0e-9], 2.5e-12) == ""
    with pytest.raises(MeasurementError):
        bench.pacer([1.0e-9], 5e-12)


def test_ring_is_prewarped_for_the_mean_square_step():
    bench = lock_bench()
    assert bench.paced_trap_step(5e-12) == pytest.approx(4.7844e-12, rel=1e-4)
    assert bench.paced_trap_step(2.5e-12) == 2.5e-12
    assert bench.paced_trap_step(5e-12, window=(0.0, 0.0)) == pytest.approx(5e-12)


def test_pacer_builds(tmp_path):
    bench = lock_bench()
    library = bench.build_pacer(tmp_path)
    print(f"test_lock: step pacer built into {library}")
    assert library.stat().st_size > 0
