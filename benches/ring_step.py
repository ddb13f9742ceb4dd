"""Oscillator response to a control voltage step"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bustar.osc import bias_drift, edges, settle_bias, simulate_ring, step_time_constant
from bustar.waves import MeasurementError, cpu_minutes

ROOT = Path.cwd().resolve()
ASSEMBLY = ROOT / "build/netlist/vco.sp"
BAND = 8
STEP_V = 0.01
# Step once the ring's restart has settled. A step at 15 ns read the rail's own recovery, which
# still moved the frequency by about 0.25 % against the step, as part of the response.
STEP_AT = 30e-9
STOP = 70e-9


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    netlist = os.environ["SIGNOFF_NETLIST"]
    if not Path(netlist).is_file():
        raise MeasurementError("SIGNOFF_NETLIST names no file")

    # Settle the switched-capacitor bias from power-up
    bias, settle = settle_bias(folder, os.environ["SIGNOFF_HEADER"], netlist, ASSEMBLY, vdd)
    print(f"bias settled in {settle * 1e9:.0f} ns", file=sys.stderr)

    # Step vctrl by 10 mV about mid-rail once the restart has settled
    low = vdd / 2 - STEP_V / 2
    control = f"pwl(0 {low} {STEP_AT} {low} {STEP_AT + 10e-12} {low + STEP_V})"
    print(f"stepping vctrl at band {BAND}", file=sys.stderr)
    wave = simulate_ring(folder, "step", os.environ["SIGNOFF_HEADER"], netlist, ASSEMBLY, vdd, BAND, control,
                         f"{STOP}", bias, start_vctrl=low)
    # Read the step on pairs of periods. Consecutive periods of out_div alternate by about 0.3 %,
    # which on single periods crosses 63 % of a 10 mV step long before the ring does.
    rising = edges(wave, "v(out_div)", vdd / 2)[::2]
    tau = step_time_constant(rising, STEP_AT, STOP - 5e-9, (STEP_AT - 5e-9, STEP_AT),
                             (STOP - 5e-9, STOP))
    print(f"tau_ns = {tau * 1e9:.2f}")
    print(f"pole_mhz = {1 / (2 * np.pi * tau) / 1e6:.1f}")
    print(f"bias_drift_mv = {bias_drift(wave) * 1e3:.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"ring step bench failed: {error}")
