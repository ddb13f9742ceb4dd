"""Phase-step response of short runs, and model against transistors."""

from math import gcd
from pathlib import Path

import numpy as np

from bustar import logic, loop
from bustar.core_deck import REF_DELAY, REF_FREQUENCY, REF_PERIOD, RELEASE, bits, first_edges, placed_release
from bustar.fit import model_cards
from bustar.waves import MeasurementError, crossings, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
# Longest step of the model runs, which the ring is pre-warped for; across each edge the ring
# bounds its own step to 0.5 ps, so that divider edges are timed to that
MODEL_STEP = 2e-12


def pattern_period(fraction, modulus=16):
    """Reference cycles after which a first-order modulator repeats its carries."""
    if not 0 <= fraction < modulus:
        raise MeasurementError(f"fraction {fraction} outside 0 to {modulus - 1}")
    return modulus // gcd(fraction, modulus)


def expected_counts(modulus, fraction, cycles, preset=8, size=16):
    """Divider periods from release: the carry of each accumulation lengthens its own period."""
    if cycles < 1:
        raise MeasurementError("no divider period to expect")
    counts = []
    accumulator = preset
    for _ in range(cycles):
        accumulator += fraction
        carry = accumulator >= size
        accumulator %= size
        counts.append(modulus + int(carry))
    return np.array(counts)


def count_errors(counts, modulus, fraction, preset=8):
    """Divider periods whose oscillator count differs from the modulator's sequence from its preset."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) == 0:
        raise MeasurementError("no divider period counted")
    return int(np.count_nonzero(counts != expected_counts(modulus, fraction, len(counts), preset)))


def pattern_offset(modulus, fraction, ref_frequency, preset=8):
    """Raw error of the first divider edge of a loop in lock: the pattern's first point less its mean.

    A release placed at this error plus a step starts the residual at exactly the step.
    """
    period = pattern_period(fraction)
    counts = expected_counts(modulus, fraction, period, preset)
    vco_period = 1.0 / (ref_frequency * (modulus + fraction / 16.0))
    carries = np.concatenate(([0], np.cumsum(counts - modulus)))[:period]
    pattern = vco_period * (carries - np.arange(period) * fraction / 16.0)
    return float(pattern[0] - pattern.mean())


def step_residual(errors, counts, modulus, fraction, ref_frequency):
    """Phase error of each divider edge less the modulator's pattern, taken about its mean.

    The pattern's mean is taken over one whole period of the carry sequence, so that a run of ten
    cycles at F = 10 (period 8) gives the same residual as the 40-cycle loop bench does.
    """
    return loop.phase_residual(errors, counts, modulus, fraction, ref_frequency,
                               period=pattern_period(fraction))


def step_correction(residual, tail=4):
    """Error removed from the first edge to the mean of the last `tail` edges, positive toward lock."""
    return loop.correction(residual, tail)


def agreement_pct(measured, modelled):
    """Largest gap between two phase-step responses, as a share of the measured start error.

    Both are residual phase errors of the same divider edges, the first edge first, from runs
    released with the same start error. Each response is taken relative to its own start, so
    that a start that differs by a fraction of a picosecond does not count, and the largest
    difference of the two over every edge is given in per cent of the measured start error:

        agreement_pct = 100 * max_k |(m[k] - m[0]) - (s[k] - s[0])| / |m[0]|

    where m is the measured (transistor) response and s the model's.
    """
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.ndim != 1 or modelled.ndim != 1 or len(measured) < 2:
        raise MeasurementError("a response needs at least two edges")
    if len(modelled) < len(measured):
        raise MeasurementError(f"model response has {len(modelled)} edges, the measured one {len(measured)}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise MeasurementError("response value not finite")
    start = measured[0]
    if start == 0:
        raise MeasurementError("no starting phase error")
    modelled = modelled[:len(measured)]
    gap = (measured - measured[0]) - (modelled - modelled[0])
    return float(100 * np.max(np.abs(gap)) / abs(start))


def responses(*runs):
    """Residual responses as equal-length float arrays, refusing one that is short or not finite."""
    arrays = [np.asarray(run, dtype=float) for run in runs]
    if any(array.ndim != 1 or len(array) < 2 for array in arrays):
        raise MeasurementError("a response needs at least two edges")
    if len({len(array) for array in arrays}) != 1:
        raise MeasurementError(f"responses of {', '.join(str(len(array)) for array in arrays)} edges")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasurementError("response value not finite")
    return arrays


def step_difference(late, early):
    """Half the difference of the responses to a late and an early step of the same size.

    The ring's restart drift, and any other error that does not depend on the step, is common to
    both runs and cancels. What is left is the loop's own response to a late step.
    """
    late, early = responses(late, early)
    if not (late[0] > 0 > early[0]):
        raise MeasurementError(f"a late run starting at {late[0] * 1e12:.1f} ps and an early one at "
                               f"{early[0] * 1e12:.1f} ps are not a step of each sign")
    return (late - early) / 2


def common_drift(late, early, tail=4):
    """Move of the error that both signs share, from the first edge to the mean of the last `tail`.

    Positive where the divider edges fall later, as they do behind a ring that restarts slow.
    """
    late, early = responses(late, early)
    if len(late) < tail + 1:
        raise MeasurementError(f"{len(late)} edges, need more than {tail}")
    common = (late + early) / 2
    return float(common[-tail:].mean() - common[0])


def with_drift(modelled, drift):
    """A model response with a measured drift added as the model's own loop answers it.

    drift[k] is the ring's open-loop lag at divider edge k since the first one. Each increment of
    lag is a phase step that the loop corrects as it corrects the start error, so it is added
    through the model's step response normalised to its start.
    """
    modelled, drift = responses(modelled, drift)
    if modelled[0] == 0:
        raise MeasurementError("no starting phase error")
    if drift[0] != 0:
        raise MeasurementError("drift must be taken from the first divider edge")
    shape = modelled / modelled[0]
    added = np.zeros_like(modelled)
    for edge, increment in enumerate(np.diff(drift), start=1):
        added[edge:] += increment * shape[:len(modelled) - edge]
    return modelled + added


def locked_vctrl(fit, band, target):
    """Control voltage at which the fitted ring of one band runs at the target."""
    low, high = fit.vctrl[0] - 0.1, fit.vctrl[-1] + 0.1
    offset = [fit.frequency(band, low) - target, fit.frequency(band, high) - target]
    if offset[0] * offset[1] > 0:
        raise MeasurementError(f"the fitted band {band} does not reach {target / 1e6:.3f} MHz")
    for _ in range(60):
        middle = (low + high) / 2
        if (fit.frequency(band, middle) - target) * offset[0] > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def trim_code(fit, band, target, vdd, window=logic.TRIM_WINDOW, goal=logic.TRIM_TARGET, base=logic.TRIM_BASE):
    """Pump code that the gain trim picks from the fitted ring at the 0.35 and 0.65 vdd taps.

    The trim counts fdiv over `window` reference cycles at each tap and keeps the least code
    for which (base + code + 1/2) times the count difference reaches `goal`.
    """
    difference = window * (fit.frequency(band, 0.65 * vdd) - fit.frequency(band, 0.35 * vdd)) / target
    if not np.isfinite(difference) or difference <= 0:
        raise MeasurementError(f"band {band} gives no gain between the taps")
    for code in range(16):
        if (base + code + 0.5) * difference >= goal:
            return code
    return 15


def model_deck(folder, header, fit, settings, name, release, hold_fall, stop):
    """The fitted behavioural loop from standby exit, as the transistor core is run.

    hold_fall of None keeps the loop open. settings holds band, code, modulus, fraction and the
    model's own locked vctrl.
    """
    vdd = fit.vdd
    vctrl = settings["vctrl"]
    levels = (bits(settings["band"], "band") | bits(settings["code"], "code")
              | bits(settings["modulus"], "n") | bits(settings["fraction"], "f"))
    sources = "\n".join(f"v{node}_src {node}_src 0 {level * vdd}\nr{node}_src {node}_src {node} 1k"
                        for node, level in levels.items())

    def pwl(node, points):
        wave = " ".join(f"{time:.6g} {level * vdd:.6g}" for time, level in points)
        return f"v{node}_src {node}_src 0 pwl({wave})\nr{node}_src {node}_src {node} 1k"

    if hold_fall is None:
        hold, enable = [(0, 1), (1e-9, 1)], [(0, 0), (1e-9, 0)]
    else:
        hold = [(0, 1), (hold_fall, 1), (hold_fall + 20e-12, 0)]
        enable = [(0, 0), (hold_fall, 0), (hold_fall + 20e-12, 1)]
    probes = "v(ref) v(fdiv) v(ring) v(vctrl)"
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"""* fitted behavioural loop from standby exit
.include {header}
.include {ROOT}/build/model/models.sp
{model_cards(fit, MODEL_STEP)}

vdd vdd 0 {vdd}
{sources}

* reference of the transistor run, through its drivers' resistance
bref ref_src 0 v={vdd / 2}*(1+tanh(70*sin({2 * np.pi * REF_FREQUENCY}*(time-{REF_DELAY}))))
rref ref_src ref 100

* standby exit
{pwl("run", [(0, 0), (release, 0), (release + 20e-12, 1)])}
{pwl("restart", [(0, 1), (release, 1), (release + 20e-12, 0)])}
{pwl("hold", hold)}
{pwl("en", enable)}

xpfd vdd 0 ref fdiv en up upb dn dnb pfd_fit
xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold vcp cp_fit
xlf 0 vcp vctrl lf_fit
xvco vdd 0 ref vctrl band0 band1 band2 band3 run ring tap vco_fit
ctap tap 0 2f
xdiv vdd 0 ring n0 n1 n2 n3 carry restart fdiv div_fit
xsdm vdd 0 fdiv f0 f1 f2 f3 restart carry sdm_model

.ic v(vcp)={vctrl} v(vctrl)={vctrl} v(xlf.zero)={vctrl}
.option method=trap
.control
save {probes}
tran 1p {stop:.6g} 0 {MODEL_STEP}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {probes}
echo BUSTAR_DONE
.endc
.end
""")
    run_ngspice(deck)
    return read_wrdata(Path(folder) / f"{name}.txt")


def response(wave, vdd, release, cycles, ring, modulus, fraction):
    """Counts, raw errors and residual of the first divider edges after a release."""
    time_axis = wave["time"]
    ref = crossings(time_axis, wave["v(ref)"], vdd / 2, "rise")
    fdiv = crossings(time_axis, wave["v(fdiv)"], vdd / 2, "rise")
    vco = crossings(time_axis, wave[ring], vdd / 2, "rise")
    fdiv = fdiv[fdiv > release][:cycles + 1]
    if len(fdiv) < cycles + 1:
        raise MeasurementError(f"{len(fdiv)} divider edges, {cycles + 1} needed")
    counts = loop.cycle_counts(vco, fdiv)
    errors = loop.phase_errors(ref, fdiv, REF_PERIOD)
    residual = step_residual(errors, counts, modulus, fraction, REF_FREQUENCY)
    return {"counts": counts, "errors": errors, "residual": residual}


def model_twin(folder, header, fit, settings, first_error, cycles, name, latency_run=6e-9):
    """The fitted loop released so that its first divider edge trails a reference edge by first_error."""
    wave = model_deck(folder, header, fit, settings, f"{name}_open", RELEASE, None, RELEASE + latency_run)
    latency, ref_lag = first_edges(wave, fit.vdd, RELEASE)
    plan = placed_release(latency, ref_lag, first_error, cycles)
    wave = model_deck(folder, header, fit, settings, name, plan["release"], plan["hold_fall"], plan["stop"])
    return response(wave, fit.vdd, plan["release"], cycles, "v(ring)", settings["modulus"], settings["fraction"])
