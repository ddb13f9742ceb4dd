"""Divider and modulator from reset release."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bustar import divider, loop
from bustar.waves import MeasurementError, bench_environment, cpu_minutes, crossings, read_wrdata, run_with_retry

ROOT = Path.cwd()
FREQUENCY = 2406.25e6
MODULUS = 9
FRACTION = 10
WINDOW = 16
# The carries of F = 10 repeat every 8 cycles, so 8 windows after the first cover every phase
PERIODS = WINDOW + 8
# Supplies ramp up under reset, so that the operating point is the unpowered one, because at ff
# ngspice finds no operating point for the powered reset state
RAMP = 0.2e-9
HOLD = 0.5e-9
EDGE = 15e-12
RETRY_STEP = "1p"

def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def write_deck(folder, env, step):
    """Clock from release, N = 9 and F = 10 held, one reset release for divider and modulator."""
    period = 1 / FREQUENCY
    high = f"{env['vdd']:.4g}"
    edges = MODULUS + PERIODS * (MODULUS + 1) + 2
    clock = [(0, "0")]
    for index in range(edges):
        rise = HOLD + (index + 0.5) * period
        clock += [(rise, "0"), (rise + EDGE, high), (rise + period / 2, high), (rise + period / 2 + EDGE, "0")]
    stop = HOLD + (edges + 1) * period
    words = "\n".join(f"v{name}{bit} {name}src{bit} 0 {high if value >> bit & 1 else 0}\n"
                      f"r{name}{bit} {name}src{bit} {name}{bit} 1k"
                      for name, value in (("n", MODULUS), ("f", FRACTION)) for bit in range(4))
    deck = folder / "start.sp"
    deck.write_text(f"""* Divider and modulator from release
.include {env['header']}
.include {env['netlist']}
.include {ROOT / 'build/netlist/div.sp'}
.include {ROOT / 'build/netlist/sdm.sp'}
.option method=trap

* Supplies: divider, modulator, and the sources and loads
vdut vdut 0 pwl(0 0 {RAMP:.3g} {{vdd}})
vsdm vsdm 0 pwl(0 0 {RAMP:.3g} {{vdd}})
vdrv vdrive 0 pwl(0 0 {RAMP:.3g} {{vdd}})

* Input clock through a source resistor
vclk clk 0 {pwl(clock)}
rclk clk in 500
cin in 0 {{0.15f*wires}}

* One release for both blocks, and the static words
vrst rstsrc 0 pwl(0 {high} {HOLD:.6g} {high} {HOLD + EDGE:.6g} 0)
rrst rstsrc rst 100
{words}

* Divider and modulator as in the core, and the detector's fdiv input as about 9 fins of gate
xdiv vdut 0 in n0 n1 n2 n3 carry rst fdiv div
xsdm vsdm 0 fdiv f0 f1 f2 f3 rst carry sdm
Npfdn 0 fdiv 0 0 nmos_lvt l=20n nfin=5
Npfdp vdrive fdiv vdrive vdrive pmos_lvt l=20n nfin=4
cfdiv fdiv 0 {{0.15f*wires}}
ccarry carry 0 {{0.15f*wires}}

.control
set wr_singlescale
set wr_vecnames
save v(in) v(fdiv) v(carry) v(rst) i(vdut)
tran 1p {stop:.6g} 0 {step}
wrdata start.txt v(in) v(fdiv) v(carry) v(rst) i(vdut)
echo BUSTAR_DONE
.endc
.end
""")
    return deck


def simulate(folder, env, step):
    """Run the deck; a run stopped by a time step too small runs once more at the retry step."""
    run_with_retry(lambda attempt: write_deck(folder, env, attempt), [step, RETRY_STEP])
    return read_wrdata(folder / "start.txt")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tmax", default="3p", help="largest time step of the first attempt")
    args = parser.parse_args()
    env = bench_environment("divider start bench")
    if not Path(env["netlist"]).is_file():
        raise MeasurementError("no cell netlist")
    vdd = env["vdd"]
    print(f"divider and modulator from release, N {MODULUS}, F {FRACTION}, TMAX {args.tmax}", file=sys.stderr)

    wave = simulate(env["dir"], env, args.tmax)
    time = wave["time"]
    releases = crossings(time, wave["v(rst)"], vdd / 2, "fall")
    if len(releases) != 1:
        raise MeasurementError(f"{len(releases)} reset releases, one planned")
    inputs = crossings(time, wave["v(in)"], vdd / 2, "rise")
    outputs = crossings(time, wave["v(fdiv)"], vdd / 2, "rise")
    outputs = outputs[outputs > releases[0]][:PERIODS + 1]
    if len(outputs) < PERIODS + 1:
        raise MeasurementError(f"{len(outputs)} fdiv edges after release, {PERIODS + 1} needed")

    # Count long cycles in every 16-cycle window from the first fdiv edge on
    first = divider.first_edge_count(inputs, outputs, releases[0])
    counts = divider.counts_per_period(inputs, outputs)
    runs = loop.long_cycles(counts, MODULUS, WINDOW)
    errors = loop.window_errors(counts, MODULUS, FRACTION, WINDOW)
    print(f"counts {[int(count) for count in counts]}", file=sys.stderr)
    print(f"long cycles per window {[int(run) for run in runs]}", file=sys.stderr)

    # Carry timing and the divider's supply power over the counted cycles
    delays = divider.carry_delays(time, outputs, wave["v(carry)"], vdd / 2)
    power = loop.average_power(time, wave["i(vdut)"], vdd, outputs[0], outputs[-1])

    print(f"first_edge_count = {first}")
    print(f"first_window_long = {int(runs[0])}")
    print(f"first_window_errors = {errors}")
    print(f"carry_delay_ps = {delays.max() * 1e12:.1f}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"divider start bench failed: {error}")
