"""Charge pump, filter and trim ladder DC bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bustar import pump
from bustar.waves import MeasurementError, bench_environment, cpu_minutes, read_wrdata, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
CODES = (0, 8, 15)
TAPS = {(1, 0): 0.35, (0, 1): 0.50, (1, 1): 0.65}


def companions(netlist):
    """Include the filter and ladder leaves where the cell list has only the pump."""
    listed = Path(netlist).read_text()
    return [f".include {ROOT / 'build/netlist' / name}" for name in ("lf.sp", "ladder.sp")
            if name not in listed]


def deck(env):
    vdd = env["vdd"]
    low, high = pump.WINDOW_MARGIN, vdd - pump.WINDOW_MARGIN
    step = (high - low) / (2 * pump.SWEEP_SUBSTEPS)
    lines = [
        "* charge pump DC bench",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *companions(env["netlist"]),
        ".option method=trap rshunt=1e11 itl1=500",
        "",
        "* Seed the bias loops, which the DC solver does not always find from zero",
        f".nodeset v(xcp.refx)={vdd / 2:.4f} v(xcp.half)={vdd / 2:.4f} v(xcp.dummy)={vdd / 2:.4f}",
        f".nodeset v(xcp.repmid)={vdd / 2:.4f} v(xcp.nbias)=0.3 v(xcp.ndn)=0.35 v(xcp.pbias)={vdd - 0.26:.4f}",
        "",
        "* supply and held inputs, each through 1 kohm",
        f"vdd vdd 0 {vdd}",
    ]
    for pin in ("up", "upb", "dn", "dnb", "code0", "code1", "code2", "code3", "hold", "force0", "force1"):
        lines += [f"v{pin} {pin}_src 0 0", f"r{pin} {pin}_src {pin} 1k"]
    lines += [
        "",
        "* pump with its filter and ladder, output held by the bench",
        "xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold pumpout cp",
        "xlf 0 pumpout vctrl lf",
        "xladder vdd 0 force0 force1 pumpout ladder",
        f"vout pumpout 0 {vdd / 2}",
        "",
        "* separate ladder for the taps, with a test current into its output",
        "xtap vdd 0 tforce0 tforce1 tapout ladder",
        "vtforce0 tforce0_src 0 0",
        "rtforce0 tforce0_src tforce0 1k",
        "vtforce1 tforce1_src 0 0",
        "rtforce1 tforce1_src tforce1 1k",
        "itest 0 tapout 0",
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
    for code in CODES:
        for direction, up, dn in (("up", 1, 0), ("dn", 0, 1)):
            lines += levels(up, dn, code, 0)
            lines += [f"dc vout {low:.4f} {high + 1e-4:.4f} {step:.4f}",
                      f"wrdata {direction}{code}.txt i(vout)"]

    # Hold with both switches open
    lines += levels(0, 0, 8, 1)
    lines += [f"dc vout {low:.4f} {high + 1e-4:.4f} {step:.4f}", "wrdata hold.txt i(vout)"]

    # Step the ladder test current at each tap
    for (force0, force1), share in TAPS.items():
        lines += [f"alter vtforce0 dc={vdd * force0}", f"alter vtforce1 dc={vdd * force1}",
                  "dc itest 0 1.001u 0.1u", f"wrdata tap{round(share * 100)}.txt v(tapout)"]

    lines += ["echo BUSTAR_DONE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    env = bench_environment("pump")
    folder = env["dir"] / "pump"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pump_dc.sp"
    path.write_text(deck(env))
    print("pump: running DC deck", flush=True)
    try:
        run_ngspice(path, timeout=600)
        currents = {}
        for code in CODES:
            for direction in ("up", "dn"):
                data = pump.window_points(read_wrdata(folder / f"{direction}{code}.txt"))
                currents[direction, code] = pump.pump_current(data, direction)
        leak = pump.window_points(read_wrdata(folder / "hold.txt"))
        taps = {share: read_wrdata(folder / f"tap{round(share * 100)}.txt") for share in TAPS.values()}

        figures = {
            "icp8_ua": currents["up", 8][1] * 1e6,
            "icp8_dn_ua": currents["dn", 8][1] * 1e6,
            "mismatch_pct": pump.mismatch_pct(currents["up", 8], currents["dn", 8]),
            "code_ratio": pump.code_ratio(currents["up", 15][1], currents["up", 0][1]),
            "code_ratio_dn": pump.code_ratio(currents["dn", 15][1], currents["dn", 0][1]),
            "hold_leak_na": pump.worst_leak(leak["i(vout)"]) * 1e9,
        }
        errors, resistances = [], []
        for share, data in taps.items():
            error, resistance = pump.ladder_tap(data, share * env["vdd"])
            errors.append(error)
            resistances.append(resistance)
        figures["ladder_err_mv"] = pump.worst_abs(errors) * 1e3
        figures["ladder_res_kohm"] = max(resistances) / 1e3
    except MeasurementError as error:
        sys.exit(f"pump: {error}")

    for code in CODES:
        for direction in ("up", "dn"):
            row = " ".join(f"{value * 1e6:.3f}" for value in currents[direction, code])
            print(f"pump: {direction} code {code}: {row} uA at the window points")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
