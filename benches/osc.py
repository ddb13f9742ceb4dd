"""Ring tuning bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bustar.osc import (bias_drift, frequency, overlap_pct, settle_bias, share_pct,
                        simulate_ring, slope, vctrl_for)
from bustar.restart import restart
from bustar.waves import MeasurementError, cpu_minutes

ROOT = Path.cwd().resolve()
ASSEMBLY = ROOT / "build/netlist/vco.sp"
TARGET = 2406.25e6
# The ring rail recovers from the release within about 4 ns
SETTLED = 4e-9

# Nominal figures: band 8 at tt, wires 1, schematic, from 4 ns after release with the transconductor's
# supply filter settled (development run of the ring with the 195 fF bias capacitor and 440-fin standby diode)
NOMINAL_BAND8_HZ = 2.2879e9
NOMINAL_KVCO_PER_V = 0.565

DRIFT = []


def run(folder, name, band, vctrl, stop, release=0.1e-9):
    """Simulate one band at one control voltage and return its waveform."""
    wave = simulate_ring(folder, name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ASSEMBLY,
                         VDD, band, vctrl, stop, BIAS, release)
    DRIFT.append(bias_drift(wave))
    return wave


def tuning_point(folder, band, vctrl):
    # Read after the rail has recovered from the release, with at least four edges in the low bands
    stop = "7.5n" if band < 10 else "6.5n"
    wave = run(folder, f"band{band}_{vctrl:.3f}", band, vctrl, stop)
    return frequency(wave, "v(out_div)", VDD / 2, SETTLED)


def main():
    global VDD, BIAS
    VDD = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(os.environ["SIGNOFF_NETLIST"]).is_file():
        raise MeasurementError("SIGNOFF_NETLIST names no file")
    window = [0.15, VDD / 2, VDD - 0.15]

    # Settle the switched-capacitor bias from power-up
    BIAS, settle = settle_bias(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ASSEMBLY, VDD)
    print(f"bias settled in {settle * 1e9:.0f} ns: " + ", ".join(f"{node} {value:.4f} V" for node, value
                                                                  in BIAS.items()), file=sys.stderr)

    # Tune every band at three control voltages
    table = np.zeros((16, 3))
    rows = ["band,vctrl,frequency"]
    for band in range(16):
        for column, vctrl in enumerate(window):
            table[band, column] = tuning_point(folder, band, vctrl)
            rows.append(f"{band},{vctrl:.4f},{table[band, column]:.6e}")
        print(f"band {band}: " + ", ".join(f"{f / 1e9:.3f}" for f in table[band]) + " GHz", file=sys.stderr)
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n")

    # Gain at band 8 around mid-rail
    around = [VDD / 2 - 0.05, VDD / 2 + 0.05]
    gain = slope(around, [tuning_point(folder, 8, vctrl) for vctrl in around])
    band8 = table[8, 1]

    # Operating point for 2406.25 MHz
    middle = table[:, 1]
    band = int(np.argmin(np.abs(middle - TARGET)))
    vctrl = vctrl_for(TARGET, window, table[band])
    print(f"2406.25 MHz: band {band}, vctrl {vctrl:.4f} V", file=sys.stderr)

    # Restart after 10 us of standby, held at the running rail less the hold's droop
    held = restart(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ASSEMBLY, VDD, band, vctrl,
                   BIAS, float(os.environ["SIGNOFF_CSCALE"]))
    error = held["error"]
    power = held["running_current"] * VDD

    print(f"f_low_ghz = {table[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {table[15, 2] / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(table[:, 0], table[:, 2]):.2f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"kvco_per_v = {gain / band8:.4f}")
    print(f"band8_ghz = {band8 / 1e9:.4f}")
    print(f"spread_pct = {share_pct(band8, NOMINAL_BAND8_HZ):.2f}")
    print(f"kvco_ratio_pct = {share_pct(gain / band8, NOMINAL_KVCO_PER_V):.2f}")
    print(f"bias_settle_ns = {settle * 1e9:.0f}")
    print(f"bias_drift_mv = {max(DRIFT) * 1e3:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"restart_err_ps = {error * 1e12:.3f}")
    print(f"standby_ua = {held['standby_current'] * 1e6:.1f}")
    print(f"running_ma = {held['running_current'] * 1e3:.4f}")
    print(f"running_rail_v = {held['rail']:.5f}")
    print(f"standby_rail_v = {held['standby_rail']:.5f}")
    print(f"hold_droop_mv = {held['droop'] * 1e3:.5f}")
    print(f"band_2g4 = {band}")
    print(f"vctrl_2g4_v = {vctrl:.4f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"osc: {error}")
