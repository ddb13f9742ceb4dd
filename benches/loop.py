#!/usr/bin/env python3
"""Transistor loop run from standby exit."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from bustar import agreement, loop
from bustar.core_deck import (MAX_STEP, REF_PERIOD, RELEASE, block, bits, choose_band, driven_pwl,
                              first_edges, includes, lock_vctrl, loop_deck, placed_release, static_bits,
                              tile_load)
from bustar.core_deck import REF_FREQUENCY
from bustar.core_deck import BEHAVIOURAL
from bustar.fit import characterise
from bustar.osc import ref_source, settle_bias, settle_tuning
from bustar.waves import (MeasurementError, bench_environment, cpu_minutes, crossings, mean_frequency,
                          read_wrdata, run_ngspice)

MODULUS, FRACTION = 9, 10
TARGET = REF_FREQUENCY * (MODULUS + FRACTION / 16)
CODE = 8
START_ERROR = 200e-12
CYCLES = 40
# The ring's rail settles for about 10 ns after a restart; the open run measures its drift until here
DRIFT_RUN = 20e-9
# Settled frequency of the open-loop oscillator runs, after the rail's restart transient
SEARCH_WINDOW = (12e-9, 18e-9)
# Settled ring bias at each supply, shared by the oscillator runs
OSCILLATOR_BIAS = {}


def oscillator_state(folder, header, netlist, vdd, vctrl):
    """Settled bias and transconductor nodes of the transistor oscillator, as .ic values."""
    if "vco" in BEHAVIOURAL:
        return ""
    assembly = ROOT / "build/netlist/vco.sp"
    if vdd not in OSCILLATOR_BIAS:
        OSCILLATOR_BIAS[vdd] = settle_bias(folder, header, netlist, assembly, vdd)[0]
    state = dict(OSCILLATOR_BIAS[vdd])
    state.update(settle_tuning(folder, f"osc_{vctrl:.5f}", header, netlist, assembly, vdd, vctrl, state))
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
{driven_pwl("run", [(0, 0), (0.5e-9, 0), (0.52e-9, 1)], vdd)}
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


def main():
    env = bench_environment("loop")
    folder, header, netlist, vdd = env["dir"], env["header"], env["netlist"], env["vdd"]
    started = time.time()

    # Pick band and control voltage as calibration would
    def oscillator(band, vctrl):
        return oscillator_deck(folder, header, netlist, vdd, band, vctrl)

    band, frequency = choose_band(oscillator, TARGET, vdd)
    vctrl = lock_vctrl(oscillator, TARGET, vdd, band, frequency)
    print(f"band {band}, vctrl {vctrl:.5f} V", flush=True)
    settings = {"band": band, "code": CODE, "modulus": MODULUS, "fraction": FRACTION, "vctrl": vctrl}
    ring = oscillator_state(folder, header, netlist, vdd, vctrl)

    # Fit the ring at this band, the pump, detector and divider for the model run beside the loop
    fit = characterise(env, Path(folder) / "fit", [band], (CODE,))
    model_settings = settings | {"vctrl": agreement.locked_vctrl(fit, band, TARGET)}
    print(f"model vctrl {model_settings['vctrl']:.5f} V", flush=True)

    # Measure the latency to the first divider edge and the ring's own drift, loop open
    wave = loop_deck(folder, header, netlist, vdd, settings, "open", RELEASE, None, RELEASE + DRIFT_RUN, ring)
    latency, ref_lag = first_edges(wave, vdd, RELEASE)
    fdiv = crossings(wave["time"], wave["v(fdiv)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > RELEASE]
    vco = crossings(wave["time"], wave["v(xcore.ring_div)"], vdd / 2, "rise")
    drift_times, drift = loop.ring_drift(vco, RELEASE, RELEASE + DRIFT_RUN / 2)
    print(f"first divider edge {latency * 1e12:.1f} ps after release", flush=True)
    print(f"ring_drift_ps = {(drift[-1] - np.interp(fdiv[0], drift_times, drift)) * 1e12:.2f}")

    # Release so that a reference edge leads the first divider edge by 200 ps
    plan = placed_release(latency, ref_lag, START_ERROR, CYCLES)
    release = plan["release"]
    wave = loop_deck(folder, header, netlist, vdd, settings, "loop", release, plan["hold_fall"], plan["stop"],
                     ring)
    errors, residual = figures(wave, vdd, folder, release, drift_times + release - RELEASE, drift)

    # Run the fitted model from the same first error and compare the two responses
    model = agreement.model_twin(folder, header, fit, model_settings, errors[0], CYCLES, "model")
    print(f"model_correction_ps = {loop.correction(model['residual']) * 1e12:.2f}")
    print(f"agreement_pct = {agreement.agreement_pct(residual, model['residual']):.2f}")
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
    return errors, residual


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
