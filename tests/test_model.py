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
