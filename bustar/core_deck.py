"""Transistor core decks from the standby operating point."""

import os
import re
from pathlib import Path

import numpy as np

from bustar import restart
from bustar.osc import FIRST_PLATEAU, ref_source, settle_bias, settle_tuning, settled_frequency
from bustar.waves import MeasurementError, crossings, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]

REF_FREQUENCY = 250e6
REF_PERIOD = 1 / REF_FREQUENCY
# Earliest standby exit after the standby operating point
RELEASE = 0.3e-9
# Phase of the reference source; the reference is low at time zero in every run, so that each run
# starts from the same operating point
REF_DELAY = 1e-9
# Edges move by under 5 ps over the 40 cycles against a 2 ps step; longer steps stop on the divider's stack nodes
MAX_STEP = 2.5e-12
# Pump bias nodes whose drift over the run is printed; the replica and dummy nodes follow vctrl
PUMP_BIAS = ["nbias", "pbias"]
BEHAVIOURAL = [name for name in os.environ.get("BUSTAR_MODEL_BLOCKS", "").split(",") if name]


def bits(value, prefix, count=4):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(count)}


def block(name):
    return f"{name}_model" if name in BEHAVIOURAL else name


def includes(header, netlist, folder):
    """Model, cells and assemblies, with any block swapped for its behavioural twin."""
    lines = [f".include {header}", f".include {netlist}"]
    for name in ["vco", "div", "sdm"]:
        lines.append(f".include {ROOT}/build/netlist/{name}.sp")
    core = (ROOT / "build/netlist/core.sp").read_text()
    if BEHAVIOURAL:
        lines.append(f".include {ROOT}/build/model/models.sp")
        for name in BEHAVIOURAL:
            core, swaps = re.subn(rf" {name}$", f" {name}_model", core, flags=re.M)
            if swaps != 1:
                raise MeasurementError(f"core has {swaps} instances of {name}")
    (folder / "core.sp").write_text(core)
    lines.append(f".include {folder / 'core.sp'}")
    return "\n".join(lines)


def driven_pwl(name, points, vdd):
    """One control edge sequence through an inverter; points are (time, level) of the output."""
    wave = " ".join(f"{time:.6g} {(1 - level) * vdd:.6g}" for time, level in points)
    return f"v{name}_src {name}_src 0 pwl({wave})\nx{name}_drive vdd 0 {name}_src {name} core_inv"


def static_bits(levels, vdd):
    """Static control bits through 1 kohm, as the control logic's register outputs would hold them."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name}_src {name}_src 0 {level * vdd}")
        lines.append(f"r{name}_src {name}_src {name} 1k")
    return "\n".join(lines)


def tile_load():
    return "cload1 clk_out 0 0.5p\nrload clk_out clk_far 50\ncload2 clk_far 0 0.5p"


# Kvco/f of the plan, for the first step of the control voltage search
KVCO_GUESS = 0.55
# Frequency error at which a search ends, and how far inside the rails a band must hold the target
LOCK_TOLERANCE = 20e-6
BAND_MARGIN = 0.15


def choose_band(oscillator, target, vdd):
    """Binary search on band at mid-rail, then keep the nearer neighbour.

    oscillator(band, vctrl) gives the ring's settled frequency.
    """
    low, high = 0, 15
    tried = {}

    def measure(band):
        if band not in tried:
            tried[band] = oscillator(band, vdd / 2)
            print(f"band {band}: {tried[band] / 1e9:.4f} GHz at vctrl {vdd / 2:.3f} V", flush=True)
        return tried[band]

    while low < high:
        middle = (low + high + 1) // 2
        if measure(middle) > target:
            high = middle - 1
        else:
            low = middle
    candidates = (low, min(low + 1, 15))
    band = min(candidates, key=lambda code: abs(measure(code) - target))
    return band, tried[band]


def lock_vctrl(oscillator, target, vdd, band, frequency):
    """Secant search for the control voltage that gives the target, from the band's mid-rail frequency.

    The first step assumes the plan's Kvco/f, so that the search usually ends in two more runs.
    """
    points = [(vdd / 2, frequency)]
    step = float(np.clip((target / frequency - 1) / KVCO_GUESS, -0.1, 0.1))
    vctrl = vdd / 2 + (step if abs(step) >= 0.005 else np.copysign(0.005, step))
    for _ in range(5):
        frequency = oscillator(band, vctrl)
        points.append((vctrl, frequency))
        print(f"vctrl {vctrl:.5f} V: {frequency / 1e9:.6f} GHz", flush=True)
        if abs(frequency / target - 1) < LOCK_TOLERANCE:
            return vctrl
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        if not 0.1 < vctrl < vdd - 0.1:
            raise MeasurementError(f"band {band} needs vctrl {vctrl:.3f} V")
    raise MeasurementError(f"control voltage search did not reach {LOCK_TOLERANCE * 1e6:.0f} ppm")


class BandMiss(MeasurementError):
    """The fitted band does not hold the target on the transistor ring."""


def fitted_band(fit, target, vdd):
    """Band whose fitted mid-rail frequency lies nearest the target, as the binary search picks it."""
    bands = [band for band, row in enumerate(fit.tuning) if np.all(np.isfinite(row))]
    if not bands:
        raise MeasurementError("the fitted table holds no band")
    return min(bands, key=lambda band: abs(fit.frequency(band, vdd / 2) - target))


def secant_from(oscillator, target, band, vctrl, slope, low, high, runs=5):
    """Secant search on one band from a first guess and slope, kept between low and high.

    Raises BandMiss where the band stays short of the target at low or high, or does not settle in runs.
    """
    points = []
    for _ in range(runs):
        frequency = oscillator(band, vctrl)
        points.append((vctrl, frequency))
        print(f"vctrl {vctrl:.5f} V: {frequency / 1e9:.6f} GHz", flush=True)
        if abs(frequency / target - 1) < LOCK_TOLERANCE:
            return vctrl
        if len(points) > 1:
            (v0, f0), (v1, f1) = points[-2], points[-1]
            slope = (f1 - f0) / (v1 - v0) if v1 != v0 else slope
        if not slope > 0:
            raise BandMiss(f"band {band} does not rise with vctrl near {vctrl:.4f} V")
        if (vctrl <= low and frequency > target) or (vctrl >= high and frequency < target):
            raise BandMiss(f"band {band} runs at {frequency / 1e9:.4f} GHz at {vctrl:.3f} V, short of the target")
        vctrl = float(np.clip(vctrl + (target - frequency) / slope, low, high))
    raise BandMiss(f"band {band} did not reach {LOCK_TOLERANCE * 1e6:.0f} ppm in {runs} runs")


def lock_point(oscillator, target, vdd, fit=None):
    """Band and control voltage at which the transistor ring runs at the target, to LOCK_TOLERANCE.

    With a fit, the search starts on the fitted band at its fitted locked vctrl and steps along the
    fitted slope, and the band must hold the target on the ring between BAND_MARGIN and vdd - BAND_MARGIN.
    Where it does not, or without a fit, the binary search on band and the secant search on vctrl run.
    oscillator(band, vctrl) gives the ring's settled frequency.
    """
    from bustar.agreement import locked_vctrl

    if fit is not None:
        band = fitted_band(fit, target, vdd)
        low, high = BAND_MARGIN, vdd - BAND_MARGIN
        try:
            start = float(np.clip(locked_vctrl(fit, band, target), low, high))
        except MeasurementError as miss:
            start = None
            print(f"fitted band {band}: {miss}; binary search on band", flush=True)
        if start is not None:
            slope = fit.kvco(band, start)
            print(f"fitted start: band {band}, vctrl {start:.5f} V, {slope / 1e9:.3f} GHz/V", flush=True)
            try:
                return band, secant_from(oscillator, target, band, start, slope, low, high)
            except BandMiss as miss:
                print(f"{miss}; binary search on band", flush=True)

    band, frequency = choose_band(oscillator, target, vdd)
    return band, lock_vctrl(oscillator, target, vdd, band, frequency)


def loop_deck(folder, header, netlist, vdd, settings, name, release, hold_fall, stop, ring_state=""):
    """The whole core from its standby operating point; hold_fall of None keeps the loop open.

    settings holds band, code, modulus, fraction and the preset vctrl. ring_state holds .ic lines
    for nodes of the oscillator (xvco), for a ring bias that has no DC solution of its own.
    """
    vctrl = settings["vctrl"]
    levels = (bits(settings["band"], "band") | bits(settings["code"], "code")
              | bits(settings["modulus"], "n") | bits(settings["fraction"], "f"))
    levels |= {"force0": 0, "force1": 0}
    hold = [(0, 1), (hold_fall, 1), (hold_fall + 20e-12, 0)] if hold_fall else [(0, 1), (1e-9, 1)]
    bias = " ".join(f"v(xcore.xcp.{node})" for node in PUMP_BIAS) if "cp" not in BEHAVIOURAL else ""
    probes = f"v(ref) v(fdiv) v(xcore.ring_div) v(xcore.vctrl) v(wide) i(vdd) i(vcore) {bias}"
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* loop from standby exit
{includes(header, netlist, folder)}

vdd vdd 0 {vdd}
* The core's own supply current, apart from the bench's drivers and loads
vcore vdd vdd_core 0
{static_bits(levels, vdd)}

* reference through two driver inverters
* A smooth source sets no breakpoints, which otherwise collapse the step where they meet edges
bref ref_src 0 v={vdd / 2}*(1+tanh(70*sin({2 * np.pi * REF_FREQUENCY}*(time-{REF_DELAY}))))
xrefa vdd 0 ref_src ref_mid core_inv
xrefb vdd 0 ref_mid ref core_inv

* standby exit
{driven_pwl("run", [(0, 0), (release, 0), (release + 20e-12, 1)], vdd)}
{driven_pwl("restart", [(0, 1), (release, 1), (release + 20e-12, 0)], vdd)}
{driven_pwl("hold", hold, vdd)}

xcore vdd_core 0 ref band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
+ run restart n0 n1 n2 n3 f0 f1 f2 f3 clk_out fdiv wide bustar_core
{tile_load()}

* input gates of the control logic
xfdiv_load vdd 0 fdiv fdiv_logic core_inv
xwide_load vdd 0 wide wide_logic core_inv
cfdiv_logic fdiv_logic 0 {{0.15f*wires}}
cwide_logic wide_logic 0 {{0.15f*wires}}

* The run starts from the standby operating point, with the held filter at its locked voltage.
* A 1 Gohm shunt on every node, under 0.4 nA, lets gmin stepping find that point. With a weaker
* shunt ngspice falls back to its transient operating point, which drops the .ic on the filter.
.ic v(xcore.vcp)={vctrl} v(xcore.vctrl)={vctrl} v(xcore.xlf.zero)={vctrl}
{ring_state.replace("v(xvco.", "v(xcore.xvco.")}
.option method=trap rshunt=1e9 klu
.tran 1p {stop:.6g} 0 {MAX_STEP}
.save {probes}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {probes}
echo BUSTAR_DONE
.endc
.end
""")
    run_ngspice(deck)
    wave = read_wrdata(folder / f"{name}.txt")
    if abs(wave["v(xcore.vctrl)"][0] - vctrl) > 1e-4:
        raise MeasurementError(f"{name}: the operating point put vctrl at {wave['v(xcore.vctrl)'][0]:.5f} V, "
                               f"not at its preset {vctrl:.5f} V")
    return wave


def first_edges(wave, vdd, release):
    """Latency from the release to the first divider edge, and the lag of the first reference edge."""
    fdiv = crossings(wave["time"], wave["v(fdiv)"], vdd / 2, "rise")
    ref = crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > release]
    if len(fdiv) == 0 or len(ref) == 0:
        raise MeasurementError("no divider or reference edge after release")
    return fdiv[0] - release, ref[0] - REF_DELAY


def placed_release(latency, ref_lag, start_error, cycles):
    """Release, hold release and stop that put the first divider edge start_error after a reference edge.

    A positive start_error has the divider edge late. The detector and pump are released on the
    falling reference edge before that pair, which must come after the release.
    """
    if latency - start_error < REF_PERIOD / 2 + 100e-12:
        raise MeasurementError("first divider edge too soon for a falling reference edge between")
    first_ref = REF_DELAY + ref_lag
    periods = np.ceil((RELEASE + latency - start_error - first_ref) / REF_PERIOD)
    pair = first_ref + periods * REF_PERIOD
    release = pair + start_error - latency
    return {"release": release, "hold_fall": pair - REF_PERIOD / 2, "pair": pair,
            "stop": pair + (cycles + 0.5) * REF_PERIOD}


# Each open-loop oscillator run lasts long enough for its rail to relax from the release
SEARCH_RELEASE = 0.5e-9
SEARCH_STOP = SEARCH_RELEASE + FIRST_PLATEAU
# Settled ring bias at each supply, shared by the oscillator runs
OSCILLATOR_BIAS = {}


# Running rail of the oscillator by supply, band and control voltage
RUNNING_RAIL = {}


def oscillator_state(folder, header, netlist, vdd, vctrl, band=None):
    """Settled bias and transconductor nodes of the transistor oscillator, as .ic values.

    With a band, the header's held sample starts at the ring's running rail at that band and control
    voltage, as a standby entered from lock leaves it; without one, at the settling run's rail.
    """
    if "vco" in BEHAVIOURAL:
        return ""
    assembly = ROOT / "build/netlist/vco.sp"
    if vdd not in OSCILLATOR_BIAS:
        OSCILLATOR_BIAS[vdd] = settle_bias(folder, header, netlist, assembly, vdd)[0]
    state = dict(OSCILLATOR_BIAS[vdd])
    state.update(settle_tuning(folder, f"osc_{vctrl:.5f}", header, netlist, assembly, vdd, vctrl, state))

    # Run the ring alone until its rail settles, and hold the sample there
    if band is not None:
        key = (vdd, band, vctrl)
        if key not in RUNNING_RAIL:
            wave = restart.ring_run(folder, f"rail_b{band}_{vctrl:.5f}", header, netlist, assembly, vdd, band,
                                    vctrl, restart.RUN, 0.1e-9, state)
            RUNNING_RAIL[key] = restart.running_state(wave, vdd, *restart.SETTLED_WINDOW)["rail"]
            print(f"running rail at band {band}, vctrl {vctrl:.5f} V: {RUNNING_RAIL[key]:.5f} V", flush=True)
        state[restart.SAMPLE] = RUNNING_RAIL[key]
    return ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items())


def oscillator_deck(folder, header, netlist, vdd, band, vctrl):
    """Open-loop oscillator, loaded by the divider's input gates and the buffer, for band and vctrl choice."""
    levels = bits(band, "band")
    initial = oscillator_state(folder, header, netlist, vdd, vctrl)
    deck = folder / f"osc_b{band}_{vctrl:.5f}.sp"
    deck.write_text(f"""* oscillator at band {band}
{includes(header, netlist, folder)}
vdd vdd 0 {vdd}
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 10k
cctrl vctrl 0 1p
{static_bits(levels, vdd)}
{driven_pwl("run", [(0, 0), (SEARCH_RELEASE, 0), (SEARCH_RELEASE + 20e-12, 1)], vdd)}
{ref_source(vdd)}
xvco vdd 0 ref vctrl band0 band1 band2 band3 run ring_div ring_buf {block('vco')}
* The clock gates of the divider's first cell stand in for the divider itself to keep this run short
Nloadp loadp ring_div vdd vdd pmos_lvt l=20n nfin=8
Nloadn loadn ring_div 0 0 nmos_lvt l=20n nfin=12
xbuf vdd 0 ring_buf clk_out {block('buf')}
{tile_load()}
* The ring's switched-capacitor bias starts settled; a 1 Gohm shunt keeps the .ic through gmin stepping
{initial}
.option method=trap rshunt=1e9
.tran 1p {SEARCH_STOP:.6g} 0 {MAX_STEP}
.save v(ring_div)
.control
set wr_singlescale
set wr_vecnames
run
wrdata {deck.with_suffix('.txt').name} v(ring_div)
echo BUSTAR_DONE
.endc
.end
""")
    run_ngspice(deck)
    wave = read_wrdata(deck.with_suffix(".txt"))
    edges = crossings(wave["time"], wave["v(ring_div)"], vdd / 2, "rise")
    return settled_frequency(edges, SEARCH_RELEASE, SEARCH_STOP)
