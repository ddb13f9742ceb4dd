"""Charge pump, filter and trim ladder bench."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bustar import pump
from bustar.waves import (MeasurementError, bench_environment, cpu_minutes, read_wrdata, run_ngspice,
                          run_with_retry)

ROOT = Path(__file__).resolve().parents[1]
# Both ends of the span, the loop bench's code and the fit's middle code
CODES = (0, pump.TT_CODE, 8, 15)
HOLDS = ("hold", "hold_up", "hold_dn")
TAPS = {"mid": (0, 1, 0.50), "low": (1, 0, 0.35), "high": (1, 1, 0.65)}
REF_PERIOD = 4e-9
# The first trim window starts from the mid tap, as after the band search
MID_CYCLES = 128
INPUTS = ("up", "upb", "dn", "dnb", "code0", "code1", "code2", "code3", "hold", "force0", "force1")
EDGE = 20e-12
SETTLE_STEP = 2e-12
SETTLE_SPAN = 200e-12
# The trim run has no fast edge after its force steps
TRIM_STEPS = (20e-9, 5e-9, 1e-9)


def companions(netlist):
    """Include the leaves that the pump bench needs where the cell list leaves them out."""
    listed = Path(netlist).read_text()
    return [f".include {ROOT / 'build/netlist' / name}"
            for name in ("lf.sp", "ladder.sp", "inv.sp", "nor2.sp") if name not in listed]


def start_up(vdd):
    """Nodesets that start the pump's bias, reference and replica loops near their working points.

    ngspice holds these nodes only for the first Newton iterations of each operating point.
    """
    return [
        f".nodeset v(xcp.nb)={0.45 * vdd:.4f} v(xcp.pb)={0.55 * vdd:.4f}",
        f".nodeset v(xcp.ref60)={0.6 * vdd:.4f} v(xcp.refx)={0.6 * vdd:.4f}",
        f".nodeset v(xcp.nbias)=0.4 v(xcp.pbias)={vdd - 0.33:.4f} v(xcp.ndn)=0.36",
    ]


def held_inputs(vdd, names, levels):
    """Input sources behind 1 kohm each."""
    lines = []
    for name in names:
        lines += [f"v{name} {name}_src 0 {vdd * levels.get(name, 0)}", f"r{name} {name}_src {name} 1k"]
    return lines


def sweep_deck(env, codes=CODES, holds=HOLDS, hold_code=8):
    vdd = env["vdd"]
    low, high = pump.WINDOW_MARGIN, vdd - pump.WINDOW_MARGIN
    step = (high - low) / (2 * pump.SWEEP_SUBSTEPS)
    lines = [
        "* charge pump DC sweeps",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *companions(env["netlist"]),
        # The OSDI FinFET model has no voltage limiting, so a sweep point may need many iterations
        ".option method=trap rshunt=1e11 itl1=500 itl2=500",
        *start_up(vdd),
        "",
        "* pump and ladder supply, and inputs",
        f"vdut vdut 0 {vdd}",
        *held_inputs(vdd, INPUTS, {}),
        "",
        "* pump with its filter and the released ladder, output held by the bench",
        "xcp vdut 0 up upb dn dnb code0 code1 code2 code3 hold pumpout cp",
        "xlf 0 pumpout vctrl lf",
        "xladder vdut 0 force0 force1 pumpout ladder",
        f"vout pumpout 0 {vdd / 2}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]

    def levels(up, dn, code, hold):
        out = [f"alter vup dc={vdd * up}", f"alter vupb dc={vdd * (1 - up)}",
               f"alter vdn dc={vdd * dn}", f"alter vdnb dc={vdd * (1 - dn)}",
               f"alter vhold dc={vdd * hold}"]
        out += [f"alter vcode{bit} dc={vdd * ((code >> bit) & 1)}" for bit in range(4)]
        return out

    # Sweep the held output for each code and direction
    for code in codes:
        for direction, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            lines += levels(up, dn, code, 0)
            lines += [f"dc vout {low:.4f} {high + 1e-4:.4f} {step:.4f}",
                      f"wrdata {direction}{code}.txt i(vout) i(vdut)"]

    # Hold with the detector still asking for either current, so that only hold keeps them off the output
    for name, up, dn in (("hold", 0, 0), ("hold_up", 1, 0), ("hold_dn", 0, 1)):
        if name not in holds:
            continue
        lines += levels(up, dn, hold_code, 1)
        lines += [f"dc vout {low:.4f} {high + 1e-4:.4f} {step:.4f}", f"wrdata {name}.txt i(vout)"]

    lines += ["echo BUSTAR_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pwl(times, values):
    """A piecewise-linear source whose flat points after each edge hold the step short.

    OSDI BSIM-CMG has no voltage limiting, and a step grown to the run's maximum across the
    gates' response to an edge stops the run with a time step too small. Every PWL corner is a
    breakpoint, so points every SETTLE_STEP for SETTLE_SPAN after each edge keep the step short
    there. Times keep 12 digits: at 6 the points 2 ps apart near 12 us merge into one.
    """
    points = []
    for index, (time, value) in enumerate(zip(times, values)):
        points.append((time, value))
        if index and values[index - 1] != value:
            following = times[index + 1] if index + 1 < len(times) else float("inf")
            hold = time + SETTLE_STEP
            while hold < min(time + SETTLE_SPAN, following):
                points.append((hold, value))
                hold += SETTLE_STEP
    return "pwl(" + " ".join(f"{time:.12g} {value:.6g}" for time, value in points) + ")"


def trim_deck(env, settle, window, max_step):
    """The ladder forces the filter through the trim's tap sequence with the pump held, as in the loop."""
    vdd = env["vdd"]
    mid_end = MID_CYCLES * REF_PERIOD
    low_end = mid_end + (settle + window) * REF_PERIOD
    high_end = low_end + (settle + window) * REF_PERIOD
    lines = [
        "* trim ladder into the filter",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *companions(env["netlist"]),
        ".option method=trap rshunt=1e11 itl1=500",
        *start_up(vdd),
        "",
        "* supply and static inputs",
        f"vdd vdd 0 {vdd}",
        *held_inputs(vdd, ("up", "upb", "dn", "dnb", "code0", "code1", "code2", "code3", "hold"),
                     {"upb": 1, "dnb": 1, "code3": 1, "hold": 1}),
        "",
        "* force bits: mid tap, then the low and the high tap for one settle and count each",
        f"vforce0 force0_src 0 {pwl([0, mid_end, mid_end + EDGE, high_end], [0, 0, vdd, vdd])}",
        "rforce0 force0_src force0 1k",
        f"vforce1 force1_src 0 {pwl([0, mid_end, mid_end + EDGE, low_end, low_end + EDGE, high_end], [vdd, vdd, 0, 0, vdd, vdd])}",
        "rforce1 force1_src force1 1k",
        "",
        "* held pump, ladder and filter on one node, as in the core",
        "xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold vcp cp",
        "xladder vdd 0 force0 force1 vcp ladder",
        "xlf 0 vcp vctrl lf",
        "itest 0 vcp 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {high_end:.12g} 0 {max_step:.3g}",
        "wrdata trim.txt v(vctrl) v(vcp)",
    ]

    # Step a test current into the forced node at each tap for the forcing resistance
    for name, (force0, force1, share) in TAPS.items():
        lines += [f"alter vforce0 dc={vdd * force0}", f"alter vforce1 dc={vdd * force1}",
                  "dc itest 0 1.001u 0.1u", f"wrdata res_{name}.txt v(vcp)"]

    lines += ["echo BUSTAR_DONE", ".endc", ".end"]
    windows = {
        "mid": (0.0, mid_end),
        "low": (mid_end + settle * REF_PERIOD, low_end),
        "high": (low_end + settle * REF_PERIOD, high_end),
    }
    return "\n".join(lines) + "\n", windows


def nominal(env, folder):
    """Currents over codes, hold leakage and the trim taps into the filter, at nominal devices."""
    settle, window = pump.trim_cycles(ROOT / "rtl/ctrl_gain_trim.sv")
    rscale = pump.header_param(env["header"], "rscale")

    # Sweep the pump currents and the hold leakage
    path = folder / "pump_dc.sp"
    path.write_text(sweep_deck(env))
    print("pump: running the DC sweeps", flush=True)
    run_ngspice(path, timeout=600)
    currents = {}
    for code in CODES:
        for direction in ("up", "dn"):
            data = pump.window_points(read_wrdata(folder / f"{direction}{code}.txt"))
            currents[direction, code] = pump.pump_current(data, direction)
    power = pump.dc_power([-read_wrdata(folder / f"{direction}{pump.TT_CODE}.txt")["i(vdut)"]
                           for direction in ("up", "dn")], env["vdd"])
    leaks = [pump.worst_leak(pump.window_points(read_wrdata(folder / f"{name}.txt"))["i(vout)"])
             for name in HOLDS]

    # Force the filter through the trim's taps, at a shorter step if the run stalls
    windows = {}

    def build(max_step):
        text, windows["trim"] = trim_deck(env, settle, window, max_step)
        path = folder / "trim.sp"
        path.write_text(text)
        return path

    print(f"pump: running the trim taps into the filter, {settle} + {window} cycles a tap", flush=True)
    run_with_retry(build, TRIM_STEPS)
    trace = read_wrdata(folder / "trim.txt")
    errors, resistances = {}, {}
    for name, (force0, force1, share) in TAPS.items():
        start, stop = windows["trim"][name]
        errors[name] = pump.window_error(trace["time"], trace["v(vctrl)"], start, stop, share * env["vdd"])
        resistances[name] = pump.forcing_resistance(read_wrdata(folder / f"res_{name}.txt"), "v(vcp)")

    for code in CODES:
        for direction in ("up", "dn"):
            row = " ".join(f"{value * 1e6:.3f}" for value in currents[direction, code])
            print(f"pump: {direction} code {code}: {row} uA at the window points")
    for name in TAPS:
        print(f"pump: {name} tap into the filter: {errors[name] * 1e3:+.2f} mV over its count window, "
              f"{resistances[name] / 1e3:.2f} kohm")

    mismatch, worst_code = pump.worst_mismatch(currents)
    unit = pump.unit_current(currents["up", pump.TT_CODE][1], pump.TT_CODE)
    return {
        "icp_code0_ua": currents["up", 0][1] * 1e6,
        f"icp{pump.TT_CODE}_ua": currents["up", pump.TT_CODE][1] * 1e6,
        f"icp{pump.TT_CODE}_dn_ua": currents["dn", pump.TT_CODE][1] * 1e6,
        "icp8_ua": currents["up", 8][1] * 1e6,
        "icp_code15_ua": currents["up", 15][1] * 1e6,
        "iunit_na": unit * 1e9,
        # Iunit x rscale / vdd stays put where Icp x R1 follows only the supply
        "unit_per_volt_na": unit * rscale / env["vdd"] * 1e9,
        "mismatch_pct": mismatch,
        "mismatch_code": worst_code,
        "code_ratio": pump.code_ratio(currents["up", 15][1], currents["up", 0][1]),
        "code_ratio_dn": pump.code_ratio(currents["dn", 15][1], currents["dn", 0][1]),
        "compliance_up_pct": pump.compliance_pct(currents["up", 15]),
        "compliance_dn_pct": pump.compliance_pct(currents["dn", 15]),
        "hold_leak_na": max(leaks) * 1e9,
        "ladder_err_mv": pump.worst_abs(list(errors.values())) * 1e3,
        "ladder_res_kohm": max(resistances.values()) / 1e3,
        "power_uw": power * 1e6,
    }


def seeded(env, folder, seeds):
    """Up and down currents at the tt code over mismatch seeds, and the static phase offset they give."""
    print(f"pump: running {seeds} mismatch seeds at code {pump.TT_CODE}", flush=True)
    results = pump.seed_currents(env, folder, seeds=seeds)
    for seed in results:
        print(f"pump: seed {seed.seed}: units {seed.up_unit * 1e9:.2f} nA up, {seed.down_unit * 1e9:.2f} nA down, "
              f"mismatch {seed.mismatch_pct:.2f} %, held leakage {seed.leak * 1e9:+.3f} nA, "
              f"offset {seed.offset * 1e12:.2f} ps", flush=True)
    worst = pump.worst_seed(results)
    return {
        "seeds": len(results),
        "seed_mismatch_pct": worst.mismatch_pct,
        "worst_seed": worst.seed,
        "worst_up_unit_na": worst.up_unit * 1e9,
        "worst_dn_unit_na": worst.down_unit * 1e9,
        "static_offset_ps": max(seed.offset for seed in results) * 1e12,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--seeds", type=int, default=0, help="mismatch seeds at the tt code; 0 runs the nominal bench")
    args = parser.parse_args()
    env = bench_environment("pump")
    folder = env["dir"] / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = seeded(env, folder, args.seeds) if args.seeds > 0 else nominal(env, folder)
    except MeasurementError as error:
        sys.exit(f"pump: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
