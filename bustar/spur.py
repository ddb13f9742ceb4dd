"""Fractional spur of the fitted loop"""

import sys
from dataclasses import replace
from functools import partial
from pathlib import Path

import numpy as np

from bustar import budget, jitter, pump
from bustar.fit import model_cards
from bustar.waves import MeasurementError, read_wrdata, run_ngspice, side_by_side

ROOT = Path(__file__).resolve().parents[1]

REF_FREQUENCY = 250e6
REF_DELAY = 1e-9
INTEGER = 9
FRACTION = 1
TARGET = REF_FREQUENCY * (INTEGER + FRACTION / jitter.MODULUS)
OFFSET = REF_FREQUENCY / jitter.MODULUS
CALIBRATED = 2406.25e6

# The fitted ring is pre-warped for this fixed step
STEP = 2e-12
SETTLE = 1.2e-6
READ_PATTERNS = 8
SAMPLES_PER_NS = 50


def tone(time, value, frequency, periods):
    """Peak amplitude of the component at frequency over the last whole periods of a record.

    The record is resampled on a uniform grid and a straight line is taken out first, so that the
    loop's remaining drift does not leak into the bin.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or len(time) < 3:
        raise MeasurementError("record needs matching time and value of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasurementError("record holds a value that is not finite, or time runs backwards")
    if not frequency > 0 or periods < 1:
        raise MeasurementError("frequency and period count must be positive")
    span = periods / frequency
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasurementError(f"record of {time[-1] - time[0]:g} s is shorter than {periods} periods")

    # Resample the window and take out its straight line
    count = max(int(np.ceil(span * SAMPLES_PER_NS * 1e9)), 64 * periods)
    grid = time[-1] - span + span * np.arange(count) / count
    samples = np.interp(grid, time, value)
    samples -= np.polyval(np.polyfit(grid - grid[0], samples, 1), grid - grid[0])
    return float(2 * np.abs(np.mean(samples * np.exp(-2j * np.pi * frequency * grid))))


def fm_spur_dbc(kvco, amplitude, offset, pole_hz=np.inf):
    """Sideband of a ring whose control voltage carries a sine, by narrow-band FM, in dBc.

    The ring's own tuning pole between its control and its frequency is applied at the offset.
    """
    if not (kvco > 0 and offset > 0 and pole_hz > 0):
        raise MeasurementError("ring gain, offset and pole must be positive")
    if not amplitude > 0:
        raise MeasurementError(f"control ripple {amplitude:g} V gives no sideband")
    deviation = kvco * amplitude / abs(1 + 1j * offset / pole_hz)
    return float(20 * np.log10(deviation / (2 * offset)))


def linear_spur_dbc(loop, fraction=FRACTION):
    """First sideband of the modulator pattern through the linear loop, in dBc."""
    frequencies, amplitudes = jitter.pattern_lines(jitter.quantisation_error(fraction))
    gain = loop.gain(frequencies[0])
    phase = 2 * np.pi * np.abs(amplitudes[0]) * np.abs(gain / (1 + gain))
    return float(20 * np.log10(phase / 2))


def operating_point(fit, calibration):
    """Band nearest the target at mid-rail, its locked vctrl and gain, and the calibrated pump code."""
    point = calibration.get(CALIBRATED)
    if point is None or "code" not in point:
        raise MeasurementError(f"no pump code calibrated at {CALIBRATED / 1e6:.3f} MHz")
    middle = fit.vdd / 2
    bands = [band for band in range(fit.tuning.shape[0]) if np.all(np.isfinite(fit.tuning[band]))]
    if not bands:
        raise MeasurementError("the fit holds no band")
    band = min(bands, key=lambda band: abs(fit.frequency(band, middle) - TARGET))
    vctrl = budget.locking_voltage(fit, band, TARGET, fit.vdd)
    return {"band": band, "vctrl": vctrl, "kvco": fit.kvco(band, vctrl), "code": int(point["code"])}


def static_sources(levels, vdd):
    return "\n".join(f"v{node}_src {node}_src 0 {level * vdd}\nr{node}_src {node}_src {node} 1k"
                     for node, level in levels.items())


def driven(node, points, vdd):
    wave = " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points)
    return f"v{node}_src {node}_src 0 pwl({wave})\nr{node}_src {node}_src {node} 1k"


def spur_deck(folder, header, fit, point, stop):
    """Fitted loop at the spur setting, released with its first divider edge on a reference edge."""
    vdd = fit.vdd
    levels = {}
    for prefix, value in (("band", point["band"]), ("code", point["code"]), ("n", INTEGER), ("f", FRACTION)):
        levels.update({f"{prefix}{bit}": (value >> bit) & 1 for bit in range(4)})

    # The ring's first edge comes its restart after run, and the divider's N edges later
    period = 1 / TARGET
    latency = (INTEGER - 1 + fit.restart) * period + fit.divider_delay
    pair = REF_DELAY + 3 / REF_FREQUENCY
    release = pair - latency
    hold_fall = pair - 0.5 / REF_FREQUENCY
    probes = "v(ref) v(fdiv) v(vctrl)"
    deck = Path(folder) / "spur.sp"
    deck.write_text(f"""* fitted behavioural loop at the fractional spur setting
.include {header}
.include {ROOT}/build/model/models.sp
{model_cards(fit, STEP)}
.include {ROOT}/build/netlist/lf.sp

vdd vdd 0 {vdd}
{static_sources(levels, vdd)}

* reference through its drivers' resistance
bref ref_src 0 v={vdd / 2}*(1+tanh(70*sin({2 * np.pi * REF_FREQUENCY}*(time-{REF_DELAY}))))
rref ref_src ref 100

* release ring, divider and modulator, then the detector and pump
{driven("run", [(0, 0), (release, 0), (release + 20e-12, 1)], vdd)}
{driven("restart", [(0, 1), (release, 1), (release + 20e-12, 0)], vdd)}
{driven("hold", [(0, 1), (hold_fall, 1), (hold_fall + 20e-12, 0)], vdd)}
{driven("en", [(0, 0), (hold_fall, 0), (hold_fall + 20e-12, 1)], vdd)}

xpfd vdd 0 ref fdiv en up upb dn dnb pfd_fit
xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold vcp cp_fit
xlf 0 vcp vctrl lf
xvco vdd 0 ref vctrl band0 band1 band2 band3 run ring tap vco_fit
ctap tap 0 2f
xdiv vdd 0 ring n0 n1 n2 n3 carry restart fdiv div_fit
xsdm vdd 0 fdiv f0 f1 f2 f3 restart carry sdm_model

.ic v(vcp)={point['vctrl']} v(vctrl)={point['vctrl']} v(xlf.zero)={point['vctrl']}
.option method=trap
.control
save {probes}
tran 1p {stop:.6g} 0 {STEP}
set wr_singlescale
set wr_vecnames
wrdata spur.txt {probes}
echo BUSTAR_DONE
.endc
.end
""")
    return deck


def spur_run(folder, header, fit, point):
    """Run the fitted loop until settled and return the control ripple at the offset, its settle and vctrl."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stop = SETTLE + READ_PATTERNS / OFFSET
    run_ngspice(spur_deck(folder, header, fit, point, stop))
    wave = read_wrdata(folder / "spur.txt")
    if "v(vctrl)" not in wave:
        raise MeasurementError("spur run lacks v(vctrl)")
    time, vctrl = wave["time"], wave["v(vctrl)"]
    ripple = tone(time, vctrl, OFFSET, READ_PATTERNS)

    # The two halves of the window must agree if the loop has settled
    half = time <= stop - READ_PATTERNS / 2 / OFFSET
    early = tone(time[half], vctrl[half], OFFSET, READ_PATTERNS // 2)
    late = tone(time, vctrl, OFFSET, READ_PATTERNS // 2)
    return ripple, float(20 * np.log10(late / early)), float(np.mean(vctrl[time > stop - READ_PATTERNS / OFFSET]))


def seeded_fit(fit, seed):
    """The fit with the pump's units and hold leakage of one mismatch seed."""
    if not (seed.up_unit > 0 and seed.down_unit > 0 and np.isfinite(seed.leak)):
        raise MeasurementError(f"pump seed {seed.seed} gives units {seed.up_unit:g} and {seed.down_unit:g} A")
    return replace(fit, iunit_up=seed.up_unit, iunit_dn=seed.down_unit, hold_leak=seed.leak)


def figures(env, folder, fit, calibration, seeds=True):
    """Spur at 15.625 MHz offset at 2265.625 MHz from the fitted loop, with the linear model's figure.

    With seeds, the loop runs again with the pump of the mismatch seed whose up and down currents
    differ most at the calibrated code.
    """
    folder = Path(folder)
    point = operating_point(fit, calibration)
    parts = jitter.filter_parts(fit)
    loop = budget.Loop(icp=fit.icp(point["code"]), kvco=point["kvco"], n=TARGET / REF_FREQUENCY,
                       pole_hz=fit.pole_hz, **parts)

    # Run the loop until settled, then read whole pattern periods
    print(f"spur: fitted loop at {TARGET / 1e6:.3f} MHz, band {point['band']}, vctrl {point['vctrl']:.4f} V, "
          f"code {point['code']}, {(SETTLE + READ_PATTERNS / OFFSET) * 1e6:.2f} us", file=sys.stderr, flush=True)
    jobs = [partial(spur_run, folder, env["header"], fit, point)]

    # Run the pump seeds at the calibrated code alongside
    if seeds:
        jobs += [partial(pump.seed_current, env, folder / "seeds", point["code"], sample)
                 for sample in range(pump.SEEDS)]
    (ripple, settle, locked), *found = side_by_side(lambda job: job(), jobs)
    result = {
        "spur_dbc": fm_spur_dbc(point["kvco"], ripple, OFFSET, fit.pole_hz),
        "spur_linear_dbc": linear_spur_dbc(loop),
        "spur_ripple_uv": ripple * 1e6,
        "spur_settle_db": settle,
        "spur_vctrl_v": locked,
    }
    if not seeds:
        return result

    # Run the loop with the worst seed
    worst = pump.worst_seed(found)
    print(f"spur: pump seed {worst.seed} of {len(found)} differs most, {worst.mismatch_pct:.3f} %: units "
          f"{worst.up_unit * 1e9:.2f} nA up and {worst.down_unit * 1e9:.2f} nA down, leakage "
          f"{worst.leak * 1e9:.3f} nA", file=sys.stderr, flush=True)
    ripple, settle, _ = spur_run(folder / "worst_seed", env["header"], seeded_fit(fit, worst), point)
    result.update({
        "spur_worst_seed_dbc": fm_spur_dbc(point["kvco"], ripple, OFFSET, fit.pole_hz),
        "spur_worst_seed_settle_db": settle,
        "spur_worst_seed": worst.seed,
        "spur_worst_seed_mismatch_pct": worst.mismatch_pct,
        "spur_seeds": len(found),
    })
    return result
