"""Behavioural loop deck with the control logic, and its shared checks"""

import math
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from bustar import logic
from bustar.waves import MeasurementError, read_wrdata, run_ngspice, side_by_side

ROOT = Path(__file__).resolve().parents[1]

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
PARK_CYCLES = 256
TRIM_TARGET = logic.TRIM_TARGET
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

# Pump, filter and ring, alike in both loops
ANALOG_BLOCKS = """Xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold vcp {cp}
Xladder vdd 0 force0 force1 vcp ladder_model
Xlf 0 vcp vctrl {lf}
Nvco vdd 0 ref vctrl band0 band1 band2 band3 run ring tap ringcard
.model ringcard vco_model {ring} step_edge={max_step:.3g}
Ctap tap 0 2f
"""

BRIDGED_LOOP = """* Loop with every block behavioural
Xpfd vdd 0 ref fdiv pfd_en up upb dn dnb {pfd}
""" + ANALOG_BLOCKS + """Xdiv vdd 0 ring n0 n1 n2 n3 carry restart fdiv {div}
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

"""

# The logic bench's loop passes digital nets between the behavioural blocks
# (model/digital_model.sp). A d_cosim core drops its earlier outputs when two of its inputs
# change at different times inside one analog step, so every net that can change a core's
# outputs (ring, ref, fdiv, restart, hold) is still sensed at an adc_bridge, whose events
# land on analog time points as they did before. One bridge senses them all, because each
# bridge instance costs time at every iteration.
DIGITAL_LOOP = """* Loop with every block behavioural
Xpfd dref dfdiv pfd_en up upb dn dnb up_late dn_late pfd_digital
""" + ANALOG_BLOCKS + """Xdiv dring n0 n1 n2 n3 carry drestart fdiv div_digital
Xsdm dfdiv f0 f1 f2 f3 drestart carry sdm_digital
Xlock dref up_late dn_late wide lockwin_digital tw={tw:.4g}

* Input loads of the blocks on the analog nets
Cring ring 0 0.3f
Cref ref 0 0.6f
Cfdiv fdiv 0 0.9f

* Sense the analog nets that the logic reads
Asense [ring ref fdiv restart hold] [dring dref dfdiv drestart dhold] sense
.model sense adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p

* The core's hold inverter in front of the detector enable
Ainvert dhold pfd_en invert
.model invert d_inverter rise_delay=10p fall_delay=10p

* Control logic
Xctrl dref reset_n reg_addr0 reg_addr1 reg_addr2
+ reg_wdata0 reg_wdata1 reg_wdata2 reg_wdata3 reg_wdata4 reg_wdata5 reg_wdata6 reg_wdata7
+ reg_we standby dfdiv wide reg_rdata0 reg_rdata1 reg_rdata2 reg_rdata3 reg_rdata4 reg_rdata5
+ reg_rdata6 reg_rdata7 lock band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
+ run restart n0 n1 n2 n3 f0 f1 f2 f3 ctrl_digital

"""

# Recorded nets that the digital loop senses outside the logic's own instance
DIGITAL_NODES = {"xctrl.dref": "dref", "xctrl.dfdiv": "dfdiv"}

DECK = """{title}
.param vdd={vdd} rscale={rscale} cscale={cscale} wires=1
.temp {temp}
.include {models}
{cards}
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

{loop}* Filter discharged, as at power-up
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
    # Limit of the transient's own step where it differs from the ring's step
    tran_step: float = None


class Run:
    """What a case's simulation recorded."""

    def __init__(self, case, folder, digital=False):
        self.case = case
        self.traces = logic.read_vcd(folder / "logic.vcd")
        # Keep the bridged deck's names for the nets that the digital loop senses elsewhere
        if digital:
            for name, node in DIGITAL_NODES.items():
                if node in self.traces:
                    self.traces[name] = self.traces.pop(node)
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
    command = f"tran 1n {case.stop:.6g} 0 {case.tran_step or case.max_step:.3g}"
    if not events:
        return command
    lines = [f"stop when time > {events[0][0]:.6g}", command]
    for index, (_, actions) in enumerate(events):
        lines += list(actions) + ["delete all"]
        if index + 1 < len(events):
            lines.append(f"stop when time > {events[index + 1][0]:.6g}")
        lines.append("resume")
    return "\n".join(lines)


# Behavioural blocks of the logic bench
BLOCKS = {"pfd": "pfd_model", "cp": "cp_model", "lf": "lf_model", "div": "div_model"}


def write_deck(case, folder, corner, fitted=None, title=None, digital=False):
    """Write a case's deck; fitted holds the cards, block names and ring parameters of a fitted loop.

    digital passes the logic's nets between the default blocks without bridges (DIGITAL_LOOP).
    """
    if fitted is None:
        ring = {"f_low": F_LOW, "f_high": F_HIGH, "kvco": KVCO}
        ring.update(case.ring)
        fitted = {"cards": "", "blocks": BLOCKS,
                  "ring": f"f_low={ring['f_low']:.6g} f_high={ring['f_high']:.6g} kvco={ring['kvco']:.6g}"}
    elif digital:
        raise ValueError("the digital loop takes the default blocks only")
    recorded = list(SIGNALS.values()) + sum(BUSES.values(), [])
    if digital:
        recorded = [DIGITAL_NODES.get(name, name) for name in recorded]
    with (folder / "stimulus.txt").open("w") as stream:
        for when, levels in register_stimulus(case):
            stream.write(f"{when:.6e} " + " ".join(f"{level}s" for level in levels) + "\n")
    loop = (DIGITAL_LOOP if digital else BRIDGED_LOOP).format(
        ring=fitted["ring"], max_step=case.max_step, tw=TW, **fitted["blocks"])
    deck = folder / f"{case.name}.sp"
    deck.write_text(DECK.format(
        title=title or f"BUSTAR logic bench: {case.name}", models=ROOT / "build/model/models.sp",
        cards=fitted["cards"], ref_delay=REF_DELAY, stimulus=" ".join(STIMULUS),
        stimulus_file=folder / "stimulus.txt", loop=loop, probes=" ".join(recorded),
        transient=transient(case), **corner))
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
    order = tuple(value for _, _, value in taps)
    kept = [count for band, count in trials if band == final]
    if kept and order not in logic.tap_orders(kept[-1], SEARCH_WINDOW, COUNT_SLACK):
        problems.append(f"outer taps forced in the order {list(order)} after a search count of {kept[-1]:.1f}")
    elif len(order) != 2:
        problems.append(f"outer taps forced in the order {list(order)}")
    low_count = counts.get(TAP_LOW)
    high_count = counts.get(TAP_HIGH)
    reached = None
    if low_count is not None and high_count is not None:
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
        parks = logic.park_taps(low_count, high_count, order[-1], TRIM_WINDOW, TRIM_SLACK)
        # A park at the last tap counted continues that tap's segment
        last_low, last_high, last_tap = taps[-1]
        if park and park[0][2] == TAP_OFF and last_tap in parks \
                and last_high - last_low > (SETTLE_CYCLES + TRIM_WINDOW + PARK_CYCLES / 2) * PERIOD:
            park = [(last_high - PARK_CYCLES * PERIOD, last_high, last_tap)] + park
        if len(park) < 2 or park[0][2] not in parks or park[1][2] != TAP_OFF:
            problems.append(f"the filter was not parked at tap {' or '.join(str(tap) for tap in sorted(parks))} "
                            f"after the trim")
            return problems, facts
        facts["park"] = park[0][2]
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
        # Calibration is done where the park ends and the ladder lets the filter go
        released = [low for low, _, value in run.segments("force", facts["trim_end"], case.stop) if value == TAP_OFF]
        if released:
            facts["calibration_us"] = (released[0] - start) * 1e6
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



def status_reads(start, labels=("status", "band", "pump", "int", "frac", "mode")):
    names = {"status": "STATUS", "band": "BAND", "pump": "PUMP", "int": "INT", "frac": "FRAC", "mode": "MODE"}
    return [(start + index, ADDRESS[names[label]], label) for index, label in enumerate(labels)]


def cold_case(name, integer, fraction, about, ring=None, check=cold_start_check, stop=35e-6, max_step=35e-12):
    mode = RUN | AUTO
    writes = [(10, ADDRESS["FRAC"], fraction), (11, ADDRESS["INT"], integer), (12, ADDRESS["MODE"], mode)]
    reads = status_reads(cycle_after(stop) - 8)
    return Case(name, about, integer, fraction, stop, check, writes=writes, reads=reads,
                ring=ring or {}, max_step=max_step)




# Calibration of the fitted loop

CALIBRATION_TARGETS = {1609.375e6: (6, 7), 2406.25e6: (9, 10), 3203.125e6: (12, 13)}
# Locked vctrl is the mean over this span at the end of the run
LOCKED_SPAN = 1e-6


def fitted_blocks(fit, max_step):
    """Deck settings for the fitted loop: cards, block names and the ring card pre-warped for the step."""
    from bustar.fit import block_parameters, model_cards, ring_parameters

    # The detector and divider are placed directly, so that the recorded nodes keep their names
    ring = "\n+ ".join(ring_parameters(fit, trap_step=max_step).splitlines())
    delays = block_parameters(fit)
    return {"cards": model_cards(fit), "ring": ring,
            "blocks": {"pfd": f"pfd_model {delays['pfd']}", "cp": "cp_fit", "lf": "lf_fit",
                       "div": f"div_model {delays['div']}"}}


def calibrate(fit, folder, targets=CALIBRATION_TARGETS, stop=35e-6, max_step=35e-12, failures=None):
    """Cold start in auto mode on the fitted loop at each target; band, code, locked vctrl and trim counts.

    A target whose calibration fails raises, or, where failures is a dict, is entered there with its
    reason and left out of the result.
    """
    folder = Path(folder)
    corner = {"vdd": fit.vdd, "temp": fit.temp, "rscale": fit.rscale, "cscale": fit.cscale}
    fitted = fitted_blocks(fit, max_step)

    # Run every target side by side, each in its own folder
    def target(item):
        frequency, (integer, fraction) = item
        name = f"cal_{frequency / 1e6:.0f}"
        case = cold_case(name, integer, fraction, f"calibration at {frequency / 1e6:.3f} MHz", stop=stop,
                         max_step=max_step)
        case_folder = folder / name
        case_folder.mkdir(parents=True, exist_ok=True)
        deck = write_deck(case, case_folder, corner, fitted, title=f"BUSTAR model calibration: {name}")
        print(f"calibration: {name}: running {deck}", flush=True)
        try:
            return calibration_point(case, case_folder, deck)
        except MeasurementError as error:
            if failures is None:
                raise
            print(f"calibration: {name}: {error}", flush=True)
            return error

    result = {}
    for frequency, point in zip(targets, side_by_side(target, list(targets.items()))):
        if isinstance(point, MeasurementError):
            failures[frequency] = str(point)
        else:
            result[frequency] = point
    return result


def calibration_point(case, folder, deck):
    """Run one calibration deck and read its band, code, locked vctrl and trim counts."""
    run_ngspice(deck, timeout=1800)
    run = Run(case, folder)
    problems, facts = cold_start_check(run)
    for problem in problems:
        print(f"calibration: {case.name}: {problem}", flush=True)
    counts = facts.get("counts", {})
    if facts.get("code") is None or TAP_LOW not in counts or TAP_HIGH not in counts:
        raise MeasurementError(f"{case.name}: calibration did not finish: {'; '.join(problems)}")
    if "cold_start_us" not in facts or "calibration_us" not in facts:
        raise MeasurementError(f"{case.name}: the loop did not lock after calibration")
    locked = run.time >= case.stop - LOCKED_SPAN
    return {
        "integer": case.integer, "fraction": case.fraction, "band": int(facts["band"]), "code": int(facts["code"]),
        "vctrl": float(np.mean(run.vctrl[locked])),
        "count_low": float(counts[TAP_LOW]), "count_high": float(counts[TAP_HIGH]),
        "cold_start_us": float(facts["cold_start_us"]), "calibration_us": float(facts["calibration_us"]),
        "problems": problems,
    }
