"""Logic traces and the expected sequences of the control logic."""

from pathlib import Path

import numpy as np

from bustar.waves import MeasurementError

TIMESCALES = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
LEVELS = {"0": 0, "1": 1, "x": None, "z": None, "u": None}

# Gain trim (rtl/ctrl_gain_trim.sv): Icp = Iunit (TRIM_BASE + code), and the tap counts are
# extended by 13/32 of their difference to judge the band
TRIM_BASE = 4
TRIM_TARGET = 2322
TRIM_WINDOW = 2048
TRIM_EXTEND = 13 / 32
TAP_LOW, TAP_MID, TAP_HIGH = 1, 2, 3


class Trace:
    """One digital signal: the times at which it changed and its level after each change."""

    def __init__(self, name, times, levels):
        self.name = name
        self.times = np.asarray(times, dtype=float)
        self.levels = list(levels)
        if len(self.times) != len(self.levels) or len(self.times) == 0:
            raise MeasurementError(f"{name}: no values")
        if np.any(np.diff(self.times) < 0):
            raise MeasurementError(f"{name}: time runs backwards")

    def at(self, time):
        """Level at a time, None where unknown or before the first value."""
        index = np.searchsorted(self.times, time, side="right") - 1
        if index < 0:
            return None
        return self.levels[index]

    def edges(self, level):
        """Times at which the signal went to level (1 for rising, 0 for falling)."""
        return np.array([time for index, time in enumerate(self.times)
                         if index > 0 and self.levels[index] == level and self.levels[index - 1] != level])

    def changes(self, start, stop):
        """Times of changes inside a window."""
        inside = (self.times > start) & (self.times <= stop)
        return self.times[inside]


def read_vcd(path):
    """Read the single-bit signals of a VCD file into traces keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    names, changes = {}, {}
    scale = None
    time = 0.0
    in_header = True
    tokens = path.read_text().split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        if in_header:
            if token == "$timescale":
                text = []
                index += 1
                while index < len(tokens) and tokens[index] != "$end":
                    text.append(tokens[index])
                    index += 1
                value = "".join(text)
                unit = value.lstrip("0123456789")
                number = value[:len(value) - len(unit)]
                if unit not in TIMESCALES or not number:
                    raise MeasurementError(f"{path}: timescale {value!r} not understood")
                scale = int(number) * TIMESCALES[unit]
            elif token == "$var":
                if index + 5 >= len(tokens) or tokens[index + 5] != "$end":
                    raise MeasurementError(f"{path}: garbled $var")
                if tokens[index + 2] != "1":
                    raise MeasurementError(f"{path}: {tokens[index + 4]} is wider than one bit")
                names[tokens[index + 3]] = tokens[index + 4]
                changes[tokens[index + 3]] = []
                index += 5
            elif token == "$enddefinitions":
                in_header = False
                index += 1
            index += 1
            continue
        if token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            index += 1
            continue
        if token.startswith("#"):
            try:
                time = int(token[1:]) * scale
            except ValueError:
                raise MeasurementError(f"{path}: time {token!r} not understood") from None
        elif token[0].lower() in LEVELS and token[1:] in changes:
            changes[token[1:]].append((time, LEVELS[token[0].lower()]))
        else:
            raise MeasurementError(f"{path}: value {token!r} not understood")
        index += 1
    if scale is None or in_header:
        raise MeasurementError(f"{path}: incomplete header")
    traces = {}
    for code, name in names.items():
        if not changes[code]:
            raise MeasurementError(f"{path}: {name} has no value")
        times, levels = zip(*changes[code])
        traces[name] = Trace(name, times, levels)
    return traces


def bus(traces, names, time):
    """Value of a bus at a time, least significant bit first; None if any bit is unknown."""
    value = 0
    for bit, name in enumerate(names):
        if name not in traces:
            raise MeasurementError(f"no trace {name}")
        level = traces[name].at(time)
        if level is None:
            return None
        value |= level << bit
    return value


def segments(traces, names, start, stop, merge=5e-12):
    """Intervals over which a bus holds one value, as (start, stop, value)."""
    cuts = sorted(set(np.concatenate([traces[name].changes(start, stop) for name in names])))
    merged = []
    for cut in cuts:
        if merged and cut - merged[-1] <= merge:
            merged[-1] = cut
        else:
            merged.append(cut)
    bounds = [start] + merged + [stop]
    return [(low, high, bus(traces, names, high - merge / 2))
            for low, high in zip(bounds[:-1], bounds[1:]) if high > low]


def rate(edges, start, stop):
    """Mean edge rate between the first and last edges inside a window."""
    edges = np.asarray(edges)
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise MeasurementError(f"only {len(inside)} edges between {start:g} s and {stop:g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def check_search(trials, final, target=128, slack=1.0):
    """Problems with a band search, from its trials as (band, count) in order and its kept band.

    Four binary steps keep the bit of a band whose count is below the target, and a count
    within slack of the target may go either way. Band 0 must be counted fifth where the steps
    end there, and the kept band must be one whose count lies nearest the target.
    """
    if len(trials) < 4:
        return [f"only {len(trials)} bands were counted"]
    problems = []
    sar = 0
    finals = set()
    for step in range(4):
        bit = 8 >> step
        band, count = trials[step]
        if band != sar | bit:
            return [f"trial {step + 1} was band {band}, expected {sar | bit}"]
        if count < target - slack:
            decisions = {True}
        elif count > target + slack:
            decisions = {False}
        else:
            decisions = {True, False}
        if step < 3:
            kept = bool(trials[step + 1][0] & bit)
            if kept not in decisions:
                problems.append(f"band {band} counted {count:.1f} against {target}, but its bit was "
                                f"{'kept' if kept else 'dropped'}")
            sar = sar | bit if kept else sar
        else:
            finals = {sar | bit if keep else sar for keep in decisions}

    # A search that ends at band 0 must count it
    extra = [band for band, _ in trials[4:]]
    allowed = [[0] if end == 0 else [] for end in sorted(finals)]
    if extra not in allowed:
        problems.append(f"after the binary steps the search counted {extra}, expected "
                        f"{' or '.join(str(option) for option in allowed)}")

    counts = {band: count for band, count in trials}
    if final not in counts:
        problems.append(f"kept band {final}, which was never counted")
    else:
        best = min(abs(count - target) for count in counts.values())
        if abs(counts[final] - target) > best + 2 * slack:
            problems.append(f"kept band {final} at {counts[final]:.1f}, where another band counted "
                            f"within {best:.1f} of {target}")
    return problems


def trim_codes(low_count, high_count, target=TRIM_TARGET, slack=3.0, base=TRIM_BASE):
    """Pump codes that a correct trim may pick from the two tap counts, counts known to slack."""
    difference = high_count - low_count
    if not np.isfinite(difference) or difference <= slack:
        raise MeasurementError(f"tap counts {low_count} and {high_count} give no gain")
    picks = []
    for trial in (difference - slack, difference + slack):
        picks.append(min(range(16), key=lambda code: abs((base + code) * trial - target)))
    return set(range(min(picks), max(picks) + 1))


def judged_counts(low_count, high_count, extend=TRIM_EXTEND):
    """Tap counts carried on along their own slope to the ends of the judged window."""
    difference = high_count - low_count
    return low_count - extend * difference, high_count + extend * difference


def reaches(low_count, high_count, window=TRIM_WINDOW, slack=3.0, extend=TRIM_EXTEND):
    """Whether a band holds the target over the judged window from its tap counts.

    True or False, or None where a count within slack of its value could go either way.
    """
    difference = high_count - low_count
    bottom, top = judged_counts(low_count, high_count, extend)
    margin = slack * (1 + 2 * extend)
    if difference > 2 * slack and bottom < window - margin and top > window + margin:
        return True
    if difference < -2 * slack or bottom > window + margin or top < window - margin:
        return False
    return None


def park_taps(low_count, high_count, last_tap, window=TRIM_WINDOW, slack=3.0):
    """Taps at which a correct trim may park the filter: the last tap counted where the target
    lies beyond it or within a quarter of the tap span of it, the middle tap otherwise."""
    difference = high_count - low_count
    if last_tap not in (TAP_LOW, TAP_HIGH) or not difference > 0:
        raise MeasurementError(f"no park from tap {last_tap} with counts {low_count} and {high_count}")
    beyond = window - low_count if last_tap == TAP_LOW else high_count - window
    found = set()
    if beyond < difference / 4 + slack:
        found.add(last_tap)
    if beyond > difference / 4 - slack:
        found.add(TAP_MID)
    return found


def tap_orders(search_count, target=128, slack=1.0):
    """Orders in which the trim may count the outer taps, from the kept band's count at the middle tap.

    A band that ran fast there, counting 128 or more, locks at or below it, so the high tap is
    counted first and the low tap last. A rate r counts as the integer below or above it.
    """
    found = []
    if search_count > target - 1 - slack:
        found.append((TAP_HIGH, TAP_LOW))
    if search_count < target + slack:
        found.append((TAP_LOW, TAP_HIGH))
    return found


def phase_errors(ref_edges, fdiv_edges, start, stop):
    """fdiv rising edge minus the nearest reference rising edge, for fdiv edges inside a window."""
    ref_edges = np.asarray(ref_edges)
    fdiv = np.asarray(fdiv_edges)
    fdiv = fdiv[(fdiv >= start) & (fdiv <= stop)]
    if len(ref_edges) < 2 or len(fdiv) == 0:
        raise MeasurementError("no edges to compare")
    nearest = np.abs(fdiv[:, None] - ref_edges[None, :]).argmin(axis=1)
    return fdiv - ref_edges[nearest]
