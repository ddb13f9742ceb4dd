"""Ring oscillator figures"""

from pathlib import Path

import numpy as np


from bustar.waves import MeasurementError, crossings, mean_frequency, read_wrdata, run_with_retry

LEAVES = ["ring_stage", "ring_tap", "ring_select", "ring_bias", "ring_gm", "ring_header"]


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


def vctrl_for(target, vctrl, freq):
    """Control voltage that gives target, by interpolation along one band's tuning curve."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if len(vctrl) < 2 or np.any(np.diff(freq) <= 0) or np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("tuning curve must rise with vctrl")
    if not freq[0] <= target <= freq[-1]:
        raise MeasurementError(f"{target:g} Hz lies outside the band")
    return float(np.interp(target, freq, vctrl))


def ring_deck(title, header, netlist, assembly, vdd, band, vctrl, waveform, step, stop, release,
              ripple=None):
    """Deck for the ring at one band and control voltage, released from its stopped state.

    ripple is an optional supply ripple given as (amplitude, frequency).
    """
    supply = f"{vdd}" if ripple is None else f"sin({vdd} {ripple[0]} {ripple[1]})"
    bits = "\n".join(f"vband{bit} bandb{bit} 0 {vdd * (1 - ((band >> bit) & 1))}\n"
                     f"Nband{bit}p band{bit} bandb{bit} vddlogic vddlogic pmos_lvt l=20n nfin=2\n"
                     f"Nband{bit}n band{bit} bandb{bit} 0 0 nmos_lvt l=20n nfin=2" for bit in range(4))
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    listed = Path(netlist).read_text()
    for leaf in LEAVES:
        if f"/{leaf}.sp" not in listed:
            lines.append(f".include {Path(assembly).parent / leaf}.sp")
    lines += [f".include {assembly}", "",
             "* Supplies",
             f"vsupply vdd 0 {supply}",
             f"vload vddload 0 {supply}",
             f"vlogic vddlogic 0 {vdd}", "",
             "* Band bits through kit inverters",
             bits, "",
             "* Control voltage through a resistor, as from the filter",
             f"vctrlsource ctrlsource 0 {vctrl}",
             "rctrl ctrlsource vctrl 10k", "",
             "* Run through a kit inverter",
             f"vrunsource runb 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)",
             "Nrunp run runb vddlogic vddlogic pmos_lvt l=20n nfin=4",
             "Nrunn run runb 0 0 nmos_lvt l=20n nfin=4", "",
             "xvco vdd 0 vctrl band0 band1 band2 band3 run out_div out_buf vco", "",
             "* Divider and buffer inputs",
             "Ndivp divin out_div vddload vddload pmos_lvt l=20n nfin=4",
             "Ndivn divin out_div 0 0 nmos_lvt l=20n nfin=4",
             "Nbufp bufin out_buf vddload vddload pmos_lvt l=20n nfin=4",
             "Nbufn bufin out_buf 0 0 nmos_lvt l=20n nfin=4", "",
             ".option method=trap",
             ".control",
             "set wr_singlescale",
             "set wr_vecnames",
             f"tran {step} {stop}",
             f"wrdata {waveform} v(out_div) v(xvco.vr) i(vsupply)",
             "echo BUSTAR_DONE",
             ".endc",
             ".end",
             ""]
    return "\n".join(lines)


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


def simulate_ring(folder, name, header, netlist, assembly, vdd, band, vctrl, stop, release=0.1e-9,
                  steps=("2p", "1p")):
    """Run one ring deck and return its waveform, running a stalled step once more at the finer step."""
    deck = Path(folder) / f"{name}.sp"
    waveform = f"{name}.txt"

    def build(step):
        deck.write_text(ring_deck(name, header, netlist, assembly, vdd, band, vctrl, waveform, step, stop,
                                  release))
        return deck

    run_with_retry(build, list(steps))
    return read_wrdata(Path(folder) / waveform)
