"""Ring tuning bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bustar.osc import edges, frequency, overlap_pct, restart_error, simulate_ring, slope, vctrl_for
from bustar.waves import MeasurementError, cpu_minutes

ROOT = Path.cwd().resolve()
ASSEMBLY = ROOT / "build/netlist/vco.sp"
TARGET = 2406.25e6


def run(folder, name, band, vctrl, stop, release=0.1e-9):
    """Simulate one band at one control voltage and return its waveform."""
    return simulate_ring(folder, name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ASSEMBLY,
                         VDD, band, vctrl, stop, release)


def tuning_point(folder, band, vctrl):
    # Give the low bands at least four edges after the rail settles
    stop = "4n" if band < 10 else "3n"
    wave = run(folder, f"band{band}_{vctrl:.3f}", band, vctrl, stop)
    return frequency(wave, "v(out_div)", VDD / 2, 1.2e-9)


def main():
    global VDD
    VDD = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(os.environ["SIGNOFF_NETLIST"]).is_file():
        raise MeasurementError("SIGNOFF_NETLIST names no file")
    window = [0.15, VDD / 2, VDD - 0.15]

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

    # Operating point for 2406.25 MHz
    middle = table[:, 1]
    band = int(np.argmin(np.abs(middle - TARGET)))
    vctrl = vctrl_for(TARGET, window, table[band])
    print(f"2406.25 MHz: band {band}, vctrl {vctrl:.4f} V", file=sys.stderr)

    # Restart, then the settled period and power
    # The run starts from the DC solution with run low, which is the state after an unbounded stop.
    release = 1e-9
    wave = run(folder, "restart", band, vctrl, f"{release + 16e-9:.4e}", release=release)
    rising = edges(wave, "v(out_div)", VDD / 2)
    period = 1 / frequency(wave, "v(out_div)", VDD / 2, release + 10e-9)
    error = restart_error(rising, release, period)
    settled = wave["time"] >= release + 10e-9
    power = -np.mean(wave["i(vsupply)"][settled]) * VDD

    print(f"f_low_ghz = {table[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {table[15, 2] / 1e9:.4f}")
    print(f"overlap_pct = {overlap_pct(table[:, 0], table[:, 2]):.2f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"kvco_per_v = {gain / tuning_point(folder, 8, VDD / 2):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"restart_err_ps = {error * 1e12:.3f}")
    print(f"band_2g4 = {band}")
    print(f"vctrl_2g4_v = {vctrl:.4f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError) as error:
        sys.exit(f"osc: {error}")
