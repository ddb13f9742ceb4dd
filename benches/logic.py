#!/usr/bin/env python3
"""Control logic bench around the behavioural loop."""

import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from bustar import logic
from bustar.waves import MeasurementError, read_wrdata, run_ngspice

F_REF = 250e6
PERIOD = 1 / F_REF
# First rising reference edge; its mid-rail crossing is 10 ps later
REF_DELAY = 1e-9
RESET_CYCLES = 6

# Behavioural ring defaults (model/vco_model.va)
F_LOW, F_HIGH, KVCO = 1.45e9, 3.6e9, 0.55

# Logic constants (rtl/bustar_ctrl.sv and its blocks)
START_CYCLES = 768
SETTLE_CYCLES = 768
TRIM_TARGET = 5573
SEARCH_WINDOW = 128
TRIM_WINDOW = 2048

# Lock window of the behavioural detector at tt (bench lockwin)
TW = 1.3e-9

ADDRESS = {"INT": 0, "FRAC": 1, "BAND": 2, "PUMP": 3, "MODE": 4, "STATUS": 5}
RUN, AUTO, STANDBY = 1, 2, 4
LOCK, CAL_DONE, CAL_FAILED, BAND_END = 1, 2, 4, 8
TAP_OFF, TAP_LOW, TAP_MID, TAP_HIGH = 0, 1, 2, 3

# The counts in a window are known to about one count at each end
COUNT_SLACK = 1.5
TRIM_SLACK = 3.0

# Digital nets recorded, by their names in the bench
SIGNALS = {
    "ref": "xctrl.dref", "fdiv": "xctrl.dfdiv", "wide": "xctrl.dwide", "standby": "standby",
    "lock": "lock", "hold": "xctrl.dhold", "run": "xctrl.drun", "restart": "xctrl.drestart",
    "up": "xpfd.dup", "dn": "xpfd.ddn",
}
BUSES = {
    "band": [f"xctrl.dband{bit}" for bit in range(4)],
    "code": [f"xctrl.dcode{bit}" for bit in range(4)],
    "n": [f"xctrl.dn{bit}" for bit in range(4)],
    "f": [f"xctrl.df{bit}" for bit in range(4)],
    "force": ["xctrl.dforce0", "xctrl.dforce1"],
    "rdata": [f"reg_rdata{bit}" for bit in range(8)],
}

DECK = """BUSTAR logic bench: {name}
.param vdd={vdd} rscale={rscale} cscale={cscale} wires=1
.temp {temp}
.include {models}
* Steps of up to 35 ps count every ring edge, and reltol 1e-2 stops the truncation check
* from cutting the step at each edge, which halves the time. The trapezoidal rule then runs
* the behavioural ring a few per cent slow, which the calibration absorbs.
.option method=trap reltol=1e-2

* Supply
Vdd vdd 0 {vdd}

* Reference with 20 ps edges through its source resistance
Vref refsource 0 pulse(0 {vdd} {ref_delay:.6g} 20p 20p 1.98n 4n)
Rref refsource ref 100

* Register port, reset and standby from the tile's logic
Astimulus [{stimulus}] stimulus
.model stimulus d_source input_file="{stimulus_file}"

* Loop with every block behavioural
Xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd_model
Xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold vcp cp_model
Xladder vdd 0 force0 force1 vcp ladder_model
Xlf 0 vcp vctrl lf_model
Nvco vdd 0 vctrl band0 band1 band2 band3 run ring tap ringcard
.model ringcard vco_model f_low={f_low:.6g} f_high={f_high:.6g} kvco={kvco:.6g} step_edge={max_step:.3g}
Ctap tap 0 2f
Xdiv vdd 0 ring n0 n1 n2 n3 carry restart fdiv div_model
Xsdm vdd 0 fdiv f0 f1 f2 f3 restart carry sdm_model
Xlock vdd 0 ref up dn wide lockwin_model tw={tw:.4g}

* The core's hold inverter in front of the detector enable
Aholdsense [hold] [dhold] holdsense
.model holdsense adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
Ainvert dhold den invert
.model invert d_inverter rise_delay=10p fall_delay=10p
Aendrive [den] [pfd_en] endrive
.model endrive dac_bridge out_low=0 out_high={{vdd}} t_rise=20p t_fall=20p input_load=1e-15

* Control logic
Xctrl vdd 0 ref reset_n reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_we standby fdiv wide reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5
+ reg_rdata6 reg_rdata7 lock band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
+ run restart n0 n1 n2 n3 f0 f1 f2 f3 ctrl_model

* Filter discharged, as at power-up
.ic v(vcp)=0 v(vctrl)=0 v(xlf.zero)=0

.control
save v(vctrl) v(vcp) v(xlf.zero)
{transient}
eprvcd {probes} > logic.vcd
linearize v(vctrl) v(vcp) v(xlf.zero)
set wr_singlescale
set wr_vecnames
wrdata analog.txt v(vctrl) v(vcp) v(xlf.zero)
echo BUSTAR_DONE
.endc
.end
"""


def edge(cycle):
    """Time of a rising reference edge."""
    return REF_DELAY + cycle * PERIOD


def cycle_after(when):
    """First reference cycle whose rising edge comes at or after a time."""
    return math.ceil((when - REF_DELAY) / PERIOD - 1e-9)


def mid_band_frequency(band, f_low=F_LOW, f_high=F_HIGH):
    return f_low * (f_high / f_low) ** (band / 15)


def nearest_band(target):
    """Band whose mid-tap frequency of the default ring is nearest a target."""
    return min(range(16), key=lambda band: abs(math.log(mid_band_frequency(band) / target)))


def warp(frequency, step):
    """Largest share by which the trapezoidal rule slows a resonator at this step."""
    product = math.pi * frequency * step
    return 1 - math.atan(product) / product


@dataclass
class Case:
    name: str
    about: str
    integer: int
    fraction: int
    stop: float
    check: Callable
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    standby: list = field(default_factory=list)
    events: list = field(default_factory=list)
    ring: dict = field(default_factory=dict)
    max_step: float = 35e-12
    data: dict = field(default_factory=dict)


class Run:
    """What a case's simulation recorded."""

    def __init__(self, case, folder):
        self.case = case
        self.traces = logic.read_vcd(folder / "logic.vcd")
        for name in list(SIGNALS.values()) + sum(BUSES.values(), []):
            if name not in self.traces:
                raise MeasurementError(f"{case.name}: {name} not recorded")
        analog = read_wrdata(folder / "analog.txt")
        self.time = analog["time"]
        self.vctrl = analog["v(vctrl)"]
        self.held = analog["v(xlf.zero)"]
        self.reads = {label: self.bus("rdata", edge(cycle) + PERIOD / 4) for cycle, _, label in case.reads}

    def trace(self, name):
        return self.traces[SIGNALS[name]]

    def at(self, name, when):
        return self.trace(name).at(when)

    def rises(self, name):
        return self.trace(name).edges(1)

    def falls(self, name):
        return self.trace(name).edges(0)

    def bus(self, name, when):
        return logic.bus(self.traces, BUSES[name], when)

    def segments(self, name, start, stop):
        return logic.segments(self.traces, BUSES[name], start, stop)

    def voltage(self, when):
        return float(np.interp(when, self.time, self.vctrl))

    def held_voltage(self, when):
        """Voltage on the filter's large capacitor."""
        return float(np.interp(when, self.time, self.held))

    def count(self, start, stop, cycles):
        """fdiv cycles that a window of this many reference cycles holds, from the rate inside a span."""
        return cycles * logic.rate(self.rises("fdiv"), start, stop) / F_REF


# Register port

STIMULUS = ["reset_n", "reg_we", "standby"] + [f"reg_addr{bit}" for bit in range(3)] \
    + [f"reg_wdata{bit}" for bit in range(8)]


def register_stimulus(case):
    """Rows of the digital source for reset, the register port and standby, as (time, levels)."""
    levels = {name: [(0.0, 0)] for name in STIMULUS}
    levels["reset_n"] = [(0.0, 1), (edge(0) + PERIOD / 2, 0), (edge(RESET_CYCLES) + PERIOD / 2, 1)]

    operations = sorted([(cycle, address, value, True) for cycle, address, value in case.writes]
                        + [(cycle, address, 0, False) for cycle, address, _ in case.reads])
    cycles = [operation[0] for operation in operations]
    if len(set(cycles)) != len(cycles):
        raise MeasurementError(f"{case.name}: two register operations in one cycle")

    # Change the port on falling edges, so that it is still on every rising edge
    for cycle, address, value, write in operations:
        start = edge(cycle) - PERIOD / 2
        for bit in range(3):
            levels[f"reg_addr{bit}"].append((start, (address >> bit) & 1))
        if write:
            for bit in range(8):
                levels[f"reg_wdata{bit}"].append((start, (value >> bit) & 1))
            levels["reg_we"] += [(start, 1), (start + PERIOD, 0)]
    levels["standby"] += list(case.standby)

    # A later setting at the same instant wins, as when one write follows another
    times = sorted({round(when, 15) for points in levels.values() for when, _ in points})
    settled = {name: {} for name in STIMULUS}
    for name, points in levels.items():
        for when, level in points:
            settled[name][round(when, 15)] = level
    rows, current = [], {name: 0 for name in STIMULUS}
    for when in times:
        for name in STIMULUS:
            current[name] = settled[name].get(when, current[name])
        rows.append((when, [current[name] for name in STIMULUS]))
    return rows


def transient(case):
    """The transient, stopped at each event for its control lines."""
    events = sorted(case.events, key=lambda event: event[0])
    command = f"tran 1n {case.stop:.6g} 0 {case.max_step:.3g}"
    if not events:
        return command
    lines = [f"stop when time > {events[0][0]:.6g}", command]
    for index, (_, actions) in enumerate(events):
        lines += list(actions) + ["delete all"]
        if index + 1 < len(events):
            lines.append(f"stop when time > {events[index + 1][0]:.6g}")
        lines.append("resume")
    return "\n".join(lines)


def write_deck(case, folder, corner):
    ring = {"f_low": F_LOW, "f_high": F_HIGH, "kvco": KVCO}
    ring.update(case.ring)
    probes = " ".join(list(SIGNALS.values()) + sum(BUSES.values(), []))
    with (folder / "stimulus.txt").open("w") as stream:
        for when, levels in register_stimulus(case):
            stream.write(f"{when:.6e} " + " ".join(f"{level}s" for level in levels) + "\n")
    deck = folder / f"{case.name}.sp"
    deck.write_text(DECK.format(
        name=case.name, models=ROOT / "build/model/models.sp", ref_delay=REF_DELAY,
        stimulus=" ".join(STIMULUS), stimulus_file=folder / "stimulus.txt", probes=probes,
        max_step=case.max_step, tw=TW, transient=transient(case),
        **ring, **corner))
    return deck


# Checks shared by the cases

def after_reset(run):
    """Every control at its safe level once reset has gone."""
    when = edge(RESET_CYCLES + 3) + PERIOD / 4
    problems = []
    expected = {"run": 0, "restart": 1, "hold": 1, "lock": 0}
    for name, level in expected.items():
        if run.at(name, when) != level:
            problems.append(f"{name} is {run.at(name, when)} after reset, not {level}")
    if run.bus("force", when) != TAP_OFF:
        problems.append(f"force is {run.bus('force', when)} after reset")
    return problems


def first_after(times, when):
    later = [time for time in times if time > when]
    return later[0] if later else None


def on_edge(when, falling=False, tolerance=0.15e-9):
    """Whether a change follows a rising (or falling) reference edge by less than the tolerance."""
    phase = (when - REF_DELAY - (PERIOD / 2 if falling else 0)) % PERIOD
    return phase < tolerance


def check_release(run, start):
    """The ring, divider and modulator start together on a rising edge."""
    problems = []
    run_rise = first_after(run.rises("run"), start)
    restart_fall = first_after(run.falls("restart"), start)
    if run_rise is None or restart_fall is None:
        return None, ["the ring was never released"]
    if abs(run_rise - restart_fall) > 5e-12:
        problems.append(f"run rose {(run_rise - restart_fall) * 1e12:.0f} ps from the restart release")
    if not on_edge(run_rise):
        problems.append("run did not rise on a rising reference edge")
    return run_rise, problems


def check_calibration(run, start, expect_success=True, end_band=None):
    """Band search and gain trim after a start at a time; returns (problems, facts)."""
    problems = []
    facts = {}
    force = run.segments("force", start, run.case.stop)
    taps = [(low, high, value) for low, high, value in force if value in (TAP_LOW, TAP_HIGH)]
    search_start = start + START_CYCLES * PERIOD
    search_end = taps[0][0] if taps else None
    if search_end is None:
        return ["the trim never forced an outer tap"], facts
    if any(value != TAP_MID for low, high, value in force if high <= search_end and low >= start + PERIOD):
        problems.append("vctrl was not held at the middle tap through the settling and the search")

    # Band search: a count for each trial from the rate over its segment
    trials = []
    for low, high, band in run.segments("band", search_start, search_end):
        if band is None:
            problems.append("band unknown during the search")
            continue
        if high - low < (SEARCH_WINDOW - 8) * PERIOD:
            continue
        trials.append((band, run.count(low + 16 * PERIOD, high - 4 * PERIOD, SEARCH_WINDOW)))
    final = run.bus("band", search_end + PERIOD)
    facts["trials"] = trials
    facts["band"] = final
    problems += logic.check_search(trials, final, SEARCH_WINDOW, COUNT_SLACK)
    facts["search_us"] = (search_end - search_start) * 1e6

    # Gain trim: counts over the last 2048 cycles at each outer tap
    counts = {}
    for low, high, value in taps:
        if high - low < (SETTLE_CYCLES + TRIM_WINDOW) * PERIOD:
            problems.append(f"tap {value} held for {(high - low) / PERIOD:.0f} cycles only")
            continue
        counts[value] = run.count(high - (TRIM_WINDOW + 4) * PERIOD, high - 4 * PERIOD, TRIM_WINDOW)
    facts["counts"] = counts
    if [value for _, _, value in taps] not in ([TAP_LOW], [TAP_LOW, TAP_HIGH]):
        problems.append(f"outer taps forced in the order {[value for _, _, value in taps]}")
    low_count = counts.get(TAP_LOW)
    high_count = counts.get(TAP_HIGH)
    reached = None
    if low_count is not None and low_count > TRIM_WINDOW + TRIM_SLACK:
        reached = False
    elif low_count is not None and high_count is not None:
        reached = logic.reaches(low_count, high_count, TRIM_WINDOW, TRIM_SLACK)
    facts["reached"] = reached
    shown = " and ".join(f"{count:.1f}" for count in (low_count, high_count) if count is not None)
    trim_end = taps[-1][1]
    facts["trim_end"] = trim_end

    if expect_success:
        if reached is not True:
            problems.append(f"the case does not reach its target at band {final} "
                            f"(counts {shown} against {TRIM_WINDOW})")
            return problems, facts
        # The code is written once the trim has solved for it, in the park that follows
        codes = logic.trim_codes(low_count, high_count, TRIM_TARGET, TRIM_SLACK)
        park = [(low, high, value) for low, high, value in force if low >= trim_end - PERIOD]
        if [value for _, _, value in park[:2]] != [TAP_MID, TAP_OFF]:
            problems.append("the filter was not parked at the middle tap after the trim")
            return problems, facts
        code = run.bus("code", park[0][1])
        facts["codes"] = codes
        facts["code"] = code
        if code not in codes:
            problems.append(f"pump code {code} from counts {low_count:.1f} and {high_count:.1f}, "
                            f"expected one of {sorted(codes)}")
    else:
        if reached is not False:
            problems.append(f"the case was meant to miss its target at band {final}, but the counts "
                            f"{shown} do not show it")
        if end_band is not None and final != end_band:
            problems.append(f"search ended at band {final}, not {end_band}")
    return problems, facts


def check_close(run, after, limit):
    """Ladder released, then hold on the next falling edge, then lock within a limit."""
    problems = []
    release = None
    for low, high, value in run.segments("force", after, run.case.stop):
        if value == TAP_OFF:
            release = low
            break
    if release is None:
        return None, ["the ladder was never released"]
    hold_fall = first_after(run.falls("hold"), release - PERIOD)
    if hold_fall is None:
        return None, ["hold was never released"]
    delay = hold_fall - release
    if not 0.3 * PERIOD < delay < 0.7 * PERIOD or not on_edge(hold_fall, falling=True):
        problems.append(f"hold fell {delay * 1e9:.2f} ns after the ladder release, not on the next falling edge")
    lock_rise = first_after(run.rises("lock"), hold_fall)
    if lock_rise is None:
        problems.append("lock was never set after the loop closed")
        return hold_fall, problems
    if lock_rise - hold_fall > limit:
        problems.append(f"lock set {(lock_rise - hold_fall) * 1e6:.2f} us after the loop closed")
    return hold_fall, problems


def check_locked(run, lock_time, window=64):
    """Lock held to the end, with the loop at the reference frequency and no wide cycle."""
    problems = []
    if lock_time is None:
        return ["no lock"]
    falls = [time for time in run.falls("lock") if time > lock_time]
    if falls:
        problems.append(f"lock dropped at {falls[0] * 1e6:.3f} us")
    stop = run.case.stop - 2 * PERIOD
    start = stop - window * PERIOD
    errors = logic.phase_errors(run.rises("ref"), run.rises("fdiv"), start, stop)
    if len(errors) < window - 2:
        problems.append(f"{len(errors)} fdiv edges in the last {window} cycles")
    if np.max(np.abs(errors)) > TW:
        problems.append(f"phase error reached {np.max(np.abs(errors)) * 1e9:.2f} ns while locked")
    return problems


def check_status(run, label, expected):
    value = run.reads.get(label)
    if value != expected:
        return [f"{label} read {value}, expected {expected}"]
    return []


def first_lock(run, after):
    return first_after(run.rises("lock"), after)


# Cases

def cold_start_check(run):
    case = run.case
    problems = after_reset(run)
    start, found = check_release(run, edge(RESET_CYCLES))
    problems += found
    if start is None:
        return problems, {}
    found, facts = check_calibration(run, start)
    problems += found
    if "trim_end" in facts:
        closed, found = check_close(run, facts["trim_end"], 8e-6)
        problems += found
        lock_time = first_lock(run, closed) if closed else None
        problems += check_locked(run, lock_time)
        if lock_time:
            facts["cold_start_us"] = (lock_time - start) * 1e6
    band = facts.get("band")
    status = LOCK | CAL_DONE | (BAND_END if band in (0, 15) else 0)
    problems += check_status(run, "status", status)
    problems += check_status(run, "band", band)
    if facts.get("code") is not None:
        problems += check_status(run, "pump", facts["code"])
    problems += check_status(run, "int", case.integer)
    problems += check_status(run, "frac", case.fraction)
    problems += check_status(run, "mode", RUN | AUTO)
    if run.bus("n", case.stop - PERIOD) != case.integer or run.bus("f", case.stop - PERIOD) != case.fraction:
        problems.append("N and F at the core differ from the registers")
    return problems, facts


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


def trim_end_check(code):
    def check(run):
        problems, facts = cold_start_check(run)
        if facts.get("codes") is not None and facts["codes"] != {code}:
            problems.append(f"the ring's gain should put the trim at code {code}, the counts allow "
                            f"{sorted(facts['codes'])}")
        return problems, facts
    return check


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


def int_write_check(run):
    case = run.case
    frac_write, int_write = case.data["frac_write"], case.data["int_write"]
    lock_time, problems = manual_lock(run)
    facts = {}
    if lock_time is None or lock_time > edge(frac_write):
        return problems + ["no lock before the INT write"], facts
    old_n, old_f = case.data["old"]
    new_n, new_f = case.integer, case.fraction

    # FRAC alone changes nothing at the core
    if run.bus("f", edge(int_write) - PERIOD) != old_f or run.bus("n", edge(int_write) - PERIOD) != old_n:
        problems.append("the FRAC write reached the core before the INT write")

    # The INT write clears lock and hands N and F over together at a falling fdiv edge
    drop = first_after(run.falls("lock"), edge(int_write))
    if drop is None or drop - edge(int_write) > 3 * PERIOD:
        problems.append("lock was not cleared by the INT write")
    n_change = sorted(set(np.concatenate([run.traces[name].changes(edge(int_write), case.stop)
                                          for name in BUSES["n"] + BUSES["f"]])))
    if not n_change:
        problems.append("N and F never changed")
    else:
        first = n_change[0]
        if run.bus("n", first + 1e-12) != new_n or run.bus("f", first + 1e-12) != new_f:
            problems.append(f"N and F took {run.bus('n', first + 1e-12)} and {run.bus('f', first + 1e-12)} "
                            f"at their first change, not {new_n} and {new_f}")
        fdiv_falls = run.falls("fdiv")
        before = [time for time in fdiv_falls if time <= first]
        if not before or first - before[-1] > 150e-12:
            problems.append("N and F did not change at a falling fdiv edge")
        if first - edge(int_write) > 20 * PERIOD:
            problems.append(f"N and F took {(first - edge(int_write)) / PERIOD:.0f} cycles to arrive")

    # Then a fresh calibration and lock at the new frequency
    start = edge(int_write)
    found, facts = check_calibration(run, start + 2 * PERIOD)
    problems += found
    if "trim_end" in facts:
        closed, found = check_close(run, facts["trim_end"], 8e-6)
        problems += found
        problems += check_locked(run, first_lock(run, closed) if closed else None)
    problems += check_status(run, "status", LOCK | CAL_DONE | (BAND_END if facts.get("band") in (0, 15) else 0))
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


def status_reads(start, labels=("status", "band", "pump", "int", "frac", "mode")):
    names = {"status": "STATUS", "band": "BAND", "pump": "PUMP", "int": "INT", "frac": "FRAC", "mode": "MODE"}
    return [(start + index, ADDRESS[names[label]], label) for index, label in enumerate(labels)]


def cold_case(name, integer, fraction, about, ring=None, check=cold_start_check, stop=35e-6, max_step=35e-12):
    mode = RUN | AUTO
    writes = [(10, ADDRESS["FRAC"], fraction), (11, ADDRESS["INT"], integer), (12, ADDRESS["MODE"], mode)]
    reads = status_reads(cycle_after(stop) - 8)
    return Case(name, about, integer, fraction, stop, check, writes=writes, reads=reads,
                ring=ring or {}, max_step=max_step)


def manual_writes(integer, fraction, mode):
    band = nearest_band(F_REF * (integer + fraction / 16))
    return [(10, ADDRESS["FRAC"], fraction), (11, ADDRESS["INT"], integer), (12, ADDRESS["BAND"], band),
            (13, ADDRESS["PUMP"], 8), (14, ADDRESS["MODE"], mode)]


def cases(vdd):
    step = 35e-12
    found = []

    # Cold start and calibration near 1.6, 2.4 and 3.2 GHz
    found.append(cold_case("cold_1609", 6, 7, "cold start and calibration at 1609.375 MHz"))
    found.append(cold_case("cold_2406", 9, 10, "cold start and calibration at 2406.25 MHz"))
    found.append(cold_case("cold_3203", 12, 13, "cold start and calibration at 3203.125 MHz"))

    # A ring held far below range cannot be calibrated
    found.append(cold_case("ring_below_range", 9, 10, "ring held below range, calibration fails at band 15",
                           ring={"f_low": 0.7e9, "f_high": 0.7e9 * F_HIGH / F_LOW},
                           check=failed_calibration_check(15), stop=29e-6))

    # Just beyond band 0: band 0 at the low tap 2 % above 1500 MHz, after the step's own slowing
    target = F_REF * 6
    bottom = target * 1.02 / (1 - warp(target, step)) / (1 - KVCO * 0.15 * 0.7)
    found.append(cold_case("beyond_band_0", 6, 0, "target 2 % below band 0, calibration fails at band 0",
                           ring={"f_low": bottom, "f_high": bottom * F_HIGH / F_LOW},
                           check=failed_calibration_check(0), stop=19e-6))

    # Just beyond band 15: band 15 at the high tap 2 % below 3234.375 MHz
    target = F_REF * (12 + 15 / 16)
    top = target * 0.98 / (1 + KVCO * 0.15 * 0.7)
    found.append(cold_case("beyond_band_15", 12, 15, "target 2 % above band 15, calibration fails at band 15",
                           ring={"f_high": top, "f_low": top * F_LOW / F_HIGH},
                           check=failed_calibration_check(15), stop=29e-6))

    # Trim at both ends of the code range
    found.append(cold_case("trim_code_15", 9, 10, "ring gain 0.38 per volt, trim at code 15",
                           ring={"kvco": 0.38}, check=trim_end_check(15)))
    found.append(cold_case("trim_code_0", 9, 10, "ring gain 0.88 per volt, trim at code 0",
                           ring={"kvco": 0.88}, check=trim_end_check(0)))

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

    # INT written while locked in auto mode: FRAC waits for it, lock clears, calibration repeats
    frac_write, int_write = 2250, 2260
    writes = manual_writes(9, 10, RUN) + [(2240, ADDRESS["MODE"], RUN | AUTO),
                                          (frac_write, ADDRESS["FRAC"], 3), (int_write, ADDRESS["INT"], 8)]
    stop = 43e-6
    found.append(Case("int_write", "INT written while locked in auto mode (9.625 to 8.1875)", 8, 3, stop,
                      int_write_check, writes=writes, reads=status_reads(cycle_after(stop) - 3, ("status",)),
                      data={"frac_write": frac_write, "int_write": int_write, "old": (9, 10)}))

    # Refused writes keep the old value
    sequence = [
        ("INT", 5, "int", 9), ("INT", 13, "int", 9), ("INT", 12, "int", 12), ("INT", 6, "int", 6),
        ("FRAC", 16, "frac", 10), ("FRAC", 15, "frac", 15),
        ("MODE", AUTO, "mode", AUTO), ("BAND", 3, "band", 8), ("PUMP", 3, "pump", 8),
        ("MODE", 0, "mode", 0), ("BAND", 3, "band", 3), ("BAND", 16, "band", 3), ("PUMP", 20, "pump", 8),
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/bustar_logic")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    if not (ROOT / "build/model/models.sp").is_file():
        sys.exit("logic: build/model/models.sp is missing; run make -C model")
    only = sys.argv[1:]
    selected = [case for case in cases(corner()["vdd"]) if not only or case.name in only]
    if only and len(selected) != len(only):
        sys.exit(f"logic: unknown case among {only}")

    failures = 0
    total_cpu = 0.0
    for case in selected:
        case_folder = folder / case.name
        case_folder.mkdir(exist_ok=True)
        deck = write_deck(case, case_folder, corner())
        print(f"logic: {case.name}: {case.about}", flush=True)
        before = os.times()
        try:
            run_ngspice(deck, timeout=1200)
        except MeasurementError as error:
            sys.exit(f"logic: {case.name}: simulation failed: {error}")
        after = os.times()
        cpu = (after.children_user + after.children_system - before.children_user - before.children_system) / 60
        total_cpu += cpu
        try:
            problems, facts = case.check(Run(case, case_folder))
        except MeasurementError as error:
            problems, facts = [f"measurement failed: {error}"], {}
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
            print(f"logic: {case.name}: {key} {value}", flush=True)
        verdict = "PASS" if not problems else "FAIL: " + "; ".join(problems)
        print(f"logic: {case.name}: {verdict} ({cpu:.2f} CPU min)", flush=True)
        failures += bool(problems)

    print(f"failures = {failures}")
    print(f"cases = {len(selected)}")
    print(f"cpu_min = {total_cpu:.2f}")


if __name__ == "__main__":
    main()
