"""Charge pump, ladder and buffer figures."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bustar.waves import MeasurementError, crossings, read_wrdata, run_ngspice

WINDOW_MARGIN = 0.15
SWEEP_SUBSTEPS = 5

# Icp = Iunit x (BASE_UNITS + code). TT_CODE gives 10 units, 2.5 uA at tt, the current that the
# replica is sized for and the loop bench runs at; the trim picks about code 6 at tt.
BASE_UNITS = 4
TT_CODE = 6
SEEDS = 10
# Detector reset pulse at tt (pfd bench) and the reference period
RESET_PULSE = 60e-12
REF_PERIOD = 4e-9


def window_points(data):
    """Keep the bottom, middle and top of a sweep taken in 2 x SWEEP_SUBSTEPS steps."""
    lengths = {len(column) for column in data.values()}
    if lengths != {2 * SWEEP_SUBSTEPS + 1}:
        raise MeasurementError(f"sweep has {sorted(lengths)} points, not {2 * SWEEP_SUBSTEPS + 1}")
    return {name: column[::SWEEP_SUBSTEPS] for name, column in data.items()}


def pump_current(data, direction):
    """Output current at each held voltage, positive for the named direction.

    ngspice gives the current into the holding source, which is positive when the pump sources
    current, so the down direction is negated. A current of the wrong sign raises.
    """
    if direction not in ("up", "dn"):
        raise ValueError(f"direction must be up or dn, not {direction}")
    if "i(vout)" not in data:
        raise MeasurementError("no i(vout) in the sweep")
    current = np.asarray(data["i(vout)"], dtype=float)
    if direction == "dn":
        current = -current
    if len(current) < 1:
        raise MeasurementError("empty sweep")
    if np.any(current <= 0):
        raise MeasurementError(f"{direction} current has the wrong sign: {current}")
    return current


def mismatch_pct(up, down):
    """Worst |Iup - Idn| over their mean across the window, in percent."""
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise MeasurementError("up and down sweeps differ in length")
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasurementError("pump current not positive")
    return float(np.max(np.abs(up - down) / ((up + down) / 2)) * 100)


def worst_mismatch(currents):
    """Worst mismatch_pct over codes, and its code, from {(direction, code): window currents}."""
    codes = sorted({code for _, code in currents})
    if not codes:
        raise MeasurementError("no pump currents")
    for code in codes:
        if ("up", code) not in currents or ("dn", code) not in currents:
            raise MeasurementError(f"code {code} lacks its up or down sweep")
    worst = max(codes, key=lambda code: mismatch_pct(currents["up", code], currents["dn", code]))
    return mismatch_pct(currents["up", worst], currents["dn", worst]), worst


def compliance_pct(current):
    """Departure of the current at either end of the window from its mid-rail value, largest first, in percent."""
    current = np.asarray(current, dtype=float)
    if current.size != 3 or not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasurementError(f"compliance needs three positive window currents, not {current}")
    return worst_abs((current[[0, 2]] / current[1] - 1) * 100)


def unit_current(current, code, base=BASE_UNITS):
    """Current of one unit from the pump's current at a code."""
    if not 0 <= code <= 15 or int(code) != code:
        raise MeasurementError(f"pump code {code} is not 0 to 15")
    if not current > 0:
        raise MeasurementError(f"pump current not positive: {current}")
    return current / (base + code)


def header_param(path, name):
    """A .param value from a corner header."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such header")
    found = re.findall(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} values of {name}")
    return float(found[0])


def static_offset(up, down, leak, reset=RESET_PULSE, period=REF_PERIOD):
    """Worst static phase offset over the window in seconds.

    The reset pulse times the relative mismatch, plus the leakage over the mean current times the
    reference period, both taken at their magnitude so that they add.
    """
    up, down = np.asarray(up, dtype=float), np.asarray(down, dtype=float)
    mismatch_pct(up, down)
    if not np.isfinite(leak):
        raise MeasurementError(f"leakage not finite: {leak}")
    mean = (up + down) / 2
    return float(np.max(reset * np.abs(up - down) / mean + abs(leak) / mean * period))


@dataclass
class Seed:
    """One mismatch seed of the pump: window currents at one code and the held leakage."""
    seed: int
    code: int
    up: np.ndarray
    down: np.ndarray
    leak: float

    @property
    def up_unit(self):
        return unit_current(float(self.up[1]), self.code)

    @property
    def down_unit(self):
        return unit_current(float(self.down[1]), self.code)

    @property
    def mismatch_pct(self):
        return mismatch_pct(self.up, self.down)

    @property
    def offset(self):
        return static_offset(self.up, self.down, self.leak)


def worst_seed(seeds):
    """The seed with the largest up and down mismatch over the window."""
    seeds = list(seeds)
    if not seeds:
        raise MeasurementError("no mismatch seed ran")
    return max(seeds, key=lambda seed: seed.mismatch_pct)


def seed_currents(env, folder, code=TT_CODE, seeds=SEEDS):
    """Window currents and held leakage of the pump at one code for each mismatch seed.

    Every transistor of the pump, gates included, gets a threshold offset of bustar.mismatch's sigma.
    Each seed is one DC deck of three sweeps, run one after another on one thread (about 0.17 CPU
    minutes a seed at tt). The up and down unit currents at mid-rail are each Seed's up_unit and
    down_unit.
    """
    return [seed_current(env, folder, code, sample) for sample in range(seeds)]


def seed_current(env, folder, code, sample):
    """Window currents and held leakage of the pump at one code for one mismatch seed, in its own folder."""
    from benches import pump as pump_bench
    from bustar import mismatch

    run = Path(folder).resolve() / f"seed{sample}"
    netlist = mismatch.write_seed_netlist(env["netlist"], sample, run, prefix="cp")
    deck = run / "pump_seed.sp"
    deck.write_text(pump_bench.sweep_deck({**env, "netlist": str(netlist)}, codes=(code,), holds=("hold",),
                                          hold_code=code))
    run_ngspice(deck, timeout=600)
    currents = [pump_current(window_points(read_wrdata(run / f"{direction}{code}.txt")), direction)
                for direction in ("up", "dn")]
    leak = worst_abs(window_points(read_wrdata(run / "hold.txt"))["i(vout)"])
    return Seed(sample, code, *currents, leak)


def code_ratio(high, low):
    """Current at the top code over the bottom code."""
    if not (high > 0 and low > 0):
        raise MeasurementError(f"pump current not positive: {high}, {low}")
    return high / low


def worst_abs(values):
    """Value of largest magnitude, with its sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite values")
    return float(values[np.argmax(np.abs(values))])


def worst_leak(currents):
    """Largest leakage magnitude into the held output."""
    return abs(worst_abs(currents))


def forcing_resistance(data, name):
    """Source resistance of a forced node from a rising test current step."""
    if name not in data or len(data[name]) < 2:
        raise MeasurementError(f"ladder sweep needs two points of {name}")
    if "i-sweep" not in data:
        raise MeasurementError("ladder sweep has no current scale")
    current, voltage = data["i-sweep"], data[name]
    step = current[-1] - current[0]
    if step <= 0:
        raise MeasurementError("ladder test current does not rise")
    resistance = (voltage[-1] - voltage[0]) / step
    if resistance <= 0:
        raise MeasurementError(f"ladder resistance not positive: {resistance}")
    return float(resistance)


def trim_cycles(path):
    """Settle and count cycles of the gain trim, read from its RTL parameters."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    text = path.read_text()
    cycles = []
    for name in ("SETTLE_CYCLES", "WINDOW_CYCLES"):
        found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)]", text)
        if not found:
            raise MeasurementError(f"{path}: no {name} parameter")
        cycles.append(int(found.group(1)))
    if min(cycles) <= 0:
        raise MeasurementError(f"{path}: trim cycles must be positive: {cycles}")
    return tuple(cycles)


def window_error(time, value, start, stop, target):
    """Time-weighted mean of value over [start, stop], less target."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("trace needs matching time and value columns")
    if not stop > start:
        raise MeasurementError(f"empty window {start:g} to {stop:g} s")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"trace from {time[0]:g} to {time[-1]:g} s misses the window {start:g} to {stop:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"too few points between {start:g} and {stop:g} s")
    edges = np.concatenate(([start], time[inside], [min(stop, time[-1])]))
    levels = np.interp(edges, time, value)
    return float(np.trapezoid(levels, edges) / (edges[-1] - edges[0]) - target)


def swing_pct(time, value, vdd, start):
    """Least peak-to-peak swing of any whole cycle after start, as a share of vdd."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    keep = time >= start
    time, value = time[keep], value[keep]
    middle = (np.max(value) + np.min(value)) / 2 if value.size else 0.0
    rises = crossings(time, value, middle, "rise")
    if len(rises) < 3:
        raise MeasurementError(f"only {len(rises)} rising edges after {start:g} s")
    swings = []
    for first, last in zip(rises[:-1], rises[1:]):
        cycle = value[(time >= first) & (time <= last)]
        swings.append(np.max(cycle) - np.min(cycle))
    return float(min(swings) / vdd * 100)


def delay(time, source, target, level, start, invert=False):
    """Mean delay from source to target crossings of level, rise and fall, after start."""
    delays = []
    opposite = {"rise": "fall", "fall": "rise"}
    for edge in ("rise", "fall"):
        inputs = crossings(time, source, level, edge)
        outputs = crossings(time, target, level, opposite[edge] if invert else edge)
        inputs = inputs[inputs >= start]
        if len(inputs) < 2:
            raise MeasurementError(f"only {len(inputs)} {edge} input edges")
        for moment in inputs[:-1]:
            later = outputs[outputs > moment]
            if len(later) == 0:
                raise MeasurementError(f"no output {edge} after {moment:g} s")
            delays.append(later[0] - moment)
    return float(np.mean(delays))


def mean_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply over a window; current is into the circuit."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError("too few points in the power window")
    energy = np.trapezoid(current[keep], time[keep]) * vdd
    power = energy / (time[keep][-1] - time[keep][0])
    if power <= 0:
        raise MeasurementError(f"supply power not positive: {power}")
    return float(power)


def duty_pct(time, value, level, start):
    """Share of each whole period spent above level after start, as a percentage over all of them."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("trace needs matching time and value columns")
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if len(rises) < 3:
        raise MeasurementError(f"only {len(rises)} rising edges after {start:g} s")
    high = 0.0
    for first, last in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > first) & (falls < last)]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling edges in the period from {first:g} s")
        high += inside[0] - first
    return float(high / (rises[-1] - rises[0]) * 100)


def edge_times(time, value, low, high, start):
    """Mean rise and fall times between two levels, over every whole edge after start.

    An edge that turns back before reaching the far level raises.
    """
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasurementError("trace needs matching time and value columns")
    if not high > low:
        raise MeasurementError(f"upper level {high:g} not above lower level {low:g}")
    result = []
    for edge, near, far, back in (("rise", low, high, "fall"), ("fall", high, low, "rise")):
        begins = crossings(time, value, near, edge)
        ends = crossings(time, value, far, edge)
        returns = crossings(time, value, near, back)
        begins = begins[begins >= start]
        durations = []
        for begin in begins:
            later = ends[ends > begin]
            if len(later) == 0:
                # The trace may end during the last edge
                if len(returns[returns > begin]) == 0:
                    continue
                raise MeasurementError(f"{edge} from {begin:g} s never reaches {far:g} V")
            turned = returns[(returns > begin) & (returns < later[0])]
            if len(turned):
                raise MeasurementError(f"{edge} from {begin:g} s turns back before {far:g} V")
            durations.append(later[0] - begin)
        if len(durations) < 2:
            raise MeasurementError(f"only {len(durations)} whole {edge} edges after {start:g} s")
        result.append(float(np.mean(durations)))
    return tuple(result)


def dc_power(currents, vdd):
    """Mean supply power over every point of one or more DC sweeps; currents are into the circuit."""
    points = [np.asarray(current, dtype=float).ravel() for current in currents]
    if not points or any(point.size == 0 for point in points):
        raise MeasurementError("no supply current in a sweep")
    current = np.concatenate(points)
    if not np.all(np.isfinite(current)):
        raise MeasurementError("supply current not finite")
    if np.any(current <= 0):
        raise MeasurementError(f"supply current not positive: {current.min():g} A")
    return float(np.mean(current) * vdd)
