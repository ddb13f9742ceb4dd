"""Ring tuning bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bustar.osc import (READ_STEPS, bend, bias_drift, nearest_band, overlap_pct, settle_bias, settle_tuning,
                        share_pct, simulate_ring, slope, tuning_column, vctrl_for)
from bustar.restart import restart
from bustar.waves import MeasurementError, cpu_minutes, lean_run

ROOT = Path.cwd().resolve()
ASSEMBLY = ROOT / "build/netlist/vco.sp"
TARGET = 2406.25e6
BEND_BANDS = (0, 8, 15)

# Nominal figures: band 8 at tt, wires 1, schematic, settled read at 5 ps with held load gates, from a
# development run of this bench with the self-biased ring bias (revision 2811217 with that change in
# the work tree). They must be typed in again whenever the ring or its read changes; rows ring_nominal
# and kvco_nominal fail at tt until they are.
NOMINAL_BAND8_HZ = 2.3042e9
NOMINAL_KVCO_PER_V = 0.6584

DRIFT = []


def run(folder, name, band, vctrl, stop, release=0.1e-9):
    """Simulate one band at one control voltage and return its waveform."""
    wave = simulate_ring(folder, name, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ASSEMBLY,
                         VDD, band, vctrl, stop, BIAS, release)
    DRIFT.append(bias_drift(wave))
    return wave


def column(folder, name, vctrl, bands):
    """Settled frequency of each band at one control voltage, from one stepped run."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    state = dict(BIAS)
    state.update(settle_tuning(folder, name, header, netlist, ASSEMBLY, VDD, vctrl, BIAS))
    frequencies, waves = tuning_column(folder, name, header, netlist, ASSEMBLY, VDD, vctrl, bands, state,
                                       steps=READ_STEPS, held=True)
    DRIFT.extend(bias_drift(wave) for wave in waves)
    return frequencies


def tune(folder, index, vctrl, bands):
    """One column of the tuning table, NaN where a band is not tuned."""
    spent = cpu_minutes()
    frequencies = column(folder, f"column{index}", vctrl, bands)
    print(f"vctrl {vctrl:.4f} V: {cpu_minutes() - spent:.2f} CPU min", file=sys.stderr, flush=True)
    return np.array([frequencies.get(band, np.nan) for band in range(16)])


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

    # A lean run reads band 0 at the bottom of the window alone, for the range row at other conditions
    if lean_run():
        low = tune(folder, 0, window[0], [0])[0]
        print(f"band 0: {low / 1e9:.4f} GHz at {window[0]:.2f} V", file=sys.stderr)
        print(f"f_low_ghz = {low / 1e9:.4f}")
        print(f"bias_settle_ns = {settle * 1e9:.0f}")
        print(f"bias_drift_mv = {max(DRIFT) * 1e3:.3f}")
        print(f"cpu_min = {cpu_minutes():.2f}")
        return

    # Tune every band at both ends of the window
    table = np.full((16, 3), np.nan)
    for index in (0, 2):
        table[:, index] = tune(folder, index, window[index], range(16))

    # At mid-rail, tune the bands that the figures below use and those around 2406.25 MHz
    estimate = (table[:, 0] + table[:, 2]) / 2
    near = int(np.searchsorted(estimate, TARGET))
    chosen = sorted({*BEND_BANDS, *range(max(near - 2, 0), min(near + 2, 16))})
    table[chosen, 1] = tune(folder, 1, window[1], chosen)[chosen]
    rows = ["band,vctrl,frequency"]
    for band in range(16):
        rows += [f"{band},{vctrl:.4f},{table[band, index]:.6e}" for index, vctrl in enumerate(window)
                 if np.isfinite(table[band, index])]
        print(f"band {band}: " + ", ".join(f"{f / 1e9:.4f}" for f in table[band]) + " GHz", file=sys.stderr)
    (folder / "tuning.csv").write_text("\n".join(rows) + "\n")

    # Gain at band 8, mid-rail: the slope there of the parabola through the three points, as the
    # fitted model takes it, which is the slope between the ends of the window
    gain = slope([window[0], window[2]], [table[8, 0], table[8, 2]])
    band8 = table[8, 1]

    # Kvco/f below and above mid-rail
    slopes = {}
    for code in BEND_BANDS:
        slopes[code] = [(table[code, index + 1] - table[code, index]) / (window[index + 1] - window[index])
                        / table[code, 1] for index in (0, 1)]

    # Operating point for 2406.25 MHz
    band = nearest_band(table[:, 1], TARGET)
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
    for code, (low, high) in slopes.items():
        print(f"kvco_low_b{code}_per_v = {low:.4f}")
        print(f"kvco_high_b{code}_per_v = {high:.4f}")
    print(f"bend_max = {max(bend(low, high) for low, high in slopes.values()):.4f}")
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
