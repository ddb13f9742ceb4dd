"""Divider counts from input and output edges."""

import numpy as np

from bustar.waves import MeasurementError


def _edges(name, edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError(f"{name} edges are not a list of times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges are not in time order")
    return edges


def counts_per_period(input_edges, output_edges):
    """Input edges inside each output period, counted over (out[k], out[k+1]]."""
    input_edges = _edges("input", input_edges)
    output_edges = _edges("output", output_edges)
    if len(output_edges) < 2:
        raise MeasurementError(f"only {len(output_edges)} output edges, no full period")
    if len(input_edges) == 0 or input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise MeasurementError("input edges do not span the output periods")
    upper = np.searchsorted(input_edges, output_edges, side="right")
    return np.diff(upper)


def expected_counts(modulus, output_edges, mod_time, mod_level, threshold):
    """Ratio each output period should have: N plus the mod level seen in the period before it."""
    output_edges = _edges("output", output_edges)
    middles = 0.5 * (output_edges[:-1] + output_edges[1:])
    if len(middles) < 2:
        raise MeasurementError("too few output periods to pair with mod")
    mod_time = np.asarray(mod_time, dtype=float)
    if len(mod_time) < 2 or middles[0] < mod_time[0] or middles[-1] > mod_time[-1]:
        raise MeasurementError("mod waveform does not cover the output periods")
    levels = np.interp(middles, mod_time, np.asarray(mod_level, dtype=float))
    if np.any(np.abs(levels - threshold) < 0.25 * threshold):
        raise MeasurementError("mod is between levels in the middle of a period")
    bits = (levels > threshold).astype(int)
    return modulus + bits[:-1]


def ratio_errors(modulus, input_edges, output_edges, mod_time, mod_level, threshold, periods):
    """Output periods, from the second on, whose input count is not N plus the previous mod."""
    counts = counts_per_period(input_edges, output_edges)
    expected = expected_counts(modulus, output_edges, mod_time, mod_level, threshold)
    checked = counts[1:]
    if len(checked) < periods:
        raise MeasurementError(f"{len(checked)} output periods checked, {periods} needed")
    return int(np.count_nonzero(checked != expected)), checked, expected


def first_edge_count(input_edges, output_edges, release):
    """Input rising edges after the reset release and before the first output rising edge."""
    input_edges = _edges("input", input_edges)
    output_edges = _edges("output", output_edges)
    later = output_edges[output_edges > release]
    if len(later) == 0:
        raise MeasurementError("no output edge after the reset release")
    if len(input_edges) == 0 or input_edges[-1] < later[0]:
        raise MeasurementError("input edges stop before the first output edge")
    inside = (input_edges > release) & (input_edges < later[0])
    return int(np.count_nonzero(inside))
