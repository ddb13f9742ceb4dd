"""Block fit and model cards"""

import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bustar import fit
from bustar.fit import Fit
from bustar.waves import MeasurementError

CASES = ROOT / "tests/cases"
WINDOW = [0.15, 0.35, 0.55]
FILTER = {"r1": 27e3, "c1": 50e-12, "c2": 0.58e-12, "r3": 80e3, "c3": 0.18e-12}


def parabola(vctrl, band=8):
    """A known curve: 2 GHz at mid-rail, 1.1 GHz/V and 0.4 GHz/V^2, shifted by band."""
    return 2e9 + 0.1e9 * (band - 8) + 1.1e9 * (vctrl - 0.35) - 0.4e9 * (vctrl - 0.35) ** 2


def known_fit(**changes):
    table = np.array([[parabola(v, band) for v in WINDOW] for band in range(16)])
    figures = dict(corner="tt", vdd=0.7, temp=25, rscale=1.0, cscale=1.0, wires=1.0, vctrl=WINDOW,
                   tuning=table, pole_hz=22e6, iunit_up=110e-9, iunit_dn=100e-9, hold_leak=-0.2e-9,
                   pfd_reset=60e-12, divider_delay=30e-12, extra={"filter": dict(FILTER)})
    figures.update(changes)
    return Fit(**figures)


# Tuning curve and its slope
@pytest.mark.parametrize("vctrl", [0.2, 0.35, 0.5])
def test_curve_is_the_parabola_inside_the_window(vctrl):
    print(f"checking the fitted curve at {vctrl} V")
    ring = known_fit()
    assert ring.frequency(8, vctrl) == pytest.approx(parabola(vctrl), rel=1e-12)
    slope = 1.1e9 - 0.8e9 * (vctrl - 0.35)
    assert ring.kvco(8, vctrl) == pytest.approx(slope, rel=1e-9)
    assert ring.frequency(3, vctrl) == pytest.approx(parabola(vctrl, 3), rel=1e-12)


def test_curve_carries_on_by_its_end_slopes():
    print("checking the curve outside the window")
    ring = known_fit()
    low_slope = 1.1e9 + 0.8e9 * 0.2
    high_slope = 1.1e9 - 0.8e9 * 0.2
    assert ring.kvco(8, 0.05) == pytest.approx(low_slope)
    assert ring.frequency(8, 0.05) == pytest.approx(parabola(0.15) - 0.1 * low_slope)
    assert ring.kvco(8, 0.65) == pytest.approx(high_slope)
    assert ring.frequency(8, 0.65) == pytest.approx(parabola(0.55) + 0.1 * high_slope)


def test_pump_current_is_the_mean_of_up_and_down():
    assert known_fit().icp(8) == pytest.approx(105e-9 * 12)


def test_unmeasured_band_fails():
    table = known_fit().tuning
    table[4] = np.nan
    ring = known_fit(tuning=table)
    with pytest.raises(MeasurementError):
        ring.frequency(4, 0.35)


def test_table_of_the_wrong_shape_fails():
    with pytest.raises(MeasurementError):
        known_fit(vctrl=[0.15, 0.35])
    with pytest.raises(MeasurementError):
        known_fit(vctrl=[0.55, 0.35, 0.15])


# Pump unit current
def test_unit_current_of_known_codes():
    print("checking the pump unit fit")
    assert fit.unit_current([(0, 4e-6), (8, 12e-6), (15, 19e-6)]) == pytest.approx(1e-6)
    assert fit.unit_current([(8, 1.2e-6)]) == pytest.approx(0.1e-6)


@pytest.mark.parametrize("pairs", [[], [(8, -2.4e-6)], [(8, float("nan"))]])
def test_unit_current_of_bad_input_fails(pairs):
    with pytest.raises(MeasurementError):
        fit.unit_current(pairs)


# Divider delay
def test_divider_delay_of_known_edges():
    print("checking the divider delay")
    inputs = 1e-9 + 0.4e-9 * np.arange(30)
    outputs = inputs[[8, 17, 26]] + 25e-12
    assert fit.divider_edge_delay(inputs, outputs) == pytest.approx(25e-12)
    # Each output edge goes with the input edge before it, never the one after
    assert fit.divider_edge_delay(inputs, inputs[[8, 17]] + 380e-12) == pytest.approx(380e-12)


def test_divider_delay_without_edges_fails():
    inputs = 1e-9 + 0.4e-9 * np.arange(30)
    with pytest.raises(MeasurementError):
        fit.divider_edge_delay(inputs, [])
    with pytest.raises(MeasurementError):
        fit.divider_edge_delay(inputs, [0.5e-9])
    with pytest.raises(MeasurementError):
        fit.divider_edge_delay(inputs[:5], [20e-9])


def stepped_wave(schedule, stop, rates, first=0.03, later=0.004, release=0.1e-9):
    """A ring that relaxes to each band's rate, from first after the release and later after each step."""
    step = 2e-12
    time = np.arange(0, stop + step / 2, step)
    starts = [release] + [start for start, _ in schedule[1:]]
    bands = [band for _, band in schedule]
    frequency = np.full_like(time, rates[bands[0]])
    for index, (start, band) in enumerate(zip(starts, bands)):
        inside = time >= start
        offset = first if index == 0 else later
        frequency[inside] = rates[band] * (1 + offset * np.exp(-(time[inside] - start) / 4.5e-9))
    frequency[time < release] = 0.0
    phase = np.cumsum(frequency) * step
    return {"time": time, "v(out_div)": 0.35 + 0.35 * np.sin(2 * np.pi * phase - np.pi / 2),
            "v(xvco.nbias)": np.full_like(time, 0.18)}


def test_tuning_table_reads_every_band_settled(tmp_path, monkeypatch):
    print("tuning table from synthetic stepped runs, one band run again alone")
    from bustar import osc
    rates = {band: 1.5e9 + 0.1e9 * band for band in range(16)}
    calls = []

    def fake_run(folder, name, header, netlist, assembly, vdd, band, vctrl, stop, initial, release, steps, lumped,
                 held=False):
        calls.append((name, band, stop, tuple(steps)))
        schedule = [(0.0, band)] if isinstance(band, int) else band
        # Band 9 is still moving at the end of its plateau in the stepped run
        return stepped_wave(schedule, float(stop), rates, later=0.004 if isinstance(band, int) else 0.05)

    monkeypatch.setattr(osc, "run_ring", lambda *arguments, **keywords: fake_run(*arguments, **keywords))
    monkeypatch.setattr(osc, "settle_tuning", lambda *arguments: {"xvco.xgm.ns": 0.02})
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    env = {"header": tmp_path / "h.sp", "netlist": netlist, "vdd": 0.7}
    table = fit.tuning_table(env, tmp_path, [8, 9], np.array(WINDOW), {"xvco.nbias": 0.18})
    assert table[8] == pytest.approx([rates[8]] * 3, rel=1e-3)
    assert table[9] == pytest.approx([rates[9]] * 3, rel=1e-3)
    assert np.all(np.isnan(table[:8])) and np.all(np.isnan(table[10:]))

    # One stepped run a column, 32 ns for the first band and 13 ns for the next, on whole 2 ps steps
    stepped = [call for call in calls if not isinstance(call[1], int)]
    assert len(stepped) == 3
    assert stepped[0][1] == [(0.0, 8), (pytest.approx(32.1e-9), 9)]
    assert float(stepped[0][2]) == pytest.approx(45.1e-9)
    alone = [call for call in calls if isinstance(call[1], int)]
    assert [call[1] for call in alone] == [9, 9, 9]
    assert float(alone[0][2]) == pytest.approx(36.1e-9)
    assert {call[3] for call in calls} == {tuple(osc.RING_STEPS)}

    # Reads at 5 ps take the same plateaus
    calls.clear()
    fit.tuning_table(env, tmp_path, [8, 9], np.array(WINDOW), {"xvco.nbias": 0.18}, osc.READ_STEPS)
    assert {call[3] for call in calls} == {tuple(osc.READ_STEPS)}
    stepped = [call for call in calls if not isinstance(call[1], int)]
    assert float(stepped[0][2]) == pytest.approx(45.1e-9)
    assert float([call for call in calls if isinstance(call[1], int)][0][2]) == pytest.approx(36.1e-9)


# Bank curve
def cubic_bank(band):
    """A known bank: a period that is a cubic in the band code, bending at the top bands."""
    return 1 / (0.80e-9 - 0.0325e-9 * band + 0.4e-12 * band ** 2 - 0.03e-12 * band ** 3)


def test_bank_curve_reproduces_a_cubic_bank():
    print("bank curve through the spline bands of a cubic bank")
    measured = {band: cubic_bank(band) for band in fit.SPLINE_BANDS}
    curve = fit.bank_curve(measured)
    for band in range(16):
        assert curve[band] == pytest.approx(cubic_bank(band), rel=1e-9)
    # The spline is of the period, so a frequency linear in the code comes out 0.93 % high at band 7
    linear = fit.bank_curve({band: 1e9 * (1 + 0.1 * band) for band in fit.SPLINE_BANDS})
    assert linear[7] / 1.7e9 - 1 == pytest.approx(9.26e-3, rel=0.01)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_bank_curve_of_a_full_table(corner):
    print(f"bank curve against the full settled table at {corner}")
    table = np.loadtxt(CASES / f"fit_bank_{corner}.csv", delimiter=",", skiprows=1)
    assert table.shape == (16, 3)
    for column in range(3):
        curve = fit.bank_curve({band: table[band, column] for band in fit.SPLINE_BANDS})
        misses = [curve[band] / table[band, column] - 1 for band in range(16)]
        assert max(abs(miss) for miss in misses) < 3.5e-4
        assert abs(fit.bank_miss(curve, {band: table[band, column] for band in fit.CHECK_BANDS})) < 3.5e-4


def test_check_band_that_misses_fails():
    print("check band 7 measured 0.1 % and 0.03 % away from the bank curve")
    curve = fit.bank_curve({band: cubic_bank(band) for band in fit.SPLINE_BANDS})
    with pytest.raises(MeasurementError):
        fit.bank_miss(curve, {7: cubic_bank(7) * 1.001})
    with pytest.raises(MeasurementError):
        fit.bank_miss(curve, {7: cubic_bank(7) / 1.001})
    assert fit.bank_miss(curve, {7: cubic_bank(7) * 1.0003}) == pytest.approx(-3e-4, rel=1e-3)
    assert fit.bank_miss(curve, {7: cubic_bank(7) / 1.0003}) == pytest.approx(3e-4, rel=1e-3)
    # The worst of two check bands, in either order
    for first, second in ((3, 7), (7, 3)):
        checked = {first: cubic_bank(first) * (1.0001 if first == 3 else 1.0004),
                   second: cubic_bank(second) * (1.0001 if second == 3 else 1.0004)}
        assert fit.bank_miss(curve, checked) == pytest.approx(-4e-4, rel=1e-2)


@pytest.mark.parametrize("measured", [
    {0: 1.2e9, 5: 1.6e9, 15: 3.0e9},
    {0: 1.2e9, 5: 1.6e9, 10: 1.5e9, 15: 3.0e9},
    {0: 1.2e9, 5: float("nan"), 10: 2.1e9, 15: 3.0e9},
    {0: 1.2e9, 5: -1.6e9, 10: 2.1e9, 15: 3.0e9},
    {0: 1.2e9, 5: 1.6e9, 10: 2.1e9, 16: 3.0e9},
    {1: 1.2e9, 5: 1.6e9, 10: 2.1e9, 15: 3.0e9},
])
def test_bank_curve_of_bad_input_fails(measured):
    with pytest.raises(MeasurementError):
        fit.bank_curve(measured)


def test_check_of_bad_input_fails():
    curve = fit.bank_curve({band: cubic_bank(band) for band in fit.SPLINE_BANDS})
    for checked in ({}, {7: float("nan")}, {7: 0.0}, {16: 2e9}):
        with pytest.raises(MeasurementError):
            fit.bank_miss(curve, checked)


def fake_stepped_runs(monkeypatch, rates, calls):
    from bustar import osc

    def fake_run(folder, name, header, netlist, assembly, vdd, band, vctrl, stop, initial, release, steps, lumped,
                 held=False):
        calls.append((name, band, stop))
        schedule = [(0.0, band)] if isinstance(band, int) else band
        return stepped_wave(schedule, float(stop), rates, later=2e-4)

    monkeypatch.setattr(osc, "run_ring", lambda *arguments, **keywords: fake_run(*arguments, **keywords))
    monkeypatch.setattr(osc, "settle_tuning", lambda *arguments: {"xvco.xgm.ns": 0.02})


def test_whole_table_from_the_bank_curve(tmp_path, monkeypatch):
    print("whole tuning table from synthetic stepped runs of a cubic bank")
    calls = []
    fake_stepped_runs(monkeypatch, {band: cubic_bank(band) for band in range(16)}, calls)
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    env = {"header": tmp_path / "h.sp", "netlist": netlist, "vdd": 0.7}
    table = fit.tuning_table(env, tmp_path, range(16), np.array(WINDOW), {"xvco.nbias": 0.18})
    for band in range(16):
        assert table[band] == pytest.approx([cubic_bank(band)] * 3, rel=2e-4)

    # One run a column through the measured bands only, each plateau as the table gives it
    assert len(calls) == 3
    schedule = calls[0][1]
    assert [band for _, band in schedule] == list(fit.TABLE_ORDER)
    expected = 0.1e-9 + fit.osc.FIRST_PLATEAU
    for (start, band), previous in zip(schedule[1:], fit.TABLE_ORDER):
        assert start == pytest.approx(expected)
        expected += fit.table_plateau(previous, band)


def test_whole_table_with_a_check_band_off_the_curve_fails(tmp_path, monkeypatch):
    print("a ring whose check band runs 0.2 % off the smooth bank must stop the table")
    rates = {band: cubic_bank(band) * (1.002 if band in fit.CHECK_BANDS else 1.0) for band in range(16)}
    fake_stepped_runs(monkeypatch, rates, [])
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    env = {"header": tmp_path / "h.sp", "netlist": netlist, "vdd": 0.7}
    with pytest.raises(MeasurementError):
        fit.tuning_table(env, tmp_path, range(16), np.array(WINDOW), {"xvco.nbias": 0.18})


# Corner from the header
def test_corner_from_the_header(tmp_path, monkeypatch):
    for name in ("SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WIRES", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n.param cscale=1.2\n.param wires=2\n")
    figures = fit.corner_figures({"header": str(header)})
    assert figures == {"corner": "ss", "temp": 125.0, "rscale": 1.2, "cscale": 1.2, "wires": 2.0}
    monkeypatch.setenv("SIGNOFF_RSCALE", "0.8")
    assert fit.corner_figures({"header": str(header)})["rscale"] == 0.8


def test_header_without_a_scale_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_TEMP", "SIGNOFF_RSCALE", "SIGNOFF_CSCALE", "SIGNOFF_WIRES"):
        monkeypatch.delenv(name, raising=False)
    header = tmp_path / "header.spice"
    header.write_text((CASES / "fit_header_garbled.spice").read_text())
    with pytest.raises(MeasurementError):
        fit.corner_figures({"header": str(header)})
    with pytest.raises(MeasurementError):
        fit.corner_figures({"header": str(tmp_path / "missing.spice")})


def test_characterise_without_a_netlist_fails(tmp_path):
    env = {"vdd": 0.7, "dir": tmp_path, "header": str(tmp_path / "header.spice"),
           "netlist": str(tmp_path / "cells.spice")}
    with pytest.raises(MeasurementError):
        fit.characterise(env, tmp_path, bands=[8], codes=(8,))
    with pytest.raises(MeasurementError):
        fit.characterise(env, tmp_path, bands=[16], codes=(8,))



def test_characterise_refuses_a_window_that_is_not_three_rising_points(tmp_path):
    env = {"vdd": 0.7, "dir": tmp_path, "header": str(tmp_path / "header.spice"),
           "netlist": str(tmp_path / "cells.spice")}
    for window in ((0.2, 0.3), (0.4, 0.3, 0.5), (0.3, 0.3, 0.4), (0.1, 0.2, 0.3, 0.4)):
        with pytest.raises(MeasurementError, match="three rising"):
            fit.characterise(env, tmp_path, bands=[8], codes=(8,), window=window)


def test_cards_place_the_curve_on_the_fit_window():
    print("checking a table fitted about the locked control voltage")
    known = known_fit()
    local = Fit(**{**known.__dict__, "vctrl": np.array([0.235, 0.335, 0.435])})
    assert "v0=0.235 v1=0.335 v2=0.435" in fit.model_cards(local, trap_step=35e-12)


# Model cards
def test_cards_carry_the_fitted_figures():
    print("checking the model cards")
    cards = fit.model_cards(known_fit(), trap_step=35e-12)
    assert f"f8_1={parabola(0.35):.7g}" in cards
    assert f"f15_2={parabola(0.55, 15):.7g}" in cards
    assert "v0=0.15 v1=0.35 v2=0.55" in cards
    assert "pole=2.2e+07 trap_step=3.5e-11" in cards
    assert "iunit_up=1.1e-07 iunit_dn=1e-07 leak=-2e-10" in cards
    assert "pfd_model reset_delay=6e-11" in cards
    # The divider core is held at 40 ps or more
    assert "div_model delay=4e-11" in cards
    assert "R3 in out {80000*rscale}" in cards and "C1 zero vss {5e-11*cscale}" in cards
    # The divider's bridges carry 11 ps of its delay
    slow = fit.block_parameters(known_fit(divider_delay=71e-12))
    assert slow == {"pfd": "reset_delay=6e-11", "div": "delay=6e-11"}
    for block in ("vco_fit", "cp_fit", "pfd_fit", "div_fit", "lf_fit"):
        assert f".subckt {block} " in cards and f".ends {block}" in cards


def test_cards_without_filter_take_the_drawn_one():
    cards = fit.model_cards(known_fit(extra={}))
    drawn = fit.budget.read_filter(ROOT / "build/netlist/lf.sp", 1.0, 1.0)
    assert f"R3 in out {{{drawn['r3']:.6g}*rscale}}" in cards


def test_cards_leave_out_unmeasured_bands():
    table = known_fit().tuning
    table[[0, 1]] = np.nan
    cards = fit.model_cards(known_fit(tuning=table))
    assert "f0_1=" not in cards and "f1_1=" not in cards and "f2_1=" in cards


def test_cards_of_a_bad_fit_fail():
    table = known_fit().tuning
    table[5] = table[5][::-1]
    with pytest.raises(MeasurementError):
        fit.model_cards(known_fit(tuning=table))
    with pytest.raises(MeasurementError):
        fit.model_cards(known_fit(tuning=np.full((16, 3), np.nan)))
    with pytest.raises(MeasurementError):
        fit.model_cards(known_fit(pole_hz=float("nan")))
    with pytest.raises(MeasurementError):
        fit.model_cards(known_fit(iunit_dn=0.0))
    with pytest.raises(MeasurementError):
        fit.model_cards(known_fit(extra={"filter": {"r1": 27e3, "c1": 50e-12}}))
    with pytest.raises(MeasurementError):
        fit.model_cards(known_fit(vctrl=[0.15, 0.25, 0.35, 0.45, 0.55], tuning=np.ones((16, 5)) * 2e9))


# Finer steps of side-by-side jobs
def test_side_by_side_jobs_keep_their_own_finer_steps(monkeypatch):
    print("a job whose deck needed the finer step moves no other job's step, and the step is kept afterwards")
    from bustar import osc, waves
    monkeypatch.setattr(osc, "FINER_STEP", [])
    monkeypatch.setattr(waves, "free_workers", lambda: 3)
    both = threading.Barrier(2, timeout=10)

    def stalled():
        osc.finer_steps().append("1p")
        both.wait()
        return "stalled"

    def other():
        both.wait()
        return list(osc.finer_steps())

    assert fit.run_jobs([stalled, other]) == ["stalled", []]
    assert osc.FINER_STEP == ["1p"]
    assert osc.finer_steps() is osc.FINER_STEP
