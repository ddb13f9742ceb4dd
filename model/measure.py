"""Edge timing for the behavioural loop."""

import numpy as np

from bustar.waves import MeasurementError


def phase_errors(ref_edges, fdiv_edges):
    """Pair each divider edge with the nearest reference edge; return (ref times, fdiv minus ref)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fdiv_edges = np.asarray(fdiv_edges, dtype=float)
    if len(ref_edges) < 2 or len(fdiv_edges) < 1:
        raise MeasurementError(f"{len(ref_edges)} reference and {len(fdiv_edges)} divider edges")
    period = np.median(np.diff(ref_edges))

    # Keep divider edges that lie inside the reference record
    inside = fdiv_edges[(fdiv_edges > ref_edges[0] - period / 2) & (fdiv_edges < ref_edges[-1] + period / 2)]
    if len(inside) < 1:
        raise MeasurementError("no divider edge inside the reference record")

    nearest = np.abs(inside[:, None] - ref_edges[None, :]).argmin(axis=1)
    if np.any(np.diff(nearest) != 1):
        raise MeasurementError("divider edges skip or repeat a reference cycle")
    return ref_edges[nearest], inside - ref_edges[nearest]


def settled_ppm(ref_edges, fdiv_edges, cycles=16):
    """Divider frequency error against the reference over the last whole cycles, in ppm."""
    ref_times, errors = phase_errors(ref_edges, fdiv_edges)
    if len(errors) < cycles + 1:
        raise MeasurementError(f"only {len(errors)} cycles, {cycles + 1} needed")
    ref_span = ref_times[-1] - ref_times[-1 - cycles]
    fdiv_span = ref_span + errors[-1] - errors[-1 - cycles]
    return (ref_span / fdiv_span - 1) * 1e6


def window_mean(times, values, start, cycles=16):
    """Mean of the values over a number of cycles from the first time at or after start."""
    times = np.asarray(times)
    first = np.searchsorted(times, start)
    if first + cycles > len(times):
        raise MeasurementError(f"fewer than {cycles} cycles after {start:g} s")
    return float(np.mean(np.asarray(values)[first:first + cycles]))


def ratios(in_edges, out_edges):
    """Input edges counted in each output cycle."""
    in_edges = np.asarray(in_edges)
    out_edges = np.asarray(out_edges)
    if len(out_edges) < 2:
        raise MeasurementError(f"only {len(out_edges)} output edges")
    counts = np.histogram(in_edges, bins=out_edges)[0]
    return counts


def worst_ppm(ref_edges, fdiv_edges, span, cycles=16):
    """Largest frequency error of any whole window of cycles inside the last span, in ppm."""
    ref_times, errors = phase_errors(ref_edges, fdiv_edges)
    first = np.searchsorted(ref_times, ref_times[-1] - span)
    if len(errors) - first < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} cycles in the last {span:g} s")
    worst = 0.0
    for start in range(first, len(errors) - cycles):
        ref_span = ref_times[start + cycles] - ref_times[start]
        ppm = (ref_span / (ref_span + errors[start + cycles] - errors[start]) - 1) * 1e6
        if abs(ppm) > abs(worst):
            worst = ppm
    return worst
