"""Ring restart from a held standby rail"""

import sys
from pathlib import Path

import numpy as np

from bustar import osc
from bustar.waves import MeasurementError, mean_frequency, read_wrdata, run_ngspice, run_with_retry

# The held sample of the rail inside the oscillator, and its capacitor before cscale (C3 of ring_header)
SAMPLE = "xvco.xheader.g"
HOLD_CAPACITANCE = 2e-12
STANDBY = 10e-6
# The running run lasts long enough for the rail and the header gate to settle from the default sample
RUN = 40e-9
SETTLED_WINDOW = (24e-9, 40e-9)
RELEASE = 1e-9
RESTART_RUN = 16e-9


def window_mean(wave, node, start, stop):
    """Mean of one waveform over a window, weighted by time."""
    if "time" not in wave or node not in wave:
        raise MeasurementError(f"waveform lacks time or {node}")
    time = np.asarray(wave["time"], dtype=float)
    value = np.asarray(wave[node], dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"no samples of {node} between {start:g} s and {stop:g} s")
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def running_state(wave, vdd, start, stop):
    """Rail, period and supply current of a running ring over a settled window."""
    rising = osc.edges(wave, "v(out_div)", vdd / 2)
    period = 1 / mean_frequency(rising, start, stop)
    rail = window_mean(wave, "v(xvco.vr)", start, stop)
    current = -window_mean(wave, "i(vsupply)", start, stop)
    if not 0 < rail < vdd:
        raise MeasurementError(f"running rail of {rail:.4f} V lies outside the supply")
    if current <= 0:
        raise MeasurementError("the running ring draws no supply current")
    return {"rail": rail, "period": period, "current": current}


def standby_current(wave, release):
    """Supply current of the stopped ring before its release."""
    if "time" not in wave or "i(vsupply)" not in wave:
        raise MeasurementError("waveform lacks time or i(vsupply)")
    before = np.asarray(wave["time"]) < release
    if np.count_nonzero(before) < 2:
        raise MeasurementError("no samples before the release")
    current = -float(np.mean(np.asarray(wave["i(vsupply)"])[before]))
    if current <= 0:
        raise MeasurementError("the stopped ring draws no supply current")
    return current


def droop(current, capacitance, duration=STANDBY):
    """Move of the held sample over a standby, from the net current into its node.

    A positive current flows into the hold node and raises the sample.
    """
    if not (np.isfinite(current) and np.isfinite(capacitance)) or capacitance <= 0 or duration <= 0:
        raise MeasurementError(f"droop of {current!r} A on {capacitance!r} F needs a positive capacitance")
    return float(current * duration / capacitance)


def ring_run(folder, name, header, netlist, assembly, vdd, band, vctrl, stop, release, initial):
    """One ring deck from its standby operating point, at 2 ps and at 1 ps if that stalls."""
    deck = Path(folder) / f"{name}.sp"
    waveform = f"{name}.txt"

    def build(step):
        deck.write_text(osc.ring_deck(name, header, netlist, assembly, vdd, band, vctrl, waveform, step,
                                      f"{stop:.4e}", release, initial=initial))
        return deck

    # Start at 1 ps where an earlier ring deck of this process has needed it
    steps = ["1p"] if "1p" in osc.FINER_STEP else ["2p", "1p"]
    run_with_retry(build, steps)
    if steps[0] == "2p" and "tran 1p " in deck.read_text():
        osc.FINER_STEP.append("1p")
    return read_wrdata(Path(folder) / waveform)


def hold_leakage(folder, name, header, netlist, assembly, vdd, vctrl, initial, sample):
    """Net current into the hold node in standby, with the node forced at the sample."""
    deck = Path(folder) / f"{name}_leak.sp"
    waveform = f"{name}_leak.txt"
    state = {node: value for node, value in initial.items() if node != SAMPLE}
    deck.write_text("\n".join([
        f"* hold node leakage for {name}", *osc.includes(header, netlist, assembly), f".include {assembly}", "",
        f"vsupply vdd 0 {vdd}",
        osc.ref_source(vdd),
        f"vctrlsource vctrl 0 {vctrl}",
        "vrun run 0 0",
        "xvco vdd 0 ref vctrl 0 0 0 0 run out_div out_buf vco",
        "cdiv out_div 0 1f",
        "cbuf out_buf 0 1f",
        f"vhold {SAMPLE} 0 {sample:.6g}", "",
        "* Switched-capacitor nodes at their settled state; no shunt, so every leak counts",
        ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items()),
        ".control", "set wr_singlescale", "set wr_vecnames",
        "tran 1p 2p",
        f"wrdata {waveform} i(vhold) v(xvco.vr)", "echo BUSTAR_DONE", ".endc", ".end", ""]))
    run_ngspice(deck)
    wave = read_wrdata(Path(folder) / waveform)
    return float(wave["i(vhold)"][0]), float(wave["v(xvco.vr)"][0])


def restart(folder, header, netlist, assembly, vdd, band, vctrl, bias, cscale):
    """Restart error after a standby whose held sample is the running rail less its droop.

    A running run gives the settled rail and period. The hold node's leakage in standby, forced at
    that rail, gives the droop over the standby, and the restart deck starts from the stopped ring
    with the sample at the rail plus that droop.
    """
    initial = dict(bias)
    initial.update(osc.settle_tuning(folder, "restart", header, netlist, assembly, vdd, vctrl, bias))

    # Run the ring until its rail settles
    running = ring_run(folder, "running", header, netlist, assembly, vdd, band, vctrl, RUN, 0.1e-9, initial)
    state = running_state(running, vdd, *SETTLED_WINDOW)
    print(f"running rail {state['rail']:.5f} V, period {state['period'] * 1e12:.2f} ps, "
          f"{state['current'] * 1e3:.3f} mA", file=sys.stderr, flush=True)

    # Droop of the held sample over the standby
    leak, held = hold_leakage(folder, "restart", header, netlist, assembly, vdd, vctrl, initial, state["rail"])
    shift = droop(leak, HOLD_CAPACITANCE * cscale)
    print(f"hold node current {leak * 1e12:.3f} pA, {shift * 1e3:+.4f} mV over {STANDBY * 1e6:g} us, "
          f"rail held at {held:.5f} V", file=sys.stderr, flush=True)

    # Restart from the held sample
    initial[SAMPLE] = state["rail"] + shift
    wave = ring_run(folder, "restart", header, netlist, assembly, vdd, band, vctrl, RELEASE + RESTART_RUN,
                    RELEASE, initial)
    rising = osc.edges(wave, "v(out_div)", vdd / 2)
    error = osc.restart_error(rising, RELEASE, state["period"])
    rail = window_mean(wave, "v(xvco.vr)", 0, RELEASE * 0.9)
    return {"error": error, "rail": state["rail"], "standby_rail": rail, "droop": shift, "leak": leak,
            "period": state["period"], "running_current": state["current"],
            "standby_current": standby_current(wave, RELEASE)}
