"""Ring oscillator figures"""

import sys
from pathlib import Path

import numpy as np


from bustar.waves import MeasurementError, crossings, mean_frequency, read_wrdata, run_with_retry

LEAVES = ["ring_stage", "ring_tap", "ring_select", "ring_bias", "ring_gm", "ring_header", "inv",
          "div_tspc23", "tspc_aoi21", "tspc_nor2"]


def edges(wave, node, level, start=0.0):
    """Rising edges of one node after start."""
    if "time" not in wave or node not in wave:
        raise MeasurementError(f"waveform lacks time or {node}")
    times = crossings(wave["time"], wave[node], level, "rise")
    return times[times >= start]


def frequency(wave, node, level, start):
    """Mean frequency of one node from its rising edges after start."""
    return mean_frequency(edges(wave, node, level), start)


def overlap_pct(bottom, top):
    """Least overlap of adjacent bands as a share of the lower band's span."""
    bottom = np.asarray(bottom, dtype=float)
    top = np.asarray(top, dtype=float)
    if bottom.shape != top.shape or bottom.ndim != 1 or len(bottom) < 2:
        raise MeasurementError("band edges must be two equal lists of two or more")
    if not (np.all(np.isfinite(bottom)) and np.all(np.isfinite(top))):
        raise MeasurementError("band edge not finite")
    span = top[:-1] - bottom[:-1]
    if np.any(span <= 0):
        raise MeasurementError("a band does not rise with vctrl")
    return float(np.min((top[:-1] - bottom[1:]) / span * 100))


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2 or np.ptp(x) == 0:
        raise MeasurementError("slope needs two or more distinct points")
    return float(np.polyfit(x, y, 1)[0])


def tie_pp(times, start, stop):
    """Peak-to-peak time interval error of edges against a fitted ideal clock."""
    times = np.asarray(times, dtype=float)
    inside = times[(times >= start) & (times <= stop)]
    if len(inside) < 10:
        raise MeasurementError(f"only {len(inside)} edges for the time interval error")
    if np.any(np.diff(inside) <= 0):
        raise MeasurementError("edges out of order")
    count = np.arange(len(inside))

    # Fit the ideal clock, then remove any remaining linear drift
    error = inside - np.polyval(np.polyfit(count, inside, 1), count)
    error -= np.polyval(np.polyfit(count, error, 1), count)
    return float(np.ptp(error))


def restart_error(times, release, period, count=20):
    """Error of edge count after release against edge 1 plus count - 1 settled periods."""
    times = np.asarray(times, dtype=float)
    after = times[times > release]
    if not period > 0:
        raise MeasurementError("settled period must be positive")
    if len(after) < count:
        raise MeasurementError(f"only {len(after)} edges after the release, {count} needed")
    return float(after[count - 1] - after[0] - (count - 1) * period)


def share_pct(value, nominal):
    """A figure as a share of its nominal, in per cent."""
    if not (np.isfinite(value) and np.isfinite(nominal)) or value <= 0 or nominal <= 0:
        raise MeasurementError(f"share of {value!r} against {nominal!r} needs two positive figures")
    return float(value / nominal * 100)


def vctrl_for(target, vctrl, freq):
    """Control voltage that gives target, by interpolation along one band's tuning curve."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if len(vctrl) < 2 or np.any(np.diff(freq) <= 0) or np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("tuning curve must rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the band")
    return float(np.interp(target, freq, vctrl))


REF_PERIOD = 4e-9
# The deck's t = 0 sits 1.5 ns after a falling reference edge, as every settling run ends
REF_DELAY = 0.5e-9
# The bias filter settles in about 4 us from power-up at ss; the run goes on long enough to show its end
BIAS_RUN = 6e-6
# The switched-capacitor source nodes settle within a few reference cycles, but the p half's
# filtered supply has no DC current at the operating point and takes about 150 ns at ss
TUNE_RUN = 200e-9
# Nodes that hold the switched-capacitor state between decks
BIAS_NODES = {"v(nbias)": "xvco.nbias", "v(xbias.nraw)": "xvco.xbias.nraw"}
# The header's held sample has no DC solution in standby either, and the header gate's operating
# point with the switches frozen lies a few mV from its running value, which the ring then sees as a
# drift of its restart
TUNE_NODES = {"v(xgm.ns)": "xvco.xgm.ns", "v(xgm.ps)": "xvco.xgm.ps", "v(xgm.vddp)": "xvco.xgm.vddp",
              "v(xheader.g)": "xvco.xheader.g", "v(ptune)": "xvco.ptune"}
# The finer time step that a ring deck has needed in this process
FINER_STEP = []
# End state and settling time of each bias run in this process, by header, netlist, assembly and supply
SETTLED_BIAS = {}


def ref_source(vdd, name="ref"):
    """The 250 MHz reference as a pulse with 20 ps edges through 100 ohm."""
    width = REF_PERIOD / 2 - 20e-12
    return (f"vrefsource {name}source 0 pulse(0 {vdd} {REF_DELAY:.4g} 20p 20p {width:.4g} {REF_PERIOD:.4g})\n"
            f"rrefsource {name}source {name} 100")


def includes(header, netlist, assembly):
    lines = [f".include {header}", f".include {netlist}"]
    listed = Path(netlist).read_text()
    for leaf in LEAVES:
        if f"/{leaf}.sp" not in listed:
            lines.append(f".include {Path(assembly).parent / leaf}.sp")
    return lines


def settled(wave, nodes, start, stop):
    """Mean of each node over a window, keyed by its name inside the oscillator."""
    inside = (wave["time"] >= start) & (wave["time"] <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no samples between {start:g} s and {stop:g} s")
    values = {}
    for vector, node in nodes.items():
        if vector not in wave:
            raise MeasurementError(f"waveform lacks {vector}")
        values[node] = float(np.mean(wave[vector][inside]))
    return values


def settling_time(time, value, tolerance, tail=20e-9):
    """Time after which value stays within tolerance of its mean over the last tail seconds."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 3 or time.shape != value.shape or time[-1] - time[0] <= 2 * tail:
        raise MeasurementError("settling needs a run longer than twice its tail")
    final = np.mean(value[time >= time[-1] - tail])
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    if time[outside[-1]] >= time[-1] - 2 * tail:
        raise MeasurementError("the node had not settled by the end of the run")
    return float(time[outside[-1] + 1])


def settle_bias(folder, header, netlist, assembly, vdd, steps=("20p", "5p")):
    """Run the ring bias alone from power-up; return its end state and its settling time.

    The bias draws its current through a capacitor switched at the reference, so it has no DC
    solution of its own; every ring deck starts from the end state of this run. A second call with
    the same header, netlist, assembly, supply and steps in one process returns the first run's result.
    """
    key = (str(Path(header).resolve()), str(Path(netlist).resolve()), str(Path(assembly).resolve()), float(vdd),
           tuple(steps))
    if key in SETTLED_BIAS:
        state, settle = SETTLED_BIAS[key]
        print(f"ring bias at {vdd:g} V: end state of this run's earlier settling", file=sys.stderr, flush=True)
        return dict(state), settle
    deck = Path(folder) / "bias.sp"
    stop = np.ceil(BIAS_RUN / REF_PERIOD) * REF_PERIOD
    probes = " ".join(BIAS_NODES)

    def build(step):
        deck.write_text("\n".join([
            "* ring bias from power-up", *includes(header, netlist, assembly), "",
            f"vsupply vdd 0 pwl(0 0 1n {vdd})",
            ref_source(vdd),
            "xbias vdd 0 ref nbias ring_bias", "",
            "* The switches stall trap at the reference edges",
            ".option method=gear",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {stop:.6g} 0 {step}",
            f"wrdata bias.txt {probes}", "echo BUSTAR_DONE", ".endc", ".end", ""]))
        return deck

    run_with_retry(build, list(steps))
    wave = read_wrdata(Path(folder) / "bias.txt")
    state = settled(wave, BIAS_NODES, stop - 20e-9, stop)
    # 0.25 mV on the mirror gate in weak inversion is under 1 % of the header current
    settle = settling_time(wave["time"], wave["v(nbias)"], 0.25e-3)
    SETTLED_BIAS[key] = (dict(state), settle)
    return state, settle


def settle_tuning(folder, name, header, netlist, assembly, vdd, vctrl, bias, steps=("20p", "5p")):
    """Run bias, transconductor and header gate at one control voltage; return the source nodes."""
    deck = Path(folder) / f"{name}_tune.sp"
    waveform = f"{name}_tune.txt"
    probes = " ".join(TUNE_NODES)
    start = {node.replace("xvco.", ""): value for node, value in bias.items()}

    def build(step):
        deck.write_text("\n".join([
            f"* transconductor settling for {name}", *includes(header, netlist, assembly), "",
            f"vsupply vdd 0 {vdd}",
            ref_source(vdd),
            f"vctrlsource ctrlsource 0 {vctrl}",
            "rctrl ctrlsource vctrl 10k",
            "xbias vdd 0 ref nbias ring_bias",
            "xgm vdd 0 ref vctrl nbias ptune ring_gm",
            "* The header gate loads ptune. Its rail feeds a diode like the ring's former standby load,",
            "* which sits near the running rail at every corner, so that the header's sample starts there",
            "Nrail vr vr railswitch 0 nmos_lvt l=20n nfin=440",
            "Nrailswitch railswitch vdd 0 0 nmos_lvt l=20n nfin=400",
            "vrunb runb 0 0",
            "xheader vdd 0 ptune vr runb ring_header", "",
            ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in start.items()),
            ".option method=trap rshunt=1e9",
            ".control", "set wr_singlescale", "set wr_vecnames",
            f"tran {step} {TUNE_RUN:.6g} 0 {step}",
            f"wrdata {waveform} {probes}", "echo BUSTAR_DONE", ".endc", ".end", ""]))
        return deck

    run_with_retry(build, list(steps))
    wave = read_wrdata(Path(folder) / waveform)
    return settled(wave, TUNE_NODES, TUNE_RUN - 0.2e-9, TUNE_RUN)


def ring_deck(title, header, netlist, assembly, vdd, band, vctrl, waveform, step, stop, release,
              ripple=None, initial=None, lumped=False):
    """Deck for the ring at one band and control voltage, released from its stopped state.

    ripple is an optional supply ripple given as (amplitude, frequency), and initial the settled
    state of the bias and transconductor nodes, by their names inside the oscillator. lumped loads
    out_div with the clock gates of the divider's first cell instead of the running cell, puts a
    wire on each output net, and drives the band bits through 1 kohm instead of kit inverters.
    """
    supply = f"{vdd}" if ripple is None else f"sin({vdd} {ripple[0]} {ripple[1]})"
    if lumped:
        bits = "\n".join(f"vband{bit} bandsource{bit} 0 {vdd * ((band >> bit) & 1)}\n"
                         f"rband{bit} bandsource{bit} band{bit} 1k" for bit in range(4))
        divider = ["* Clock gates of the divider's first 2/3 cell, and the buffer's input",
                   "Ndivp divin out_div vddload vddload pmos_lvt l=20n nfin=8",
                   "Ndivn divin out_div 0 0 nmos_lvt l=20n nfin=12"]
        # A gate output with no capacitance of its own sends Newton off at a 2 ps step at ff, so
        # every net around the loads gets its wire
        wires = [f"cwire_{net} {net} 0 {{0.15f*wires}}" for net in ("out_div", "out_buf", "divin", "bufin")]
    else:
        bits = "\n".join(f"vband{bit} bandb{bit} 0 {vdd * (1 - ((band >> bit) & 1))}\n"
                         f"Nband{bit}p band{bit} bandb{bit} vddlogic vddlogic pmos_lvt l=20n nfin=2\n"
                         f"Nband{bit}n band{bit} bandb{bit} 0 0 nmos_lvt l=20n nfin=2" for bit in range(4))
        divider = ["* The divider's first 2/3 cell, running, and the buffer's input",
                   "xdivload vddload 0 out_div 0 0 0 vddload div_clock div_mod div_tspc23"]
        wires = []
    if not initial:
        raise MeasurementError(f"{title}: no settled bias state for the deck")
    lines = [f"* {title}", *includes(header, netlist, assembly), f".include {assembly}", "",
             "* Supplies",
             f"vsupply vdd 0 {supply}",
             f"vload vddload 0 {supply}",
             f"vlogic vddlogic 0 {vdd}", "",
             "* Reference, as from the reference clock tree",
             ref_source(vdd), "",
             "* Band bits through 1 kohm" if lumped else "* Band bits through kit inverters",
             bits, "",
             "* Control voltage through a resistor, as from the filter",
             f"vctrlsource ctrlsource 0 {vctrl}",
             "rctrl ctrlsource vctrl 10k", "",
             "* Run through a kit inverter",
             f"vrunsource runb 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)",
             "Nrunp run runb vddlogic vddlogic pmos_lvt l=20n nfin=4",
             "Nrunn run runb 0 0 nmos_lvt l=20n nfin=4", "",
             "xvco vdd 0 ref vctrl band0 band1 band2 band3 run out_div out_buf vco", "",
             *divider,
             "Nbufp bufin out_buf vddload vddload pmos_lvt l=20n nfin=4",
             "Nbufn bufin out_buf 0 0 nmos_lvt l=20n nfin=4", *wires, "",
             "* The switched-capacitor nodes start from their settled state. A 1 Gohm shunt",
             "* lets gmin stepping find the operating point, which keeps the .ic values.",
             ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in initial.items()),
             ".option method=trap rshunt=1e9",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {step} {stop}",
             f"wrdata {waveform} v(out_div) v(xvco.vr) i(vsupply) v(xvco.nbias)",
             "echo BUSTAR_DONE",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


def bias_drift(wave):
    """Largest move of the bias node from its starting value over one run."""
    if "v(xvco.nbias)" not in wave:
        raise MeasurementError("waveform lacks the bias node")
    node = np.asarray(wave["v(xvco.nbias)"], dtype=float)
    return float(np.max(np.abs(node - node[0])))


def step_time_constant(times, step, settle, before, after):
    """Time from a control step until the period-by-period frequency covers 63 % of its change.

    before and after are the windows (start, stop) in which the old and new frequencies are read.
    """
    times = np.asarray(times, dtype=float)
    if len(times) < 3 or np.any(np.diff(times) <= 0):
        raise MeasurementError("step response needs rising edges in order")
    start = mean_frequency(times, *before)
    final = mean_frequency(times, *after)
    if abs(final - start) < 1e-4 * start:
        raise MeasurementError("the control step did not move the frequency")
    middle = times[1:] - np.diff(times) / 2
    share = (1 / np.diff(times) - start) / (final - start)
    later = (middle > step) & (middle < settle)
    level = 1 - np.exp(-1)
    crossed = np.nonzero(later & (share >= level))[0]
    if len(crossed) == 0 or crossed[0] == 0:
        raise MeasurementError("the frequency never covered 63 % of its step")

    # Interpolate between the periods on either side of the crossing
    index = crossed[0]
    fraction = (level - share[index - 1]) / (share[index] - share[index - 1])
    instant = middle[index - 1] + fraction * (middle[index] - middle[index - 1])
    return float(max(instant, step) - step)


def simulate_ring(folder, name, header, netlist, assembly, vdd, band, vctrl, stop, bias, release=0.1e-9,
                  steps=("2p", "1p"), ripple=None, start_vctrl=None, lumped=False):
    """Run one ring deck from the settled bias and return its waveform.

    A stalled step runs once more at the finer step. start_vctrl is the control voltage at time zero
    where vctrl is a source description rather than a number, and lumped is passed to ring_deck.
    """
    deck = Path(folder) / f"{name}.sp"
    waveform = f"{name}.txt"
    initial = dict(bias)
    initial.update(settle_tuning(folder, name, header, netlist, assembly, vdd,
                                 vctrl if start_vctrl is None else start_vctrl, bias))

    def build(step):
        deck.write_text(ring_deck(name, header, netlist, assembly, vdd, band, vctrl, waveform, step, stop,
                                  release, ripple=ripple, initial=initial, lumped=lumped))
        return deck

    # Once a deck has needed the finer step, start every later deck there
    steps = list(steps)
    if FINER_STEP and FINER_STEP[-1] in steps:
        steps = steps[steps.index(FINER_STEP[-1]):]
    run_with_retry(build, steps)
    if f"tran {steps[-1]} " in deck.read_text() and len(steps) > 1:
        FINER_STEP.append(steps[-1])
    return read_wrdata(Path(folder) / waveform)
