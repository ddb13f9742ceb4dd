"""Ring supply ripple bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


from bustar.osc import bias_drift, edges, frequency, settle_bias, simulate_ring, tie_pp, vctrl_for
from bustar.ripple import supply_tie_pp
from bustar.waves import MeasurementError, cpu_minutes

ROOT = Path.cwd().resolve()
ASSEMBLY = ROOT / "build/netlist/vco.sp"
TARGET = 2406.25e6
RIPPLE = (0.01, 100e6)
# The ring rail recovers from the release within about 4 ns
SETTLED = 4e-9


DRIFT = []


def run(folder, name, vdd, band, vctrl, step, stop, ripple=None):
    """Simulate one band at one control voltage and return its waveform."""
    wave = simulate_ring(folder, name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ASSEMBLY,
                         vdd, band, vctrl, stop, BIAS, steps=(step, "1p"), ripple=ripple)
    DRIFT.append(bias_drift(wave))
    return wave


def main():
    global BIAS
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(os.environ["SIGNOFF_NETLIST"]).is_file():
        raise MeasurementError("SIGNOFF_NETLIST names no file")

    # Settle the switched-capacitor bias from power-up
    BIAS, settle = settle_bias(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ASSEMBLY, vdd)
    print(f"bias settled in {settle * 1e9:.0f} ns", file=sys.stderr)

    # Search the band nearest 2406.25 MHz at mid-rail
    middle = {}

    def measure(band):
        if band not in middle:
            wave = run(folder, f"band{band}", vdd, band, vdd / 2, "2p", "7.5n")
            middle[band] = frequency(wave, "v(out_div)", vdd / 2, SETTLED)
            print(f"band {band}: {middle[band] / 1e9:.3f} GHz at {vdd / 2:.3f} V", file=sys.stderr)
        return middle[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if measure(band + bit) <= TARGET:
            band += bit
    for neighbour in (band - 1, band + 1):
        if 0 <= neighbour <= 15:
            measure(neighbour)
    band = min(middle, key=lambda key: abs(middle[key] - TARGET))

    # Find vctrl on that band's curve
    window = [0.15, vdd / 2, vdd - 0.15]
    curve = []
    for vctrl in window:
        if vctrl == vdd / 2:
            curve.append(middle[band])
            continue
        wave = run(folder, f"curve{vctrl:.3f}", vdd, band, vctrl, "2p", "6.5n")
        curve.append(frequency(wave, "v(out_div)", vdd / 2, SETTLED))
    vctrl = vctrl_for(TARGET, window, curve)
    print(f"band {band}, vctrl {vctrl:.4f} V", file=sys.stderr)

    # Ripple run, edges over three ripple periods after settling
    settle = 12e-9
    stop = settle + 3 / RIPPLE[1] + 1e-9
    wave = run(folder, "ripple", vdd, band, vctrl, "1p", f"{stop:.4e}", ripple=RIPPLE)
    rising = edges(wave, "v(out_div)", vdd / 2)
    mean = frequency(wave, "v(out_div)", vdd / 2, settle)

    # Repeat on a quiet supply. The reference's switched capacitors move the ring's edges by
    # several picoseconds with no ripple at all, so the supply's share is the edge-by-edge difference.
    quiet = edges(run(folder, "quiet", vdd, band, vctrl, "1p", f"{stop:.4e}"), "v(out_div)", vdd / 2)
    print(f"tie_pp_ps = {supply_tie_pp(rising, quiet, settle, stop) * 1e12:.3f}")
    print(f"tie_pp_with_ripple_ps = {tie_pp(rising, settle, stop) * 1e12:.3f}")
    print(f"tie_pp_quiet_ps = {tie_pp(quiet, settle, stop) * 1e12:.3f}")
    print(f"frequency_ghz = {mean / 1e9:.4f}")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"bias_drift_mv = {max(DRIFT) * 1e3:.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"supply: {error}")
