#!/usr/bin/env python3
"""Behavioural closed loop"""

import argparse
import os
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bustar.waves import MeasurementError, crossings, read_wrdata, run_ngspice
from model import measure

F_REF = 250e6
F_LOW = 1.45e9
F_HIGH = 3.6e9
KVCO = 0.55
DIVIDER_DELAY = 40e-12 + 1e-12 + 10e-12
CORNERS = {"tt": (0.70, 25, 1.0, 1.0), "ss": (0.665, 125, 1.2, 1.2), "ff": (0.735, -40, 0.8, 0.8)}
DECK = """BUSTAR behavioural loop
{header}
.include {models}
.option method=trap

* Supply and static codes
Vdd vdd 0 {{vdd}}
Vhigh high 0 {{vdd}}
{codes}
* Reference with 20 ps edges through its source resistance
Vref refsource 0 pulse(0 {{vdd}} {ref_delay:.6g} 20p 20p 1.98n 4n)
Rref refsource ref 100

* Release ring, divider and modulator together, then the detector and pump on a falling reference edge
Vrun runsource 0 pwl(0 0 {release:.6g} 0 {release_end:.6g} {{vdd}})
Rrun runsource run 1k
Vrst rstsource 0 pwl(0 {{vdd}} {release:.6g} {{vdd}} {release_end:.6g} 0)
Rrst rstsource rst 1k
Ven ensource 0 pwl(0 0 {enable:.6g} 0 {enable_end:.6g} {{vdd}})
Ren ensource en 1k
Vhold holdsource 0 pwl(0 {{vdd}} {enable:.6g} {{vdd}} {enable_end:.6g} 0)
Rhold holdsource hold 1k

* Loop
Xpfd vdd 0 ref fdiv en up upb dn dnb pfd_model
Xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold pump cp_model
Xlf 0 pump vctrl lf_model
Xvco vdd 0 ref vctrl band0 band1 band2 band3 run ring tap vco_model
Xdiv vdd 0 ring n0 n1 n2 n3 carry rst fdiv div_model
Xsdm vdd 0 fdiv f0 f1 f2 f3 rst carry sdm_model
Ctap tap 0 2f

* Start the filter at the locked control voltage
.ic v(pump)={vctrl:.6f} v(vctrl)={vctrl:.6f} v(xlf.zero)={vctrl:.6f}

.control
save v(ref) v(fdiv) v(vctrl)
tran 1p {stop:.6g} 0 {max_step:.6g}
set wr_singlescale
set wr_vecnames
wrdata {waves} v(ref) v(fdiv) v(vctrl)
echo BUSTAR_DONE
.endc
.end
"""


def band_and_vctrl(f_out, vdd):
    """Band whose preset control voltage is nearest mid-rail, and that voltage."""
    best = None
    for band in range(16):
        f_mid = F_LOW * (F_HIGH / F_LOW) ** (band / 15)
        vctrl = vdd / 2 + (f_out / f_mid - 1) / KVCO
        if best is None or abs(vctrl - vdd / 2) < abs(best[1] - vdd / 2):
            best = (band, vctrl)
    return best


def bit_sources(name, value, count=4):
    """Static bit sources through 1 kohm."""
    lines = []
    for bit in range(count):
        level = "high" if (value >> bit) & 1 else "0"
        lines.append(f"R{name}{bit} {level} {name}{bit} 1k")
    return "\n".join(lines) + "\n"


def write_deck(folder, integer, fraction, code, stop, lead, max_step, header, corner):
    """Write the loop deck and return its path and the settings it used."""
    vdd, temperature, rscale, cscale = CORNERS[corner]
    f_out = F_REF * (integer + fraction / 16)
    band, vctrl = band_and_vctrl(f_out, vdd)
    period = 1 / f_out

    # Place the release so that the first divider edge trails reference edge 2 by the lead
    ref_delay = 1e-9
    target_edge = ref_delay + 10e-12 + 1 / F_REF
    release = target_edge + lead - (integer - 0.75) * period - DIVIDER_DELAY - 10e-12
    enable = ref_delay + 20e-12 + 1.98e-9

    codes = (bit_sources("band", band) + bit_sources("code", code) + bit_sources("n", integer)
             + bit_sources("f", fraction))
    if header:
        header_text = f".include {header}"
    else:
        header_text = (f".param vdd={vdd} rscale={rscale} cscale={cscale} wires=1\n"
                       f".temp {temperature}")
    deck = Path(folder) / "loop_model.sp"
    deck.write_text(DECK.format(
        header=header_text, models=ROOT / "build/model/models.sp", codes=codes,
        ref_delay=ref_delay, release=release, release_end=release + 20e-12,
        enable=enable, enable_end=enable + 20e-12, vctrl=vctrl, stop=stop, max_step=max_step,
        waves="loop_model.txt"))
    settings = {"f_out": f_out, "band": band, "vctrl": vctrl, "release": release, "vdd": vdd}
    return deck, settings


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="")
    parser.add_argument("--integer", type=int, default=9)
    parser.add_argument("--fraction", type=int, default=10)
    parser.add_argument("--code", type=int, default=8)
    parser.add_argument("--stop", type=float, default=3e-6)
    parser.add_argument("--lead", type=float, default=200e-12)
    parser.add_argument("--max-step", type=float, default=4e-12)
    parser.add_argument("--corner", choices=sorted(CORNERS), default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args()

    folder = Path(arguments.folder or f"/tmp/run_model/loop_{arguments.corner}")
    folder.mkdir(parents=True, exist_ok=True)
    header = os.environ.get("SIGNOFF_HEADER")
    deck, settings = write_deck(folder, arguments.integer, arguments.fraction, arguments.code,
                                arguments.stop, arguments.lead, arguments.max_step, header,
                                arguments.corner)
    print(f"loop: corner {arguments.corner}, {settings['f_out'] / 1e6:.3f} MHz, band {settings['band']}, "
          f"vctrl preset {settings['vctrl']:.4f} V", flush=True)

    # Run the deck and time it
    print(f"loop: running {deck}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.time()
    run_ngspice(deck)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"loop: ngspice took {cpu:.1f} s CPU, {time.time() - wall:.1f} s wall", flush=True)

    # Time the edges
    waves = read_wrdata(folder / "loop_model.txt")
    level = settings["vdd"] / 2
    ref_edges = crossings(waves["time"], waves["v(ref)"], level, "rise")
    fdiv_edges = crossings(waves["time"], waves["v(fdiv)"], level, "rise")
    ref_times, errors = measure.phase_errors(ref_edges, fdiv_edges)
    vctrl = [waves["v(vctrl)"][waves["time"].searchsorted(t)] for t in ref_times]

    # Write the error per reference cycle
    trace = folder / "phase_error.txt"
    with trace.open("w") as stream:
        stream.write("cycle ref_time_ns error_ps vctrl_v\n")
        for cycle, (when, error, voltage) in enumerate(zip(ref_times, errors, vctrl)):
            stream.write(f"{cycle} {when * 1e9:.4f} {error * 1e12:.3f} {voltage:.5f}\n")
    print(f"loop: phase error per cycle in {trace}", flush=True)

    # Report figures
    start = ref_times[0]
    print(f"first_error_ps = {errors[0] * 1e12:.2f}")
    for mark in (1e-6, 2e-6):
        if start + mark + 16 / F_REF <= ref_times[-1]:
            index = ref_times.searchsorted(start + mark)
            mean = measure.window_mean(ref_times, errors, start + mark)
            print(f"error_{mark * 1e6:.0f}us_ps = {errors[index] * 1e12:.2f}")
            print(f"mean16_{mark * 1e6:.0f}us_ps = {mean * 1e12:.2f}")
    print(f"settle_ppm = {measure.settled_ppm(ref_edges, fdiv_edges):.3f}")
    print(f"worst_ppm_last_500ns = {measure.worst_ppm(ref_edges, fdiv_edges, 500e-9):.3f}")
    print(f"vctrl_final_v = {vctrl[-1]:.5f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
