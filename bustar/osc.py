"""Ring oscillator figures"""

import math
import sys
import threading
from contextlib import contextmanager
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


def whole_steps(stop, step):
    """stop rounded up to a whole number of steps, step given in ps as in RING_STEPS, or a list of them.

    ngspice stops with a time step too small where the last step of a ring run is a fraction of one,
    so a run that may step again finer ends on a whole number of every step in its list.
    """
    if not isinstance(step, str):
        picoseconds = [round(float(each[:-1]) * 1000) if each.endswith("p") else None for each in step]
        if not picoseconds or None in picoseconds or min(picoseconds) <= 0:
            raise MeasurementError(f"ring steps {step!r} must be in ps")
        step = f"{math.lcm(*picoseconds) / 1000:g}p"
    if not step.endswith("p"):
        raise MeasurementError(f"ring step {step!r} is not in ps")
    picoseconds = float(step[:-1])
    if not stop > 0 or not picoseconds > 0:
        raise MeasurementError(f"stop {stop!r} and step {step!r} must be positive")
    return np.ceil(round(stop / (picoseconds * 1e-12), 6)) * picoseconds * 1e-12


def nearest_band(middle, target):
    """Band whose mid-rail frequency is nearest target, where bands not measured hold NaN.

    The bands rise with their code, so the answer stands only where measured neighbours bracket
    the target, or the target lies beyond a measured end band.
    """
    middle = np.asarray(middle, dtype=float)
    measured = np.flatnonzero(np.isfinite(middle))
    if len(measured) == 0:
        raise MeasurementError("no band measured at mid-rail")
    if np.any(np.diff(middle[measured]) <= 0):
        raise MeasurementError("bands measured at mid-rail do not rise with their code")
    band = int(measured[np.argmin(np.abs(middle[measured] - target))])
    below = middle[band] <= target
    neighbour = band + 1 if below else band - 1
    if 0 <= neighbour < len(middle) and not np.isfinite(middle[neighbour]):
        raise MeasurementError(f"band {neighbour} beside band {band} is not measured at mid-rail")
    return band


def bend(low, high):
    """Ratio of the tuning gains below and above mid-rail, inverted where under 1."""
    if not (np.isfinite(low) and np.isfinite(high)) or low <= 0 or high <= 0:
        raise MeasurementError(f"tuning gains {low!r} and {high!r} must be positive")
    return float(max(low / high, high / low))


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
# A tuning point must be within 0.1 % of its frequency 40 ns after the release. After a release the
# rail relaxes with about 4.5 ns at tt, and the read allows twice that for what is left.
SETTLED_TOLERANCE = 1e-3
SLOWEST_SETTLING = 9e-9
SETTLED_PERIODS = 2
SHIFTS = 16
# The deck's t = 0 sits 1.5 ns after a falling reference edge, as every settling run ends
REF_DELAY = 0.5e-9
# The bias filter settles in about 4 us from power-up at ss; the run goes on long enough to show its end
BIAS_RUN = 6e-6
# The switched-capacitor source nodes settle within a few reference cycles, but the p half's
# filtered supply has no DC current at the operating point and takes about 150 ns at ss
TUNE_RUN = 200e-9
# Nodes that hold the bias's state between decks: the filtered mirror gate, the reference node under
# the switched capacitor, and the self-biased loop's mirror nodes. The loop's operating point with
# nraw held is a balance of the mirror's positive feedback, which the operating-point solution does
# not find, and its 16 pF on node a settles over hundreds of nanoseconds, so those nodes start settled
BIAS_NODES = {"v(nbias)": "xvco.nbias", "v(xbias.nraw)": "xvco.xbias.nraw", "v(xbias.a)": "xvco.xbias.a",
              "v(xbias.b)": "xvco.xbias.b", "v(xbias.d)": "xvco.xbias.d"}
# The header's held sample has no DC solution in standby either, and the header gate's operating
# point with the switches frozen lies a few mV from its running value, which the ring then sees as a
# drift of its restart
TUNE_NODES = {"v(xgm.ns)": "xvco.xgm.ns", "v(xgm.ps)": "xvco.xgm.ps", "v(xgm.vddp)": "xvco.xgm.vddp",
              "v(xheader.g)": "xvco.xheader.g", "v(ptune)": "xvco.ptune",
              "v(xgm.psum)": "xvco.xgm.psum"}
# A stepped run holds its first band until the rail has relaxed from the release, and each later
# band long enough to settle from the step and be read over two reference periods. A step that
# switches on a larger bank capacitor draws more charge from the rail, and the top bands' running
# rail sits a few millivolts higher, so those plateaus are longer.
FIRST_PLATEAU = 32e-9
BAND_PLATEAU = 13e-9
WIDE_PLATEAU = 16e-9
WIDEST_PLATEAU = 20e-9
TOP_BANDS = 12
BAND_EDGE = 20e-12
# A point that a stepped run cannot show settled runs again alone, from the release, this long
LONE_RUN = 36e-9
RING_STEPS = ("2p", "1p")
# Frequency reads of the tuning table step at 5 ps, with the divider's and buffer's input gates held
# as loads whose drains stay at their sources. Against 2 ps with those gates driving their own wires,
# the bands read 0.014 % (band 0) to 0.08 % (band 15) slow at tt for less than half the CPU, which the
# range, overlap and gain figures carry. A gate driving only a wire stops Newton at 5 ps. The decks
# that set up a transistor loop run keep the driven gates and 2 ps.
READ_STEPS = ("5p", "2p", "1p")
# The finer time step that a ring deck has needed in this process
FINER_STEP = []
_thread = threading.local()
# End state and settling time of each bias run in this process, by header, netlist, assembly and supply
SETTLED_BIAS = {}
# End state of each transconductor run in this process, by corner, bias and control voltage
SETTLED_TUNING = {}


def finer_steps():
    """The finer steps that this thread's ring decks start from."""
    return getattr(_thread, "finer", FINER_STEP)


@contextmanager
def own_finer_steps():
    """Give this thread a copy of the finer steps, so a worker's stalled deck moves no other worker's step.

    Yields the copy; the caller adds what it gained to FINER_STEP once the workers are done, in
    their order, so the steps of later decks do not depend on which worker finished first.
    """
    _thread.finer = list(FINER_STEP)
    try:
        yield _thread.finer
    finally:
        del _thread.finer


def settled_frequency(edges, start, stop, periods=SETTLED_PERIODS, tolerance=SETTLED_TOLERANCE,
                      slowest=SLOWEST_SETTLING):
    """Settled frequency of a tuning point from its rising edges between start and stop.

    The read spans whole reference periods that end a ring period before the last edge before stop.
    It is taken over whole reference periods because the reference's switched capacitors move the
    ring's edges at 250 MHz, and it is refused unless it has settled: the steepest change between reference
    period windows, spaced half a period apart, carried on for a relaxation as slow as slowest,
    must stay within tolerance of the figure.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasurementError("edges must be a list of finite times")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edges out of order")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start or periods < 2:
        raise MeasurementError(f"no read between {start!r} s and {stop!r} s over {periods!r} periods")
    inside = edges[(edges >= start) & (edges <= stop)]
    span = periods * REF_PERIOD
    period = float(np.median(np.diff(inside))) if len(inside) > 1 else np.inf
    if len(inside) < 4 or inside[-1] - inside[0] < span + 2 * period:
        raise MeasurementError(f"a read over {span * 1e9:.0f} ns needs a longer run than {start:g} s to {stop:g} s")

    # Count cycles at window ends half a reference period apart, back from a period before the last
    # edge. Interpolating between edges leaves an error that follows the reference's pattern on the
    # edges (up to 300 ppm a window at ff) and the alternate periods of a running divider cell, so
    # each count is averaged over ends spread across two ring periods.
    end = inside[-1] - period
    bounds = end - span + np.arange(2 * periods + 1) * REF_PERIOD / 2
    shifts = np.linspace(-period, period, SHIFTS, endpoint=False)
    index = np.arange(len(inside))
    count = np.mean([np.interp(bounds + shift, inside, index) for shift in shifts], axis=0)
    if count[2] - count[0] < 3:
        raise MeasurementError("under three cycles a reference period; the ring is not running")
    windows = (count[2:] - count[:-2]) / REF_PERIOD
    frequency = (count[-1] - count[0]) / span

    # Refuse a read that could still move by more than the tolerance
    rate = np.max(np.abs(np.diff(windows))) / (REF_PERIOD / 2)
    remaining = rate * slowest / frequency
    if remaining > tolerance:
        raise MeasurementError(f"not settled by {end * 1e9:.1f} ns: {frequency / 1e9:.5f} GHz could still move "
                               f"by {remaining * 100:.2f} %")
    return float(frequency)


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
    """Run bias, transconductor and header gate at one control voltage; return the source nodes.

    The state depends on the control voltage alone, so a second call for the same corner, bias and
    control voltage in one process returns the first run's result.
    """
    key = (str(Path(header).resolve()), str(Path(netlist).resolve()), str(Path(assembly).resolve()), float(vdd),
           str(vctrl), tuple(sorted(bias.items())), tuple(steps))
    if key in SETTLED_TUNING:
        return dict(SETTLED_TUNING[key])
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
    SETTLED_TUNING[key] = settled(wave, TUNE_NODES, TUNE_RUN - 0.2e-9, TUNE_RUN)
    return dict(SETTLED_TUNING[key])


def band_bit(vdd, schedule, bit):
    """Source for one band bit that follows a schedule of (time, band) pairs."""
    if len(schedule) == 1:
        return f"{vdd * ((schedule[0][1] >> bit) & 1)}"
    points = [(0.0, (schedule[0][1] >> bit) & 1)]
    for time, band in schedule[1:]:
        points += [(time, points[-1][1]), (time + BAND_EDGE, (band >> bit) & 1)]
    return "pwl(" + " ".join(f"{time:.12g} {vdd * level:g}" for time, level in points) + ")"


def ring_deck(title, header, netlist, assembly, vdd, band, vctrl, waveform, step, stop, release,
              ripple=None, initial=None, lumped=False, held=False):
    """Deck for the ring at one band and control voltage, released from its stopped state.

    band is a band or, with lumped, a list of (time, band) pairs from time zero that the band
    bits step through. ripple is an optional supply ripple given as (amplitude, frequency), and
    initial the settled state of the bias and transconductor nodes, by their names inside the
    oscillator. lumped loads out_div with the clock gates of the divider's first cell instead of
    the running cell, puts a wire on each output net, and drives the band bits through 1 kohm
    instead of kit inverters. held gives the lumped load gates a drain of their own each, which stays
    at its source, in place of an output that they drive.
    """
    supply = f"{vdd}" if ripple is None else f"sin({vdd} {ripple[0]} {ripple[1]})"
    schedule = [(0.0, band)] if isinstance(band, int) else list(band)
    if not schedule or schedule[0][0] != 0 or any(not 0 <= code <= 15 for _, code in schedule):
        raise MeasurementError(f"{title}: band schedule {schedule} must start at time zero with bands 0 to 15")
    if len(schedule) > 1 and not lumped:
        raise MeasurementError(f"{title}: only a lumped deck steps its band")
    band = schedule[0][1]
    if held and not lumped:
        raise MeasurementError(f"{title}: only a lumped deck holds its load gates")
    drains = dict(zip(("divp", "divn", "bufp", "bufn"), ("divp", "divn", "bufp", "bufn") if held else
                      ("divin", "divin", "bufin", "bufin")))
    if lumped:
        bits = "\n".join(f"vband{bit} bandsource{bit} 0 {band_bit(vdd, schedule, bit)}\n"
                         f"rband{bit} bandsource{bit} band{bit} 1k" for bit in range(4))
        divider = ["* Clock gates of the divider's first 2/3 cell, and the buffer's input",
                   f"Ndivp {drains['divp']} out_div vddload vddload pmos_lvt l=20n nfin=8",
                   f"Ndivn {drains['divn']} out_div 0 0 nmos_lvt l=20n nfin=12"]
        # A gate output with no capacitance of its own sends Newton off at a 2 ps step at ff, so
        # every net around the loads gets its wire
        wires = [f"cwire_{net} {net} 0 {{0.15f*wires}}"
                 for net in ("out_div", "out_buf", *dict.fromkeys(drains.values()))]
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
             f"Nbufp {drains['bufp']} out_buf vddload vddload pmos_lvt l=20n nfin=4",
             f"Nbufn {drains['bufn']} out_buf 0 0 nmos_lvt l=20n nfin=4", *wires, "",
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
                  steps=RING_STEPS, ripple=None, start_vctrl=None, lumped=False):
    """Run one ring deck from the settled bias and return its waveform.

    A stalled step runs once more at the finer step. start_vctrl is the control voltage at time zero
    where vctrl is a source description rather than a number, and lumped is passed to ring_deck.
    """
    initial = dict(bias)
    initial.update(settle_tuning(folder, name, header, netlist, assembly, vdd,
                                 vctrl if start_vctrl is None else start_vctrl, bias))
    return run_ring(folder, name, header, netlist, assembly, vdd, band, vctrl, stop, initial, release, steps,
                    ripple, lumped)


def run_ring(folder, name, header, netlist, assembly, vdd, band, vctrl, stop, initial, release=0.1e-9,
             steps=RING_STEPS, ripple=None, lumped=False, held=False):
    """Run one ring deck from a settled bias and transconductor state and return its waveform."""
    deck = Path(folder) / f"{name}.sp"
    waveform = f"{name}.txt"

    def build(step):
        deck.write_text(ring_deck(name, header, netlist, assembly, vdd, band, vctrl, waveform, step, stop,
                                  release, ripple=ripple, initial=initial, lumped=lumped, held=held))
        return deck

    # Once a deck has needed the finer step, start every later deck of its ladder there
    ladder = list(steps)
    finer = finer_steps()
    known = [step for step in finer if ladder_of(step) == ladder[0] and step_of(step) in ladder]
    steps = ladder[ladder.index(step_of(known[-1])):] if known else ladder
    run_with_retry(build, steps)
    text = deck.read_text()
    used = next(step for step in steps if f"tran {step} " in text)
    if used != ladder[0]:
        finer.append(used if ladder[0] == RING_STEPS[0] else f"{ladder[0]}:{used}")
    return read_wrdata(Path(folder) / waveform)


def ladder_of(remembered):
    """First step of the ladder on which a remembered finer step was reached.

    A step alone was reached from RING_STEPS, as the restart runs record it; the reads' ladder
    records its first step before a colon, so that a ring deck that needed 1 ps moves no read
    off 5 ps.
    """
    return remembered.split(":")[0] if ":" in remembered else RING_STEPS[0]


def step_of(remembered):
    """The finer step itself."""
    return remembered.split(":")[-1]


def band_plateau(previous, band):
    """Time a stepped run holds band after stepping from previous."""
    switched_on = band & ~previous
    if switched_on >> 3:
        return WIDEST_PLATEAU
    if switched_on >> 2 or band >= TOP_BANDS:
        return WIDE_PLATEAU
    return BAND_PLATEAU


def tuning_column(folder, name, header, netlist, assembly, vdd, vctrl, bands, initial, release=0.1e-9,
                  plateau=band_plateau, steps=RING_STEPS, held=False):
    """Settled frequency of each band at one control voltage, and the waveforms that gave them.

    One lumped run releases the ring at the first band and steps it through the others in the
    order given, because the rail's running voltage moves little from one band to the next.
    initial holds the settled bias and transconductor nodes at vctrl, and plateau(previous, band)
    gives the time each later band is held, steps the time steps from the first tried, and held the
    deck's load gates (ring_deck). A band that its plateau cannot show settled runs again alone from the
    release.
    """
    bands = list(bands)
    if not bands:
        raise MeasurementError(f"{name}: no band to tune")
    if len(set(bands)) != len(bands):
        raise MeasurementError(f"{name}: band listed twice in {bands}")
    starts = [release, release + FIRST_PLATEAU]
    for previous, band in zip(bands[:-1], bands[1:]):
        starts.append(starts[-1] + plateau(previous, band))
    stop = whole_steps(starts.pop(), steps)
    schedule = [(0.0, bands[0])] + list(zip(starts[1:], bands[1:]))
    wave = run_ring(folder, name, header, netlist, assembly, vdd, schedule, vctrl, f"{stop:.6g}", initial,
                    release, steps, lumped=True, held=held)
    waves = [wave]
    rising = edges(wave, "v(out_div)", vdd / 2)

    # Read each plateau, or run its band alone where it has not settled
    frequencies = {}
    for band, start, end in zip(bands, starts, starts[1:] + [stop]):
        try:
            frequencies[band] = settled_frequency(rising, start, end)
        except MeasurementError as error:
            print(f"{name}: band {band} {error}; running it alone", file=sys.stderr, flush=True)
            alone = run_ring(folder, f"{name}_b{band}", header, netlist, assembly, vdd, band, vctrl,
                             f"{whole_steps(release + LONE_RUN, steps):.6g}", initial, release, steps, lumped=True,
                             held=held)
            waves.append(alone)
            frequencies[band] = settled_frequency(edges(alone, "v(out_div)", vdd / 2), release, release + LONE_RUN)
    return frequencies, waves
