"""Modulator count, reset and mismatch bench."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bustar import mismatch, modulator
from bustar.waves import MeasurementError, cpu_minutes, crossings, read_wrdata, run_ngspice

PERIOD = 1 / 600e6
START = 1e-9
# Nominal runs check that the pattern repeats; mismatch seeds check one count of 16
SEGMENT = {"nominal": 34, "seed": 18}
OBSERVED = {"nominal": 32, "seed": 16}
WORKERS = 4
EDGE = 20e-12
ORDER = [0, 15, 1, 14, 2, 13, 3, 10, 4, 12, 5, 11, 6, 9, 7, 8]

# Reset and fraction change while the clock is low, a quarter cycle from either clock edge
PHASE = 0.75
ROOT = Path.cwd()


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def stimulus(segment):
    """Reset and fraction sources: each segment starts with a one-cycle reset and its new fraction."""
    reset = [(0, "0")]
    bits = [[(0, "0")] for _ in range(4)]
    for index, fraction in enumerate(ORDER):
        rise = START + (segment * index + PHASE) * PERIOD
        fall = rise + PERIOD
        reset += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
        for bit in range(4):
            old = bits[bit][-1][1]
            new = "{vdd}" if fraction >> bit & 1 else "0"
            bits[bit] += [(rise, old), (rise + EDGE, new)]
    return reset, bits


def write_deck(folder, header, netlist, mode):
    reset, bits = stimulus(SEGMENT[mode])
    stop = START + SEGMENT[mode] * len(ORDER) * PERIOD
    sources = "\n".join(f"vf{bit} fsrc{bit} 0 {pwl(points)}\nrf{bit} fsrc{bit} f{bit} 1k"
                        for bit, points in enumerate(bits))
    deck = folder / "modulator.sp"
    deck.write_text(f"""* Modulator bench at 600 MHz
.include {header}
.include {netlist}
.include {ROOT / 'build/netlist/sdm.sp'}
* Charge tolerance is cut to reach the 0.15 fF wire loads, so the step follows the edges.
* With the default the step doubles through an edge and the run stops with a time step too small.
.option method=gear chgtol=1e-17

* Supplies, the modulator on its own
vsdm vsup 0 {{vdd}}
vdrv vdrive 0 {{vdd}}

* Clock through a kit inverter
vclk clksrc 0 pulse({{vdd}} 0 {START:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
NPclk clk clksrc vdrive vdrive pmos_lvt l=20n nfin=2
NNclk clk clksrc 0 0 nmos_lvt l=20n nfin=2

* Reset and fraction through 1 kohm
vrst rstsrc 0 {pwl(reset)}
rrst rstsrc rst 1k
{sources}

xdut vsup 0 clk f0 f1 f2 f3 rst carry sdm

* Divider mod input as load
NPload1 mod1 carry vdrive vdrive pmos_lvt l=20n nfin=2
NNload1 mod1 carry 0 0 nmos_lvt l=20n nfin=2
NPload2 mod2 carry vdrive vdrive pmos_lvt l=20n nfin=2
NNload2 mod2 carry 0 0 nmos_lvt l=20n nfin=2
cmod1 mod1 0 0.3f
cmod2 mod2 0 0.3f

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(rst) v(carry) i(vsdm)
tran 1p {stop:.6g} 0 50p
wrdata modulator.txt v(clk) v(rst) v(carry) i(vsdm)
echo BUSTAR_DONE
.endc
.end
""")
    return deck


def measure(path, vdd, mode="nominal"):
    """Count errors, worst reset cycles, worst carry settling and supply power of one run."""
    wave = read_wrdata(path)
    time, clock, carry = wave["time"], wave["v(clk)"], wave["v(carry)"]
    edges = crossings(time, clock, 0.5 * vdd, "rise")
    asserts = crossings(time, wave["v(rst)"], 0.5 * vdd, "rise")
    releases = crossings(time, wave["v(rst)"], 0.5 * vdd, "fall")
    if len(releases) != len(ORDER):
        raise MeasurementError(f"{len(releases)} reset releases, {len(ORDER)} expected")
    errors = 0
    worst_reset = 0
    for fraction, release in zip(ORDER, releases):
        observed = OBSERVED[mode]
        after = edges[edges > release][:observed]
        if len(after) < observed:
            raise MeasurementError(f"only {len(after)} clock edges after the reset at {release:.4g} s")
        bits = modulator.sample_bits(time, carry, after + PERIOD / 2, vdd)
        ideal = modulator.ideal_carries(fraction, observed)
        wrong = modulator.count_error(bits, fraction, repeat=mode == "nominal")
        cycles = modulator.reset_cycles(bits, ideal)
        print(f"fraction {fraction:2d}: {sum(bits[:16]):2d} carries in 16, "
              f"{'error' if wrong else 'ok'}, reset cycles {cycles}", file=sys.stderr)
        errors += int(wrong)
        worst_reset = max(worst_reset, cycles)
    settle = modulator.settle_times(time, clock, carry, vdd, asserts).max()
    current = -wave["i(vsdm)"]
    power = vdd * np.trapezoid(current, time) / (time[-1] - time[0])
    return errors, worst_reset, settle, power


def simulate(folder, header, netlist, vdd, mode="nominal"):
    deck = write_deck(folder, header, netlist, mode)
    run_ngspice(deck)
    return measure(folder / "modulator.txt", vdd, mode)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds; 0 runs the nominal bench")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Run the nominal bench
    if args.seeds == 0:
        print(f"modulator at {os.environ.get('SIGNOFF_CORNER', '?')}, wires {os.environ.get('SIGNOFF_WIRES', '?')}",
              file=sys.stderr)
        errors, cycles, settle, power = simulate(folder, header, netlist, vdd)
        print(f"count_errors = {errors}")
        print(f"reset_cycles = {cycles}")
        print(f"settle_ps = {settle * 1e12:.1f}")
        print(f"power_uw = {power * 1e6:.2f}")

    # Run the mismatch seeds, each in its own folder and on one thread
    else:
        def seed_run(sample):
            run = folder / f"seed{sample}"
            run.mkdir(exist_ok=True)
            print(f"seed {sample}", file=sys.stderr)
            seed_netlist = mismatch.write_seed_netlist(netlist, sample, run)
            return simulate(run, header, seed_netlist, vdd, "seed")[0]

        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            total = sum(pool.map(seed_run, range(args.seeds)))
        print(f"samples = {args.seeds}")
        print(f"count_errors = {total}")

    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"modulator: {error}")
