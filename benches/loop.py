#!/usr/bin/env python3
"""Transistor loop run from standby exit."""

import os
import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from bustar import loop
from bustar.waves import (MeasurementError, bench_environment, cpu_minutes, crossings, mean_frequency,
                          read_wrdata, run_ngspice)

REF_FREQUENCY = 250e6
REF_PERIOD = 1 / REF_FREQUENCY
MODULUS, FRACTION = 9, 10
TARGET = REF_FREQUENCY * (MODULUS + FRACTION / 16)
CODE = 8
START_ERROR = 200e-12
CYCLES = 40
# Earliest standby exit after the standby operating point
RELEASE = 0.3e-9
# Phase of the reference source; the reference is low at time zero in every run, so that each run
# starts from the same operating point
REF_DELAY = 1e-9
# The ring's rail settles for about 10 ns after a restart; the open run measures its drift until here
DRIFT_RUN = 20e-9
# Edges move by under 5 ps over the 40 cycles against a 2 ps step; longer steps stop on the divider's stack nodes
MAX_STEP = 2.5e-12
# Settled frequency of the open-loop oscillator runs, after the rail's restart transient
SEARCH_WINDOW = (12e-9, 18e-9)
# Pump bias nodes whose drift over the run is printed; the replica and dummy nodes follow vctrl
PUMP_BIAS = ["nbias", "pbias"]
BEHAVIOURAL = [name for name in os.environ.get("BUSTAR_MODEL_BLOCKS", "").split(",") if name]


def bits(value, prefix, count=4):
    return {f"{prefix}{index}": (value >> index) & 1 for index in range(count)}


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


def oscillator_deck(folder, header, netlist, vdd, band, vctrl):
    """Open-loop oscillator, loaded by the divider's input gates and the buffer, for band and vctrl choice."""
    levels = bits(band, "band")
    deck = folder / f"osc_b{band}_{vctrl:.5f}.sp"
    deck.write_text(f"""* oscillator at band {band}
{includes(header, netlist, folder)}
vdd vdd 0 {vdd}
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 10k
cctrl vctrl 0 1p
{static_bits(levels, vdd)}
{driven_pwl("run", [(0, 0), (0.5e-9, 0), (0.52e-9, 1)], vdd)}
xvco vdd 0 vctrl band0 band1 band2 band3 run ring_div ring_buf {block('vco')}
* The clock gates of the divider's first cell stand in for the divider itself to keep this run short
Nloadp loadp ring_div vdd vdd pmos_lvt l=20n nfin=8
Nloadn loadn ring_div 0 0 nmos_lvt l=20n nfin=12
xbuf vdd 0 ring_buf clk_out {block('buf')}
{tile_load()}
.option method=trap rshunt=1e11
.tran 1p {SEARCH_WINDOW[1]:.4g} 0 {MAX_STEP}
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
    return mean_frequency(edges, *SEARCH_WINDOW)


def block(name):
    return f"{name}_model" if name in BEHAVIOURAL else name


def tile_load():
    return "cload1 clk_out 0 0.5p\nrload clk_out clk_far 50\ncload2 clk_far 0 0.5p"


def choose_band(folder, header, netlist, vdd):
    """Binary search on band at mid-rail, then keep the nearer neighbour."""
    low, high = 0, 15
    tried = {}

    def measure(band):
        if band not in tried:
            tried[band] = oscillator_deck(folder, header, netlist, vdd, band, vdd / 2)
            print(f"band {band}: {tried[band] / 1e9:.4f} GHz at vctrl {vdd / 2:.3f} V", flush=True)
        return tried[band]

    while low < high:
        middle = (low + high + 1) // 2
        if measure(middle) > TARGET:
            high = middle - 1
        else:
            low = middle
    candidates = (low, min(low + 1, 15))
    band = min(candidates, key=lambda code: abs(measure(code) - TARGET))
    return band, tried[band]


def lock_vctrl(folder, header, netlist, vdd, band, frequency):
    """Secant search for the control voltage that gives the target."""
    points = [(vdd / 2, frequency)]
    vctrl = vdd / 2 + 0.03
    for _ in range(5):
        frequency = oscillator_deck(folder, header, netlist, vdd, band, vctrl)
        points.append((vctrl, frequency))
        print(f"vctrl {vctrl:.5f} V: {frequency / 1e9:.6f} GHz", flush=True)
        if abs(frequency / TARGET - 1) < 20e-6:
            return vctrl
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not 0.1 < vctrl < vdd - 0.1:
            raise MeasurementError(f"band {band} needs vctrl {vctrl:.3f} V")
    raise MeasurementError("control voltage search did not reach 20 ppm")


def static_bits(levels, vdd):
    """Static control bits through 1 kohm, as the control logic's register outputs would hold them."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name}_src {name}_src 0 {level * vdd}")
        lines.append(f"r{name}_src {name}_src {name} 1k")
    return "\n".join(lines)


def loop_deck(folder, header, netlist, vdd, band, vctrl, name, release, hold_fall, stop):
    """The whole core from its standby operating point; hold_fall of None keeps the loop open."""
    levels = bits(band, "band") | bits(CODE, "code") | bits(MODULUS, "n") | bits(FRACTION, "f")
    levels |= {"force0": 0, "force1": 0}
    hold = [(0, 1), (hold_fall, 1), (hold_fall + 20e-12, 0)] if hold_fall else [(0, 1), (1e-9, 1)]
    bias = " ".join(f"v(xcore.xcp.{node})" for node in PUMP_BIAS) if "cp" not in BEHAVIOURAL else ""
    probes = f"v(ref) v(fdiv) v(xcore.ring_div) v(xcore.vctrl) v(wide) i(vdd) {bias}"
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* loop from standby exit
{includes(header, netlist, folder)}

vdd vdd 0 {vdd}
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

xcore vdd 0 ref band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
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


def main():
    env = bench_environment("loop")
    folder, header, netlist, vdd = env["dir"], env["header"], env["netlist"], env["vdd"]
    started = time.time()

    # Pick band and control voltage as calibration would
    band, frequency = choose_band(folder, header, netlist, vdd)
    vctrl = lock_vctrl(folder, header, netlist, vdd, band, frequency)
    print(f"band {band}, vctrl {vctrl:.5f} V", flush=True)

    # Measure the latency to the first divider edge and the ring's own drift, loop open
    wave = loop_deck(folder, header, netlist, vdd, band, vctrl, "open", RELEASE, None, RELEASE + DRIFT_RUN)
    fdiv = crossings(wave["time"], wave["v(fdiv)"], vdd / 2, "rise")
    ref = crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    vco = crossings(wave["time"], wave["v(xcore.ring_div)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > RELEASE]
    if len(fdiv) == 0 or len(ref) == 0:
        raise MeasurementError("no divider or reference edge after release")
    latency = fdiv[0] - RELEASE
    ref_lag = ref[0] - REF_DELAY
    drift_times, drift = loop.ring_drift(vco, RELEASE, RELEASE + DRIFT_RUN / 2)
    print(f"first divider edge {latency * 1e12:.1f} ps after release", flush=True)
    print(f"ring_drift_ps = {(drift[-1] - np.interp(fdiv[0], drift_times, drift)) * 1e12:.2f}")
    if latency - START_ERROR < REF_PERIOD / 2 + 100e-12:
        raise MeasurementError("first divider edge too soon for a falling reference edge between")

    # Release so that a reference edge leads the first divider edge by 200 ps
    first_ref = REF_DELAY + ref_lag
    periods = np.ceil((RELEASE + latency - START_ERROR - first_ref) / REF_PERIOD)
    pair = first_ref + periods * REF_PERIOD
    release = pair + START_ERROR - latency
    hold_fall = pair - REF_PERIOD / 2
    stop = pair + (CYCLES + 0.5) * REF_PERIOD
    wave = loop_deck(folder, header, netlist, vdd, band, vctrl, "loop", release, hold_fall, stop)
    figures(wave, vdd, folder, release, drift_times + release - RELEASE, drift)
    print(f"cpu_min = {cpu_minutes():.2f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")


def figures(wave, vdd, folder, release, drift_times, drift):
    time_axis = wave["time"]
    ref = crossings(time_axis, wave["v(ref)"], vdd / 2, "rise")
    fdiv = crossings(time_axis, wave["v(fdiv)"], vdd / 2, "rise")
    vco = crossings(time_axis, wave["v(xcore.ring_div)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > release][:CYCLES + 1]
    if len(fdiv) < CYCLES + 1:
        raise MeasurementError(f"{len(fdiv)} divider edges, {CYCLES + 1} needed")
    counts = loop.cycle_counts(vco, fdiv)
    errors = loop.phase_errors(ref, fdiv, REF_PERIOD)
    residual = loop.phase_residual(errors, counts, MODULUS, FRACTION, REF_FREQUENCY)
    steady = loop.drift_removed(residual, fdiv, drift_times, drift)
    np.savetxt(folder / "phase.csv", np.column_stack([fdiv[:len(residual)], residual, steady]),
               delimiter=",", header="fdiv_edge_s,residual_s,drift_removed_s", comments="")
    power = loop.average_power(time_axis, wave["i(vdd)"], vdd, fdiv[-17], fdiv[-1])
    print(f"divider cycle counts: {' '.join(str(count) for count in counts)}")
    print(f"count_errors = {loop.window_errors(counts, MODULUS, FRACTION)}")
    print(f"correction_ps = {loop.correction(residual) * 1e12:.2f}")
    print(f"correction_less_drift_ps = {loop.correction(steady) * 1e12:.2f}")
    print(f"start_error_ps = {residual[0] * 1e12:.2f}")
    print(f"end_error_ps = {residual[-8:].mean() * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    nodes = [name for name in wave if name.startswith("v(xcore.xcp.")]
    if nodes:
        shift = max(loop.settled_drift(time_axis, wave[name], REF_PERIOD) for name in nodes)
        print(f"pump_bias_drift_mv = {shift * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
