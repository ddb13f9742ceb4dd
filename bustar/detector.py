"""Detector measurements: pump pulse widths and the lock window."""

import numpy as np

from bustar.netlist import add_wire_loads
from bustar.pump import window_error
from bustar.waves import MeasurementError, crossings

# Tolerance on the net pulse width against the phase error
WIDTH_ABS = 3e-12
WIDTH_REL = 0.10


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise MeasurementError("waveform missing or of the wrong shape")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform value not finite")
    return time, value


def pulses(time, value, level, start=0.0, stop=np.inf):
    """Start and width of each high pulse that begins inside a window."""
    time, value = _checked(time, value)
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    found = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if len(later) == 0:
            raise MeasurementError(f"pulse at {rise:.4g} s never ends")
        found.append((rise, later[0] - rise))
    return np.array(found).reshape(-1, 2)


def cycle_windows(edges):
    """Windows of one reference period centred on each rising edge, first and last left out."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasurementError(f"only {len(edges)} reference edges")
    period = np.median(np.diff(edges))
    if period <= 0:
        raise MeasurementError("reference edges out of order")
    return [(edge - period / 2, edge + period / 2) for edge in edges[1:-1]]


def net_widths(time, up, dn, level, edges):
    """Up minus dn pulse width in each reference cycle."""
    result = []
    for start, stop in cycle_windows(edges):
        up_width = pulses(time, up, level, start, stop)[:, 1].sum()
        dn_width = pulses(time, dn, level, start, stop)[:, 1].sum()
        result.append(up_width - dn_width)
    return np.array(result)


def width_error(phase, net):
    """True where a net width has the wrong sign or misses the phase error."""
    if phase != 0 and np.sign(net) != np.sign(phase):
        return True
    return abs(net - phase) > WIDTH_ABS + WIDTH_REL * abs(phase)


def sign_errors(cases):
    """Count cases (phase error, net widths per cycle) in which any cycle is wrong."""
    if len(cases) == 0:
        raise MeasurementError("no phase cases")
    errors = 0
    for phase, nets in cases:
        nets = np.atleast_1d(nets)
        if len(nets) == 0:
            raise MeasurementError(f"no cycles measured at {phase:.3g} s")
        errors += any(width_error(phase, net) for net in nets)
    return errors


def least_width(*trains):
    """Narrowest pulse over several pulse trains, each an array of (start, width)."""
    widths = [train[:, 1] for train in trains if len(train)]
    if len(widths) != len(trains):
        raise MeasurementError("a pulse train is empty")
    return float(min(width.min() for width in widths))


def held_low_errors(time, up, dn, level, windows):
    """Windows in which up or dn reaches the level."""
    time, up = _checked(time, up)
    time, dn = _checked(time, dn)
    if len(windows) == 0:
        raise MeasurementError("no window to judge")
    errors = 0
    for start, stop in windows:
        inside = (time >= start) & (time < stop)
        if not inside.any():
            raise MeasurementError(f"no samples between {start:.4g} s and {stop:.4g} s")
        errors += bool(up[inside].max() >= level or dn[inside].max() >= level)
    return errors


def delay(time, source, target, level, source_edge, target_edge):
    """Time from the first source crossing to the next target crossing."""
    time, source = _checked(time, source)
    time, target = _checked(time, target)
    first = crossings(time, source, level, source_edge)
    if len(first) == 0:
        raise MeasurementError("no source edge")
    later = crossings(time, target, level, target_edge)
    later = later[later > first[0]]
    if len(later) == 0:
        raise MeasurementError("no target edge after the source edge")
    return float(later[0] - first[0])


def sample(time, value, instants):
    """Values at given instants, interpolated; instants outside the data fail."""
    time, value = _checked(time, value)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasurementError("sampling instant outside the waveform")
    return np.interp(instants, time, value)


def wide_errors(time, wide, level, edges, expected):
    """Count reference edges at which wide differs from the expected level (None is not judged)."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < len(expected):
        raise MeasurementError(f"{len(edges)} reference edges, {len(expected)} expected")
    if not any(want is not None for want in expected):
        raise MeasurementError("no cycle to judge")
    values = sample(time, wide, edges[:len(expected)])
    return sum(int((value >= level) != want) for value, want in zip(values, expected) if want is not None)


def cycle_power(time, current, vdd, edges, chosen):
    """Mean supply power over chosen reference periods; current is into the circuit.

    Each period starts a quarter period before its rising edge, so that neither clock edge
    falls on a window boundary.
    """
    time, current = _checked(time, current)
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasurementError(f"only {len(edges)} reference edges")
    period = np.median(np.diff(edges))
    if period <= 0:
        raise MeasurementError("reference edges out of order")
    if len(chosen) == 0:
        raise MeasurementError("no period chosen")
    powers = []
    for index in chosen:
        if not 0 <= index < len(edges):
            raise MeasurementError(f"no reference edge {index}")
        start = edges[index] - period / 4
        powers.append(window_error(time, current, start, start + period, 0.0) * vdd)
    power = float(np.mean(powers))
    if power <= 0:
        raise MeasurementError(f"supply power not positive: {power:g} W")
    return power


# Each output drives two 2-fin switch gates in the pump; 4-fin gates here also cover the lock window's input
# The cells' own nets carry the wire load of every leaf
BENCH_CELLS = add_wire_loads("""
.subckt detector_drive in out vdd vss
Nd1 mid in vdd vdd pmos_lvt l=20n nfin=4
Nd2 mid in vss vss nmos_lvt l=20n nfin=4
Nd3 out mid vdd vdd pmos_lvt l=20n nfin=4
Nd4 out mid vss vss nmos_lvt l=20n nfin=4
.ends

.subckt detector_pump in vdd vss mid
Ng1 mid in vss vss nmos_lvt l=20n nfin=4
Ng2 mid in vdd vdd pmos_lvt l=20n nfin=4
.ends
""")

# Ramp the supply, because the operating point search fails at the cold corner
RAMP = "vvdd vdd 0 pwl(0 0 100p {vdd})\n"
