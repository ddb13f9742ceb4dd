"""Supply-induced time error of the ring"""

import numpy as np

from bustar.waves import MeasurementError


def paired_error(rippled, quiet, start, stop):
    """Edge-by-edge time difference of a rippled run against the same run on a quiet supply.

    Both runs start from the same state with the same reference, so their k-th edges pair up, and
    whatever the ring does without ripple (the reference's switched-capacitor pattern, the rail's
    settling) cancels. Edges are taken from the quiet run's window; a pair further apart than a
    quarter period means the runs slipped a cycle, which fails.
    """
    rippled = np.asarray(rippled, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    for edges in (rippled, quiet):
        if edges.ndim != 1 or len(edges) < 2:
            raise MeasurementError("each run needs two or more edges")
        if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
            raise MeasurementError("edges not finite or out of order")
    count = min(len(rippled), len(quiet))
    inside = (quiet[:count] >= start) & (quiet[:count] <= stop)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"only {np.count_nonzero(inside)} paired edges in the window")
    period = float(np.median(np.diff(quiet)))
    difference = rippled[:count][inside] - quiet[:count][inside]
    if np.max(np.abs(difference)) > period / 4:
        raise MeasurementError("rippled and quiet edges do not pair within a quarter period")
    return quiet[:count][inside], difference


def supply_tie_pp(rippled, quiet, start, stop):
    """Peak-to-peak supply-induced time error, with the mean frequency shift of the ripple taken out."""
    times, difference = paired_error(rippled, quiet, start, stop)
    count = np.arange(len(difference))
    error = difference - np.polyval(np.polyfit(count, difference, 1), count)
    return float(np.ptp(error))


def _window(edges, start, stop, least=10):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError("edges must be one list of times")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges not finite or out of order")
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise MeasurementError(f"only {len(inside)} edges between {start:g} s and {stop:g} s, {least} needed")
    return inside


def tone_amplitude(edges, start, stop, tone):
    """Amplitude in seconds of one tone in the time error of a clock's edges.

    The time error is fitted by least squares with a quadratic in the edge count, which takes up the
    mean period and a slow settling of the ring, and the tone's cosine and sine at the edge times.
    """
    inside = _window(edges, start, stop)
    if not tone > 0:
        raise MeasurementError("the tone's frequency must be positive")
    if (inside[-1] - inside[0]) * tone < 2:
        raise MeasurementError("the window holds fewer than two periods of the tone")
    count = np.arange(len(inside), dtype=float) / len(inside)
    phase = 2 * np.pi * tone * (inside - inside[0])
    basis = np.column_stack([np.ones_like(count), count, count ** 2, np.cos(phase), np.sin(phase)])
    fit, *_ = np.linalg.lstsq(basis, inside - inside[0], rcond=None)
    return float(np.hypot(fit[3], fit[4]))


def spur_dbc(edges, start, stop, tone):
    """Phase-modulation spur of one tone against the carrier, from the edges of the clock.

    The phase deviation is 2 pi f0 times the tone's time amplitude, and each sideband carries half of it.
    """
    inside = _window(edges, start, stop)
    carrier = (len(inside) - 1) / (inside[-1] - inside[0])
    deviation = 2 * np.pi * carrier * tone_amplitude(edges, start, stop, tone)
    if deviation <= 0:
        raise MeasurementError("no trace of the tone in the edges")
    return float(20 * np.log10(deviation / 2))


def period_jitter_pp(edges, start, stop):
    """Peak-to-peak period jitter, with a straight-line drift of the period taken out."""
    periods = np.diff(_window(edges, start, stop))
    count = np.arange(len(periods))
    periods = periods - np.polyval(np.polyfit(count, periods, 1), count)
    return float(np.ptp(periods))
