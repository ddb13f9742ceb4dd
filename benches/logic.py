#!/usr/bin/env python3
"""Control logic bench around the behavioural loop."""

import copy
import dataclasses
import os
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from bustar import logic
from bustar.model_deck import (
    ADDRESS, AUTO, BAND_END, BUSES, CAL_DONE, CAL_FAILED, Case, F_HIGH, F_LOW, F_REF, KVCO, LOCK, PERIOD,
    RESET_CYCLES, RUN, Run, STANDBY, TAP_LOW, TAP_MID, TAP_OFF, TRIM_SLACK, TRIM_WINDOW, TW, after_reset,
    check_calibration, check_close, check_locked, check_release, check_status, cold_case, cold_start_check,
    cycle_after, edge, first_after, first_lock, mid_band_frequency, nearest_band, on_edge, status_reads, warp,
    write_deck)
from bustar.waves import MeasurementError, charged_to, part_minutes, run_ngspice, side_by_side


def failed_calibration_check(end_band):
    def check(run):
        problems = after_reset(run)
        start, found = check_release(run, edge(RESET_CYCLES))
        problems += found
        if start is None:
            return problems, {}
        found, facts = check_calibration(run, start, expect_success=False, end_band=end_band)
        problems += found
        if "trim_end" in facts:
            when = facts["trim_end"] + 4 * PERIOD
            expected = {"run": 0, "restart": 1, "hold": 1}
            for name, level in expected.items():
                if run.at(name, when) != level:
                    problems.append(f"{name} is {run.at(name, when)} after the failed calibration")
            if run.bus("force", when) != TAP_OFF:
                problems.append("the ladder is still forced after the failed calibration")
        if len(run.rises("lock")):
            problems.append("lock was set")
        status = CAL_FAILED | (BAND_END if end_band in (0, 15) else 0)
        problems += check_status(run, "status", status)
        return problems, facts
    return check


def beyond_tap_check(run):
    """Calibration and lock on a band that reaches its target only below the low tap, parked there."""
    problems, facts = cold_start_check(run)
    low_count = facts.get("counts", {}).get(TAP_LOW)
    if low_count is None or low_count <= TRIM_WINDOW + TRIM_SLACK:
        problems.append(f"the target does not lie below the low tap (count {low_count} against {TRIM_WINDOW})")
    if facts.get("band") != run.case.data["band"]:
        problems.append(f"search kept band {facts.get('band')}, not {run.case.data['band']}")
    if facts.get("park") != TAP_LOW:
        problems.append(f"the filter was parked at tap {facts.get('park')}, not at the low tap")
    vdd = run.case.data["vdd"]
    locked = run.voltage(run.case.stop - PERIOD)
    facts["locked_vctrl"] = locked
    if not 0.15 < locked < 0.35 * vdd:
        problems.append(f"the loop locked at {locked:.3f} V, not between 0.15 V and the low tap")
    return problems, facts


def manual_lock(run):
    """Manual start: release, park at the middle tap, close and lock; returns (lock time, problems)."""
    problems = after_reset(run)
    start, found = check_release(run, edge(RESET_CYCLES))
    problems += found
    if start is None:
        return None, problems
    if run.bus("force", start + PERIOD * 10) != TAP_MID:
        problems.append("vctrl was not held at the middle tap at the manual start")
    closed, found = check_close(run, start + PERIOD, 8e-6)
    problems += found
    return (first_lock(run, closed) if closed else None), problems


def held_fast_check(run):
    case = run.case
    step = case.data["step"]
    lock_time, problems = manual_lock(run)
    facts = {}
    if lock_time is None or lock_time > step:
        return problems + ["no lock before the ring was held fast"], facts

    # The ring runs 1.5 % fast from the step on
    offset = logic.rate(run.rises("fdiv"), step + 20 * PERIOD, case.stop) / F_REF - 1
    facts["offset_pct"] = offset * 100
    if not 0.012 < offset < 0.018:
        problems.append(f"the ring ran {offset * 100:.2f} % fast after the step, not 1.5 %")

    # Lock must drop within 16 cycles of the first wide cycle and never return
    wide = first_after(run.rises("wide"), step)
    drop = first_after(run.falls("lock"), step)
    if wide is None:
        problems.append("no wide cycle after the step")
    elif drop is None:
        problems.append("lock never dropped")
    else:
        cycles = (drop - wide) / PERIOD
        facts["drop_cycles"] = cycles
        if drop < wide or cycles > 16:
            problems.append(f"lock dropped {cycles:.1f} cycles after the first wide cycle")
        again = first_after(run.rises("lock"), drop)
        if again is not None:
            problems.append(f"lock set again at {again * 1e6:.3f} us with the ring held fast")
    if run.at("lock", case.stop - PERIOD) != 0:
        problems.append("lock shown at the end")
    return problems, facts


def standby_check(run):
    case = run.case
    request, leave = case.data["request"], case.data["leave"]
    lock_time, problems = manual_lock(run)
    facts = {}
    if lock_time is None or lock_time > request:
        return problems + ["no lock before standby"], facts

    # Entry: hold on a falling edge, then the ring stops on the next rising edge
    hold_rise = first_after(run.rises("hold"), request)
    run_fall = first_after(run.falls("run"), request)
    restart_rise = first_after(run.rises("restart"), request)
    if None in (hold_rise, run_fall, restart_rise):
        return problems + ["standby was not entered"], facts
    if not on_edge(hold_rise, falling=True):
        problems.append("hold did not rise on a falling reference edge")
    if not 0.3 * PERIOD < run_fall - hold_rise < 0.7 * PERIOD or not on_edge(run_fall):
        problems.append(f"the ring stopped {(run_fall - hold_rise) * 1e9:.2f} ns after hold, "
                        "not on the next rising edge")
    if abs(restart_rise - run_fall) > 5e-12:
        problems.append("restart and run changed apart at entry")
    if run.at("lock", run_fall + PERIOD) != 0:
        problems.append("lock shown in standby")

    # Standby: ring stopped, codes and filter held
    exit_run = first_after(run.rises("run"), leave)
    if exit_run is None:
        return problems + ["the ring was not released after standby"], facts
    edges = [time for time in run.rises("fdiv") if run_fall + 2 * PERIOD < time < exit_run]
    if edges:
        problems.append(f"{len(edges)} fdiv edges in standby")
    for name in ("band", "code", "n", "f"):
        if run.bus(name, request) != run.bus(name, exit_run - PERIOD):
            problems.append(f"{name} changed in standby")
    # The pump's last pulses still sit on the small capacitor at entry and spread over the
    # filter, so vctrl at exit is compared with the large capacitor's voltage at entry
    droop = run.voltage(exit_run - PERIOD) - run.held_voltage(run_fall)
    facts["droop_mv"] = droop * 1e3
    if abs(droop) > 1e-3:
        problems.append(f"vctrl moved {droop * 1e3:.2f} mV in standby")

    # Exit: ring, divider and modulator on one rising edge, hold on the next falling edge
    released, found = check_release(run, leave)
    problems += found
    hold_fall = first_after(run.falls("hold"), leave)
    if hold_fall is None or not 0.3 * PERIOD < hold_fall - released < 0.7 * PERIOD \
            or not on_edge(hold_fall, falling=True):
        problems.append("hold was not released on the falling edge after the ring")
        return problems, facts
    if any(hold_fall - PERIOD < time < hold_fall for time in run.rises("fdiv")):
        problems.append("an fdiv edge came before the detector was released")

    # Errors of the first cycles carry the sign that the case sets up
    errors = logic.phase_errors(run.rises("ref"), run.rises("fdiv"), released, released + 16 * PERIOD)
    facts["first_error_ps"] = errors[0] * 1e12
    facts["error_8_ps"] = float(np.mean(errors[6:10])) * 1e12
    sign = case.data["sign"]
    if np.sign(facts["error_8_ps"]) != sign:
        problems.append(f"errors after exit were {facts['error_8_ps']:.0f} ps, not of sign {sign:+d}")
    relock = first_after(run.rises("lock"), released)
    if relock is None or relock - released > 1e-6:
        problems.append("lock was not set again within 1 us of the exit")
    else:
        facts["relock_ns"] = (relock - released) * 1e9
        problems += check_locked(run, relock)
    problems += check_status(run, "status", LOCK)
    return problems, facts


def check_held(run, lock_time, until, window=64):
    """Lock held from its first rise up to a time, with no wide cycle in the window before it."""
    if lock_time is None:
        return ["no lock"]
    problems = []
    falls = [time for time in run.falls("lock") if lock_time < time < until]
    if falls:
        problems.append(f"lock dropped at {falls[0] * 1e6:.3f} us")
    errors = logic.phase_errors(run.rises("ref"), run.rises("fdiv"), until - window * PERIOD, until - 2 * PERIOD)
    if len(errors) < window - 4:
        problems.append(f"{len(errors)} fdiv edges in the {window} cycles before {until * 1e6:.3f} us")
    elif np.max(np.abs(errors)) > TW:
        problems.append(f"phase error reached {np.max(np.abs(errors)) * 1e9:.2f} ns while locked")
    return problems


def int_change_check(run, change, old, until):
    """One INT write while locked in auto mode, up to a time; returns (problems, facts)."""
    frac_write, int_write = change["frac_write"], change["int_write"]
    (old_n, old_f), (new_n, new_f) = old, change["new"]
    problems = []

    # FRAC alone changes nothing at the core
    if run.bus("f", edge(int_write) - PERIOD) != old_f or run.bus("n", edge(int_write) - PERIOD) != old_n:
        problems.append("the FRAC write reached the core before the INT write")

    # The INT write clears lock and hands N and F over together at a rising fdiv edge
    drop = first_after(run.falls("lock"), edge(int_write))
    if drop is None or drop - edge(int_write) > 3 * PERIOD:
        problems.append("lock was not cleared by the INT write")
    n_change = sorted(set(np.concatenate([run.traces[name].changes(edge(int_write), until)
                                          for name in BUSES["n"] + BUSES["f"]])))
    if not n_change:
        problems.append("N and F never changed")
    else:
        first = n_change[0]
        if run.bus("n", first + 1e-12) != new_n or run.bus("f", first + 1e-12) != new_f:
            problems.append(f"N and F took {run.bus('n', first + 1e-12)} and {run.bus('f', first + 1e-12)} "
                            f"at their first change, not {new_n} and {new_f}")
        before = [time for time in run.rises("fdiv") if time <= first]
        if not before or first - before[-1] > 150e-12:
            problems.append("N and F did not change at a rising fdiv edge")
        if first - edge(int_write) > 20 * PERIOD:
            problems.append(f"N and F took {(first - edge(int_write)) / PERIOD:.0f} cycles to arrive")

    # Then a fresh calibration at the ring's new gain, judged up to the next write, and lock
    window = copy.copy(run)
    window.case = dataclasses.replace(run.case, stop=until)
    found, facts = check_calibration(window, edge(int_write) + 2 * PERIOD)
    problems += found
    if facts.get("codes") is not None and facts["codes"] != {change["code"]}:
        problems.append(f"the ring's gain should put the trim at code {change['code']}, the counts allow "
                        f"{sorted(facts['codes'])}")
    if "trim_end" in facts:
        closed, found = check_close(window, facts["trim_end"], 8e-6)
        problems += found
        problems += check_held(run, first_lock(run, closed) if closed else None, until)
    return problems, facts


def int_write_check(run):
    case = run.case
    changes = case.data["changes"]
    lock_time, problems = manual_lock(run)
    if lock_time is None or lock_time > edge(changes[0]["frac_write"]):
        return problems + ["no lock before the first INT write"], {}
    facts = {}
    old = case.data["start"]
    for index, change in enumerate(changes):
        until = edge(changes[index + 1]["frac_write"]) if index + 1 < len(changes) else case.stop
        name = f"int_{old[0]}_to_{change['new'][0]}"
        found, change_facts = int_change_check(run, change, old, until)
        problems += [f"{name}: {problem}" for problem in found]
        for key in ("band", "code", "cold_start_us"):
            if key in change_facts:
                facts[f"{name}_{key}"] = change_facts[key]
        if "counts" in change_facts:
            facts[f"{name}_counts"] = " ".join(f"tap{tap}:{count:.1f}" for tap, count in change_facts["counts"].items())
        old = change["new"]
    problems += check_status(run, "status", LOCK | CAL_DONE | (BAND_END if facts.get(f"{name}_band") in (0, 15) else 0))
    return problems, facts


def refused_check(run):
    problems = after_reset(run)
    for label, expected in run.case.data["expected"].items():
        problems += check_status(run, label, expected)
    when = run.case.stop - PERIOD
    if run.bus("band", when) != 3 or run.bus("code", when) != 15:
        problems.append(f"band and code at the core are {run.bus('band', when)} and {run.bus('code', when)}")
    if run.bus("n", when) != 9 or run.bus("f", when) != 10:
        problems.append("N and F reached the core with the ring stopped")
    if run.at("run", when) != 0:
        problems.append("the ring runs")
    return problems, {}



def manual_writes(integer, fraction, mode):
    band = nearest_band(F_REF * (integer + fraction / 16))
    return [(10, ADDRESS["FRAC"], fraction), (11, ADDRESS["INT"], integer), (12, ADDRESS["BAND"], band),
            (13, ADDRESS["PUMP"], 10), (14, ADDRESS["MODE"], mode)]


def cases(vdd):
    step = 35e-12
    found = []
    # The judged window's ends lie this far from mid-rail
    judged = (0.15 + logic.TRIM_EXTEND * 0.3) * vdd

    # Cold start and calibration near 1.6, 2.4 and 3.2 GHz
    found.append(cold_case("cold_1609", 6, 7, "cold start and calibration at 1609.375 MHz", stop=34e-6))
    found.append(cold_case("cold_2406", 9, 10, "cold start and calibration at 2406.25 MHz", stop=34e-6))
    found.append(cold_case("cold_3203", 12, 13, "cold start and calibration at 3203.125 MHz", stop=34e-6))

    # Band 8 reaches the target only below its low tap: bands 15 % apart, ring gain 0.35 per
    # volt, target 5.2 % below band 8's middle after the step's own slowing, locked near 0.20 V
    target = F_REF * (9 + 10 / 16)
    spacing, gain = 1.15 ** 15, 0.35
    middle = target / (1 - 0.052) / (1 - warp(target, step))
    low = middle / 1.15 ** 8
    found.append(cold_case("beyond_low_tap", 9, 10, "target below the low tap of band 8, inside the window",
                           ring={"f_low": low, "f_high": low * spacing, "kvco": gain}, check=beyond_tap_check,
                           stop=33.5e-6))
    found[-1].data.update(band=8, vdd=vdd)

    # Cases that judge only counts and run the ring below 2 GHz take twice the step. The ring
    # then runs about 4 % slow, which each placement allows for; above 2 GHz the slowing at
    # that step is not known well enough to place a band.
    coarse = 2 * step

    # Neither band 3 nor band 4 can hold 1796.875 MHz, which lies 3.0 % from the middle of each,
    # while ring gain 0.06 per volt reaches 1.1 % over the judged window
    target = F_REF * (7 + 3 / 16)
    middle = target / (F_HIGH / F_LOW) ** (1 / 30) / (1 - warp(target, coarse))
    low = middle / (F_HIGH / F_LOW) ** (3 / 15)
    found.append(cold_case("window_miss", 7, 3, "no band holds the target inside the window, calibration fails",
                           ring={"f_low": low, "f_high": low * F_HIGH / F_LOW, "kvco": 0.06},
                           check=failed_calibration_check(None), stop=29e-6, max_step=coarse))

    # A ring held far below range cannot be calibrated
    found.append(cold_case("ring_below_range", 9, 10, "ring held below range, calibration fails at band 15",
                           ring={"f_low": 0.7e9, "f_high": 0.7e9 * F_HIGH / F_LOW},
                           check=failed_calibration_check(15), stop=29e-6, max_step=coarse))

    # Just beyond band 0: band 0 at the judged window's low end 2 % above 1500 MHz, with the
    # slowing at the band's own frequency there
    target = F_REF * 6
    bottom = target * 1.02 / (1 - warp(target * 1.02, coarse)) / (1 - KVCO * judged)
    found.append(cold_case("beyond_band_0", 6, 0, "target 2 % below band 0, calibration fails at band 0",
                           ring={"f_low": bottom, "f_high": bottom * F_HIGH / F_LOW},
                           check=failed_calibration_check(0), stop=29e-6, max_step=coarse))

    # Just beyond band 15: band 15 at the judged window's high end 2 % below 3234.375 MHz
    target = F_REF * (12 + 15 / 16)
    top = target * 0.98 / (1 - warp(target, step)) / (1 + KVCO * judged)
    found.append(cold_case("beyond_band_15", 12, 15, "target 2 % above band 15, calibration fails at band 15",
                           ring={"f_high": top, "f_low": top * F_LOW / F_HIGH},
                           check=failed_calibration_check(15), stop=29e-6))

    # Ring held 1.5 % fast after lock
    integer, fraction = 9, 10
    band = nearest_band(F_REF * (integer + fraction / 16))
    held = 9e-6
    middle = mid_band_frequency(band)
    actions = [
        "let vnow = v(vctrl)[length(v(vctrl)) - 1]",
        f"let fheld = {middle:.6g} * (1 + {KVCO} * (vnow - {vdd / 2:.4f})) * 1.015",
        "altermod ringcard f_low = $&fheld",
        "altermod ringcard f_high = $&fheld",
        "altermod ringcard kvco = 0",
    ]
    found.append(Case("held_fast", "ring held 1.5 % fast after lock: lock drops within 16 cycles, never returns",
                      integer, fraction, 11.5e-6, held_fast_check,
                      writes=manual_writes(integer, fraction, RUN),
                      events=[(held, actions)], data={"step": held}))

    # Standby entry and exit, the ring restarting 1 % slow and 1 % fast for its first 40 ns
    for name, sign in (("standby_slow", 1), ("standby_fast", -1)):
        request, leave = 8.0e-6, 9.2e-6
        exit_edge = edge(cycle_after(leave) + 4)
        scale = 1 - sign * 0.01
        stretch = [f"altermod ringcard f_low = {F_LOW * scale:.6g}",
                   f"altermod ringcard f_high = {F_HIGH * scale:.6g}"]
        restore = [f"altermod ringcard f_low = {F_LOW:.6g}", f"altermod ringcard f_high = {F_HIGH:.6g}"]
        stop = 10.6e-6
        found.append(Case(name, f"standby entry and exit with {'a late' if sign > 0 else 'an early'} first edge",
                          integer, fraction, stop, standby_check,
                          writes=manual_writes(integer, fraction, RUN | STANDBY),
                          reads=status_reads(cycle_after(stop) - 3, ("status",)),
                          standby=[(request, 1), (leave, 0)],
                          events=[(leave - 0.2e-6, stretch), (exit_edge + 40e-9, restore)],
                          data={"request": request, "leave": leave, "sign": sign}))

    # The largest INT changes each way, written while locked in auto mode: FRAC waits for INT,
    # lock clears, and calibration repeats at the other end of the range. The ring's gain is
    # changed at each INT write, to 1.5 and then 0.24 per volt, so that the two calibrations
    # put the trim at code 0 and code 15 (D of about 2048 x 0.21 x gain against 2322 / 4.5 = 516
    # and 2322 / 18.5 = 126).
    first = {"frac_write": 2250, "int_write": 2260, "new": (12, 13), "code": 0, "gain": 1.5}
    second = {"frac_write": 11000, "int_write": 11010, "new": (6, 7), "code": 15, "gain": 0.24}
    writes = manual_writes(6, 7, RUN) + [(2240, ADDRESS["MODE"], RUN | AUTO)]
    events = []
    for change in (first, second):
        writes += [(change["frac_write"], ADDRESS["FRAC"], change["new"][1]),
                   (change["int_write"], ADDRESS["INT"], change["new"][0])]
        events.append((edge(change["int_write"]), [f"altermod ringcard kvco = {change['gain']}"]))
    stop = 76.5e-6
    found.append(Case("int_extremes", "INT written while locked in auto mode, 6.4375 to 12.8125 and back, "
                      "trim at codes 0 and 15", 6, 7, stop, int_write_check, writes=writes, events=events,
                      reads=status_reads(cycle_after(stop) - 3, ("status",)),
                      data={"start": (6, 7), "changes": [first, second]}))

    # Refused writes keep the old value
    sequence = [
        ("INT", 5, "int", 9), ("INT", 13, "int", 9), ("INT", 12, "int", 12), ("INT", 6, "int", 6),
        ("FRAC", 16, "frac", 10), ("FRAC", 15, "frac", 15),
        ("MODE", AUTO, "mode", AUTO), ("BAND", 3, "band", 8), ("PUMP", 3, "pump", 4),
        ("MODE", 0, "mode", 0), ("BAND", 3, "band", 3), ("BAND", 16, "band", 3), ("PUMP", 20, "pump", 4),
        ("PUMP", 15, "pump", 15), ("MODE", 8, "mode", 0), ("MODE", 0x81, "mode", 0),
        ("STATUS", 0xFF, "status", 0),
    ]
    writes, reads, expected = [], [], {}
    cycle = 10
    for index, (register, value, label, result) in enumerate(sequence):
        writes.append((cycle, ADDRESS[register], value))
        reads.append((cycle + 1, ADDRESS[register], f"{label}_{index}"))
        expected[f"{label}_{index}"] = result
        cycle += 3
    writes.append((cycle, 6, 0x55))
    reads.append((cycle + 1, 6, "unused"))
    expected["unused"] = 0
    found.append(Case("refused_writes", "out-of-range and read-only writes keep the old value", 9, 10,
                      edge(cycle + 4), refused_check, writes=writes, reads=reads, data={"expected": expected}))
    return found


def corner():
    """The corner's supply, temperature and passive scales; the bench is judged at tt."""
    return {"vdd": float(os.environ.get("SIGNOFF_VDD", 0.7)),
            "temp": float(os.environ.get("SIGNOFF_TEMP", 25)),
            "rscale": float(os.environ.get("SIGNOFF_RSCALE", 1.0)),
            "cscale": float(os.environ.get("SIGNOFF_CSCALE", 1.0))}


def describe(facts):
    """Printable lines of a case's facts."""
    lines = []
    for key, value in facts.items():
        if key == "trials":
            value = " ".join(f"{band}:{count:.1f}" for band, count in value)
        elif key == "counts":
            value = " ".join(f"tap{tap}:{count:.1f}" for tap, count in value.items())
        elif key == "codes":
            value = sorted(value)
        elif key == "trim_end":
            continue
        elif isinstance(value, float):
            value = f"{value:.3f}"
        lines.append(f"{key} {value}")
    return lines


class InOrder:
    """Print each case's lines once it and every case before it have finished."""

    def __init__(self, names):
        self.names = list(names)
        self.done = {}
        self.printed = 0
        self.lock = threading.Lock()

    def finish(self, name, lines):
        with self.lock:
            self.done[name] = lines
            while self.printed < len(self.names) and self.names[self.printed] in self.done:
                current = self.names[self.printed]
                for line in self.done.pop(current):
                    print(f"logic: {current}: {line}", flush=True)
                self.printed += 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/bustar_logic")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build/model/models.sp").is_file():
        sys.exit("logic: build/model/models.sp is missing; run make -C model")
    only = sys.argv[1:]
    selected = [case for case in cases(corner()["vdd"]) if not only or case.name in only]
    if only and len(selected) != len(only):
        sys.exit(f"logic: unknown case among {only}")

    # Write every deck first, each case in its own folder
    decks = {}
    for case in selected:
        case_folder = folder / case.name
        case_folder.mkdir(exist_ok=True)
        decks[case.name] = write_deck(case, case_folder, corner(), digital=True)

    output = InOrder(case.name for case in selected)
    stopped = threading.Event()

    def run_case(case):
        # Skip the cases still waiting once a simulation has failed
        if stopped.is_set():
            return None
        print(f"logic: starting {case.name}", file=sys.stderr, flush=True)
        part = f"logic:{case.name}"
        with charged_to(part):
            try:
                run_ngspice(decks[case.name], timeout=1200)
            except MeasurementError as error:
                stopped.set()
                return f"logic: {case.name}: simulation failed: {error}"
        cpu = part_minutes()[part]
        try:
            problems, facts = case.check(Run(case, folder / case.name, digital=True))
        except MeasurementError as error:
            problems, facts = [f"measurement failed: {error}"], {}
        verdict = "PASS" if not problems else "FAIL: " + "; ".join(problems)
        output.finish(case.name, [case.about] + describe(facts) + [f"{verdict} ({cpu:.2f} CPU min)"])
        return bool(problems), cpu

    # Run the cases side by side, one ngspice thread each
    results = side_by_side(run_case, selected)
    for result in results:
        if isinstance(result, str):
            sys.exit(result)

    print(f"failures = {sum(failed for failed, _ in results)}")
    print(f"cases = {len(selected)}")
    print(f"cpu_min = {sum(cpu for _, cpu in results):.2f}")


if __name__ == "__main__":
    main()
