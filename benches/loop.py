#!/usr/bin/env python3
"""Transistor loop run from standby exit."""

import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from bustar import agreement, loop
from bustar.core_deck import (REF_FREQUENCY, REF_PERIOD, RELEASE, first_edges, lock_point, loop_deck, oscillator_deck,
                              oscillator_state, placed_release)
from bustar.fit import characterise
from bustar.osc import READ_STEPS
from bustar.waves import MeasurementError, bench_environment, cpu_minutes, crossings, side_by_side

MODULUS, FRACTION = 9, 10
TARGET = REF_FREQUENCY * (MODULUS + FRACTION / 16)
CODE = 6
START_ERROR = 200e-12
CYCLES = 40
# The model beside the loop takes its band's curve from points this far either side of the locked vctrl
LOCAL_SPAN = 0.1
# The ring's rail settles for about 10 ns after a restart; the open run measures its drift until here
DRIFT_RUN = 20e-9
def main():
    env = bench_environment("loop")
    folder, header, netlist, vdd = env["dir"], env["header"], env["netlist"], env["vdd"]
    started = time.time()

    # Start the search from the lock bench's fitted table. At tt the lock and model benches run the same
    # fit and the lock bench the same search, so a sign-off runs them once.
    table = characterise(env, Path(folder) / "blocks", read_steps=READ_STEPS, held=True)

    # Pick band and control voltage on the transistor ring
    def oscillator(band, vctrl):
        return oscillator_deck(folder, header, netlist, vdd, band, vctrl)

    band, vctrl = lock_point(oscillator, TARGET, vdd, table)
    print(f"band {band}, vctrl {vctrl:.5f} V", flush=True)
    settings = {"band": band, "code": CODE, "modulus": MODULUS, "fraction": FRACTION, "vctrl": vctrl}
    ring = oscillator_state(folder, header, netlist, vdd, vctrl, band=band)

    # Fit the ring at this band, the pump, detector and divider for the model run beside the loop,
    # and run the core with the loop open beside the fit. The 40-cycle run that follows is the
    # longest single run of a sign-off, so this pair takes a second thread even on a busy machine.
    def fitted():
        return characterise(env, Path(folder) / "fit", [band], (CODE,),
                            window=(vctrl - LOCAL_SPAN, vctrl, vctrl + LOCAL_SPAN))

    def opened():
        return loop_deck(folder, header, netlist, vdd, settings, "open", RELEASE, None, RELEASE + DRIFT_RUN, ring)

    wave, fit = side_by_side(lambda job: job(), [opened, fitted], workers=2)
    model_settings = settings | {"vctrl": agreement.locked_vctrl(fit, band, TARGET)}
    print(f"model vctrl {model_settings['vctrl']:.5f} V", flush=True)

    # Measure the latency to the first divider edge and the ring's own drift, loop open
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
    errors, residual, lag = figures(wave, vdd, folder, release, drift_times + release - RELEASE, drift)

    # Run the fitted model from the same first error and compare the two responses
    model = agreement.model_twin(folder, header, fit, model_settings, errors[0], CYCLES, "model")
    print(f"model_correction_ps = {loop.correction(model['residual']) * 1e12:.2f}")
    print(f"agreement_without_drift_pct = {agreement.agreement_pct(residual, model['residual']):.2f}")

    # The fitted ring has no restart drift, so add the measured one through the model's own step
    # response. Taking it out of the transistor run instead would leave the loop's answer to it in.
    drifted = agreement.with_drift(model["residual"][:len(lag)], lag)
    print(f"model_correction_with_drift_ps = {loop.correction(drifted) * 1e12:.2f}")
    print(f"agreement_pct = {agreement.agreement_pct(residual, drifted):.2f}")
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
    lag = loop.drift_at_edges(fdiv[:len(residual)], drift_times, drift)
    steady = residual - lag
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
    return errors, residual, lag


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
