"""Relock after standby in the fitted loop with the control logic."""

import re
from pathlib import Path

import numpy as np

from bustar import logic, model_deck
from bustar.model_deck import ADDRESS, PERIOD, RUN, STANDBY, Case, cycle_after, edge, fitted_blocks
from bustar.waves import MeasurementError, read_wrdata, run_ngspice

TARGETS = {1609.375e6: (6, 7), 2406.25e6: (9, 10), 3203.125e6: (12, 13)}
STANDBY_TIME = 10e-6
# Manual start: 768 cycles at the middle tap, then acquisition and lock by about 7 us. The
# filter's large capacitor settles for several microseconds more, and standby is requested
# only once the loop has held 100 ppm, so that the relock starts from a settled loop.
REQUEST = 16e-6
# Window after the exit in which relock is read
AFTER_EXIT = 1.2e-6
# Restart error of each sign, put on the ring as a frequency offset over its first cycles: the
# ring restarts slow (late) or fast (early)
EXIT_ERROR = 200e-12
EXIT_SPAN = 40e-9
PPM = 100.0
WINDOW = 16
# Every step is held at this length, and the ring is pre-warped for it
STEP = 20e-12


def manual_writes(integer, fraction, band, code):
    return [(10, ADDRESS["FRAC"], fraction), (11, ADDRESS["INT"], integer), (12, ADDRESS["BAND"], band),
            (13, ADDRESS["PUMP"], code), (14, ADDRESS["MODE"], RUN | STANDBY)]


def ring_table(ring, band):
    """The fitted ring's three frequencies of one band, from its card parameters."""
    values = []
    for column in range(3):
        found = re.search(rf"\bf{band}_{column}=([-+0-9.eE]+)", ring)
        if not found:
            raise MeasurementError(f"the ring card holds no f{band}_{column}")
        values.append(float(found.group(1)))
    return values


def exit_events(ring, band, leave, sign):
    """Alter the ring for its first cycles after the exit so that it restarts sign x EXIT_ERROR late."""
    table = ring_table(ring, band)
    scale = 1 - sign * EXIT_ERROR / EXIT_SPAN
    exit_edge = edge(cycle_after(leave) + 4)
    stretch = [f"altermod ringcard f{band}_{column} = {value * scale:.9g}" for column, value in enumerate(table)]
    restore = [f"altermod ringcard f{band}_{column} = {value:.9g}" for column, value in enumerate(table)]
    return [(leave - 0.2e-6, stretch), (exit_edge + EXIT_SPAN, restore)]


def phase_probes(deck):
    """Add the ring's resonator state and the lock flag to the analog record of a logic deck."""
    text = Path(deck).read_text()
    old = "wrdata analog.txt v(vctrl) v(vcp) v(xlf.zero)"
    if old not in text or "linearize" not in text:
        raise MeasurementError(f"{deck}: the deck's analog record is not where it is expected")
    text = text.replace("save v(vctrl) v(vcp) v(xlf.zero)", "save v(vctrl) v(vcp) v(xlf.zero) v(nvco#x) v(nvco#y)")
    text = re.sub(r"^linearize .*$\n", "", text, flags=re.M)
    text = text.replace(old, "wrdata phase.txt v(nvco#x) v(nvco#y) v(vctrl) v(xlf.zero)")
    Path(deck).write_text(text)


def ring_frequency(time, x, y, start, stop):
    """Mean ring frequency over a window, from the unwrapped phase of its resonator state."""
    time = np.asarray(time, dtype=float)
    phase = np.unwrap(np.arctan2(np.asarray(y, dtype=float), np.asarray(x, dtype=float)))
    if len(time) < 2 or start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    turned = np.interp(stop, time, phase) - np.interp(start, time, phase)
    return turned / (2 * np.pi * (stop - start))


def relock_time(window_ends, errors_ppm, lock_rises, lock_falls, exit_time, limit=PPM):
    """Time from the exit after which the lock flag stays set and every window stays within the limit.

    window_ends are the ends of sliding windows of 16 reference cycles and errors_ppm their
    frequency errors. Returns None where the run ends before both hold.
    """
    window_ends = np.asarray(window_ends, dtype=float)
    errors = np.abs(np.asarray(errors_ppm, dtype=float))
    if len(window_ends) == 0 or len(window_ends) != len(errors):
        raise MeasurementError("no frequency windows after the exit")
    outside = np.nonzero(errors > limit)[0]
    if len(outside) and outside[-1] == len(errors) - 1:
        return None
    settled = window_ends[outside[-1] + 1] if len(outside) else window_ends[0]

    rises = [time for time in lock_rises if time > exit_time]
    falls = [time for time in lock_falls if time > exit_time]
    if not rises or (falls and falls[-1] > rises[-1]):
        return None
    return max(settled, rises[-1]) - exit_time


def relock_run(folder, fit, corner, fitted, frequency, point, sign):
    """One standby and exit of the fitted loop.

    Returns the relock time, the first divider edge's error after the exit, and the loop's
    frequency error in ppm over the cycles before standby.
    """
    integer, fraction = TARGETS[frequency]
    # Leave two cycles late, so that the ring stands still for the whole standby time
    leave = REQUEST + STANDBY_TIME + 2 * PERIOD
    stop = leave + AFTER_EXIT
    name = f"relock_{frequency / 1e6:.0f}_{'slow' if sign > 0 else 'fast'}"
    case = Case(name, f"relock at {frequency / 1e6:.3f} MHz", integer, fraction, stop, None,
                writes=manual_writes(integer, fraction, point["band"], point["code"]),
                standby=[(REQUEST, 1), (leave, 0)],
                events=exit_events(fitted["ring"], point["band"], leave, sign), max_step=STEP)
    case_folder = Path(folder) / name
    case_folder.mkdir(parents=True, exist_ok=True)
    deck = model_deck.write_deck(case, case_folder, corner, fitted, title=f"BUSTAR relock: {name}")
    phase_probes(deck)
    print(f"relock: {name}: running {deck}", flush=True)
    run_ngspice(deck, timeout=1800)

    traces = logic.read_vcd(case_folder / "logic.vcd")
    for signal in ("lock", "xctrl.drun", "xctrl.dref", "xctrl.dfdiv"):
        if signal not in traces:
            raise MeasurementError(f"{name}: {signal} not recorded")
    lock_rises, lock_falls = traces["lock"].edges(1), traces["lock"].edges(0)
    earlier = [time for time in lock_rises if time < REQUEST]
    if not earlier or traces["lock"].at(REQUEST) != 1:
        raise MeasurementError(f"{name}: the loop was not locked when standby was requested")
    released = [time for time in traces["xctrl.drun"].edges(1) if time > leave]
    if not released:
        raise MeasurementError(f"{name}: the ring was not released after standby")
    stopped = [time for time in traces["xctrl.drun"].edges(0) if REQUEST < time < leave]
    if not stopped or released[0] - stopped[0] < STANDBY_TIME:
        raise MeasurementError(f"{name}: the ring stood still for less than {STANDBY_TIME * 1e6:.0f} us")

    # The loop must have settled before standby
    wave = read_wrdata(case_folder / "phase.txt")
    target = 250e6 * (integer + fraction / 16)
    before = (ring_frequency(wave["time"], wave["v(nvco#x)"], wave["v(nvco#y)"], REQUEST - WINDOW * PERIOD,
                             REQUEST) / target - 1) * 1e6
    if abs(before) > PPM:
        raise MeasurementError(f"{name}: the loop was {before:.0f} ppm off its target when standby was requested")

    # Errors of the first edge and frequency windows after the exit
    errors = logic.phase_errors(traces["xctrl.dref"].edges(1), traces["xctrl.dfdiv"].edges(1), released[0],
                                released[0] + 2 * PERIOD)
    ends = edge(cycle_after(released[0] + WINDOW * PERIOD)) + PERIOD * np.arange(
        int((stop - released[0]) / PERIOD) - WINDOW - 1)
    ends = ends[ends < wave["time"][-1]]
    ppm = [(ring_frequency(wave["time"], wave["v(nvco#x)"], wave["v(nvco#y)"], end - WINDOW * PERIOD, end)
            / target - 1) * 1e6 for end in ends]
    relock = relock_time(ends, ppm, lock_rises, lock_falls, leave)
    if relock is None:
        raise MeasurementError(f"{name}: no relock within {AFTER_EXIT * 1e6:.1f} us of the exit")
    return relock, errors[0], before


def figures(env, folder, fit, calibration):
    """Worst relock time over the three targets and both signs of the exit error, and the first errors."""
    corner = {"vdd": fit.vdd, "temp": fit.temp, "rscale": fit.rscale, "cscale": fit.cscale}
    fitted = fitted_blocks(fit, STEP)
    result = {}
    times = []
    for frequency in TARGETS:
        if frequency not in calibration:
            raise MeasurementError(f"no calibration at {frequency / 1e6:.3f} MHz")
        point = calibration[frequency]
        for sign in (1, -1):
            relock, first, before = relock_run(folder, fit, corner, fitted, frequency, point, sign)
            label = f"{frequency / 1e9:.1f}".replace(".", "g") + ("_slow" if sign > 0 else "_fast")
            result[f"relock_{label}_us"] = relock * 1e6
            result[f"first_error_{label}_ps"] = first * 1e12
            result[f"before_standby_{label}_ppm"] = before
            print(f"relock: {frequency / 1e6:.3f} MHz, restart {sign * EXIT_ERROR * 1e12:+.0f} ps: "
                  f"first error {first * 1e12:.1f} ps, relock {relock * 1e6:.3f} us", flush=True)
            times.append(relock)
    result["relock_us"] = max(times) * 1e6
    return result
