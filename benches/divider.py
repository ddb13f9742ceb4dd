"""Divider ratio and reset bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bustar import divider
from bustar.waves import MeasurementError, bench_environment, cpu_minutes, crossings, read_wrdata, run_with_retry

ROOT = Path.cwd()
# Every N at the top of the input range; at the bottom, the N whose two ratios cover 6 to 13 between them
RUNS = [("fast", 3.6e9, [6, 7, 8, 9, 10, 11, 12]), ("slow", 1.3e9, [6, 7, 9, 11, 12])]
# Carries after the first output edge, holding every change of mod: 0 to 1, 1 to 1, 1 to 0 and 0 to 0
PATTERN = [1, 1, 0, 0, 1]
# N and carry of each period after the first output edge of a hand-over segment, which moves between
# the ends of the range: 13 to 6 at the top of the input range, 6 to 13 at the bottom
HANDOVERS = {"fast": (12, [(12, 1), (6, 0), (6, 0)]), "slow": (6, [(6, 0), (12, 1), (12, 1)])}
# Input edges past the plan, so that a hand-over period longer than planned still ends in the run
SPARE = 14
# Supplies ramp up under reset, so that the operating point is the unpowered one, because at ff
# ngspice finds no operating point for the powered reset state
RAMP = 0.2e-9
HOLD = 0.5e-9
EDGE = 15e-12
# The modulator's carry settles 65 ps after fdiv at ss, and fdiv follows its input edge by about 25 ps
MOD_DELAY = 120e-12
# The logic writes a new N on the rising fdiv edge, 30 to 230 ps after fdiv, which follows its input
# edge by up to about 26 ps. The top of the input range takes the latest write, where the next input
# edge is nearest, and the bottom the earliest.
WRITE_DELAYS = {"fast": 260e-12, "slow": 50e-12}
RETRY_STEP = "1p"

# The modulator's clock driver, with the clock gates of its five flip-flops as MOS loads on each
# phase, and the detector's fdiv input as about 9 fins of gate. Inverters into bare 0.15 fF nodes
# in their place stop the run with a time step too small at ff.
LOADS = """xsdm vdrive 0 out 0 sdmclk sdmclkb sdmreset sdmresetb sdm_drv
Nclkn 0 sdmclk 0 0 nmos_lvt l=20n nfin=20
Nclkp vdrive sdmclk vdrive vdrive pmos_lvt l=20n nfin=20
Nclkbn 0 sdmclkb 0 0 nmos_lvt l=20n nfin=20
Nclkbp vdrive sdmclkb vdrive vdrive pmos_lvt l=20n nfin=20
Npfdn 0 out 0 0 nmos_lvt l=20n nfin=5
Npfdp vdrive out vdrive vdrive pmos_lvt l=20n nfin=4
cout out 0 {0.15f*wires}"""


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def segment(start, period, first, periods, handover=False, write=None):
    """One reset segment: release, the input edge of every output edge, and end."""
    release = start + HOLD
    marks = [first]
    for modulus, carry in periods:
        marks.append(marks[-1] + modulus + carry)
    rises = [release + (index + 0.5) * period for index in range(marks[-1] + 2 + (SPARE if handover else 0))]
    return {"modulus": first, "periods": periods, "start": start, "release": release, "rises": rises,
            "marks": marks, "end": rises[-1] + period, "handover": handover, "write": write}


def plan(frequency, moduli, handover, write):
    """Reset segments, one modulus each with the carry pattern, then one hand-over segment."""
    period = 1 / frequency
    segments, time = [], 0.0
    for modulus in moduli:
        segments.append(segment(time, period, modulus, [(modulus, carry) for carry in PATTERN]))
        time = segments[-1]["end"]
    first, periods = handover
    segments.append(segment(time, period, first, periods, True, write))
    return segments


def stimulus(segments, vdd):
    """Clock held low through each reset, N set during it, mod stepping after each planned output edge."""
    high = f"{vdd:.4g}"
    clock, reset, mod = [(0, "0")], [(0, high)], [(0, "0")]
    bits = [[(0, "0")] for _ in range(4)]
    for segment in segments:
        start, release = segment["start"], segment["release"]
        if start > 0:
            reset += [(start, "0"), (start + EDGE, high)]
            mod += [(start, mod[-1][1]), (start + EDGE, "0")]
        reset += [(release, high), (release + EDGE, "0")]
        for bit in range(4):
            new = high if segment["modulus"] >> bit & 1 else "0"
            bits[bit] += [(start + EDGE, bits[bit][-1][1]), (start + 2 * EDGE, new)]
        period = segment["rises"][1] - segment["rises"][0]
        for edge in segment["rises"]:
            clock += [(edge, "0"), (edge + EDGE, high), (edge + period / 2, high), (edge + period / 2 + EDGE, "0")]

        # Step mod as the modulator would, after the input edge that makes each output edge
        for mark, (_, carry) in zip(segment["marks"], segment["periods"]):
            change = segment["rises"][mark - 1] + MOD_DELAY
            mod += [(change, mod[-1][1]), (change + EDGE, high if carry else "0")]

        # Write each new N as the logic does, after the input edge that makes the rising output edge
        # of its own period, while the output is high
        ratios = [segment["modulus"]] + [modulus for modulus, _ in segment["periods"]]
        for index in range(1, len(ratios) - 1):
            if ratios[index + 1] != ratios[index]:
                change = segment["rises"][segment["marks"][index] - 1] + segment["write"]
                for bit in range(4):
                    new = high if ratios[index + 1] >> bit & 1 else "0"
                    bits[bit] += [(change, bits[bit][-1][1]), (change + EDGE, new)]
    return clock, reset, bits, mod


def write_deck(folder, name, segments, env, step):
    clock, reset, bits, mod = stimulus(segments, env["vdd"])
    stop = segments[-1]["end"]
    sources = "\n".join(f"vn{bit} nsrc{bit} 0 {pwl(points)}\nrn{bit} nsrc{bit} n{bit} 1k"
                        for bit, points in enumerate(bits))
    deck = folder / f"{name}.sp"
    deck.write_text(f"""* Divider bench, {name}
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'build/netlist/div.sp'}
.option method=trap

* Supplies, the divider apart from its sources and loads
vdut vdut 0 pwl(0 0 {RAMP:.3g} {{vdd}})
vdrv vdrive 0 pwl(0 0 {RAMP:.3g} {{vdd}})

* Input clock and mod through source resistors
vclk clk 0 {pwl(clock)}
rclk clk in 500
cin in 0 {{0.15f*wires}}
vmod modsrc 0 {pwl(mod)}
rmod modsrc mod 2k
cmod mod 0 {{0.15f*wires}}

* Reset and modulus
vrst rstsrc 0 {pwl(reset)}
rrst rstsrc rst 100
{sources}

xdut vdut 0 in n0 n1 n2 n3 mod rst out div
{LOADS}

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out) v(mod) v(rst) v(n0) v(n1) v(n2) v(n3)
tran 1p {stop:.6g} 0 {step}
wrdata {name}.txt v(in) v(out) v(mod) v(rst) v(n0) v(n1) v(n2) v(n3)
echo BUSTAR_DONE
.endc
.end
""")
    return deck


def simulate(folder, name, segments, env, step):
    """Run one deck; a run stopped by a time step too small runs once more at the retry step."""
    run_with_retry(lambda attempt: write_deck(folder, name, segments, env, attempt), [step, RETRY_STEP])
    return read_wrdata(folder / f"{name}.txt")


def check(name, segments, data, vdd):
    """Ratio and hand-over errors and first-edge counts of every segment of one run."""
    threshold = vdd / 2
    time = data["time"]
    releases = crossings(time, data["v(rst)"], threshold, "fall")
    if len(releases) != len(segments):
        raise MeasurementError(f"{name}: {len(releases)} reset releases, {len(segments)} planned")
    inputs = crossings(time, data["v(in)"], threshold, "rise")
    outputs = crossings(time, data["v(out)"], threshold, "rise")
    falls = crossings(time, data["v(out)"], threshold, "fall")
    errors, handover, first = 0, 0, {}
    for segment, release in zip(segments, releases):
        start, end, modulus = segment["start"], segment["end"], segment["modulus"]
        inside = inputs[(inputs > start) & (inputs < end)]
        edges = outputs[(outputs > release) & (outputs < end)]
        window = (time >= start) & (time <= end)
        mod = data["v(mod)"][window]
        if segment["handover"]:
            # Read N where the logic wrote it, from the release on
            after = (time > release) & (time <= end)
            bits = [data[f"v(n{bit})"][after] for bit in range(4)]
            lows = falls[(falls > release) & (falls < end)]
            writes = divider.write_places(time[after], bits, edges, lows, threshold)
            count, seen, wanted = divider.handover_errors(inside, edges, lows, time[after], bits,
                                                          data["v(mod)"][after], threshold, len(segment["periods"]))
            handover += count
            print(f"{name}: hand-over from N {modulus}, {len(writes)} bit changes "
                  f"{segment['write'] * 1e12:.0f} ps after the input edge, "
                  f"counts {[int(x) for x in seen]} wanted {[int(x) for x in wanted]}", file=sys.stderr)
            continue
        count, seen, wanted = divider.ratio_errors(modulus, inside, edges, time[window], mod, threshold,
                                                   len(PATTERN))
        first[modulus] = divider.first_edge_count(inside, edges, release)
        errors += count
        print(f"{name}: N {modulus} first {first[modulus]} counts {[int(x) for x in seen]} "
              f"wanted {[int(x) for x in wanted]}", file=sys.stderr)
    return errors, handover, first


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tmax", default="3p", help="largest time step of the first attempt")
    args = parser.parse_args()
    env = bench_environment("divider bench")
    if not Path(env["netlist"]).is_file():
        raise MeasurementError("no cell netlist")
    print(f"divider bench, TMAX {args.tmax}", file=sys.stderr)

    # Run the top of the input range through every modulus, then the bottom, each ending on a hand-over
    errors, handover_errors, first_errors, shown = 0, 0, 0, None
    for name, frequency, moduli in RUNS:
        segments = plan(frequency, moduli, HANDOVERS[name], WRITE_DELAYS[name])
        data = simulate(env["dir"], name, segments, env, args.tmax)
        count, handover, first = check(name, segments, data, env["vdd"])
        errors += count
        handover_errors += handover
        first_errors += sum(edges != modulus for modulus, edges in first.items())
        shown = first[9] if shown is None and 9 in first else shown

    print(f"ratio_errors = {errors}")
    print(f"handover_errors = {handover_errors}")
    print(f"first_edge_errors = {first_errors}")
    print(f"first_edge_count = {shown}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"divider bench failed: {error}")
