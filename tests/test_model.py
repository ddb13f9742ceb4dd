import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bustar.waves import MeasurementError, crossings, read_wrdata, run_ngspice
from model import measure

RUNS = Path("/tmp/run_model/tests")
CASES = ROOT / "tests/cases"
BLOCK_DECK = """{title}
.param vdd=0.7 rscale=1 cscale=1 wires=1
.include {models}
.option method=trap
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
Vclock clocksource 0 pulse(0 {{vdd}} 1n 20p 20p {half} {period})
Rclock clocksource clock 100
Vrst rstsource 0 pwl(0 {{vdd}} 2n {{vdd}} 2.02n 0)
Rrst rstsource rst 1k
{body}
.control
tran 1p {stop}
set wr_singlescale
set wr_vecnames
wrdata block.txt v(clock) v(out)
echo BUSTAR_DONE
.endc
.end
"""


def bits(value):
    return " ".join("high" if (value >> bit) & 1 else "0" for bit in range(4))


@pytest.fixture(scope="module")
def models():
    print("test_model: building the behavioural blocks", flush=True)
    subprocess.run(["make", "-s", "-C", str(ROOT / "model")], check=True)
    return ROOT / "build/model/models.sp"


def simulate(models, name, body, period=400e-12, stop=60e-9):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "block.sp"
    deck.write_text(BLOCK_DECK.format(title=name, models=models, body=body, period=f"{period:g}",
                                      half=f"{period / 2 - 20e-12:g}", stop=f"{stop:g}"))
    print(f"test_model: running {name}", flush=True)
    run_ngspice(deck, timeout=120)
    waves = read_wrdata(folder / "block.txt")
    clock = crossings(waves["time"], waves["v(clock)"], 0.35, "rise")
    out = crossings(waves["time"], waves["v(out)"], 0.35, "rise")
    return waves, clock, out


# Compile the analog models
@pytest.mark.parametrize("source", ["vco_model.va", "cp_model.va"])
def test_verilog_a_compiles(source, tmp_path):
    result = subprocess.run(["openvaf", str(ROOT / "model" / source), "-o", str(tmp_path / "model.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "model.osdi").stat().st_size > 0


# Divide by N, then N + 1 once mod is raised
@pytest.mark.parametrize("ratio", [6, 9, 11, 12])
def test_divider_follows_mod(models, ratio):
    switch = 30e-9
    body = (f"Vmod modsource 0 pwl(0 0 {switch:g} 0 {switch + 20e-12:g} {{vdd}})\n"
            f"Rmod modsource mod 1k\n"
            f"Xdiv vdd 0 clock {bits(ratio)} mod rst out div_model\n")
    _, clock, out = simulate(models, f"div_{ratio}", body, stop=70e-9)
    counts = measure.ratios(clock, out)
    before = counts[out[1:] < switch]
    after = counts[out[:-1] > switch + 2e-9]
    print(f"test_model: N = {ratio}, counts {counts.tolist()}")
    assert len(before) >= 3 and np.all(before == ratio)
    assert len(after) >= 3 and np.all(after == ratio + 1)


# Count carries over 16 clocks from the preset
@pytest.mark.parametrize("fraction", [0, 1, 10, 15])
def test_modulator_carries_fraction(models, fraction):
    body = f"Xsdm vdd 0 clock {bits(fraction)} rst out sdm_model\n"
    waves, clock, _ = simulate(models, f"sdm_{fraction}", body, period=4e-9, stop=72e-9)
    after = clock[clock > 2.1e-9][:16]
    assert len(after) == 16
    carry = np.interp(after + 1e-9, waves["time"], waves["v(out)"]) > 0.35
    print(f"test_model: F = {fraction}, carries {carry.astype(int).tolist()}")
    assert carry.sum() == fraction
    assert carry[0] == (8 + fraction >= 16)


# Measure a known phase error and frequency offset
def test_phase_error_and_ppm_of_known_edges():
    ref = 1e-9 + 4e-9 * np.arange(40)
    late = ref + 150e-12
    times, errors = measure.phase_errors(ref, late)
    assert np.allclose(errors, 150e-12)
    assert np.allclose(times, ref)
    assert measure.phase_errors(ref, ref - 80e-12)[1] == pytest.approx(np.full(40, -80e-12))

    slow = ref + np.arange(40) * 4e-9 * 100e-6
    fast = ref - np.arange(40) * 4e-9 * 100e-6
    assert measure.settled_ppm(ref, slow) == pytest.approx(-100, abs=0.1)
    assert measure.settled_ppm(ref, fast) == pytest.approx(100, abs=0.1)


def test_window_mean_and_ratios():
    times = np.arange(40) * 4e-9
    values = np.where(np.arange(40) < 20, 1.0, 3.0)
    assert measure.window_mean(times, values, 0) == 1.0
    assert measure.window_mean(times, values, 80e-9) == 3.0
    assert measure.ratios(np.arange(30), [0.5, 9.5, 19.5]).tolist() == [9, 10]


# Fail on missing or broken input
def test_missing_edges_fail():
    with pytest.raises(MeasurementError):
        measure.phase_errors([], [1e-9])
    with pytest.raises(MeasurementError):
        measure.settled_ppm(np.arange(10) * 4e-9, np.arange(10) * 4e-9)
    with pytest.raises(MeasurementError):
        measure.window_mean(np.arange(10), np.arange(10), 5)
    with pytest.raises(MeasurementError):
        measure.ratios([1, 2, 3], [1.5])


def test_skipped_cycle_fails():
    ref = 4e-9 * np.arange(20)
    fdiv = np.delete(ref, 7) + 50e-12
    with pytest.raises(MeasurementError):
        measure.phase_errors(ref, fdiv)


def test_garbled_waveform_fails():
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "model_garbled.txt")
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / "model_missing.txt")


# Pick the worst window whichever sign comes first
@pytest.mark.parametrize("order", [1, -1])
def test_worst_window_is_found_in_both_orders(order):
    ref = 4e-9 * np.arange(120)
    step = np.zeros(120)
    step[40:57] = order * 30e-6
    step[80:97] = -order * 60e-6
    fdiv = ref + np.cumsum(step * 4e-9)
    worst = measure.worst_ppm(ref, fdiv, 400e-9)
    assert worst == pytest.approx(order * 60, rel=0.01)
    assert measure.worst_ppm(ref, fdiv, 80e-9) == pytest.approx(0, abs=1e-6)


# Fitted ring, pump, detector and divider
FREE_DECK = """{title}
.param vdd=0.7 rscale=1 cscale=1 wires=1
.include {models}
.option method=trap
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
{body}
.control
tran 1p {stop} 0 {step}
set wr_singlescale
set wr_vecnames
wrdata free.txt {vectors}
echo BUSTAR_DONE
.endc
.end
"""
TABLE = "v0=0.15 v1=0.35 v2=0.55 f5_0=1.6e9 f5_1=2.0e9 f5_2=2.3e9 f6_0=2.5e9 f6_1=3.0e9 f6_2=3.4e9"


def run_free(models, name, body, stop, vectors, step="1p"):
    folder = RUNS / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "free.sp"
    deck.write_text(FREE_DECK.format(title=name, models=models, body=body, stop=stop, vectors=vectors, step=step))
    print(f"test_model: running {name}", flush=True)
    run_ngspice(deck, timeout=120)
    return read_wrdata(folder / "free.txt")


def ring_body(band, control, card):
    levels = " ".join("high" if band >> bit & 1 else "0" for bit in range(4))
    return (f"Vctrl vctrl 0 {control}\n"
            f"Vrun run 0 pwl(0 0 1n 0 1.02n {{vdd}})\n"
            f"Nring vdd 0 0 vctrl {levels} run out tap ringcard\n"
            f".model ringcard vco_model {card}\n")


def ring_frequency(waves, start):
    edges = crossings(waves["time"], waves["v(out)"], 0.35, "rise")
    edges = edges[edges > start]
    return (len(edges) - 1) / (edges[-1] - edges[0])


# Band 5 at 0.25 V lies on the parabola through its table, at 0.65 V on its end slope
@pytest.mark.parametrize("band, vctrl, expected", [(5, 0.25, 1.8125e9), (5, 0.65, 2.425e9), (6, 0.35, 3.0e9)])
def test_ring_follows_its_table(models, band, vctrl, expected):
    from bustar.fit import curve
    values = {5: [1.6e9, 2.0e9, 2.3e9], 6: [2.5e9, 3.0e9, 3.4e9]}[band]
    assert curve([0.15, 0.35, 0.55], values, vctrl)[0] == pytest.approx(expected)
    waves = run_free(models, f"ring_b{band}_{vctrl}", ring_body(band, vctrl, TABLE), "12n", "v(out)")
    measured = ring_frequency(waves, 3e-9)
    print(f"test_model: band {band} at {vctrl} V: {measured / 1e9:.4f} GHz against {expected / 1e9:.4f} GHz")
    assert measured == pytest.approx(expected, rel=2e-3)


def test_ring_without_a_table_keeps_its_geometric_curve(models):
    waves = run_free(models, "ring_geometric", ring_body(8, 0.35, "kvco=0.55"), "12n", "v(out)")
    expected = 1.45e9 * (3.6 / 1.45) ** (8 / 15)
    assert ring_frequency(waves, 3e-9) == pytest.approx(expected, rel=2e-3)


def test_ring_pole_lags_the_control(models):
    from bustar.osc import step_time_constant
    control = "pwl(0 0.3 10n 0.3 10.01n 0.4)"
    waves = run_free(models, "ring_pole", ring_body(5, control, TABLE + " pole=20e6"), "60n", "v(out)")
    edges = crossings(waves["time"], waves["v(out)"], 0.35, "rise")
    tau = step_time_constant(edges, 10e-9, 55e-9, (5e-9, 10e-9), (55e-9, 60e-9))
    print(f"test_model: ring lag {tau * 1e9:.2f} ns against 7.96 ns")
    assert tau == pytest.approx(1 / (2 * np.pi * 20e6), rel=0.1)


def test_trapezoidal_step_is_prewarped(models):
    card = TABLE + " step_edge=35p"
    plain = run_free(models, "ring_warped", ring_body(6, 0.35, card), "30n", "v(out)", step="35p")
    prewarped = run_free(models, "ring_prewarped", ring_body(6, 0.35, card + " trap_step=35p"), "30n", "v(out)",
                         step="35p")
    slow, right = ring_frequency(plain, 3e-9), ring_frequency(prewarped, 3e-9)
    print(f"test_model: 3 GHz at a 35 ps step: {slow / 1e9:.4f} GHz plain, {right / 1e9:.4f} GHz pre-warped")
    assert slow < 0.98 * 3e9
    assert right == pytest.approx(3e9, rel=3e-3)


@pytest.mark.parametrize("restart", [0.1, 0.25, 1.3])
def test_ring_first_edge_follows_its_restart(models, restart):
    waves = run_free(models, f"ring_restart_{restart}", ring_body(6, 0.35, TABLE + f" restart={restart}"), "4n",
                     "v(run) v(out)")
    released = crossings(waves["time"], waves["v(run)"], 0.35, "rise")[0]
    first = crossings(waves["time"], waves["v(out)"], 0.35, "rise")[0]
    print(f"test_model: restart {restart}: first edge {(first - released) * 1e12:.1f} ps after run, "
          f"against {restart / 3e9 * 1e12:.1f} ps")
    assert first - released == pytest.approx(restart / 3e9, abs=3e-12)


def test_pump_takes_its_fitted_units_and_leakage(models):
    # Pins up upb dn dnb code0 code1 code2 code3 hold, each through its own resistor
    settings = {"up": "100110000", "dn": "011001000", "held": "100110001"}
    lines = [".model pumpcard cp_model iunit=1e-7 iunit_up=1.2e-7 iunit_dn=0.9e-7 leak=-2e-9"]
    for name, levels in settings.items():
        pins = [f"{name}{index}" for index in range(9)]
        lines += [f"R{pin} {pin} {'high' if level == '1' else '0'} 1k" for pin, level in zip(pins, levels)]
        lines += [f"N{name} vdd 0 {' '.join(pins)} {name}out pumpcard", f"V{name} {name}out 0 0.35"]
    waves = run_free(models, "pump_units", "\n".join(lines), "1n", "i(vup) i(vdn) i(vheld)")

    # Code 1 sourcing, code 2 sinking, then held; the holding source's current is positive when the pump sources
    assert waves["i(vup)"][-1] == pytest.approx(1.2e-7 * 5 - 2e-9, rel=1e-3)
    assert waves["i(vdn)"][-1] == pytest.approx(-0.9e-7 * 6 - 2e-9, rel=1e-3)
    assert waves["i(vheld)"][-1] == pytest.approx(-2e-9, rel=1e-2)


@pytest.mark.parametrize("reset", [60e-12, 110e-12])
def test_detector_reset_follows_its_parameter(models, reset):
    from bustar.detector import least_width, pulses
    body = (f"Xpfd vdd 0 clock clock high up upb dn dnb pfd_model reset_delay={reset:g}\n")
    waves = run_free(models, f"pfd_reset_{reset:g}", body + CLOCK, "10n", "v(up) v(dn)")
    width = least_width(pulses(waves["time"], waves["v(up)"], 0.35, 2e-9), pulses(waves["time"], waves["v(dn)"], 0.35, 2e-9))
    print(f"test_model: reset {reset * 1e12:.0f} ps gives pulses of {width * 1e12:.1f} ps")
    assert width == pytest.approx(reset, abs=5e-12)


CLOCK = "Vclock clocksource 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)\nRclock clocksource clock 100\n"


@pytest.mark.parametrize("delay", [40e-12, 90e-12])
def test_divider_delay_follows_its_parameter(models, delay):
    from bustar.fit import DIVIDER_BRIDGES, divider_edge_delay
    body = (f"Vclock clocksource 0 pulse(0 {{vdd}} 1n 20p 20p 180p 400p)\nRclock clocksource clock 100\n"
            f"Vrst rstsource 0 pwl(0 {{vdd}} 2n {{vdd}} 2.02n 0)\nRrst rstsource rst 1k\n"
            f"Xdiv vdd 0 clock high 0 0 high 0 rst out div_model delay={delay:g}\n")
    waves = run_free(models, f"div_delay_{delay:g}", body, "20n", "v(clock) v(out)")
    inputs = crossings(waves["time"], waves["v(clock)"], 0.35, "rise")
    outputs = crossings(waves["time"], waves["v(out)"], 0.35, "rise")
    measured = divider_edge_delay(inputs, outputs)
    print(f"test_model: core delay {delay * 1e12:.0f} ps gives {measured * 1e12:.1f} ps")
    assert measured == pytest.approx(delay + DIVIDER_BRIDGES, abs=3e-12)


# Restart fit and relock deck

def test_restart_moves_the_first_edge_onto_the_core():
    from bustar.fit import restart_periods
    print("restart from a known pair of latencies, the core later and earlier than the model")
    assert restart_periods(3723e-12, 3500e-12, 0.25, 2.4e9) == pytest.approx(0.25 + 223e-12 * 2.4e9)
    assert restart_periods(3500e-12, 3723e-12, 0.8, 2.4e9) == pytest.approx(0.8 - 223e-12 * 2.4e9)
    # A core edge earlier than the model can place it, or a missing latency, fails
    with pytest.raises(MeasurementError):
        restart_periods(3000e-12, 3723e-12, 0.25, 2.4e9)
    with pytest.raises(MeasurementError):
        restart_periods(0.0, 3723e-12, 0.25, 2.4e9)


def test_core_cost_estimate():
    from bustar.fit import core_cost_minutes
    # 603 FinFETs over 5 ns at 2.5 ps, 3.4 iterations of 8 us
    assert core_cost_minutes(5e-9) == pytest.approx(603 * 2000 * 3.4 * 8e-6 / 60)
    assert core_cost_minutes(10e-9) == pytest.approx(2 * core_cost_minutes(5e-9))


def test_relock_schedule_and_start_events():
    from bustar import relock
    from bustar.model_deck import edge
    print("relock deck: standby times and the ring's slow start")
    times = relock.schedule()
    assert times["first_exit"] < times["request"] < times["leave"] < times["stop"]
    assert times["leave"] - times["request"] > relock.STANDBY_TIME
    assert times["first_exit"] > edge(relock.PRESET_CYCLES[1])
    ring = "f8_0=2e9 f8_1=2.2e9 f8_2=2.4e9 trap_step=2e-11"
    (slow_at, slow), (restore_at, restore) = relock.start_events(ring, 8)
    assert slow_at < edge(relock.LAST_WRITE) and restore_at == edge(relock.PRESET_CYCLES[0])
    assert slow[0] == f"altermod ringcard f8_0 = {2e9 * relock.SLOW:.9g}"
    assert slow[-1] == "altermod ringcard trap_step = 0"
    assert restore[:3] == [f"altermod ringcard f8_{column} = {value:.9g}"
                           for column, value in enumerate((2e9, 2.2e9, 2.4e9))]
    assert restore[-1] == f"altermod ringcard trap_step = {relock.STEP:.4g}"


def test_relock_filter_preset_holds_every_node():
    from bustar import relock
    parts = {"r1": 27e3, "c1": 50e-12, "c2": 0.58e-12, "r3": 80e3, "c3": 0.18e-12}
    card = relock.preset_filter(parts, 0.3912)
    assert "R3 in out {80000*rscale}" in card and "C1 zero vss {5e-11*cscale}" in card
    for node, gate in (("in", "gate"), ("zero", "held"), ("out", "gate")):
        assert f"Bpreset_{node} {node} vss i=1*v({gate})*(v({node})-0.3912)" in card
    # The large capacitor stays held after the first exit, the other nodes only through the first standby
    ends = {name: float(card.split(f"V{name} {name} vss pwl(")[1].split(")")[0].split()[-2])
            for name in ("gate", "held")}
    assert ends["gate"] < relock.schedule()["first_exit"] < ends["held"] < relock.schedule()["request"]
    with pytest.raises(MeasurementError):
        relock.preset_filter({"r1": 27e3, "c1": 50e-12}, 0.39)


def test_held_divider_delay_and_its_margin():
    from types import SimpleNamespace
    from bustar import budget
    from bustar.fit import held_divider_excess
    print("held divider delay over the fitted one, and the margin that delay costs")
    assert held_divider_excess(SimpleNamespace(divider_delay=20e-12)) == pytest.approx(31e-12)
    assert held_divider_excess(SimpleNamespace(divider_delay=60e-12)) == 0.0

    parts = {"r1": 27e3, "c1": 50e-12, "c2": 0.58e-12, "r3": 80e3, "c3": 0.18e-12}
    fit = SimpleNamespace(icp=lambda code: 250e-9 * (4 + code), kvco=lambda band, vctrl: 1.3e9 * band / 9,
                          pole_hz=50e6)
    calibration = {grid: {"band": band, "code": 4, "vctrl": 0.35}
                   for grid, band in zip(budget.ENDS.values(), (6, 9, 12))}
    plain = budget.figures(fit, calibration, parts)
    assert budget.delayed_margin(fit, calibration, parts, 0.0) == pytest.approx(plain["pm_min_deg"])
    # A pure delay leaves the crossover and takes 360 f t degrees there
    delayed = budget.delayed_margin(fit, calibration, parts, 1e-9)
    worst = min((plain[f"pm_{name}_deg"] - 360 * plain[f"bw_{name}_mhz"] * 1e6 * 1e-9)
                for name in ("1g6", "2g4", "3g2"))
    assert delayed == pytest.approx(worst, abs=1e-6)
    with pytest.raises(MeasurementError):
        budget.delayed_margin(fit, calibration, parts, -1e-12)
