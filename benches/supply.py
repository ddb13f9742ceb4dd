"""Ring supply ripple bench"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


from bustar.osc import (FIRST_PLATEAU, READ_STEPS, bias_drift, edges, frequency, ring_deck, settle_bias,
                        settle_tuning, settled_frequency, tie_pp, whole_steps)
from bustar.ripple import period_jitter_pp, spur_dbc, supply_tie_pp
from bustar.waves import MeasurementError, cpu_minutes, read_wrdata, run_with_retry

ROOT = Path.cwd().resolve()
ASSEMBLY = ROOT / "build/netlist/vco.sp"
TARGET = 2406.25e6
REFERENCE = 250e6
AMPLITUDE = 0.01
# 100 MHz is the supply_jitter row's own run. Slower ripple needs runs of 113 ns or more, which would
# double the bench's cost, so the datasheet gets 300 MHz beside it.
RIPPLE_MHZ = (100, 300)
# Start of every edge window after the release
SETTLE = 12e-9
RELEASE = 0.1e-9
# Each tuning point of the operating-point pick runs until its read can show it has settled
POINT_STOP = RELEASE + FIRST_PLATEAU
STEPS = ("2p", "1p")

DRIFT = []
TUNING = {}


def tuning_state(vctrl):
    """Bias and transconductor end state at one control voltage, settled once for every run there."""
    if vctrl not in TUNING:
        state = dict(BIAS)
        state.update(settle_tuning(FOLDER, f"tune{len(TUNING)}", HEADER, NETLIST, ASSEMBLY, VDD, vctrl, BIAS))
        TUNING[vctrl] = state
    return TUNING[vctrl]


def run(name, band, vctrl, stop, ripple=None, steps=STEPS, held=False):
    """Simulate one band at one control voltage from its settled state and return the waveform."""
    deck = FOLDER / f"{name}.sp"
    initial = tuning_state(vctrl)

    def build(step):
        deck.write_text(ring_deck(name, HEADER, NETLIST, ASSEMBLY, VDD, band, vctrl, f"{name}.txt", step,
                                  f"{stop:.4e}", RELEASE, ripple=ripple, initial=initial, lumped=True,
                                  held=held))
        return deck

    run_with_retry(build, list(steps))
    wave = read_wrdata(FOLDER / f"{name}.txt")
    DRIFT.append(bias_drift(wave))
    return wave


def point_frequency(name, band, vctrl):
    """Settled frequency of one tuning point for the operating-point pick."""
    wave = run(name, band, vctrl, whole_steps(POINT_STOP, READ_STEPS), steps=READ_STEPS, held=True)
    return settled_frequency(edges(wave, "v(out_div)", VDD / 2), RELEASE, POINT_STOP)


def main():
    global BIAS, FOLDER, HEADER, NETLIST, VDD
    VDD = float(os.environ["SIGNOFF_VDD"])
    HEADER = os.environ["SIGNOFF_HEADER"]
    NETLIST = os.environ["SIGNOFF_NETLIST"]
    FOLDER = Path(os.environ["SIGNOFF_DIR"]).resolve()
    FOLDER.mkdir(parents=True, exist_ok=True)
    if not Path(NETLIST).is_file():
        raise MeasurementError("SIGNOFF_NETLIST names no file")

    # Settle the switched-capacitor bias from power-up
    BIAS, settle = settle_bias(FOLDER, HEADER, NETLIST, ASSEMBLY, VDD)
    print(f"bias settled in {settle * 1e9:.0f} ns", file=sys.stderr)

    # Search the band nearest 2406.25 MHz at mid-rail
    middle = {}

    def measure(band):
        if band not in middle:
            middle[band] = point_frequency(f"band{band}", band, VDD / 2)
            print(f"band {band}: {middle[band] / 1e9:.3f} GHz at {VDD / 2:.3f} V", file=sys.stderr)
        return middle[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if measure(band + bit) <= TARGET:
            band += bit
    # The band found runs at or below the target, so only the band above can be nearer
    if band < 15:
        measure(band + 1)
    band = min(middle, key=lambda key: abs(middle[key] - TARGET))

    # Run at mid-rail, where the nearest band lies within half a band step of the target
    vctrl = VDD / 2
    print(f"band {band}, vctrl {vctrl:.4f} V, {middle[band] / 1e9:.4f} GHz", file=sys.stderr)

    # Run on a quiet supply for as long as the slowest ripple needs
    stops = {mhz: SETTLE + 3 / (mhz * 1e6) + 1e-9 for mhz in RIPPLE_MHZ}
    longest = max(stops.values())
    print(f"quiet run to {longest * 1e9:.1f} ns", file=sys.stderr)
    quiet = edges(run("quiet", band, vctrl, longest), "v(out_div)", VDD / 2)

    # Ripple runs from the same settled state, edges over three ripple periods
    # The reference's switched capacitors move the ring's edges with no ripple at all, so the
    # supply's share is the edge-by-edge difference from the quiet run.
    figures = {}
    for mhz in RIPPLE_MHZ:
        print(f"ripple of {AMPLITUDE * 1e3:.0f} mV at {mhz} MHz", file=sys.stderr)
        wave = run(f"ripple{mhz}", band, vctrl, stops[mhz], ripple=(AMPLITUDE, mhz * 1e6))
        rising = edges(wave, "v(out_div)", VDD / 2)
        figures[mhz] = supply_tie_pp(rising, quiet, SETTLE, stops[mhz])
        if mhz == 100:
            with_ripple = tie_pp(rising, SETTLE, stops[mhz])
            mean = frequency(wave, "v(out_div)", VDD / 2, SETTLE)

    print(f"tie_pp_ps = {figures[100] * 1e12:.3f}")
    for mhz in RIPPLE_MHZ:
        print(f"ripple_tie_{mhz}mhz_ps = {figures[mhz] * 1e12:.3f}")
    print(f"tie_pp_with_ripple_ps = {with_ripple * 1e12:.3f}")
    print(f"tie_pp_quiet_ps = {tie_pp(quiet, SETTLE, stops[100]) * 1e12:.3f}")
    print(f"ref_spur_dbc = {spur_dbc(quiet, SETTLE, longest, REFERENCE):.2f}")
    print(f"period_jitter_pp_ps = {period_jitter_pp(quiet, SETTLE, longest) * 1e12:.3f}")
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
