"""Loop budget and band search"""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bustar import budget, fit
from bustar.budget import Loop
from bustar.waves import MeasurementError

CASES = ROOT / "tests/cases"
TINY = {"c2": 1e-30, "r3": 1e-9, "c3": 1e-30}

# Gain trim constants (rtl/ctrl_gain_trim.sv): Icp R1 per unit of (4 + code) and vdd, and the target
ICP_R1_PER_VOLT = 250e-9 * 27e3 / 0.7
TRIM_BASE = 4
TRIM_TARGET = 2322
TRIM_WINDOW = 2048
TAP_SPAN = 0.3
# Grid targets outside their band's trim taps on the ring fitted at ff, which the taps alone refused
BEYOND_FF = 5
# Least ring pole that bench ring_step's row allows
RING_POLE = 14.5e6


def second_order(icp, kvco, n, r1, c1):
    """Unity-gain frequency and margin of Icp (R1 + 1/sC1) Kvco / (N s), in closed form."""
    k = icp * kvco / n
    omega = np.sqrt((k ** 2 * r1 ** 2 + np.sqrt(k ** 4 * r1 ** 4 + 4 * k ** 2 / c1 ** 2)) / 2)
    return omega / (2 * np.pi), np.degrees(np.arctan(omega * r1 * c1))


# Crossover and margin of loops with known answers
@pytest.mark.parametrize("icp", [1e-6, 2.5e-6, 6e-6])
def test_second_order_loop(icp):
    print(f"checking the crossover of a second-order loop at {icp * 1e6} uA")
    loop = Loop(icp=icp, kvco=1.3e9, n=9.625, r1=27e3, c1=50e-12, pole_hz=np.inf, delay=0.0, **TINY)
    bandwidth, margin = budget.crossover(loop)
    expected_bandwidth, expected_margin = second_order(icp, 1.3e9, 9.625, 27e3, 50e-12)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=1e-6)
    assert margin == pytest.approx(expected_margin, abs=1e-4)


def test_pole_and_delay_take_their_phase():
    print("checking the ring pole and the sampling delay")
    loop = Loop(icp=2.5e-6, kvco=1.3e9, n=9.625, r1=27e3, c1=50e-12, pole_hz=10e6, delay=2e-9, **TINY)
    bandwidth, margin = budget.crossover(loop)
    assert abs(loop.gain(bandwidth)) == pytest.approx(1, rel=1e-6)
    omega = 2 * np.pi * bandwidth
    expected = np.degrees(np.arctan(omega * 27e3 * 50e-12) - np.arctan(bandwidth / 10e6) - omega * 2e-9)
    assert margin == pytest.approx(expected, abs=1e-4)
    # A pole at 10 MHz and 2 ns cost together about 9 degrees near 1.4 MHz
    plain = budget.crossover(Loop(icp=2.5e-6, kvco=1.3e9, n=9.625, r1=27e3, c1=50e-12, pole_hz=np.inf,
                                  delay=0.0, **TINY))
    assert 7 < plain[1] - margin < 11


def test_third_pole_lowers_margin():
    base = dict(icp=2.5e-6, kvco=1.3e9, n=9.625, r1=27e3, c1=50e-12, c2=0.58e-12, pole_hz=np.inf, delay=0.0)
    open_filter = budget.crossover(Loop(r3=1e-9, c3=1e-30, **base))
    closed_filter = budget.crossover(Loop(r3=80e3, c3=0.18e-12, **base))
    assert closed_filter[1] < open_filter[1] - 2


def test_loop_with_bad_figures_fails():
    with pytest.raises(MeasurementError):
        Loop(icp=0.0, kvco=1.3e9, n=9.625, r1=27e3, c1=50e-12, **TINY)
    with pytest.raises(MeasurementError):
        Loop(icp=2.5e-6, kvco=float("nan"), n=9.625, r1=27e3, c1=50e-12, **TINY)
    with pytest.raises(MeasurementError):
        budget.crossover(Loop(icp=2.5e-6, kvco=1.3e9, n=9.625, r1=27e3, c1=50e-12, **TINY), low=1e8)


# Filter values from the netlist
def test_filter_values_of_the_drawn_filter():
    print("reading the drawn filter")
    text = (ROOT / "build/netlist/lf.sp").read_text()
    nominal = budget.filter_values(text)
    scaled = budget.filter_values(text, rscale=1.2, cscale=0.8)
    assert nominal["r1"] == pytest.approx(27e3)
    assert nominal["c1"] == pytest.approx(50e-12)
    assert scaled["r1"] == pytest.approx(1.2 * nominal["r1"])
    assert scaled["r3"] == pytest.approx(1.2 * nominal["r3"])
    assert scaled["c2"] == pytest.approx(0.8 * nominal["c2"])


def test_garbled_filter_fails():
    with pytest.raises(MeasurementError):
        budget.filter_values((CASES / "lf_garbled.sp").read_text())
    with pytest.raises(MeasurementError):
        budget.filter_values("* no filter here\n")
    with pytest.raises(MeasurementError):
        budget.read_filter(CASES / "lf_missing.sp", 1, 1)


# The filter against the spread and the trim's extreme codes
def trimmed_loop(code, difference, rscale, cscale, vdd=0.7):
    r1 = 27e3 * rscale
    kvco_per_n = difference * budget.REF_FREQUENCY / (TRIM_WINDOW * TAP_SPAN * vdd)
    parts = budget.filter_values((ROOT / "build/netlist/lf.sp").read_text(), rscale, cscale)
    return Loop(icp=(TRIM_BASE + code) * vdd * ICP_R1_PER_VOLT / r1, kvco=kvco_per_n, n=1.0, pole_hz=RING_POLE, **parts)


# Listed miss: with R and C both at +20 %, a ring gain half a code above code 0 gives a margin
# of 53.4 degrees. Code 0 of the base-4 span serves a gain range of 4.5 / 3.5, 29 % wide.
SPREAD_MISSES = {(1.2, 1.2, 0): "margin 53.4 degrees at the top of code 0 with R and C at +20 %"}
SPREAD = [pytest.param(rscale, cscale, code, marks=pytest.mark.xfail(strict=True, reason=SPREAD_MISSES[key]))
          if (key := (rscale, cscale, code)) in SPREAD_MISSES else (rscale, cscale, code)
          for code in (0, 15) for cscale in (0.8, 1.0, 1.2) for rscale in (0.8, 1.0, 1.2)]


@pytest.mark.parametrize("rscale, cscale, code", SPREAD)
def test_filter_holds_over_the_spread(rscale, cscale, code):
    # Each code serves ring gains whose count difference lies half a code either side
    for difference in (TRIM_TARGET / (TRIM_BASE + code + 0.5), TRIM_TARGET / (TRIM_BASE + code - 0.5)):
        bandwidth, margin = budget.crossover(trimmed_loop(code, difference, rscale, cscale))
        print(f"rscale {rscale}, cscale {cscale}, code {code}, D {difference:.1f}: "
              f"{bandwidth / 1e6:.3f} MHz, {margin:.1f} deg")
        assert 1.125e6 <= bandwidth <= 1.875e6
        assert margin >= 55


def test_trim_target_gives_the_planned_bandwidth():
    bandwidth, _ = budget.crossover(trimmed_loop(4, TRIM_TARGET / (TRIM_BASE + 4), 1.0, 1.0))
    assert bandwidth == pytest.approx(1.45e6, rel=0.1)


# Figures at the three ends
def stand_in_fit(kvco_by_band):
    return SimpleNamespace(icp=lambda code: 250e-9 * (4 + code), kvco=lambda band, vctrl: kvco_by_band[band],
                           pole_hz=20e6)


def calibration(bands):
    return {grid: {"band": band, "code": 8, "vctrl": 0.35} for grid, band in zip(budget.ENDS.values(), bands)}


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_both_orders(order):
    print(f"checking the worst end, order {order}")
    parts = budget.filter_values((ROOT / "build/netlist/lf.sp").read_text())
    kvco = {0: 0.6e9, 1: 1.3e9, 2: 2.6e9}
    # Band 0 alone is slow for its N, which makes its end the narrowest
    bands = [0, 1, 2] if order > 0 else [2, 1, 0]
    figures = budget.figures(stand_in_fit(kvco), calibration(bands), parts)
    ends = [figures["bw_1g6_mhz"], figures["bw_2g4_mhz"], figures["bw_3g2_mhz"]]
    assert figures["bw_min_mhz"] == min(ends) and figures["bw_max_mhz"] == max(ends)
    assert figures["pm_min_deg"] == min(figures["pm_1g6_deg"], figures["pm_2g4_deg"], figures["pm_3g2_deg"])
    assert ends[0 if order > 0 else 2] == min(ends)
    assert ends[2 if order > 0 else 0] == max(ends)
    assert max(ends) / min(ends) > 2


def test_missing_calibration_fails():
    parts = budget.filter_values((ROOT / "build/netlist/lf.sp").read_text())
    points = calibration([0, 1, 2])
    del points[2406.25e6]
    with pytest.raises(MeasurementError):
        budget.figures(stand_in_fit({0: 1e9, 1: 1e9, 2: 1e9}), points, parts)
    points = calibration([0, 1, 2])
    points[1609.375e6]["code"] = 16
    with pytest.raises(MeasurementError):
        budget.figures(stand_in_fit({0: 1e9, 1: 1e9, 2: 1e9}), points, parts)


# Band search
def test_grid_targets_from_1g6_to_3g2():
    targets = budget.grid_targets()
    assert len(targets) == 103
    assert targets[0] == (6, 7, 1609.375e6)
    assert targets[-1] == (12, 13, 3203.125e6)


def test_search_count_is_truncated():
    ring = SimpleNamespace(frequency=lambda band, vctrl: 2406.25e6 * (1 + 0.0079 * (band - 8)))
    assert budget.search_count(ring, 8, 2406.25e6, 0.7) == 128
    assert budget.search_count(ring, 9, 2406.25e6, 0.7) == 129
    assert budget.search_count(ring, 7, 2406.25e6, 0.7) == 126


def test_trim_counts_at_the_taps():
    ring = SimpleNamespace(frequency=lambda band, vctrl: 2406.25e6 * (1 + 0.5 * (vctrl - 0.35)))
    # 2048 x (1 - 0.5 x 0.105) = 1940.2 and 2048 x (1 + 0.5 x 0.105) = 2155.8, truncated
    assert budget.trim_counts(ring, 8, 2406.25e6, 0.7) == (1940, 2155)


def test_search_log_of_known_and_bad_runs():
    known = (CASES / "band_search_known.log").read_text()
    assert budget.parse_search(known, 3) == [(4, 4, 3), (9, None, 1), (15, 15, 1)]
    with pytest.raises(MeasurementError):
        budget.parse_search(known, 4)
    with pytest.raises(MeasurementError):
        budget.parse_search((CASES / "band_search_garbled.log").read_text(), 3)
    with pytest.raises(MeasurementError):
        budget.parse_search(known.replace("park 3", "park 0"), 3)
    # A log of the search alone, without the trim's decision
    with pytest.raises(MeasurementError):
        budget.parse_search((CASES / "band_search_no_trim.log").read_text(), 3)
    with pytest.raises(MeasurementError):
        budget.parse_search(known.replace("target 1 ", "target 0 "), 3)
    with pytest.raises(MeasurementError):
        budget.parse_search("error: target 0 took more than 10 windows\n" + known, 3)
    with pytest.raises(MeasurementError):
        budget.parse_search("", 3)


class Geometric:
    """Bands spaced by a ratio, each 20 % wide about its mid-rail frequency."""

    def __init__(self, low, high, span=0.2):
        self.low, self.high, self.span = low, high, span

    def frequency(self, band, vctrl):
        middle = self.low * (self.high / self.low) ** (band / 15)
        return middle * (1 + self.span * (vctrl - 0.35) / 0.4)


class Bent(Geometric):
    """Bands that tune 1 % between the trim taps and 2.85 % more on each side out to the window's ends."""

    def frequency(self, band, vctrl):
        middle = self.low * (self.high / self.low) ** (band / 15)
        offset = vctrl - 0.35
        inner = np.clip(offset, -0.105, 0.105)
        return middle * (1 + 0.095 * inner + 0.3 * (offset - inner))


def expected_code(low_count, high_count):
    """Least code with (4 + code + 1/2) D at or above 2322, written out apart from the RTL."""
    difference = high_count - low_count
    for code in range(16):
        if (4.5 + code) * difference >= 2322:
            return code
    return 15


def expected_park(fit, point):
    """Tap the filter parks at: the last tap counted, the low one where the band counted 128 or
    more at the middle tap, where the target lies beyond it or within a quarter of the span of
    it, and the middle tap otherwise."""
    low_count, high_count = budget.trim_counts(fit, point.band, point.frequency, 0.7)
    quarter = (high_count - low_count) / 4
    if budget.search_count(fit, point.band, point.frequency, 0.7) >= 128:
        return 1 if 2048 - low_count < quarter else 2
    return 3 if high_count - 2048 < quarter else 2


def outside_taps(fit, points):
    """Targets that their band reaches only outside the trim taps, at 0.7 V."""
    return [point for point in points
            if not fit.frequency(point.band, 0.245) <= point.frequency <= fit.frequency(point.band, 0.455)]


def test_rtl_calibration_holds_every_target(tmp_path):
    print("running the band search and trim in Icarus on well-spaced bands")
    fit = Geometric(1.45e9, 3.6e9)
    misses, decided = budget.band_search(fit, tmp_path, 0.7)
    assert len(decided) == 103
    assert misses == []
    bands = [point.band for point in decided]
    assert bands == sorted(bands) and bands[0] <= 2 and bands[-1] >= 13
    # Kvco / f of 0.5 per volt gives D near 2048 x 0.5 x 0.21 = 215, codes 6 and 7
    codes = [point.code for point in decided]
    for point in decided:
        assert point.code == expected_code(*budget.trim_counts(fit, point.band, point.frequency, 0.7))
        assert point.park == expected_park(fit, point)
    print(f"codes from {min(codes)} to {max(codes)}, parks {sorted(set(point.park for point in decided))}")
    assert set(codes) == {6, 7}


def test_rtl_calibration_misses_a_range_gap(tmp_path):
    print("running the band search and trim in Icarus on narrow bands")
    misses, decided = budget.band_search(Geometric(1.45e9, 3.6e9, span=0.02), tmp_path, 0.7)
    assert len(misses) > 30
    # The trim refuses every target that the band cannot hold, and calibrates the rest
    assert {(point.integer, point.fraction) for point in decided if point.failed} \
        == {(integer, fraction) for integer, fraction, _, _ in misses}


def test_trim_refuses_what_the_search_alone_passes(tmp_path):
    print("running the band search and trim in Icarus on bands that bend beyond the taps")
    fit = Bent(1.45e9, 3.6e9)
    misses, decided = budget.band_search(fit, tmp_path, 0.7)
    # Every kept band holds its target between 0.15 V and 0.55 V, so the search alone passes
    assert all(budget.holds(fit, point.band, point.frequency, 0.7) for point in decided)
    # The taps see only the gentle middle of each curve, so the trim refuses the targets
    # more than 1 % x (1/2 + 13/32) / (1/2) = 1.9 % from a band's middle
    refused = [point for point in decided if point.failed]
    print(f"{len(refused)} of {len(decided)} targets refused")
    assert len(refused) > 20
    assert len(misses) == len(refused)
    for point in refused:
        middle = fit.frequency(point.band, 0.35)
        assert abs(point.frequency / middle - 1) > 0.018


def test_only_the_judged_window_accepts(tmp_path):
    print("running the band search and trim in Icarus on bands 8 % wide")
    # Each band tunes 2.1 % either side of its middle between the taps and 3.8 % over the
    # judged window, while neighbours lie 6.3 % apart
    fit = Geometric(1.45e9, 3.6e9, span=0.08)
    misses, decided = budget.band_search(fit, tmp_path, 0.7)
    beyond = outside_taps(fit, decided)
    print(f"{len(beyond)} of {len(decided)} targets lie outside their band's taps")
    assert len(beyond) > 20
    assert misses == []
    for point in beyond:
        low_count, high_count = budget.trim_counts(fit, point.band, point.frequency, 0.7)
        # The taps alone would have refused it, and the filter parks at the tap on its side
        assert low_count >= 2048 or high_count <= 2048
        assert point.code == expected_code(low_count, high_count)
        assert point.park == (1 if low_count >= 2048 else 3)


def fitted_ring(path, vctrl):
    """A ring that follows a fitted tuning table as the model does."""
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(16))
    table = np.array([[float(value) for value in row[1:]] for row in rows])
    assert table.shape == (16, 3)
    return SimpleNamespace(frequency=lambda band, control: fit.curve(vctrl, table[band], control)[0])


def test_calibration_on_the_fitted_ff_ring(tmp_path):
    print("running the band search and trim in Icarus on the ring fitted at ff")
    ring = fitted_ring(CASES / "fit_ff_tuning.txt", (0.15, 0.3675, 0.585))
    misses, decided = budget.band_search(ring, tmp_path, 0.735)
    beyond = [point for point in decided
              if not ring.frequency(point.band, 0.35 * 0.735) <= point.frequency <= ring.frequency(point.band, 0.65 * 0.735)]
    print(f"{len(misses)} misses, {len(beyond)} targets outside their band's taps, codes "
          f"{min(point.code for point in decided if not point.failed)} to "
          f"{max(point.code for point in decided if not point.failed)}")
    # Band 0 holds 1609.375 MHz from about 0.19 V, below its low tap, where it counts 2147
    first = decided[0]
    assert (first.integer, first.fraction, first.band) == (6, 7, 0)
    assert budget.trim_counts(ring, 0, first.frequency, 0.735) == (2147, 2501)
    assert not first.failed and first.park == 1
    assert misses == []
    assert len(beyond) == BEYOND_FF
