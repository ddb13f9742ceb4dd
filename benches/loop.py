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
from bustar.waves import MeasurementError, crossings, mean_frequency, read_wrdata, run_ngspice

REF_FREQUENCY = 250e6
REF_PERIOD = 1 / REF_FREQUENCY
MODULUS, FRACTION = 9, 10
TARGET = REF_FREQUENCY * (MODULUS + FRACTION / 16)
CODE = 8
START_ERROR = 200e-12
CYCLES = 40
STANDBY = 3e-9
BEHAVIOURAL = [name for name in os.environ.get("BUSTAR_MODEL_BLOCKS", "").split(",") if name]


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))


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


def static_sources(levels, vdd):
    """Control levels through a series resistor, as a register bit would drive them."""
    lines = []
    for name, level in levels.items():
        lines.append(f"v{name}_src {name}_src 0 {level * vdd}")
        lines.append(f"r{name} {name}_src {name} 1k")
    return "\n".join(lines)


def oscillator_deck(folder, header, netlist, vdd, band, vctrl):
    """Open-loop oscillator, loaded by the divider and the buffer, for band and vctrl choice."""
    levels = bits(band, "band") | {"rst": 1} | bits(MODULUS, "n")
    deck = folder / f"osc_b{band}_{vctrl:.5f}.sp"
    deck.write_text(f"""* oscillator at band {band}
{includes(header, netlist, folder)}
vdd vdd 0 {vdd}
vctrl vctrl_src 0 {vctrl}
rctrl vctrl_src vctrl 10k
cctrl vctrl 0 1p
{static_sources(levels, vdd)}
vrun run_src 0 pwl(0 0 0.5n 0 0.52n {vdd})
rrun run_src run 1k
xvco vdd 0 vctrl band0 band1 band2 band3 run ring_div ring_buf {block('vco')}
xdiv vdd 0 ring_div n0 n1 n2 n3 0 rst fdiv {block('div')}
xbuf vdd 0 ring_buf clk_out {block('buf')}
{tile_load()}
.option method=trap rshunt=1e11
.tran 1p 14n 0 2p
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
    return mean_frequency(edges, 6e-9, 14e-9)


def block(name):
    return f"{name}_model" if name in BEHAVIOURAL else name


def tile_load():
    return "cload1 clk_out 0 0.5p\nrload clk_out clk_far 50\ncload2 clk_far 0 0.5p"


def choose_band(folder, header, netlist, vdd):
    """Binary search on band at mid-rail, then keep the nearer neighbour."""
    low, high = 0, 15
    tried = {}
    while low < high:
        middle = (low + high + 1) // 2
        tried[middle] = oscillator_deck(folder, header, netlist, vdd, middle, vdd / 2)
        print(f"band {middle}: {tried[middle] / 1e9:.4f} GHz at vctrl {vdd / 2:.3f} V", flush=True)
        if tried[middle] > TARGET:
            high = middle - 1
        else:
            low = middle
    for band in (low, min(low + 1, 15)):
        if band not in tried:
            tried[band] = oscillator_deck(folder, header, netlist, vdd, band, vdd / 2)
            print(f"band {band}: {tried[band] / 1e9:.4f} GHz at vctrl {vdd / 2:.3f} V", flush=True)
    band = min((low, min(low + 1, 15)), key=lambda code: abs(tried[code] - TARGET))
    return band, tried[band]


def lock_vctrl(folder, header, netlist, vdd, band, frequency):
    """Secant search for the control voltage that gives the target."""
    points = [(vdd / 2, frequency)]
    vctrl = vdd / 2 + 0.03
    for _ in range(5):
        points.append((vctrl, oscillator_deck(folder, header, netlist, vdd, band, vctrl)))
        print(f"vctrl {vctrl:.5f} V: {points[-1][1] / 1e9:.6f} GHz", flush=True)
        if abs(points[-1][1] / TARGET - 1) < 20e-6:
            return vctrl, points
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            break
        vctrl = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        if not 0.1 < vctrl < vdd - 0.1:
            raise MeasurementError(f"band {band} needs vctrl {vctrl:.3f} V")
    raise MeasurementError("control voltage search did not reach 20 ppm")


def loop_deck(folder, header, netlist, vdd, band, vctrl, name, ref_delay, hold_fall, stop):
    """The whole core from standby exit; hold_fall of None keeps the loop open."""
    levels = bits(band, "band") | bits(CODE, "code") | bits(MODULUS, "n") | bits(FRACTION, "f")
    levels |= {"force0": 0, "force1": 0}
    release = STANDBY
    hold = f"pwl(0 {vdd} {hold_fall} {vdd} {hold_fall + 20e-12} 0)" if hold_fall else str(vdd)
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* loop from standby exit
{includes(header, netlist, folder)}
vdd vdd 0 {vdd}
{static_sources(levels, vdd)}

* reference through two driver inverters
vref ref_src 0 pulse(0 {vdd} {ref_delay} 20p 20p {REF_PERIOD / 2 - 20e-12} {REF_PERIOD})
xrefa vdd 0 ref_src ref_mid core_inv
xrefb vdd 0 ref_mid ref core_inv

* standby exit
vrun run_src 0 pwl(0 0 {release} 0 {release + 20e-12} {vdd})
rrun run_src run 1k
vrestart restart_src 0 pwl(0 {vdd} {release} {vdd} {release + 20e-12} 0)
rrestart restart_src restart 1k
vhold hold_src 0 {hold}
rhold hold_src hold 1k

xcore vdd 0 ref band0 band1 band2 band3 code0 code1 code2 code3 hold force0 force1
+ run restart n0 n1 n2 n3 f0 f1 f2 f3 clk_out fdiv wide bustar_core
{tile_load()}

.ic v(xcore.vcp)={vctrl} v(xcore.vctrl)={vctrl} {filter_ic(vctrl)}
.option method=trap rshunt=1e11
.tran 1p {stop} 0 2p
.save v(ref) v(fdiv) v(xcore.ring_div) v(xcore.vctrl) v(wide) i(vdd)
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt v(ref) v(fdiv) v(xcore.ring_div) v(xcore.vctrl) v(wide) i(vdd)
echo BUSTAR_DONE
.endc
.end
""")
    run_ngspice(deck)
    return read_wrdata(folder / f"{name}.txt")


FILTER_NODES = ["xcore.xlf.zero"]


def filter_ic(vctrl):
    return " ".join(f"v({node})={vctrl}" for node in FILTER_NODES)


def main():
    folder, header, netlist, vdd = environment()
    started = time.time()
    cpu_started = os.times()

    # Pick band and control voltage as calibration would
    band, frequency = choose_band(folder, header, netlist, vdd)
    vctrl, _ = lock_vctrl(folder, header, netlist, vdd, band, frequency)
    print(f"band {band}, vctrl {vctrl:.5f} V", flush=True)

    # Measure the latency from release to the first divider edge
    ref_delay = 1e-9
    wave = loop_deck(folder, header, netlist, vdd, band, vctrl, "latency", ref_delay, None,
                     STANDBY + 12e-9)
    fdiv = crossings(wave["time"], wave["v(fdiv)"], vdd / 2, "rise")
    ref = crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > STANDBY]
    if len(fdiv) == 0 or len(ref) == 0:
        raise MeasurementError("no divider or reference edge after release")
    latency = fdiv[0] - STANDBY
    ref_lag = ref[0] - ref_delay
    print(f"first divider edge {latency * 1e12:.1f} ps after release", flush=True)
    if latency - START_ERROR < REF_PERIOD / 2 + 100e-12:
        raise MeasurementError("first divider edge too soon for a falling reference edge between")

    # Place a reference edge 200 ps ahead of the first divider edge
    pair = STANDBY + latency - START_ERROR
    ref_delay = (pair - ref_lag) % REF_PERIOD
    hold_fall = pair - REF_PERIOD / 2
    stop = pair + (CYCLES + 0.5) * REF_PERIOD
    wave = loop_deck(folder, header, netlist, vdd, band, vctrl, "loop", ref_delay, hold_fall, stop)
    figures(wave, vdd, folder)
    cpu = sum(os.times()[2:4]) - sum(cpu_started[2:4])
    print(f"cpu_min = {cpu / 60:.2f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")


def figures(wave, vdd, folder):
    time_axis = wave["time"]
    ref = crossings(time_axis, wave["v(ref)"], vdd / 2, "rise")
    fdiv = crossings(time_axis, wave["v(fdiv)"], vdd / 2, "rise")
    vco = crossings(time_axis, wave["v(xcore.ring_div)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > STANDBY][:CYCLES + 1]
    if len(fdiv) < CYCLES + 1:
        raise MeasurementError(f"{len(fdiv)} divider edges, {CYCLES + 1} needed")
    counts = loop.cycle_counts(vco, fdiv)
    errors = loop.phase_errors(ref, fdiv, REF_PERIOD)
    residual = loop.phase_residual(errors, counts, MODULUS, FRACTION, REF_FREQUENCY)
    np.savetxt(folder / "phase.csv", np.column_stack([fdiv[:len(residual)], residual]),
               delimiter=",", header="fdiv_edge_s,residual_s", comments="")
    power = loop.average_power(time_axis, wave["i(vdd)"], vdd, fdiv[-17], fdiv[-1])
    print(f"count_errors = {loop.window_errors(counts, MODULUS, FRACTION)}")
    print(f"correction_ps = {loop.correction(residual) * 1e12:.2f}")
    print(f"start_error_ps = {residual[0] * 1e12:.2f}")
    print(f"end_error_ps = {residual[-8:].mean() * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
