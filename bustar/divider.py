"""Divider counts from input and output edges."""

import numpy as np

from bustar.waves import MeasurementError, crossings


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
    """Ratio each output period should have: N plus the mod level inside that period.

    The modulator's carry changes just after the output edge that clocks it, and
    selects the ratio of the period which that edge starts.
    """
    output_edges = _edges("output", output_edges)
    middles = 0.5 * (output_edges[:-1] + output_edges[1:])
    if len(middles) < 1:
        raise MeasurementError("no output period to pair with mod")
    mod_time = np.asarray(mod_time, dtype=float)
    if len(mod_time) < 2 or middles[0] < mod_time[0] or middles[-1] > mod_time[-1]:
        raise MeasurementError("mod waveform does not cover the output periods")
    levels = np.interp(middles, mod_time, np.asarray(mod_level, dtype=float))
    if np.any(np.abs(levels - threshold) < 0.25 * threshold):
        raise MeasurementError("mod is between levels in the middle of a period")
    return modulus + (levels > threshold).astype(int)


def ratio_errors(modulus, input_edges, output_edges, mod_time, mod_level, threshold, periods):
    """Output periods whose input count is not N plus the mod level of the same period."""
    counts = counts_per_period(input_edges, output_edges)
    expected = expected_counts(modulus, output_edges, mod_time, mod_level, threshold)
    if len(counts) < periods:
        raise MeasurementError(f"{len(counts)} output periods checked, {periods} needed")
    return int(np.count_nonzero(counts != expected)), counts, expected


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


def carry_delays(time, fdiv_edges, carry, threshold):
    """Time from each fdiv edge to the carry's first change before the next edge, where it changes."""
    fdiv_edges = _edges("fdiv", fdiv_edges)
    time = np.asarray(time, dtype=float)
    carry = np.asarray(carry, dtype=float)
    if len(time) != len(carry) or len(time) < 2:
        raise MeasurementError("carry waveform and time axis do not match")
    changes = np.sort(np.concatenate([crossings(time, carry, threshold, "rise"),
                                      crossings(time, carry, threshold, "fall")]))
    delays = []
    for edge, following in zip(fdiv_edges[:-1], fdiv_edges[1:]):
        inside = changes[(changes > edge) & (changes < following)]
        if len(inside):
            delays.append(inside[0] - edge)
    if not delays:
        raise MeasurementError("the carry never changes between fdiv edges")
    return np.array(delays)


def _level(name, time, value, moments, threshold):
    """Logic level of a waveform at each moment; a level between the two fails."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 2 or len(value) != len(time):
        raise MeasurementError(f"{name} waveform and time axis do not match")
    if np.any(moments < time[0]) or np.any(moments > time[-1]):
        raise MeasurementError(f"{name} waveform does not cover the output edges")
    levels = np.interp(moments, time, value)
    if np.any(np.abs(levels - threshold) < 0.25 * threshold):
        raise MeasurementError(f"{name} is between levels at an output edge")
    return (levels > threshold).astype(int)


def ratio_at_edges(output_edges, output_falls, time, bits, threshold):
    """N on the divider's pins where each output period's high phase ends, least significant bit first.

    The logic writes a new N on a rising output edge, and the divider takes it up in the period
    that edge starts, so each period takes the N present at its own falling edge.
    """
    output_edges = _edges("output", output_edges)
    output_falls = _edges("falling output", output_falls)
    if len(output_edges) < 2:
        raise MeasurementError("no output period to read N for")
    if len(bits) != 4:
        raise MeasurementError(f"{len(bits)} N bits, 4 needed")
    ends = []
    for start, stop in zip(output_edges[:-1], output_edges[1:]):
        inside = output_falls[(output_falls > start) & (output_falls < stop)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling output edges in the period from {start * 1e9:.3f} ns")
        ends.append(inside[0])
    ends = np.array(ends)
    return sum(_level(f"n{bit}", time, value, ends, threshold) << bit for bit, value in enumerate(bits))


def write_places(time, bits, rises, falls, threshold):
    """Times of every change of N, each of which must come after a rising output edge and before the next fall."""
    rises = _edges("rising output", rises)
    falls = _edges("falling output", falls)
    changes = np.sort(np.concatenate([crossings(time, value, threshold, edge)
                                      for value in bits for edge in ("rise", "fall")]))
    for change in changes:
        rise = rises[rises < change]
        fall = falls[falls < change]
        if len(rise) == 0 or (len(fall) and fall[-1] > rise[-1]):
            raise MeasurementError(f"N changes at {change * 1e9:.3f} ns while the output is low")
    return changes


def handover_errors(input_edges, output_edges, output_falls, time, bits, mod_level, threshold, periods):
    """Output periods whose input count is not the N at their falling edge plus the mod level inside them."""
    counts = counts_per_period(input_edges, output_edges)
    ratios = ratio_at_edges(output_edges, output_falls, time, bits, threshold)
    expected = expected_counts(0, output_edges, time, mod_level, threshold) + ratios
    if len(counts) < periods:
        raise MeasurementError(f"{len(counts)} output periods checked, {periods} needed")
    return int(np.count_nonzero(counts != expected)), counts, expected
