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
