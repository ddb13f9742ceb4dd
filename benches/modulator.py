"""Modulator count, reset and mismatch bench."""

import argparse
from concurrent.futures import ThreadPoolExecutor
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bustar import mismatch, modulator
from bustar.waves import MeasurementError, cpu_minutes, crossings, read_wrdata, run_with_retry

PERIOD = 1 / 600e6
START = 1e-9
OBSERVED = 16
EDGE = 20e-12
ORDER = [0, 15, 1, 14, 2, 13, 3, 10, 4, 12, 5, 11, 6, 9, 7, 8]

# Each segment starts with a reset and its new fraction while the clock is low, and counts the next
# 16 clock edges. The nominal reset lasts one cycle, so one more edge falls inside it. The seeds judge
# only counts, so their reset is a pulse inside the low phase that spends no edge.
SEGMENT = {"nominal": 17, "seed": 16}
# Reset start within its cycle and width, in clock periods
RESET = {"nominal": (0.75, 1.0), "seed": (0.6, 0.15)}

# Solver rungs, coarsest first, each a largest step and its options. A run that stops with a time step
# too small runs again on the next rung. The coarsest moves the settling figure by about 2 ps and stops
# at ff, so only the seeds, which judge counts at tt, start on it.
RUNGS = {100e-12: "method=trap chgtol=1e-16", 80e-12: "method=trap chgtol=3e-17", 50e-12: "method=gear chgtol=1e-17"}
FIRST_RUNG = {"seed": 100e-12, "nominal": 80e-12}

# Seed runs at once, on top of the benches that signoff runs beside this one
WORKERS = int(os.environ.get("BUSTAR_MODULATOR_WORKERS", "1"))

ACCUMULATOR = [f"v(xdut.q{bit})" for bit in range(4)]
SIGNALS = ["v(clk)", "v(rst)", "v(carry)", "i(vsdm)"] + ACCUMULATOR
ROOT = Path.cwd()


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def stimulus(mode):
    """Reset and fraction sources: each segment starts with a reset and its new fraction."""
    phase, width = RESET[mode]
    reset = [(0, "0")]
    bits = [[(0, "0")] for _ in range(4)]
    for index, fraction in enumerate(ORDER):
        rise = START + (SEGMENT[mode] * index + phase) * PERIOD
        fall = rise + width * PERIOD
        reset += [(rise, "0"), (rise + EDGE, "{vdd}"), (fall, "{vdd}"), (fall + EDGE, "0")]
        for bit in range(4):
            old = bits[bit][-1][1]
            new = "{vdd}" if fraction >> bit & 1 else "0"
            if new != old:
                bits[bit] += [(rise, old), (rise + EDGE, new)]
    return reset, bits


def stop_time(mode):
    """End of the run, where the next segment's reset would rise."""
    return START + (SEGMENT[mode] * len(ORDER) + RESET[mode][0]) * PERIOD


def write_deck(folder, header, netlist, mode, step):
    reset, bits = stimulus(mode)
    sources = "\n".join(f"vf{bit} fsrc{bit} 0 {pwl(points)}\nrf{bit} fsrc{bit} f{bit} 1k"
                        for bit, points in enumerate(bits))
    signals = " ".join(SIGNALS)
    deck = folder / "modulator.sp"
    deck.write_text(f"""* Modulator bench at 600 MHz
.include {header}
.include {netlist}
.include {ROOT / 'build/netlist/sdm.sp'}
* The charge tolerance sets the step through the edges. With the default the step grows past what
* the 0.15 fF wire loads allow and the run stops with a time step too small.
.option {RUNGS[step]}

* Supplies, the modulator on its own
vsdm vsup 0 {{vdd}}
vdrv vdrive 0 {{vdd}}

* Clock through a kit inverter and its wire
vclk clksrc 0 pulse({{vdd}} 0 {START:.6g} {EDGE:.3g} {EDGE:.3g} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
NPclk clk clksrc vdrive vdrive pmos_lvt l=20n nfin=2
NNclk clk clksrc 0 0 nmos_lvt l=20n nfin=2
cwire_clk clk 0 {{0.15f*wires}}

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
save {signals}
tran 1p {stop_time(mode):.6g} 0 {step:.3g}
wrdata modulator.txt {signals}
rusage totiter traniter tranpoints accept rejected
echo BUSTAR_DONE
.endc
.end
""")
    return deck


def measure(path, vdd):
    """Count errors, worst reset cycles, worst carry settling and supply power of one run."""
    wave = read_wrdata(path)
    missing = [name for name in SIGNALS if name not in wave]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    time, clock, carry = wave["time"], wave["v(clk)"], wave["v(carry)"]
    accumulator = [wave[name] for name in ACCUMULATOR]
    edges = crossings(time, clock, 0.5 * vdd, "rise")
    asserts = crossings(time, wave["v(rst)"], 0.5 * vdd, "rise")
    releases = crossings(time, wave["v(rst)"], 0.5 * vdd, "fall")
    if len(releases) != len(ORDER):
        raise MeasurementError(f"{len(releases)} reset releases, {len(ORDER)} expected")
    errors = 0
    worst_reset = 0
    for fraction, release in zip(ORDER, releases):
        after = edges[edges > release][:OBSERVED]
        if len(after) < OBSERVED:
            raise MeasurementError(f"only {len(after)} clock edges after the reset at {release:.4g} s")
        bits = modulator.sample_bits(time, carry, after + PERIOD / 2, vdd)

        # Read the accumulator just before the first counted edge and after the last
        words = modulator.sample_words(time, accumulator, [after[0] - PERIOD / 8, after[-1] + PERIOD / 2], vdd)
        wrong = modulator.count_error(bits, fraction, words)
        cycles = modulator.reset_cycles(bits, modulator.ideal_carries(fraction, OBSERVED))
        print(f"fraction {fraction:2d}: {sum(bits):2d} carries in 16, accumulator {words[0]} to {words[1]}, "
              f"{'error' if wrong else 'ok'}, reset cycles {cycles}", file=sys.stderr)
        errors += int(wrong)
        worst_reset = max(worst_reset, cycles)
    settle = modulator.settle_times(time, clock, carry, vdd, asserts).max()
    current = -wave["i(vsdm)"]
    power = vdd * np.trapezoid(current, time) / (time[-1] - time[0])
    return errors, worst_reset, settle, power


def simulate(folder, header, netlist, vdd, mode="nominal"):
    steps = [step for step in RUNGS if step <= FIRST_RUNG[mode]]
    run_with_retry(lambda step: write_deck(folder, header, netlist, mode, step), steps)
    return measure(folder / "modulator.txt", vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds; 0 runs the nominal bench")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"modulator at {os.environ.get('SIGNOFF_CORNER', '?')}, wires {os.environ.get('SIGNOFF_WIRES', '?')}",
          file=sys.stderr)

    # Run the nominal bench
    if args.seeds == 0:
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
            errors, _, settle, _ = simulate(run, header, seed_netlist, vdd, "seed")
            print(f"seed {sample}: {errors} count errors, settling {settle * 1e12:.1f} ps", file=sys.stderr)
            return errors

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
