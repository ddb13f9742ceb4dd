"""Output buffer bench on the clock root load."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bustar import pump
from bustar.waves import MeasurementError, bench_environment, cpu_minutes, read_wrdata, run_ngspice

FREQUENCIES = {"f2g4": 2.4e9, "f3g2": 3.2e9}
CYCLES = 12


def deck(env, name, frequency):
    vdd = env["vdd"]
    period = 1 / frequency
    stop = CYCLES * period
    return "\n".join([
        f"* output buffer at {frequency / 1e9:g} GHz",
        f".include {env['header']}",
        f".include {env['netlist']}",
        ".option method=trap",
        "",
        "* supplies, the buffer on its own source for power",
        f"vdd vdd 0 {vdd}",
        f"vbuf vddbuf 0 {vdd}",
        "",
        "* clock through a tap-sized driver inverter",
        f"vclock clock 0 pulse(0 {vdd} 0 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})",
        "ndrvp drive clock vdd vdd pmos_lvt l=20n nfin=4",
        "ndrvn drive clock 0 0 nmos_lvt l=20n nfin=4",
        "",
        "* buffer and the clock root pi",
        "xbuf vddbuf 0 drive near buf",
        "cnear near 0 {0.5p*cscale}",
        "rroot near far {50*rscale}",
        "cfar far 0 {0.5p*cscale}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 0.5p {stop:.4e} 0 0.5p",
        f"wrdata {name}.txt v(drive) v(far) i(vbuf)",
        "echo BUSTAR_DONE",
        ".endc",
        ".end",
    ]) + "\n"


def main():
    env = bench_environment("buffer")
    vdd = env["vdd"]
    folder = env["dir"] / "buffer"
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for name, frequency in FREQUENCIES.items():
            path = folder / f"buffer_{name}.sp"
            path.write_text(deck(env, name, frequency))
            print(f"buffer: running {frequency / 1e9:g} GHz", flush=True)
            run_ngspice(path, timeout=600)
            data = read_wrdata(folder / f"{name}.txt")
            period = 1 / frequency
            start = 4 * period
            supply = -data["i(vbuf)"]
            if name == "f3g2":
                figures["swing_pct"] = pump.swing_pct(data["time"], data["v(far)"], vdd, start)
                figures["delay_ps"] = pump.delay(data["time"], data["v(drive)"], data["v(far)"],
                                                 vdd / 2, start) * 1e12
                figures["duty_pct"] = pump.duty_pct(data["time"], data["v(far)"], vdd / 2, start)
                rise, fall = pump.edge_times(data["time"], data["v(far)"], 0.2 * vdd, 0.8 * vdd, start)
                figures["rise_ps"] = rise * 1e12
                figures["fall_ps"] = fall * 1e12
            else:
                figures["power_mw"] = pump.mean_power(data["time"], supply, vdd, start,
                                                      start + 8 * period) * 1e3
                figures["swing_2g4_pct"] = pump.swing_pct(data["time"], data["v(far)"], vdd, start)
    except MeasurementError as error:
        sys.exit(f"buffer: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
