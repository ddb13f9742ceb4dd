"""Loop figures from reference, divider and oscillator edges."""

import numpy as np

from bustar.waves import MeasurementError


def cycle_counts(vco_edges, fdiv_edges):
    """Oscillator rising edges inside each divider period, first edge counted, last not."""
    vco_edges = np.asarray(vco_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if len(fdiv_edges) < 2:
        raise MeasurementError("fewer than two divider edges")
    if len(vco_edges) == 0 or vco_edges[0] > fdiv_edges[0] or vco_edges[-1] < fdiv_edges[-1]:
        raise MeasurementError("oscillator edges do not span the divider periods")
    below = np.searchsorted(vco_edges, fdiv_edges)
    return np.diff(below)


def long_cycles(counts, modulus, window=16):
    """Periods of N+1 in every run of `window` consecutive periods, the first run first.

    A run that holds a period of neither N nor N+1 gets -1.
    """
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) < window:
        raise MeasurementError(f"{len(np.atleast_1d(counts))} periods, a window needs {window}")
    long = (counts == modulus + 1).astype(int)
    wrong = ((counts != modulus) & (counts != modulus + 1)).astype(int)
    kernel = np.ones(window, dtype=int)
    runs = np.convolve(long, kernel, mode="valid")
    runs[np.convolve(wrong, kernel, mode="valid") > 0] = -1
    return runs


def window_errors(counts, modulus, fraction, window=16):
    """Windows of `window` periods whose count of N+1 periods is not the fraction."""
    return int(np.count_nonzero(long_cycles(counts, modulus, window) != fraction))


def phase_errors(ref_edges, fdiv_edges, period):
    """Divider edge minus its reference edge, pairing the first divider edge with the nearest one."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if len(fdiv_edges) == 0:
        raise MeasurementError("no divider edge")
    first = int(np.argmin(np.abs(ref_edges - fdiv_edges[0])))
    if abs(ref_edges[first] - fdiv_edges[0]) > period / 2:
        raise MeasurementError("first divider edge is not within half a period of a reference edge")
    count = min(len(fdiv_edges), len(ref_edges) - first)
    return fdiv_edges[:count] - ref_edges[first:first + count]


def phase_residual(errors, counts, modulus, fraction, ref_frequency, period=16):
    """Phase error less the modulator's own pattern, taken about its mean, for a locked oscillator."""
    errors = np.asarray(errors, dtype=float)
    counts = np.asarray(counts)
    size = min(len(errors), len(counts) + 1)
    if size <= period:
        raise MeasurementError(f"{size} cycles, the pattern needs more than {period}")
    vco_period = 1.0 / (ref_frequency * (modulus + fraction / 16.0))
    carries = np.concatenate(([0], np.cumsum(counts - modulus)))[:size]
    pattern = vco_period * (carries - np.arange(size) * fraction / 16.0)
    return errors[:size] - (pattern - pattern[:period].mean())


def correction(residual, tail=8):
    """Error removed from the first cycle to the mean of the last ones, positive toward lock."""
    residual = np.asarray(residual, dtype=float)
    if len(residual) < tail + 1:
        raise MeasurementError(f"{len(residual)} cycles, need more than {tail}")
    start = residual[0]
    if start == 0:
        raise MeasurementError("no starting phase error")
    return np.sign(start) * (start - residual[-tail:].mean())


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over a window, from the current into its source."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasurementError("power window holds fewer than two points")
    drawn = -current[inside] * vdd
    return np.trapezoid(drawn, time[inside]) / (time[inside][-1] - time[inside][0])


def ring_drift(vco_edges, start, settled_from):
    """Lag of each oscillator edge after start behind a ring that ran at its settled period from start.

    The settled period is the least-squares slope of the edges from settled_from on.
    """
    vco_edges = np.asarray(vco_edges, dtype=float)
    edges = vco_edges[vco_edges >= start]
    index = np.arange(len(edges))
    settled = edges >= settled_from
    if settled.sum() < 8 or (~settled).sum() < 1:
        raise MeasurementError("too few oscillator edges before or after the settling time")
    period = np.polyfit(index[settled], edges[settled], 1)[0]
    return edges, edges - edges[0] - index * period


def drift_at_edges(fdiv_edges, drift_times, drift):
    """The ring's own lag at each divider edge since the first, held at its last value beyond the run."""
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if len(fdiv_edges) == 0:
        raise MeasurementError("no divider edge")
    if len(drift_times) < 2 or fdiv_edges[0] < drift_times[0]:
        raise MeasurementError("the drift run does not cover the first divider edge")
    lag = np.interp(fdiv_edges, drift_times, drift)
    return lag - lag[0]


def drift_removed(residual, fdiv_edges, drift_times, drift):
    """Residual less the ring's own drift since the first divider edge, held at its last value beyond."""
    residual = np.asarray(residual, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)[:len(residual)]
    if len(fdiv_edges) < len(residual):
        raise MeasurementError("fewer divider edges than residual points")
    return residual - drift_at_edges(fdiv_edges, drift_times, drift)


def settled_drift(time, value, period):
    """Largest move of a node's mean over one period from its value at the start, ripple averaged out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or time[-1] - time[0] < period:
        raise MeasurementError("run shorter than one averaging period")
    shift = 0.0
    for start in time[0] + period * np.arange(int((time[-1] - time[0]) / period * (1 + 1e-9))):
        inside = (time >= start) & (time < start + period)
        if inside.sum() >= 2:
            mean = np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])
            shift = max(shift, abs(mean - value[0]))
    return shift
