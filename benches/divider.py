"""Divider ratio, reset and power bench."""

import os
import resource
import sys
from time import perf_counter
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from bustar import divider
from bustar.waves import MeasurementError, crossings, read_wrdata, run_ngspice

ROOT = Path.cwd()
MODULI = [6, 7, 8, 9, 10, 11, 12]
PERIODS = 4
SLOW_MODULI = [6, 12]
HOLD = 0.3e-9
EDGE = 15e-12
MOD_PATTERN = [0, 1, 1, 0, 0, 1, 1, 0, 0, 1]
MOD_DELAY = 0.2e-9
TMAX = "2p"

# Stimulus cells built from kit transistors
CELLS = """
.subckt bench_inv vdd vss a y nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin={nfin}
Nn y a vss vss nmos_lvt l=20n nfin={nfin}
.ends

"""


def segments(frequency, moduli):
    """Start, release and end of each reset segment, one modulus each."""
    period = 1 / frequency
    plan, time = [], 0.0
    for modulus in moduli:
        release = time + HOLD
        end = release + (modulus + (PERIODS + 1) * (modulus + 1) + 1.5) * period
        plan.append((modulus, time, release, end))
        time = end
    return plan


def stimulus(frequency, plan):
    """Clock held low through each reset, N bits set during it, mod stepping after each out edge."""
    period = 1 / frequency
    high = os.environ["SIGNOFF_VDD"]
    clock, reset, mod = [(0, "0")], [(0, high)], [(0, "0")]
    bits = [[(0, "0")] for _ in range(4)]
    for modulus, start, release, end in plan:
        if start > 0:
            reset += [(start, "0"), (start + EDGE, high)]
        reset += [(release, high), (release + EDGE, "0")]
        for bit in range(4):
            old = bits[bit][-1][1]
            new = high if modulus >> bit & 1 else "0"
            bits[bit] += [(start + EDGE, old), (start + 2 * EDGE, new)]
        edge = release + 0.5 * period
        rises = []
        while edge + period < end:
            clock += [(edge, "0"), (edge + EDGE, high), (edge + period / 2, high),
                      (edge + period / 2 + EDGE, "0")]
            rises.append(edge)
            edge += period
        # Step mod as the modulator would, MOD_DELAY after the input edge that ends each output period
        index = modulus - 1
        for previous, level in zip(MOD_PATTERN, MOD_PATTERN[1:]):
            if index >= len(rises):
                break
            change = rises[index] + MOD_DELAY
            mod += [(change, mod[-1][1]), (change + EDGE, high if level else "0")]
            index += modulus + previous
        mod += [(end - EDGE, mod[-1][1]), (end, "0")]
    return clock, reset, bits, mod


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def write_deck(folder, name, frequency, plan, fixed_mod=False, probes=""):
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    clock, reset, bits, pattern = stimulus(frequency, plan)
    stop = plan[-1][3]
    sources = "\n".join(f"vn{bit} nsrc{bit} 0 {pwl(points)}\nrn{bit} nsrc{bit} n{bit} 1k"
                         for bit, points in enumerate(bits))
    if fixed_mod:
        pattern = [(0, "0")]
    mod = f"""vmod modsrc 0 {pwl(pattern)}
rmod modsrc mod 2k
cmod mod 0 {{0.15f*wires}}"""
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* Divider bench, {name}
.include {header}
.include {netlist}
.include {ROOT / 'build/netlist/div.sp'}
.option method=trap
{CELLS}
* Supplies, the divider apart from its drivers and loads
vdut vdut 0 {{vdd}}
vdrv vdrive 0 {{vdd}}

* Input clock and mod through source resistors
* A kit inverter between the clock source and the divider stops ngspice with a time step too small.
vclk clk 0 {pwl(clock)}
rclk clk in 500
cin in 0 {{0.15f*wires}}
{mod}

* Reset and modulus
vrst rstsrc 0 {pwl(reset)}
rrst rstsrc rst 100
{sources}

* Divider and the load of the detector, modulator and counter
xdut vdut 0 in n0 n1 n2 n3 mod rst out div
xlda vdrive 0 out lda bench_inv
xldb vdrive 0 out ldb bench_inv
xldc vdrive 0 out ldc bench_inv
xldd vdrive 0 out ldd bench_inv

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(mod) v(rst) i(vdut) {probes}
tran 1p {stop:.6g} 0 {TMAX}
wrdata {name}.txt v(in) v(out) v(mod) v(rst) {probes}
meas tran idut avg i(vdut) from={stop/2:.6g} to={stop:.6g}
rusage all
echo BUSTAR_DONE
.endc
.end
""")
    return deck


def edges_of(data, net, threshold):
    return crossings(data["time"], data[f"v({net})"], threshold, "rise")


def check_ratios(folder, name, frequency, vdd, moduli=None):
    """Run one frequency through every modulus and count errors and reset edges."""
    threshold = vdd / 2
    plan = segments(frequency, moduli or MODULI)
    deck = write_deck(folder, name, frequency, plan, probes="v(xdut.xsync.t4)")
    started = perf_counter()
    run_ngspice(deck)
    print(f"{name}: ngspice {perf_counter() - started:.0f} s", file=sys.stderr)
    data = read_wrdata(folder / f"{name}.txt")
    releases = crossings(data["time"], data["v(rst)"], threshold, "fall")
    if len(releases) != len(plan):
        raise MeasurementError(f"{name}: {len(releases)} reset releases, {len(plan)} planned")
    inputs = edges_of(data, "in", threshold)
    outputs = edges_of(data, "out", threshold)
    samples = edges_of(data, "xdut.xsync.t4", threshold)
    errors, first, delays = 0, {}, []
    for (modulus, start, release, end), falling in zip(plan, releases):
        inside = (outputs > falling) & (outputs < end)
        window = (data["time"] >= start) & (data["time"] <= end)
        count, seen, wanted = divider.ratio_errors(
            modulus, inputs[(inputs > start) & (inputs < end)], outputs[inside],
            data["time"][window], data["v(mod)"][window], threshold, PERIODS)
        first[modulus] = divider.first_edge_count(inputs[(inputs > start) & (inputs < end)],
                                                  outputs[inside], falling)
        errors += count
        delays += [samples[samples > edge][0] - edge for edge in outputs[inside] if np.any(samples > edge)]
        print(f"{name}: N {modulus} counts {[int(x) for x in seen]} wanted {[int(x) for x in wanted]} first {first[modulus]}",
              file=sys.stderr)
    if not delays:
        raise MeasurementError(f"{name}: no mod sampling edge after an output edge")
    return errors, first, min(delays)


def power(folder, vdd):
    """Divider supply power at 2.4 GHz with N = 9 and mod low."""
    deck = write_deck(folder, "power", 2.4e9, [(9, 0.0, HOLD, 12e-9)], fixed_mod=True)
    log = run_ngspice(deck)
    for line in log.splitlines():
        if line.strip().lower().startswith("idut"):
            return -float(line.split("=")[1].split()[0]) * vdd
    raise MeasurementError("power: no supply current in the log")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not Path(os.environ["SIGNOFF_NETLIST"]).is_file():
        raise MeasurementError("no cell netlist")
    print(f"divider bench at {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
    errors, first, delays = 0, {}, []
    # Take every ratio at the top of the range and the two ends at the bottom, where nodes leak longest
    for name, frequency, moduli in (("fast", 3.6e9, MODULI), ("slow", 1.3e9, SLOW_MODULI)):
        count, edges, delay = check_ratios(folder, name, frequency, vdd, moduli)
        errors += count
        first.setdefault(name, edges)
        delays.append(delay)
    first_errors = sum(count != modulus for edges in first.values() for modulus, count in edges.items())
    print(f"ratio_errors = {errors}")
    shown = 9 if 9 in first["fast"] else min(first["fast"])
    print(f"first_edge_count = {first['fast'][shown]}")
    print(f"first_edge_errors = {first_errors}")
    print(f"mod_sample_ps = {min(delays) * 1e12:.1f}")
    print(f"power_uw = {power(folder, vdd) * 1e6:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"divider bench: {used.ru_utime + used.ru_stime:.0f} s of ngspice CPU", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"divider bench failed: {error}")
