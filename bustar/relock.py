"""Relock after standby in the fitted loop with the control logic."""

import re
from pathlib import Path

import numpy as np

from bustar import budget, logic, model_deck
from bustar.fit import filter_lines
from bustar.model_deck import (ADDRESS, PERIOD, RUN, STANDBY, START_CYCLES, Case, cycle_after, edge,
                               fitted_blocks)
from bustar.waves import MeasurementError, read_wrdata, run_ngspice, side_by_side

TARGETS = {1609.375e6: (6, 7), 2406.25e6: (9, 10), 3203.125e6: (12, 13)}
STANDBY_TIME = 10e-6
# Window after the exit in which relock is read
AFTER_EXIT = 1.2e-6
# Restart error of each sign, put on the ring as a frequency offset over its first cycles: the
# ring restarts slow (late) or fast (early)
EXIT_ERROR = 200e-12
EXIT_SPAN = 40e-9
PPM = 100.0
WINDOW = 16
# The ring is pre-warped for this step and holds every step to it while it runs. The deck's own
# limit is far longer, so that the stopped ring in standby costs little.
STEP = 20e-12
IDLE_STEP = 2e-9

# The logic's manual start holds the filter at the middle tap for START_CYCLES, with standby
# already asked for, and parks the loop in a first standby. Through that start the ring runs at a
# thousandth of its frequency and without its step bound, because nothing there is measured. In the
# first standby the ring gets its own table back and the filter is preset to the locked voltage.
# The loop then locks from the first exit with its large capacitor still held, so that taking out
# the exit's phase error leaves no slow tail, and runs free before the measured standby.
LAST_WRITE = 14
SLOW = 1e-3
PRESET_CYCLES = (LAST_WRITE + START_CYCLES + 10, LAST_WRITE + START_CYCLES + 20)
FIRST_EXIT = LAST_WRITE + START_CYCLES + 26
HELD_AFTER_EXIT = 0.6e-6
SETTLE = 1.2e-6
# Conductance that holds each filter node at its preset
PRESET_CONDUCTANCE = 1.0


def manual_writes(integer, fraction, band, code):
    return [(10, ADDRESS["FRAC"], fraction), (11, ADDRESS["INT"], integer), (12, ADDRESS["BAND"], band),
            (13, ADDRESS["PUMP"], code), (LAST_WRITE, ADDRESS["MODE"], RUN | STANDBY)]


def ring_table(ring, band):
    """The fitted ring's three frequencies of one band, from its card parameters."""
    values = []
    for column in range(3):
        found = re.search(rf"\bf{band}_{column}=([-+0-9.eE]+)", ring)
        if not found:
            raise MeasurementError(f"the ring card holds no f{band}_{column}")
        values.append(float(found.group(1)))
    return values


def table_lines(table, band, scale):
    return [f"altermod ringcard f{band}_{column} = {value * scale:.9g}" for column, value in enumerate(table)]


def start_events(ring, band):
    """Slow the ring through the logic's start and give it back its table in the first standby."""
    table = ring_table(ring, band)
    slow = table_lines(table, band, SLOW) + ["altermod ringcard trap_step = 0"]
    restore = table_lines(table, band, 1.0) + [f"altermod ringcard trap_step = {STEP:.4g}"]
    return [(edge(LAST_WRITE - 1), slow), (edge(PRESET_CYCLES[0]), restore)]


def exit_events(ring, band, leave, sign):
    """Alter the ring for its first cycles after the exit so that it restarts sign x EXIT_ERROR late."""
    table = ring_table(ring, band)
    exit_edge = edge(cycle_after(leave) + 4)
    stretch = table_lines(table, band, 1 - sign * EXIT_ERROR / EXIT_SPAN)
    return [(leave - 0.2e-6, stretch), (exit_edge + EXIT_SPAN, table_lines(table, band, 1.0))]


def preset_filter(parts, vctrl):
    """Fitted filter, as lf_fit, with every node held at vctrl in the first standby and its large
    capacitor held on through the first relock.

    parts are the drawn filter's unscaled values; the deck scales them by rscale and cscale.
    """
    start, stop = edge(PRESET_CYCLES[0]) + PERIOD / 4, edge(PRESET_CYCLES[1]) + PERIOD / 4
    release = schedule()["first_exit"] + HELD_AFTER_EXIT

    def window(end):
        return f"pwl(0 0 {start:.9g} 0 {start + 1e-9:.9g} 1 {end - 1e-9:.9g} 1 {end:.9g} 0)"

    holds = "\n".join(f"Bpreset_{node} {node} vss i={PRESET_CONDUCTANCE:g}*v({gate})*(v({node})-{vctrl:.9g})"
                      for node, gate in (("in", "gate"), ("zero", "held"), ("out", "gate")))
    return f"""
.subckt lf_relock vss in out
{filter_lines(parts)}
Vgate gate vss {window(stop)}
Vheld held vss {window(release)}
{holds}
.ends lf_relock
"""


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


def schedule():
    """Standby request and exit times: the first standby, the settled lock, and the measured standby."""
    first_exit = edge(FIRST_EXIT) + PERIOD / 4
    request = first_exit + SETTLE
    # Leave two cycles late, so that the ring stands still for the whole standby time
    leave = request + STANDBY_TIME + 2 * PERIOD
    return {"first_exit": first_exit, "request": request, "leave": leave, "stop": leave + AFTER_EXIT}


def check_start(name, run_trace, times):
    """The ring must stand still through the preset and run again before the first exit ends."""
    preset = (edge(PRESET_CYCLES[0]), edge(PRESET_CYCLES[1]) + PERIOD / 2)
    stops = [time for time in run_trace.edges(0) if time < preset[0]]
    if not stops or run_trace.at(preset[0]) != 0 or run_trace.at(preset[1]) != 0 \
            or any(preset[0] < time < preset[1] for time in run_trace.times):
        raise MeasurementError(f"{name}: the ring was not stopped in the first standby when the filter was preset")
    if not any(times["first_exit"] < time < times["request"] for time in run_trace.edges(1)):
        raise MeasurementError(f"{name}: the ring was not released at the first standby exit")


def relock_run(folder, fit, corner, fitted, frequency, point, sign):
    """Standby and exit of the fitted loop from its calibrated locked state.

    Returns the relock time, the first divider edge's error against the nearest reference edge and
    against one reference period after the ring's release, and the loop's frequency error in ppm
    over the cycles before standby.
    """
    integer, fraction = TARGETS[frequency]
    target = 250e6 * (integer + fraction / 16)
    times = schedule()
    request, leave, stop = times["request"], times["leave"], times["stop"]
    name = f"relock_{frequency / 1e6:.0f}_{'slow' if sign > 0 else 'fast'}"
    events = start_events(fitted["ring"], point["band"]) + exit_events(fitted["ring"], point["band"], leave, sign)
    case = Case(name, f"relock at {frequency / 1e6:.3f} MHz", integer, fraction, stop, None,
                writes=manual_writes(integer, fraction, point["band"], point["code"]),
                standby=[(0.0, 1), (times["first_exit"], 0), (request, 1), (leave, 0)],
                events=events, max_step=STEP, tran_step=IDLE_STEP)
    case_folder = Path(folder) / name
    case_folder.mkdir(parents=True, exist_ok=True)
    # The loop locks where the fitted curve gives the target, which the calibration's last
    # microsecond, on the slow tail of its own closing, does not yet reach
    locked = budget.locking_voltage(fit, point["band"], target, fit.vdd)
    blocks = dict(fitted, cards=fitted["cards"] + preset_filter(fit.extra["filter"], locked),
                  blocks=dict(fitted["blocks"], lf="lf_relock"))
    deck = model_deck.write_deck(case, case_folder, corner, blocks, title=f"BUSTAR relock: {name}")
    phase_probes(deck)
    print(f"relock: {name}: running {deck}", flush=True)
    run_ngspice(deck, timeout=1800)

    traces = logic.read_vcd(case_folder / "logic.vcd")
    for signal in ("lock", "xctrl.drun", "xctrl.dref", "xctrl.dfdiv"):
        if signal not in traces:
            raise MeasurementError(f"{name}: {signal} not recorded")
    check_start(name, traces["xctrl.drun"], times)
    lock_rises, lock_falls = traces["lock"].edges(1), traces["lock"].edges(0)
    earlier = [time for time in lock_rises if times["first_exit"] < time < request]
    if not earlier or traces["lock"].at(request) != 1:
        raise MeasurementError(f"{name}: the loop was not locked when standby was requested")
    released = [time for time in traces["xctrl.drun"].edges(1) if time > leave]
    if not released:
        raise MeasurementError(f"{name}: the ring was not released after standby")
    stopped = [time for time in traces["xctrl.drun"].edges(0) if request < time < leave]
    if not stopped or released[0] - stopped[0] < STANDBY_TIME:
        raise MeasurementError(f"{name}: the ring stood still for less than {STANDBY_TIME * 1e6:.0f} us")

    # The loop must have settled before standby
    wave = read_wrdata(case_folder / "phase.txt")
    before = (ring_frequency(wave["time"], wave["v(nvco#x)"], wave["v(nvco#y)"], request - WINDOW * PERIOD,
                             request) / target - 1) * 1e6
    if abs(before) > PPM:
        raise MeasurementError(f"{name}: the loop was {before:.0f} ppm off its target when standby was requested")

    # Errors of the first edge and frequency windows after the exit
    errors = logic.phase_errors(traces["xctrl.dref"].edges(1), traces["xctrl.dfdiv"].edges(1), released[0],
                                released[0] + 2 * PERIOD)
    first_edges = [time for time in traces["xctrl.dfdiv"].edges(1) if time > released[0]]
    if len(errors) == 0 or not first_edges:
        raise MeasurementError(f"{name}: no divider edge after the exit")
    ends = edge(cycle_after(released[0] + WINDOW * PERIOD)) + PERIOD * np.arange(
        int((stop - released[0]) / PERIOD) - WINDOW - 1)
    ends = ends[ends < wave["time"][-1]]
    ppm = [(ring_frequency(wave["time"], wave["v(nvco#x)"], wave["v(nvco#y)"], end - WINDOW * PERIOD, end)
            / target - 1) * 1e6 for end in ends]
    relock = relock_time(ends, ppm, lock_rises, lock_falls, leave)
    if relock is None:
        raise MeasurementError(f"{name}: no relock within {AFTER_EXIT * 1e6:.1f} us of the exit")
    return relock, errors[0], first_edges[0] - released[0] - PERIOD, before


def figures(env, folder, fit, calibration):
    """Worst relock time over the three targets and both signs of the exit error, and the first errors."""
    corner = {"vdd": fit.vdd, "temp": fit.temp, "rscale": fit.rscale, "cscale": fit.cscale}
    if not fit.extra.get("filter"):
        raise MeasurementError("the fit holds no filter values")
    fitted = fitted_blocks(fit, STEP)
    result = {}
    times = []
    exits = []
    # Run every target that calibrated, so that the log shows them where another did not
    missing = [frequency for frequency in TARGETS if frequency not in calibration]

    # Run both signs at every calibrated target side by side
    cases = [(frequency, sign) for frequency in TARGETS if frequency not in missing for sign in (1, -1)]
    runs = side_by_side(lambda case: relock_run(folder, fit, corner, fitted, case[0], calibration[case[0]], case[1]),
                        cases)
    for (frequency, sign), (relock, first, exit_error, before) in zip(cases, runs):
        label = f"{frequency / 1e9:.1f}".replace(".", "g") + ("_slow" if sign > 0 else "_fast")
        result[f"relock_{label}_us"] = relock * 1e6
        result[f"first_error_{label}_ps"] = first * 1e12
        result[f"before_standby_{label}_ppm"] = before
        print(f"relock: {frequency / 1e6:.3f} MHz, restart {sign * EXIT_ERROR * 1e12:+.0f} ps: "
              f"first error {first * 1e12:.1f} ps, {exit_error * 1e12:.1f} ps from one period after the "
              f"release, {before:.1f} ppm before standby, relock {relock * 1e6:.3f} us", flush=True)
        times.append(relock)
        if frequency == 2406.25e6:
            exits.append(exit_error)
    if missing:
        raise MeasurementError("no calibration at " + " and ".join(f"{frequency / 1e6:.3f} MHz" for frequency in missing))
    result["relock_us"] = max(times) * 1e6
    # The two signs' restart errors are equal and opposite, so their mean is the model's own exit
    result["exit_error_model_ps"] = float(np.mean(exits)) * 1e12
    return result
