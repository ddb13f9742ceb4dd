"""Random jitter estimate and phase noise by source"""

import re
import sys
from pathlib import Path

import numpy as np

from bustar import budget
from bustar.osc import ring_deck, settle_bias, settle_tuning
from bustar.waves import MeasurementError, crossings, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
VCO_ASSEMBLY = ROOT / "build/netlist/vco.sp"
LEAVES = ROOT / "build/netlist"

REF_FREQUENCY = 250e6
TARGET = 2406.25e6
FRACTION = 10
MODULUS = 16
PRESET = 8
BOLTZMANN = 1.380649e-23
BAND_LOW, BAND_HIGH = 10e3, 100e6
STAGES = 5

# Charge kicks into ring node 3 and into the ring rail
KICK_CHARGE = 2e-15
RAIL_CHARGE = 20e-15
KICKS = 24
KICK_PERIODS = 3
RAIL_KICKS = 3
RAIL_SPACING = 5e-9
RELEASE = 1e-9
# The kicks start once the ring's period has settled from the release, because a period that is
# still drifting while they land leaves part of the cycle without a kick
SETTLE = 24e-9
TAIL = 4e-9
ORDER = 3
TIME_CONSTANTS = np.geomspace(0.3e-9, 40e-9, 80)

# Kick phases sweep 1.25 cycles in order, because kicks close in phase that follow each other keep
# the fit's step and settling parts apart
KICK_SWEEP = 1.25

# The rail kicks must give the fitted tuning gain to rail current within this share
GAIN_AGREEMENT = 0.25

# Kicked runs at full and half charge
KICK_RUNS = {"kicked": 1.0, "kicked_half": 0.5}
LINEARITY_LIMIT = 0.2

# Bias points over one ring period, and the noise sweep
PHASE_POINTS = 16
SWEEP = "dec 10 1k 10g"
OFFSETS = np.geomspace(BAND_LOW, BAND_HIGH, 600)
PLOT_OFFSETS = np.geomspace(1e3, 1e9, 400)


# Modulator pattern

def quantisation_error(fraction, modulus=MODULUS, preset=PRESET):
    """Divider edge error over one pattern period, in ring periods about its mean.

    The accumulator's content is the phase the divider owes the ideal fractional divider, so the
    edge error follows minus the accumulator.
    """
    if not 0 <= fraction < modulus:
        raise MeasurementError(f"fraction {fraction} outside 0 to {modulus - 1}")
    period = modulus // np.gcd(fraction, modulus)
    accumulator = (preset + fraction * np.arange(period)) % modulus
    error = -accumulator / modulus
    return error - error.mean()


def pattern_lines(error, ref_frequency=REF_FREQUENCY):
    """Baseband lines of a repeating pattern sampled once a reference cycle: frequencies and complex amplitudes.

    Line m and its image at the pattern period less m are paired, so each physical frequency is
    given once with twice the amplitude of its one-sided coefficient.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or len(error) < 2 or not np.all(np.isfinite(error)):
        raise MeasurementError("pattern must hold two or more finite values")
    period = len(error)
    spectrum = np.fft.fft(error) / period
    frequencies, amplitudes = [], []
    for line in range(1, period // 2 + 1):
        frequencies.append(line * ref_frequency / period)
        amplitudes.append(spectrum[line] if 2 * line == period else 2 * spectrum[line])
    return np.array(frequencies), np.array(amplitudes)


# Loop transfers

def filter_parts(fit):
    """Filter R and C at the fit's corner."""
    parts = fit.extra.get("filter") if fit.extra else None
    if not parts:
        parts = budget.read_filter(LEAVES / "lf.sp", 1.0, 1.0)
    return {name: value * (fit.rscale if name.startswith("r") else fit.cscale) for name, value in parts.items()}


def filter_transimpedances(frequency, parts):
    """Control voltage per unit current from the pump and from the R1 and R3 noise currents.

    Nodes are the pump node, the R1 C1 junction and the ring input. A resistor's noise is a current
    across it, into its first node and out of its second.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    g1, g3 = 1 / parts["r1"], 1 / parts["r3"]
    admittance = np.zeros(s.shape + (3, 3), dtype=complex)
    admittance[..., 0, 0] = g1 + g3 + s * parts["c2"]
    admittance[..., 0, 1] = admittance[..., 1, 0] = -g1
    admittance[..., 0, 2] = admittance[..., 2, 0] = -g3
    admittance[..., 1, 1] = g1 + s * parts["c1"]
    admittance[..., 2, 2] = g3 + s * parts["c3"]
    impedance = np.linalg.inv(admittance)
    out = impedance[..., 2, :]
    return {"pump": out[..., 0], "r1": out[..., 0] - out[..., 1], "r3": out[..., 0] - out[..., 2]}


def loop_at(fit, calibration, frequency=TARGET):
    """Linear loop at one calibrated output frequency, with its band's gain at the locked vctrl."""
    point = calibration.get(frequency)
    if point is None:
        raise MeasurementError(f"no calibration at {frequency / 1e6:.3f} MHz")
    for key in ("band", "code", "vctrl"):
        if key not in point:
            raise MeasurementError(f"calibration at {frequency / 1e6:.3f} MHz lacks {key}")
    kvco = fit.kvco(point["band"], point["vctrl"])
    if not kvco > 0:
        raise MeasurementError(f"ring gain {kvco:g} Hz/V is not positive")
    parts = filter_parts(fit)
    loop = budget.Loop(icp=fit.icp(point["code"]), kvco=kvco, n=frequency / REF_FREQUENCY,
                       pole_hz=fit.pole_hz, **parts)
    return loop, parts, point


def transfers(loop, parts, frequency):
    """Output phase per unit source: ring phase, pump current, R1 and R3 currents, divider phase."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    gain = loop.gain(frequency)
    ring = 2 * np.pi * loop.kvco / s / (1 + s / (2 * np.pi * loop.pole_hz))
    currents = filter_transimpedances(frequency, parts)
    result = {name: impedance * ring / (1 + gain) for name, impedance in currents.items()}
    result["vco"] = 1 / (1 + gain)
    result["divider"] = gain / (1 + gain)
    return result


def integrated_rms(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Root of a one-sided density integrated from low to high, on a log-spaced grid."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("density and frequencies differ in length")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise MeasurementError("density must be finite and not negative on rising frequencies")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"density covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                               f"not {low:g} to {high:g}")

    # Integrate log-log between points, exact for any power law
    grid = np.geomspace(low, high, 4000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    return float(np.sqrt(np.trapezoid(values, grid)))


def jitter_seconds(frequency, phase_density, carrier, low=BAND_LOW, high=BAND_HIGH):
    """Rms time jitter of a carrier from its one-sided phase density in rad^2/Hz."""
    if not carrier > 0:
        raise MeasurementError("carrier frequency must be positive")
    return integrated_rms(frequency, phase_density, low, high) / (2 * np.pi * carrier)


def deterministic_jitter(loop, error, carrier, ref_frequency=REF_FREQUENCY):
    """Rms of the output's time error from a repeating divider error (in ring periods) through the loop.

    Each line of the pattern is taken at its baseband frequency, so line m and its image at the
    pattern period less m both pass the loop at the lower one.
    """
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or len(error) < 2 or not np.all(np.isfinite(error)):
        raise MeasurementError("pattern must hold two or more finite values")
    period = len(error)
    spectrum = np.fft.fft(error) / period
    lines = np.arange(1, period)
    frequencies = np.minimum(lines, period - lines) * ref_frequency / period
    gain = loop.gain(frequencies)
    closed = np.abs(gain / (1 + gain))
    return float(np.sqrt(np.sum(np.abs(spectrum[1:] * closed) ** 2)) / carrier)


# Device noise

def flicker_white(frequency, density):
    """Flicker coefficient A and white level B of a power density modelled as A/f + B.

    Fitted in relative error, so that both ends of a wide sweep count alike. A sweep that the
    model misses by more than 10 % anywhere raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or len(frequency) < 2:
        raise MeasurementError("noise sweep needs two or more points")
    if np.any(frequency <= 0) or np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise sweep holds a value that is not positive")
    rows = np.column_stack([1 / (frequency * density), 1 / density])
    (flicker, white), *_ = np.linalg.lstsq(rows, np.ones(len(frequency)), rcond=None)
    flicker, white = max(float(flicker), 0.0), max(float(white), 0.0)
    miss = np.max(np.abs((flicker / frequency + white) / density - 1))
    if miss > 0.1:
        raise MeasurementError(f"noise sweep does not follow A/f + B: misses by {100 * miss:.0f} %")
    return flicker, white


def read_spectrum(path, column="onoise_spectrum"):
    """Frequencies and power density of one noise sweep written by wrdata."""
    data = read_wrdata(path)
    if "frequency" not in data or column not in data:
        raise MeasurementError(f"{path}: no frequency or {column}")
    return data["frequency"], data[column] ** 2


def switched_density(offsets, frequency, density, duty, ref_frequency=REF_FREQUENCY):
    """Density of a noise current that reaches the filter for a pulse of the given duty each reference cycle.

    The pulse train's lines, of weight duty x sinc(k x duty), fold the source's noise from around
    every harmonic of the reference down to the offset. The source's sweep must reach the highest
    harmonic used; it is interpolated in log-log and held flat below its first point.
    """
    offsets = np.asarray(offsets, dtype=float)
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < duty <= 1:
        raise MeasurementError(f"duty {duty} outside 0 to 1")
    if frequency.shape != density.shape or len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("noise sweep must rise in frequency and match its density")
    if np.any(density <= 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("noise sweep holds a value that is not positive")
    harmonics = int(frequency[-1] // ref_frequency) - 1
    if harmonics < 4:
        raise MeasurementError(f"noise sweep ends at {frequency[-1]:g} Hz, too low to fold the reference's harmonics")

    def at(points):
        points = np.maximum(np.abs(points), frequency[0])
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))

    total = np.zeros_like(offsets)
    for harmonic in range(-harmonics, harmonics + 1):
        weight = (duty * np.sinc(harmonic * duty)) ** 2
        total += weight * at(offsets - harmonic * ref_frequency)
    return total


# Impulse sensitivity from charge kicks

def basis(phase, order=ORDER):
    """Fourier columns of a periodic function of phase (0 to 1)."""
    phase = np.asarray(phase, dtype=float)
    columns = [np.ones_like(phase)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(2 * np.pi * harmonic * phase), np.sin(2 * np.pi * harmonic * phase)]
    return np.column_stack(columns)


def kick_schedule(node_rises, start, count=KICKS, periods=KICK_PERIODS, sweep=KICK_SWEEP):
    """Kick times after start whose phases on the kicked node cover the whole cycle.

    The ring's own period is read from the node's last four periods before start, never taken
    from the target, because a ring 1 % off its target would otherwise sweep only part of the
    cycle. Successive kicks lie about periods cycles apart, and their phase steps evenly through
    sweep cycles, so that a period that drifts by a fifth of a cycle over the run still leaves no
    gap. Returns the times, the planned phases and the period.
    """
    rises = np.asarray(node_rises, dtype=float)
    rises = rises[rises <= start]
    if len(rises) < 5:
        raise MeasurementError(f"only {len(rises)} rising crossings of the kicked node before {start:g} s")
    period = (rises[-1] - rises[-5]) / 4
    if not period > 0:
        raise MeasurementError("the kicked node's crossings do not rise in time")
    advance = sweep * np.arange(count) / count
    times = rises[-1] + (1 + periods * np.arange(count) + advance) * period
    return times, advance % 1.0, float(period)


def kick_phases(kick_times, node_rises, period):
    """Phase of each kick after the last rising crossing of the kicked node before it.

    Where the next crossing is known, the phase is read on that cycle's own length; period serves
    only for a kick after the last crossing.
    """
    node_rises = np.asarray(node_rises, dtype=float)
    phases = []
    for when in np.asarray(kick_times, dtype=float):
        before = node_rises[node_rises <= when]
        after = node_rises[node_rises > when]
        if len(before) == 0:
            raise MeasurementError(f"no rising crossing of the kicked node before the kick at {when:g} s")
        length = after[0] - before[-1] if len(after) else period
        phases.append(((when - before[-1]) / length) % 1.0)
    return np.array(phases)


def phase_gap(phases):
    """Widest stretch of the cycle (0 to 1) that holds no kick."""
    phases = np.sort(np.asarray(phases, dtype=float) % 1.0)
    if len(phases) == 0:
        return 1.0
    return float(np.max(np.diff(np.append(phases, phases[0] + 1))))


def edge_shift(reference, kicked, period):
    """Time by which each edge of the kicked run lies after the same edge of the reference run."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    count = min(len(reference), len(kicked))
    if count < 10 or abs(len(reference) - len(kicked)) > 1:
        raise MeasurementError(f"{len(reference)} reference and {len(kicked)} kicked edges")
    shift = kicked[:count] - reference[:count]
    if np.any(np.abs(shift) > period / 4):
        raise MeasurementError("kicked edges moved by more than a quarter period; the kicks are not small")
    return reference[:count], shift


def fit_kicks(edge_times, shift, kicks, rails, time_constants=TIME_CONSTANTS, order=ORDER):
    """Sensitivity of edge time to charge, split into a step and a part that settles with one time constant.

    kicks is a list of (time, phase, charge) into the ring node and rails a list of (time, charge)
    into the ring rail. The node's step a(x) and settling part b(x) are Fourier series in phase;
    the rail's are constants. Edge times must already be moved back to the instant at which the
    kicked node decides them. A negative value means an earlier edge.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    shift = np.asarray(shift, dtype=float)
    if len(kicks) < 2 * (2 * order + 1) or len(rails) < 1:
        raise MeasurementError(f"{len(kicks)} node and {len(rails)} rail kicks are too few for the fit")

    # A Fourier series fitted on part of the cycle is unbounded on the rest
    gap = phase_gap([kick[1] for kick in kicks])
    if gap > 1 / (2 * order + 2):
        raise MeasurementError(f"kicks leave {100 * gap:.0f} % of the cycle without a kick; the fit needs them "
                               f"spread over the whole cycle")
    times = np.array([kick[0] for kick in kicks])
    charges = np.array([kick[2] for kick in kicks])
    columns = basis([kick[1] for kick in kicks], order) * charges[:, None]
    rail_times = np.array([rail[0] for rail in rails])
    rail_charges = np.array([rail[1] for rail in rails])
    if len(edge_times) < 2 * columns.shape[1] + 4:
        raise MeasurementError(f"only {len(edge_times)} edges for the kick fit")

    best = None
    for tau in time_constants:
        since = edge_times[:, None] - times[None, :]
        after = since > 0
        settled = np.where(after, 1 - np.exp(-np.clip(since, 0, None) / tau), 0.0)
        rail_since = edge_times[:, None] - rail_times[None, :]
        rail_after = rail_since > 0
        rail_settled = np.where(rail_after, 1 - np.exp(-np.clip(rail_since, 0, None) / tau), 0.0)
        design = np.column_stack([after @ columns, settled @ columns,
                                  rail_after @ rail_charges, rail_settled @ rail_charges])
        coefficients, *_ = np.linalg.lstsq(design, shift, rcond=None)
        residual = float(np.sqrt(np.mean((design @ coefficients - shift) ** 2)))
        if best is None or residual < best["residual"]:
            best = {"residual": residual, "tau": float(tau), "coefficients": coefficients}
    size = columns.shape[1]
    coefficients = best["coefficients"]
    return {"step": coefficients[:size], "settling": coefficients[size:2 * size],
            "rail_step": float(coefficients[2 * size]), "rail_settling": float(coefficients[2 * size + 1]),
            "tau": best["tau"], "residual": best["residual"], "signal": float(np.sqrt(np.mean(shift ** 2))),
            "order": order}


def sensitivity(isf, phase, offsets, rail=False):
    """Complex advance of the edges per unit charge (s/C) at phases and offset frequencies.

    rail=True gives a source that takes the charge from the ring rail and puts it on the node, as
    the pull-up does.
    """
    columns = basis(phase, isf["order"])
    lag = 1 / (1 + 2j * np.pi * np.asarray(offsets, dtype=float) * isf["tau"])
    step = -(columns @ isf["step"])
    settling = -(columns @ isf["settling"])
    value = step[:, None] + settling[:, None] * lag[None, :]
    if rail:
        value -= -(isf["rail_step"] + isf["rail_settling"] * lag)[None, :]
    return value


def kick_linearity(full, half, points=64):
    """Difference between the fits of two kick sizes, as a share of the full-size response.

    Both fits are per unit charge, so a linear ring gives the same sensitivities. The node's
    step and its whole response (step and settling part) are compared over the cycle, and the
    rail's whole response beside them; the worst of the three is returned.
    """
    if full["order"] != half["order"]:
        raise MeasurementError("kick fits of different orders")
    columns = basis(np.arange(points) / points, full["order"])
    shares = []
    for part in (lambda isf: isf["step"], lambda isf: isf["step"] + isf["settling"]):
        large, small = columns @ part(full), columns @ part(half)
        scale = np.sqrt(np.mean(large ** 2))
        if not scale > 0:
            raise MeasurementError("kick fit gives no response")
        shares.append(np.sqrt(np.mean((large - small) ** 2)) / scale)
    rail_full = full["rail_step"] + full["rail_settling"]
    rail_half = half["rail_step"] + half["rail_settling"]
    if rail_full == 0:
        raise MeasurementError("kick fit gives no rail response")
    shares.append(abs(rail_half - rail_full) / abs(rail_full))
    return float(max(shares))


def ring_phase_density(offsets, carrier, advance, flicker, white, stages=STAGES):
    """Free-running phase density (rad^2/Hz, one-sided) from cyclostationary node noise.

    advance is the edge advance per charge (phases x offsets), flicker and white the node's noise
    coefficients at the same phases (A/f + B, A^2/Hz). White noise adds its power over the cycle;
    flicker is slow, so its sensitivity is averaged over the cycle before squaring.
    """
    offsets = np.asarray(offsets, dtype=float)
    advance = np.asarray(advance)
    flicker = np.asarray(flicker, dtype=float)
    white = np.asarray(white, dtype=float)
    if advance.shape != (len(flicker), len(offsets)) or flicker.shape != white.shape:
        raise MeasurementError("sensitivity and noise tables do not match")
    omega = 2 * np.pi * carrier
    white_part = np.mean(white[:, None] * np.abs(advance) ** 2, axis=0)
    flicker_part = np.abs(np.mean(np.sqrt(flicker)[:, None] * advance, axis=0)) ** 2 / offsets
    return stages * omega ** 2 * (white_part + flicker_part) / (2 * np.pi * offsets) ** 2


def chain_conductance(rail_density, referred):
    """Bias chain's rail current per volt of vctrl, from its noise and its noise referred to vctrl."""
    rail_density = np.asarray(rail_density, dtype=float)
    referred = np.asarray(referred, dtype=float)
    if rail_density.shape != referred.shape or len(rail_density) == 0:
        raise MeasurementError("rail noise and its referred noise differ in length")
    if not (rail_density[0] > 0 and referred[0] > 0):
        raise MeasurementError("bias chain noise is not positive")
    return float(np.sqrt(rail_density[0] / referred[0]))


def ring_gains(loop, conductance):
    """The ring's gain to vctrl (Hz/V) and to rail current (Hz/A), both from the loop's fitted gain.

    The loop and the rail noise take their gain from here, so the two never differ.
    """
    if not conductance > 0 or not np.isfinite(conductance):
        raise MeasurementError(f"bias chain conductance {conductance:g} A/V is not positive")
    return {"kvco": loop.kvco, "rail": loop.kvco / conductance}


def kick_gain(isf, carrier):
    """The ring's gain to a steady rail current in Hz/A, from the rail kicks."""
    return float(carrier * abs(isf["rail_step"] + isf["rail_settling"]))


def check_gains(kicked, fitted, limit=GAIN_AGREEMENT):
    """Ratio of the rail kicks' gain to the fitted gain; raises where it lies outside 1 +- limit."""
    ratio = kicked / fitted if fitted > 0 else np.inf
    if not np.isfinite(ratio) or abs(ratio - 1) > limit:
        raise MeasurementError(f"the rail kicks give {ratio:.3g} times the fitted tuning gain to rail current; "
                               f"the loop and the ring noise must rest on one settled gain")
    return float(ratio)


def rail_phase_density(offsets, carrier, isf, density, gain):
    """Free-running phase density (rad^2/Hz, one-sided) from a noise current into the ring rail.

    gain is the ring's gain to a steady rail current in Hz/A. The rail kicks give only how that
    gain falls off with the rail's own settling.
    """
    offsets = np.asarray(offsets, dtype=float)
    density = np.asarray(density, dtype=float)
    if offsets.shape != density.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasurementError("rail noise density does not match its offsets")
    if not gain > 0:
        raise MeasurementError(f"ring gain to rail current {gain:g} Hz/A is not positive")
    whole = isf["rail_step"] + isf["rail_settling"]
    if whole == 0:
        raise MeasurementError("rail kicks give no response")
    lag = 1 / (1 + 2j * np.pi * offsets * isf["tau"])
    shape = (isf["rail_step"] + isf["rail_settling"] * lag) / whole
    return (2 * np.pi * gain) ** 2 * np.abs(shape) ** 2 * density / (2 * np.pi * offsets) ** 2


def single_sideband_dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase density."""
    return 10 * np.log10(np.asarray(phase_density, dtype=float) / 2)


# Transistor runs

def kicked_assembly(folder):
    """Copy of the oscillator assembly with node 3 and the ring rail brought out as ports."""
    text = VCO_ASSEMBLY.read_text()
    pattern = r"^\.subckt\s+vco\s+vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf\s*$"
    if not re.search(pattern, text, re.M):
        raise MeasurementError(f"{VCO_ASSEMBLY}: oscillator ports not as expected")
    if not re.search(r"^xstage3 vr vss node2 vdd node3 ", text, re.M):
        raise MeasurementError(f"{VCO_ASSEMBLY}: stage 3 not as expected")
    text = re.sub(pattern, ".subckt vco_kick vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf node3 vr",
                  text, flags=re.M)
    path = Path(folder) / "vco_kick.sp"
    path.write_text(text)
    return path


def triangles(times, charge, width=1e-12):
    """PWL current of one triangle of the given charge at each time."""
    if len(times) == 0:
        return "0"
    peak = charge / width
    points = ["0 0"]
    for when in times:
        points += [f"{when - width:.6e} 0", f"{when:.6e} {peak:.6e}", f"{when + width:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def kick_deck(env, folder, name, band, vctrl, node_times, rail_times, node_charge, rail_charge, step, stop,
              initial):
    vdd = env["vdd"]
    text = ring_deck(name, env["header"], env["netlist"], VCO_ASSEMBLY, vdd, band, vctrl, f"{name}.txt",
                     step, f"{stop:.6e}", RELEASE, initial=initial)
    swaps = {
        f".include {VCO_ASSEMBLY}": f".include {kicked_assembly(folder)}",
        "xvco vdd 0 ref vctrl band0 band1 band2 band3 run out_div out_buf vco":
            "xvco vdd 0 ref vctrl band0 band1 band2 band3 run out_div out_buf kick rail vco_kick\n"
            f"ikick 0 kick {triangles(node_times, node_charge)}\n"
            f"irail 0 rail {triangles(rail_times, rail_charge)}",
        f"wrdata {name}.txt v(out_div) v(xvco.vr) i(vsupply) v(xvco.nbias)":
            f"wrdata {name}.txt v(out_div) v(kick) v(xvco.node2) v(rail) v(xvco.nbias)",
    }
    for old, new in swaps.items():
        if old not in text:
            raise MeasurementError(f"ring deck changed: {old!r} not found")
        text = text.replace(old, new)
    path = Path(folder) / f"{name}.sp"
    path.write_text(text)
    return path


def kick_runs(env, folder, band, vctrl, initial, node_charge=KICK_CHARGE, rail_charge=RAIL_CHARGE):
    """Reference and kicked transients of the ring from its settled bias.

    A short probe run finds the ring's own period and node phase, from which the kicks are
    placed. Returns the waveforms by run name, the node kick times and the rail kick times.
    """
    probe_stop = RELEASE + SETTLE

    # Every run takes the same step, so that their edges differ by the kicks alone
    steps = ["2p", "1p"]
    for step in steps:
        try:
            path = kick_deck(env, folder, "probe", band, vctrl, [], [], 0.0, 0.0, step, probe_stop, initial)
            print(f"running {path.name}, step up to {step}", file=sys.stderr, flush=True)
            run_ngspice(path)
            probe = read_wrdata(Path(folder) / "probe.txt")
            for column in ("time", "v(kick)"):
                if column not in probe:
                    raise MeasurementError(f"probe run lacks {column}")
            node = probe["v(kick)"]
            running = probe["time"] > RELEASE + SETTLE / 2
            if not np.any(running):
                raise MeasurementError("probe run ended before the ring settled")
            middle = (node[running].max() + node[running].min()) / 2
            node_times, _, period = kick_schedule(crossings(probe["time"], node, middle, "rise"), probe_stop)
            rail_times = node_times[-1] + RAIL_SPACING * (1 + np.arange(RAIL_KICKS))
            stop = rail_times[-1] + TAIL
            print(f"jitter: ring period {period * 1e12:.2f} ps in the probe, {len(node_times)} kicks from "
                  f"{node_times[0] * 1e9:.3f} ns", file=sys.stderr, flush=True)

            for name, scale in (("unkicked", 0.0), *KICK_RUNS.items()):
                path = kick_deck(env, folder, name, band, vctrl, node_times, rail_times, scale * node_charge,
                                 scale * rail_charge, step, stop, initial)
                print(f"running {path.name}, step up to {step}", file=sys.stderr, flush=True)
                run_ngspice(path)
            break
        except MeasurementError:
            log = path.with_suffix(".log")
            if step == steps[-1] or not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
            print(f"{path.name}: time step too small at {step}, running every kick run again at "
                  f"{steps[steps.index(step) + 1]}", file=sys.stderr, flush=True)
    waves = {name: read_wrdata(Path(folder) / f"{name}.txt") for name in ("unkicked", *KICK_RUNS)}
    return waves, node_times, rail_times


def ring_sensitivity(waves, node_times, rail_times, vdd, node_charge=KICK_CHARGE, rail_charge=RAIL_CHARGE,
                     run="kicked"):
    """Kick fit and the ring's bias over one settled period, from the reference and one kicked run."""
    if "unkicked" not in waves or run not in waves:
        raise MeasurementError(f"no unkicked or {run} run")
    reference, kicked = waves["unkicked"], waves[run]
    for wave in (reference, kicked):
        for column in ("time", "v(out_div)", "v(kick)", "v(xvco.node2)", "v(rail)"):
            if column not in wave:
                raise MeasurementError(f"ring run lacks {column}")
    time = reference["time"]
    settled = (time > node_times[0] - 2e-9) & (time < node_times[0])
    if not np.any(settled):
        raise MeasurementError("the ring run holds no time before the first kick")
    node = reference["v(kick)"]
    middle = (node[settled].max() + node[settled].min()) / 2
    rises = crossings(time, node, middle, "rise")
    falls = crossings(time, node, middle, "fall")
    before = rises[(rises > RELEASE + SETTLE / 2) & (rises < node_times[0])]
    if len(before) < 5:
        raise MeasurementError("the ring did not run before the first kick")

    # Mean over four periods, because the divider load makes alternate periods differ
    period = float((before[-1] - before[-5]) / 4)

    # Move each tap edge back to the fall of node 3 that decides it
    out_rises = crossings(time, reference["v(out_div)"], vdd / 2, "rise")
    kicked_rises = crossings(kicked["time"], kicked["v(out_div)"], vdd / 2, "rise")
    edges, shift = edge_shift(out_rises, kicked_rises, period)
    delays = [edge - falls[falls < edge][-1] for edge in edges[edges > before[0]] if np.any(falls < edge)]
    delay = float(np.median(delays))
    keep = edges > node_times[0] - 3 * period

    # Phase each kick on the kicked ring, which runs behind the reference by the kicks before it
    behind = np.array([shift[edges - delay < when][-1] for when in node_times])
    phases = kick_phases(node_times - behind, rises, period)
    # The settling part acts in the kicked run's own time, so fit at its edges
    isf = fit_kicks(edges[keep] + shift[keep] - delay, shift[keep],
                    [(t, x, node_charge) for t, x in zip(node_times, phases)], [(t, rail_charge) for t in rail_times])

    # Bias of stage 3 at evenly spaced phases of the last period before the kicks
    start = before[-2]
    sample = start + period * np.arange(PHASE_POINTS) / PHASE_POINTS
    bias = {"phase": np.arange(PHASE_POINTS) / PHASE_POINTS,
            "in": np.interp(sample, time, reference["v(xvco.node2)"]),
            "out": np.interp(sample, time, node),
            "vr": np.interp(sample, time, reference["v(rail)"])}
    isf.update({"period": period, "tap_delay": delay, "phases": phases})
    return isf, bias


def split_stage(folder):
    """Ring stage leaf with the pull-up and pull-down drains on ports of their own."""
    text = (LEAVES / "ring_stage.sp").read_text()
    body = re.search(r"^\.subckt\s+ring_stage\s+vr vss in en out sel0 sel1 sel2 sel3\s*$(.*?)^\.ends",
                     text, re.M | re.S)
    if not body:
        raise MeasurementError("ring_stage leaf ports not as expected")
    lines, moved = [], {"pmos": 0, "nmos": 0}
    for line in body.group(1).splitlines():
        fields = line.split()
        if fields and fields[0].upper().startswith("N") and len(fields) > 5 and fields[1] == "out":
            kind = "pmos" if fields[5].lower().startswith("pmos") else "nmos"
            fields[1] = "outp" if kind == "pmos" else "outn"
            moved[kind] += 1
            line = " ".join(fields)
        lines.append(line)
    if not moved["pmos"] or not moved["nmos"]:
        raise MeasurementError("ring_stage has no pull-up or no pull-down on its output")
    path = Path(folder) / "ring_stage_split.sp"
    path.write_text(".subckt ring_stage_split vr vss in en out sel0 sel1 sel2 sel3 outp outn\n"
                    + "\n".join(lines) + "\n.ends\n")
    return path


def band_levels(band, vdd):
    """Select lines of the band bank, as ring_select drives them from the band bits."""
    return [vdd * (1 - ((band >> bit) & 1)) for bit in range(4)]


def stage_noise(env, folder, band, bias):
    """Pull-up and pull-down drain noise of one stage at each bias point: lists of (frequency, density)."""
    vdd = env["vdd"]
    sel = band_levels(band, vdd)
    lines = [
        "* ring stage drain noise at bias points of the cycle",
        f".include {env['header']}",
        f".include {split_stage(folder)}",
        f"vvr vr 0 {bias['vr'][0]:.6f}",
        f"ven en 0 {vdd}",
        f"vin in 0 {bias['in'][0]:.6f} ac 1",
        f"vout out 0 {bias['out'][0]:.6f}",
        *[f"vsel{bit} sel{bit} 0 {level}" for bit, level in enumerate(sel)],
        "vpullup outp out 0",
        "vpulldown outn out 0",
        "hpullup pullup 0 vpullup 1",
        "hpulldown pulldown 0 vpulldown 1",
        "xstage vr 0 in en out sel0 sel1 sel2 sel3 outp outn ring_stage_split",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for index in range(len(bias["phase"])):
        lines += [f"alter vvr dc={bias['vr'][index]:.6f}", f"alter vin dc={bias['in'][index]:.6f}",
                  f"alter vout dc={bias['out'][index]:.6f}"]
        for side in ("pullup", "pulldown"):
            lines += [f"noise v({side}) vin {SWEEP}", "setplot noise1",
                      f"wrdata {side}_{index}.txt onoise_spectrum", "destroy all"]
    lines += ["echo BUSTAR_DONE", ".endc", ".end"]
    path = Path(folder) / "stage_noise.sp"
    path.write_text("\n".join(lines) + "\n")
    run_ngspice(path, timeout=600)
    return {side: [read_spectrum(Path(folder) / f"{side}_{index}.txt") for index in range(len(bias["phase"]))]
            for side in ("pullup", "pulldown")}


def leaf_includes(netlist, names):
    listed = Path(netlist).read_text()
    return [f".include {LEAVES / name}.sp" for name in names if f"/{name}.sp" not in listed]


def switched_equivalent(folder, name, clocks=("ref", "refb"), ref_frequency=REF_FREQUENCY):
    """Copy of a leaf with each capacitor switched by the reference replaced by its resistor.

    A switched-capacitor circuit has no meaningful noise at a static operating point. Each capacitor Cs that
    two switches move between nodes A and B is replaced by a resistor of 1/(Cs fref) from A to B,
    which carries its mean current and whose thermal noise 4kT/R = 4kT Cs fref is the kT/C noise
    sampled twice each reference cycle. The switches go with it, and every other device keeps its
    own noise. Returns the copy's path and the resistors by name.
    """
    leaf = LEAVES / f"{name}.sp"
    if not leaf.is_file():
        raise MeasurementError(f"{leaf}: no such leaf netlist")
    text = leaf.read_text()
    body = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise MeasurementError(f"{name} leaf not found")
    devices = [line.split() for line in body.group(2).splitlines() if line.strip() and line[0] not in "*."]
    switches = [fields for fields in devices if fields[0][0] in "Nn" and len(fields) > 5 and fields[2] in clocks]
    touched = {}
    for fields in switches:
        for node in (fields[1], fields[3]):
            touched.setdefault(node, []).append(fields)

    # A switched node is reached only through two switches and its capacitors
    removed, resistors, lines = set(), {}, []
    for node, pair in touched.items():
        others = [fields for fields in devices if node in fields[1:-1] and fields not in pair]
        if len(pair) != 2 or not others or any(fields[0][0] not in "Cc" for fields in others):
            continue
        ends = [fields[3] if fields[1] == node else fields[1] for fields in pair]
        values = [fields[3].strip("{}") for fields in others]
        resistor = f"rsc_{node}"
        total = "+".join(f"({value})" for value in values)
        lines.append(f"{resistor} {ends[0]} {ends[1]} {{1/(({total})*{ref_frequency:g})}}")
        resistors[resistor] = (ends, values)
        removed.update(id(fields) for fields in pair + others)
    if not resistors:
        raise MeasurementError(f"{name}: no capacitor switched by {' or '.join(clocks)}")
    lines += [" ".join(fields) for fields in devices if id(fields) not in removed]
    path = Path(folder) / f"{name}_equivalent.sp"
    path.write_text(f".subckt {name}_equivalent {body.group(1).strip()}\n" + "\n".join(lines) + "\n.ends\n")
    return path, resistors


def bias_noise(env, folder, vctrl, rail):
    """Noise of the bias, transconductor and header as a current into the held rail.

    Returns the frequencies, the rail current's density and the same referred to vctrl, the rail
    current, the bias voltage, and each device's share of the rail density by name.
    """
    vdd = env["vdd"]
    bias_leaf, _ = switched_equivalent(folder, "ring_bias")
    gm_leaf, _ = switched_equivalent(folder, "ring_gm")
    lines = [
        "* ring current noise from the bias, transconductor and header",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *leaf_includes(env["netlist"], ["ring_header", "inv"]),
        f".include {bias_leaf}",
        f".include {gm_leaf}",
        f"vdd vdd 0 {vdd}",
        "vref ref 0 0",
        f"vctrl vctrl 0 {vctrl:.6f} ac 1",
        "vrunb runb 0 0",
        "xbias vdd 0 ref nbias ring_bias_equivalent",
        "xgm vdd 0 ref vctrl nbias ptune ring_gm_equivalent",
        "xheader vdd 0 ptune header runb ring_header",
        "vsense header rail 0",
        f"vrail rail 0 {rail:.6f}",
        "hsense current 0 vsense 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
        "let rail = vsense#branch",
        "echo rail_current $&rail",
        "echo bias_voltage $&v(nbias)",
        f"noise v(current) vctrl {SWEEP} 1",
        "setplot noise1",
        "wrdata bias_noise.txt onoise_spectrum inoise_spectrum",
        "wrdata bias_devices.txt all",
        "echo BUSTAR_DONE",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "bias_noise.sp"
    path.write_text("\n".join(lines) + "\n")
    log = run_ngspice(path, timeout=600)
    found = {}
    for key in ("rail_current", "bias_voltage"):
        match = re.search(rf"^{key}\s+(\S+)", log, re.M)
        if not match:
            raise MeasurementError(f"bias noise deck printed no {key.replace('_', ' ')}")
        found[key] = float(match.group(1))
    current = found["rail_current"]
    if not current > 1e-4:
        raise MeasurementError(f"bias chain gives {current:g} A into the rail; it did not start")
    frequency, density = read_spectrum(Path(folder) / "bias_noise.txt")
    _, referred = read_spectrum(Path(folder) / "bias_noise.txt", "inoise_spectrum")
    shares = device_shares(Path(folder) / "bias_devices.txt", frequency, density)
    return frequency, density, referred, current, found["bias_voltage"], shares


def device_shares(path, frequency, density):
    """Each device's output noise density as a share of the total, keyed by device name.

    ngspice writes a device's total as onoise_<device> and its mechanisms as onoise_<device>_<name>,
    and the totals are taken. The shares must add up to the whole within 2 %.
    """
    data = read_wrdata(path)
    if "frequency" not in data or len(data["frequency"]) != len(frequency) \
            or not np.allclose(data["frequency"], frequency):
        raise MeasurementError(f"{path}: frequencies differ from the total's")
    names = [name for name in data if name.startswith("onoise_") and name not in ("onoise_spectrum", "onoise_total")]
    devices = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    if not devices:
        raise MeasurementError(f"{path}: no device contributions")
    shares = {name[len("onoise_"):]: data[name] ** 2 / density for name in devices}
    total = sum(shares.values())
    if np.max(np.abs(total - 1)) > 0.02:
        raise MeasurementError(f"{path}: device contributions add up to {np.min(total):.3f} to "
                               f"{np.max(total):.3f} of the total")
    return shares


def pump_noise(env, folder, code, vctrl):
    """Output current noise of the pump sourcing and sinking into a held vctrl: {direction: (f, density)}."""
    from benches import pump as pump_bench

    vdd = env["vdd"]
    lines = [
        "* charge pump output noise, up or down on",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *leaf_includes(env["netlist"], ["cp"]),
        *pump_bench.companions(env["netlist"]),
        ".option rshunt=1e11 itl1=500",
        *pump_bench.start_up(vdd),
        f"vdd vdd 0 {vdd}",
        *[f"vcode{bit} code{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(4)],
        "vhold hold 0 0",
        f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        "xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold pumpout cp",
        "vsense pumpout held 0",
        f"vheld held 0 {vctrl:.6f} ac 1",
        "hsense current 0 vsense 1",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"noise v(current) vheld {SWEEP}",
        "setplot noise1",
        "wrdata pump_up.txt onoise_spectrum",
        "destroy all",
        "alter vup dc=0", f"alter vupb dc={vdd}", f"alter vdn dc={vdd}", "alter vdnb dc=0",
        f"noise v(current) vheld {SWEEP}",
        "setplot noise1",
        "wrdata pump_dn.txt onoise_spectrum",
        "echo BUSTAR_DONE",
        ".endc",
        ".end",
    ]
    path = Path(folder) / "pump_noise.sp"
    path.write_text("\n".join(lines) + "\n")
    run_ngspice(path, timeout=600)
    return {direction: read_spectrum(Path(folder) / f"pump_{direction}.txt") for direction in ("up", "dn")}


# Budget

def pump_duties(error, carrier, reset, ref_frequency=REF_FREQUENCY):
    """Share of each reference cycle for which the up and the down source reach the filter.

    A late divider edge (positive error) opens up for its lateness, an early one opens down, and
    both stay on for the detector's reset pulse.
    """
    error = np.asarray(error, dtype=float) / carrier
    up = (np.mean(np.clip(error, 0, None)) + reset) * ref_frequency
    down = (np.mean(np.clip(-error, 0, None)) + reset) * ref_frequency
    return float(up), float(down)


def figures(env, folder, fit, calibration, plot=None, label="model bench"):
    """Random jitter estimate at 2406.25 MHz with each source's share; draws the phase noise into plot.

    The sources are the ring's stages, its bias chain, the pump and both filter resistors. The
    reference, divider and detector are taken as quiet.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loop, parts, point = loop_at(fit, calibration)
    band, vctrl, code = point["band"], point["vctrl"], point["code"]
    vdd = env["vdd"]
    temperature = fit.temp + 273.15

    # Settled bias and transconductor, which the ring decks start from
    print("jitter: settling the ring bias", file=sys.stderr, flush=True)
    settled, _ = settle_bias(folder, env["header"], env["netlist"], VCO_ASSEMBLY, vdd)
    initial = dict(settled)
    initial.update(settle_tuning(folder, "kick", env["header"], env["netlist"], VCO_ASSEMBLY, vdd, vctrl, settled))

    # Ring sensitivity from kicks
    print(f"jitter: kicking the ring at band {band}, vctrl {vctrl:.4f} V", file=sys.stderr, flush=True)
    waves, node_times, rail_times = kick_runs(env, folder, band, vctrl, initial)
    fits = {}
    for name, scale in KICK_RUNS.items():
        fits[name], bias = ring_sensitivity(waves, node_times, rail_times, vdd, scale * KICK_CHARGE,
                                            scale * RAIL_CHARGE, run=name)
        found = fits[name]
        print(f"jitter: {name}: kick fit residual {found['residual'] * 1e15:.1f} fs of {found['signal'] * 1e15:.1f} "
              f"fs rms, settling {found['tau'] * 1e9:.2f} ns, widest phase gap {100 * phase_gap(found['phases']):.1f} %",
              file=sys.stderr, flush=True)
    isf = fits["kicked"]

    # The edge shift must follow the charge, or the kicks are not small
    linearity = kick_linearity(isf, fits["kicked_half"])
    print(f"jitter: full and half kicks differ by {100 * linearity:.1f} % per unit charge", file=sys.stderr, flush=True)
    if linearity > LINEARITY_LIMIT:
        raise MeasurementError(f"full and half kicks differ by {100 * linearity:.0f} % per unit charge; "
                               f"the ring's response is not linear in the kick")

    # Stage drain noise at the bias points
    print("jitter: stage noise at bias points", file=sys.stderr, flush=True)
    spectra = stage_noise(env, folder, band, bias)
    coefficients = {side: np.array([flicker_white(*spectrum) for spectrum in spectra[side]])
                    for side in spectra}
    offsets = np.union1d(OFFSETS, PLOT_OFFSETS)
    pulldown = sensitivity(isf, bias["phase"], offsets)
    pullup = sensitivity(isf, bias["phase"], offsets, rail=True)
    ring_stage = (ring_phase_density(offsets, TARGET, pulldown, *coefficients["pulldown"].T)
                  + ring_phase_density(offsets, TARGET, pullup, *coefficients["pullup"].T))

    # Bias chain noise into the rail, through the rail kicks' sensitivity
    print("jitter: bias chain noise", file=sys.stderr, flush=True)
    frequency, rail_density, referred, rail_current, bias_voltage, shares = bias_noise(
        env, folder, vctrl, float(np.mean(bias["vr"])))
    rail_at = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(rail_density)))
    gains = ring_gains(loop, chain_conductance(rail_density, referred))
    kicked = kick_gain(isf, TARGET)
    print(f"jitter: ring gain to rail current {gains['rail']:.4g} Hz/A from the fit "
          f"(Kvco {gains['kvco'] / 1e6:.1f} MHz/V), {kicked:.4g} Hz/A from the rail kicks", file=sys.stderr, flush=True)
    rail_check = check_gains(kicked, gains["rail"])
    ring_bias = rail_phase_density(offsets, TARGET, isf, rail_at, gains["rail"])

    # Pump noise, switched by the pattern's pulses and the reset
    print("jitter: pump noise", file=sys.stderr, flush=True)
    pumped = pump_noise(env, folder, code, vctrl)
    error = quantisation_error(FRACTION)
    duty_up, duty_down = pump_duties(error, TARGET, fit.pfd_reset)
    pump_density = (switched_density(offsets, *pumped["up"], duty_up)
                    + switched_density(offsets, *pumped["dn"], duty_down))

    # Every source through the loop
    through = transfers(loop, parts, offsets)
    sources = {
        "ring_stage": ring_stage * np.abs(through["vco"]) ** 2,
        "ring_bias": ring_bias * np.abs(through["vco"]) ** 2,
        "pump": pump_density * np.abs(through["pump"]) ** 2,
        "r1": 4 * BOLTZMANN * temperature / parts["r1"] * np.abs(through["r1"]) ** 2,
        "r3": 4 * BOLTZMANN * temperature / parts["r3"] * np.abs(through["r3"]) ** 2,
    }
    total = sum(sources.values())
    inside = (offsets >= BAND_LOW * (1 - 1e-9)) & (offsets <= BAND_HIGH * (1 + 1e-9))

    def rms_ps(density):
        return jitter_seconds(offsets[inside], density[inside], TARGET) * 1e12

    result = {"rj_ps": rms_ps(total)}
    for name, density in sources.items():
        result[f"rj_{name}_ps"] = rms_ps(density)
    result["rj_ring_ps"] = rms_ps(sources["ring_stage"] + sources["ring_bias"])
    for name in ("ring", "ring_stage", "ring_bias", "pump", "r1", "r3"):
        result[f"share_{name}_pct"] = 100 * (result[f"rj_{name}_ps"] / result["rj_ps"]) ** 2
    result["dj_quantisation_ps"] = deterministic_jitter(loop, error, TARGET) * 1e12
    index = int(np.argmin(np.abs(offsets - 1e6)))
    result["ring_free_1mhz_dbc"] = float(single_sideband_dbc(ring_stage + ring_bias)[index])
    result["ring_stage_free_1mhz_dbc"] = float(single_sideband_dbc(ring_stage)[index])
    result["ring_bias_free_1mhz_dbc"] = float(single_sideband_dbc(ring_bias)[index])
    result["kick_fit_residual_pct"] = 100 * isf["residual"] / isf["signal"]
    result["kick_linearity_pct"] = 100 * linearity
    result["kick_phase_gap_pct"] = 100 * phase_gap(isf["phases"])
    result["kick_settling_ns"] = isf["tau"] * 1e9
    result["rail_gain_check"] = float(rail_check)
    result["pump_duty_pct"] = 100 * (duty_up + duty_down) / 2
    result["rail_current_ma"] = rail_current * 1e3
    # Offset of the noise deck's bias, with resistors for the switched capacitors, from the switched run
    result["bias_model_offset_mv"] = (bias_voltage - settled["xvco.nbias"]) * 1e3

    # Rank the bias chain's devices by jitter, largest first
    devices = []
    for device, share in shares.items():
        share_at = np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(share, 1e-30))))
        devices.append((rms_ps(sources["ring_bias"] * share_at), device))
    devices.sort(reverse=True)
    table = ["device,rj_ps,share_pct"]
    for value, device in devices:
        share_pct = 100 * (value / result["rj_ps"]) ** 2
        table.append(f"{device},{value:.4g},{share_pct:.4g}")
        if len(table) <= 9:
            print(f"jitter: bias chain {device}: {value:.3g} ps, {share_pct:.3g} % of the variance",
                  file=sys.stderr, flush=True)
    (folder / "bias_devices.csv").write_text("\n".join(table) + "\n")

    if plot:
        draw(plot, offsets, sources, ring_stage + ring_bias, result, fit, label)
    return result


def draw(path, offsets, sources, free, result, fit, label):
    """Phase noise by source, closed loop, with the free-running ring."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    names = {"ring_stage": "ring stages", "ring_bias": "ring bias and header", "pump": "charge pump",
             "r1": "R1", "r3": "R3"}
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)

    # Draw the total wide and pale beneath the sources, so that a dominant source stays visible
    axes.semilogx(offsets, single_sideband_dbc(sum(sources.values())), color="0.7", linewidth=4, label="total")
    for key, name in names.items():
        axes.semilogx(offsets, single_sideband_dbc(sources[key]), linewidth=1, label=name)
    axes.semilogx(offsets, single_sideband_dbc(free), "k:", linewidth=1, label="ring, free running")
    axes.axvspan(BAND_LOW, BAND_HIGH, color="0.93", zorder=0)
    axes.set_xlim(offsets[0], offsets[-1])
    axes.set_ylim(-190, -40)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise estimate at 2406.25 MHz, {fit.corner}, wires {fit.wires:g}\n{label}", fontsize=9)
    axes.text(0.02, 0.03, f"random jitter estimate {result['rj_ps']:.2f} ps rms, 10 kHz to 100 MHz\n"
              f"modulator pattern at F = 10 (deterministic) {result['dj_quantisation_ps']:.2f} ps rms",
              transform=axes.transAxes, fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
