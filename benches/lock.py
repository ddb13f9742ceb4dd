#!/usr/bin/env python3
"""Settling run, ten-cycle transistor runs and the model beside them."""

import re
import subprocess
import sys
import time
from functools import partial
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np

from bustar import agreement, loop
from bustar.core_deck import (MAX_STEP, REF_DELAY, REF_FREQUENCY, REF_PERIOD, RELEASE, bits, driven_pwl,
                              first_edges, lock_point, loop_deck, oscillator_deck, oscillator_state, placed_release,
                              static_bits)
from bustar.fit import characterise, model_cards
from bustar.osc import READ_STEPS
from bustar.waves import (MeasurementError, bench_environment, charge, charged_to, cpu_minutes, crossings,
                          mean_frequency, part_minutes, read_wrdata, run_with_retry, side_by_side)

MODULUS, FRACTION = 9, 10
TARGET = REF_FREQUENCY * (MODULUS + FRACTION / 16)
STEP_ERROR = 100e-12
STEP_CYCLES = 10
SETTLE_ERROR = 200e-12
SETTLE_TIME = 0.5e-6
SETTLE_WINDOW = 16
# Long enough for the first divider edge after the release
LATENCY_RUN = 6e-9
# The lock detector's d_cosim instance; the divider and modulator models hold 1 and 2
LOCK_INSTANCE = 4
# The settling run holds no transistor divider, whose stack nodes need 2.5 ps. The fitted ring bounds
# its edges to this step and is pre-warped for the run's root mean square step.
SETTLE_STEP = 5e-12
# A 5 ps step stops at the release and the hold's fall, so breakpoints hold MAX_STEP across each.
# It also stops on the detector's and lock window's edges after a rising reference edge, so a
# Verilog-A pacer bounds the step to MAX_STEP across every one of them.
PACE_WINDOW = (-20e-12, 300e-12)
REF_WINDOW = (-100e-12, 350e-12)
# At ff the divider's edges come after REF_WINDOW in the first cycles and stop a 5 ps step while the
# detector answers them, so a second pacer holds MAX_STEP from each rising fdiv edge for about this long.
# In a settled loop they reach at most 90 ps beyond REF_WINDOW, so the ring's pre-warp leaves them out.
FDIV_WINDOW = 200e-12
# The fdiv pacer's lagged copy ends its window when it comes this close to fdiv, as a share of vdd
FDIV_LEVEL = 0.05

PACER = """// Step pacers across the reference's and the divider's rising edges

`include "disciplines.vams"

module pacer(p);
inout p;
electrical p;

parameter real period = 4e-9 from (0:inf);
parameter real first = 1e-9;
parameter real before = 100e-12 from [0:inf);
parameter real after = 350e-12 from [0:inf);
parameter real fine = 2.5e-12 from (0:inf);

real since;

analog begin
    since = $abstime - first - period * floor(($abstime - first) / period);
    if (since < after || since > period - before)
        $bound_step(fine);
    I(p) <+ V(p) * 1e-9;
end
endmodule

// OpenVAF has no working cross(), so a lagged copy of the input marks each rising edge: the step is
// bounded while the input stands more than level above its copy.
module edge_pacer(in);
inout in;
electrical in, lag;

parameter real tau = 67e-12 from (0:inf);
parameter real level = 0.035 from (0:inf);
parameter real fine = 2.5e-12 from (0:inf);

analog begin
    I(lag) <+ 1e-6 * (V(lag) - V(in));
    I(lag) <+ ddt(1e-6 * tau * V(lag));
    if (V(in) - V(lag) > level)
        $bound_step(fine);
end
endmodule
"""


PARTS = ("fit", "search", "step_latency", "step_late", "step_early", "model", "lock_build", "settle_latency",
         "settle")


def own_folder(env, name):
    """A subfolder of the run folder for one worker's decks, waveforms and .spiceinit."""
    folder = Path(env["dir"]) / name
    folder.mkdir(exist_ok=True)
    return env | {"dir": folder}


# Ten cycles on transistors

STEP_SIGNS = {"late": 1, "early": -1}


def step_latency(env, settings, ring):
    """Latency to the first divider edge after the release, and the first reference edge's lag."""
    folder, header, netlist, vdd = env["dir"], env["header"], env["netlist"], env["vdd"]
    with charged_to("step_latency"):
        wave = loop_deck(folder, header, netlist, vdd, settings, "step_open", RELEASE, None, RELEASE + LATENCY_RUN,
                         ring)
    latency, ref_lag = first_edges(wave, vdd, RELEASE)
    print(f"first divider edge {latency * 1e12:.1f} ps after release", flush=True)
    return latency, ref_lag


def transistor_step(env, settings, ring, latency, ref_lag, label):
    """Ten transistor cycles from a step of one sign, released as the loop bench releases.

    The step is of the residual error, so the release sits the modulator pattern's own offset
    away from the step.
    """
    env = own_folder(env, f"step_{label}")
    folder, header, netlist, vdd = env["dir"], env["header"], env["netlist"], env["vdd"]
    offset = agreement.pattern_offset(MODULUS, FRACTION, REF_FREQUENCY)
    plan = placed_release(latency, ref_lag, STEP_SIGNS[label] * STEP_ERROR + offset, STEP_CYCLES)
    with charged_to(f"step_{label}"):
        wave = loop_deck(folder, header, netlist, vdd, settings, f"step_{label}", plan["release"],
                         plan["hold_fall"], plan["stop"], ring)
    run = agreement.response(wave, vdd, plan["release"], STEP_CYCLES, "v(xcore.ring_div)", MODULUS, FRACTION)
    run["standby"] = standby_current(wave, vdd, plan["release"])
    print(f"{label}: core supply {run['standby'] * 1e6:.2f} uA at the standby operating point", flush=True)
    counts, residual = run["counts"], run["residual"]
    print(f"{label}: divider cycle counts {' '.join(str(count) for count in counts)}", flush=True)
    print(f"{label}: residual error ps {' '.join(f'{value * 1e12:.1f}' for value in residual)}", flush=True)
    return run


def standby_current(wave, vdd, release, margin=100e-12):
    """Mean supply current of the analog core from its standby operating point, before anything moves.

    The window ends a margin ahead of the release or the first reference edge, whichever comes first.
    """
    time_axis = np.asarray(wave["time"], dtype=float)
    current = np.asarray(wave["i(vcore)"], dtype=float)
    if len(current) != len(time_axis) or not np.all(np.isfinite(current)):
        raise MeasurementError("core supply current and time axis do not match")
    ref = crossings(time_axis, wave["v(ref)"], vdd / 2, "rise")
    quiet = min(release, ref[0] if len(ref) else release) - margin
    inside = time_axis <= quiet
    if inside.sum() < 2 or time_axis[0] != 0:
        raise MeasurementError("no quiet standby window at the start of the run")
    drawn = np.trapezoid(current[inside], time_axis[inside]) / (time_axis[inside][-1] - time_axis[0])
    if drawn <= 0:
        raise MeasurementError(f"the core sources {-drawn * 1e6:.2f} uA in standby")
    return float(drawn)


def model_steps(env, fit, settings, measured):
    """The same ten cycles in the fitted behavioural loop, from the transistors' own first error."""
    results = {}
    for label, run in measured.items():
        with charged_to("model"):
            results[label] = agreement.model_twin(env["dir"], env["header"], fit, settings, run["errors"][0],
                                                  STEP_CYCLES, f"model_{label}")
        residual = results[label]["residual"]
        print(f"{label}: model residual error ps {' '.join(f'{value * 1e12:.1f}' for value in residual)}",
              flush=True)
    return results


# Lock detector of the control logic

LOCK_WRAPPER = """// Lock detector of the control logic, alone, for d_cosim
module lock_flag(pins, outs);
   input wire [3:0] pins;
   output wire [0:0] outs;
   ctrl_lock detector(.clk(pins[0]), .wide(pins[1]), .enable(pins[2]), .reset_n(pins[3]), .clear(1'b0),
                      .lock(outs[0]));
endmodule
"""


def build_lock_flag(folder):
    """Compile the RTL's lock block through Verilator into a d_cosim library of its own."""
    build = Path(folder) / "lock_flag"
    build.mkdir(parents=True, exist_ok=True)
    wrapper = build / "lock_flag.v"
    wrapper.write_text(LOCK_WRAPPER)
    sources = [str(wrapper), str(ROOT / "rtl/ctrl_lock.sv"), str(ROOT / "rtl/ctrl_sync.sv")]
    log = build / "vlnggen.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", "-q", "vlnggen", *sources], cwd=build, stdout=stream,
                                stderr=subprocess.STDOUT, timeout=600)
    objects = build / "lock_flag_obj_dir"
    if result.returncode != 0 or not (objects / "Vlng__ALL.a").is_file():
        raise MeasurementError(f"the lock block did not build, see {log}")

    # Every vlnggen library names its class Vlng; export only the entry, as model/Makefile does
    library = build / "lock_flag_only.so"
    link = subprocess.run(["g++", "--shared", f"-Wl,--version-script={ROOT / 'model/exports.map'}",
                           str(objects / "verilator_shim.o"), str(objects / "verilated.o"),
                           str(objects / "verilated_threads.o"), str(objects / "Vlng__ALL.a"), "-pthread",
                           "-o", str(library)], capture_output=True, text=True, timeout=600)
    if link.returncode != 0 or not library.is_file():
        raise MeasurementError(f"the lock block did not link: {link.stderr.strip()}")
    return library


def build_pacer(folder):
    """Compile the step pacer through OpenVAF into the run folder."""
    source = Path(folder) / "pacer.va"
    source.write_text(PACER)
    library = source.with_suffix(".osdi")
    result = subprocess.run(["openvaf", str(source), "-o", str(library)], capture_output=True, text=True,
                            timeout=600)
    if result.returncode != 0 or not library.is_file():
        raise MeasurementError(f"the step pacer did not build: {result.stdout.strip()} {result.stderr.strip()}")
    return library


def paced_trap_step(step, fine=MAX_STEP, window=REF_WINDOW):
    """Step to pre-warp the ring for, where the pacer holds fine across each reference edge and step elsewhere.

    The trapezoidal rule's phase error grows with the square of the step, so the ring is pre-warped
    for the root mean square step over a reference period.
    """
    if step <= fine:
        return step
    share = (window[1] - window[0]) / REF_PERIOD
    return float(np.sqrt(share * fine ** 2 + (1 - share) * step ** 2))


# Settling run

SHUNT_SUFFIX = "_shunted"


def shunted_cells(netlist, folder):
    """Copies of the bench's cells, renamed, with 1 Gohm from every port and local net to ground.

    These shunts stand in for ngspice's rshunt, which lets gmin stepping find the standby
    operating point of the transistor blocks. A global rshunt would also load the fitted ring's
    internal tuning node, whose equation is scaled by 1e-12, and pull it to a thousandth of vctrl.
    """
    listed = Path(netlist)
    if not listed.is_file():
        raise MeasurementError(f"{listed}: no cell netlist")
    texts = []
    for line in listed.read_text().splitlines():
        if line.lower().startswith(".include"):
            path = Path(line.split(None, 1)[1].strip().strip('"'))
            if not path.is_file():
                raise MeasurementError(f"{path}: cell netlist missing")
            texts.append(path.read_text())
    names = set()
    for text in texts:
        names |= {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}
    if not names:
        raise MeasurementError(f"{listed}: no subcircuit")

    lines = []
    for text in texts:
        nodes = []
        for line in text.splitlines():
            words = line.split()
            lowered = line.lower()
            if lowered.startswith(".subckt"):
                nodes = [word for word in words[2:] if "=" not in word]
                line = f"{words[0]} {words[1]}{SHUNT_SUFFIX} " + " ".join(words[2:])
            elif lowered.startswith("x"):
                # The subcircuit is the last word before the parameters
                plain = [index for index, word in enumerate(words) if "=" not in word]
                if words[plain[-1]] in names:
                    words[plain[-1]] += SHUNT_SUFFIX
                line = " ".join(words)
            elif lowered.startswith("cwire_"):
                nodes.append(words[1])
            elif lowered.startswith(".ends"):
                lines += [f"rshunt_{index} {node} 0 1e9" for index, node in enumerate(dict.fromkeys(nodes))
                          if node != "0"]
            lines.append(line)
    path = Path(folder) / "cells_shunted.sp"
    path.write_text("* cells of the settling run, with shunts to ground\n" + "\n".join(lines) + "\n")
    return path


def settling_deck(env, fit, settings, library, name, release, hold_fall, stop, step, method="trap",
                  pacer_library=None):
    """Transistor detector, pump, filter and lock window with the fitted ring, divider and modulator.

    hold_fall of None keeps the loop open. The RTL's lock block reads wide on the reference.
    """
    folder, vdd = env["dir"], env["vdd"]
    vctrl = settings["vctrl"]
    levels = (bits(settings["band"], "band") | bits(settings["code"], "code")
              | bits(settings["modulus"], "n") | bits(settings["fraction"], "f"))
    hold = [(0, 1), (hold_fall, 1), (hold_fall + 20e-12, 0)] if hold_fall else [(0, 1), (1e-9, 1)]

    # The ring model bounds its step across each edge; here the transistors set the step anyway
    cards = model_cards(fit, paced_trap_step(step))
    if "trap_step=" not in cards:
        raise MeasurementError("the fitted ring card has no trap_step to bound its edge step beside")
    cards = cards.replace("trap_step=", f"step_edge={step:.3g} trap_step=", 1)
    probes = "v(ref) v(fdiv) v(ring) v(vctrl) v(wide) v(lock)"
    events = [release] + ([hold_fall] if hold_fall else [])
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"""* settling run: transistor detector, pump and filter, fitted ring and divider
.include {env['header']}
.include {env['netlist']}
.include {shunted_cells(env['netlist'], folder)}
.include {ROOT}/build/model/models.sp
{cards}

vdd vdd 0 {vdd}
{static_bits(levels, vdd)}

* reference through two driver inverters
bref ref_src 0 v={vdd / 2}*(1+tanh(70*sin({2 * np.pi * REF_FREQUENCY}*(time-{REF_DELAY}))))
xrefa vdd 0 ref_src ref_mid core_inv{SHUNT_SUFFIX}
xrefb vdd 0 ref_mid ref core_inv{SHUNT_SUFFIX}

* standby exit
{shunted(driven_pwl("run", [(0, 0), (release, 0), (release + 20e-12, 1)], vdd))}
{shunted(driven_pwl("restart", [(0, 1), (release, 1), (release + 20e-12, 0)], vdd))}
{shunted(driven_pwl("hold", hold, vdd))}

* detector, lock window, pump and filter on transistors
xhold vdd 0 hold pfd_en core_inv{SHUNT_SUFFIX}
xpfd vdd 0 ref fdiv pfd_en up upb dn dnb pfd{SHUNT_SUFFIX}
xlockwin vdd 0 ref up dn wide lockwin{SHUNT_SUFFIX}
xcp vdd 0 up upb dn dnb code0 code1 code2 code3 hold vcp cp{SHUNT_SUFFIX}
xlf 0 vcp vctrl lf{SHUNT_SUFFIX}

* fitted ring, divider and modulator
xvco vdd 0 ref vctrl band0 band1 band2 band3 run ring ring_buf vco_fit
cring_buf ring_buf 0 2f
xdiv vdd 0 ring n0 n1 n2 n3 carry restart fdiv div_fit
xsdm vdd 0 fdiv f0 f1 f2 f3 restart carry sdm_model

* input gates of the control logic
xfdiv_load vdd 0 fdiv fdiv_logic core_inv{SHUNT_SUFFIX}
xwide_load vdd 0 wide wide_logic core_inv{SHUNT_SUFFIX}
cfdiv_logic fdiv_logic 0 {{0.15f*wires}}
cwide_logic wide_logic 0 {{0.15f*wires}}

* The control logic's lock block, enabled with the ring as the sequencer enables it. Verilator
* starts every register at zero, so reset is pulsed from high.
vreset reset_src 0 pwl(0 {vdd} 0.1n {vdd} 0.12n 0 0.2n 0 0.22n {vdd})
alock_sense [reset_src run wide ref] [dreset denable dwide dref] lock_sense
.model lock_sense adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
alock [dreset denable dwide dref] [dlock] lock_core
.model lock_core d_cosim simulation="{library}" delay=50p irreversible={LOCK_INSTANCE}
alock_drive [dlock] [lock] lock_drive
.model lock_drive dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=1e-15

{pacer(events, step, pacer_library, vdd=vdd)}

* The run starts from the standby operating point, with the filter at the model's locked voltage
.ic v(vcp)={vctrl} v(vctrl)={vctrl} v(xlf.zero)={vctrl}
.option method={method} klu
.tran 1p {stop:.6g} 0 {step:.3g}
.save {probes}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {probes}
echo BUSTAR_DONE
.endc
.end
""")
    return deck


def pacer(events, step, library=None, fine=MAX_STEP, window=PACE_WINDOW, vdd=0.7):
    """A source into 1 Mohm whose corners, fine apart across each event, hold the step down there,
    and the Verilog-A pacers across every rising reference and fdiv edge."""
    if step <= fine:
        return ""
    if library is None:
        raise MeasurementError("a settling run above the fine step needs the step pacer")
    corners = [(0.0, 0)]
    for event in sorted(events):
        start = max(event + window[0], corners[-1][0] + fine)
        times = np.arange(start, event + window[1], fine)
        corners += [(time, (len(corners) + index) % 2) for index, time in enumerate(times)]
    wave = " ".join(f"{time:.12g} {level * 1e-3:g}" for time, level in corners)
    return (f"* step pacer\nvpace pace 0 pwl({wave})\nrpace pace 0 1meg\n"
            f".control\npre_osdi {library}\n.endc\n"
            f".model pacer_edges pacer period={REF_PERIOD:.6g} first={REF_DELAY:.6g} before={-REF_WINDOW[0]:.6g} "
            f"after={REF_WINDOW[1]:.6g} fine={fine:.6g}\n"
            f"npace_edges pace_edges pacer_edges\nrpace_edges pace_edges 0 1meg\n"
            f".model pacer_fdiv edge_pacer tau={FDIV_WINDOW / np.log(1 / FDIV_LEVEL):.4g} "
            f"level={FDIV_LEVEL * vdd:.4g} fine={fine:.6g}\n"
            f"npace_fdiv fdiv pacer_fdiv")


def shunted(lines):
    """Control sources whose driver inverters are the shunted copies."""
    return re.sub(r" core_inv$", f" core_inv{SHUNT_SUFFIX}", lines, flags=re.M)


def settling_run(env, fit, settings, library, name, release, hold_fall, stop, part, pacer_library):
    """Run a settling deck, again with gear and then at a finer step where the solver stalls."""
    def build(rung):
        step, method = rung
        return settling_deck(env, fit, settings, library, name, release, hold_fall, stop, step, method,
                             pacer_library)

    # Trap stalled on the pump's steering nodes at ff after 145 ns at both 2.5 and 1.5 ps, where gear ran on
    with charged_to(part):
        run_with_retry(build, [(SETTLE_STEP, "trap"), (MAX_STEP, "trap"), (MAX_STEP, "gear"), (1.5e-12, "trap")])
    wave = read_wrdata(Path(env["dir"]) / f"{name}.txt")
    if abs(wave["v(vctrl)"][0] - settings["vctrl"]) > 1e-4:
        raise MeasurementError(f"{name}: the operating point put vctrl at {wave['v(vctrl)'][0]:.5f} V, "
                               f"not at its preset {settings['vctrl']:.5f} V")
    return wave


def check_ring(wave, vdd, expected, limit=1e-3):
    """Fail where the fitted ring, loop open at its preset, runs away from its fitted frequency.

    An operating point that ngspice finds only by its fallback leaves gmin on every node, which
    loads the ring model's tuning node and pulls its frequency down.
    """
    ring = crossings(wave["time"], wave["v(ring)"], vdd / 2, "rise")
    ring = ring[ring > RELEASE + 1e-9]
    frequency = mean_frequency(ring)
    if abs(frequency / expected - 1) > limit:
        raise MeasurementError(f"the fitted ring ran at {frequency / 1e9:.4f} GHz at its preset, "
                               f"{(frequency / expected - 1) * 1e6:.0f} ppm from its fit")
    return frequency


def settle_ppm(ring_edges, stop, target, cycles=SETTLE_WINDOW):
    """Ring frequency error against the target over the last whole reference cycles, in ppm."""
    start = stop - cycles * REF_PERIOD
    return (mean_frequency(ring_edges, start, stop) / target - 1) * 1e6


def flag_figures(time_axis, flag, vdd, release):
    """Whether the lock flag is set at the end, and when it last rose after the release."""
    time_axis = np.asarray(time_axis, dtype=float)
    flag = np.asarray(flag, dtype=float)
    if len(flag) != len(time_axis) or len(flag) < 2 or not np.all(np.isfinite(flag)):
        raise MeasurementError("lock flag and time axis do not match")
    if time_axis[-1] <= release:
        raise MeasurementError("the lock flag ends before the release")
    rises = crossings(time_axis, flag, vdd / 2, "rise")
    rises = rises[rises > release]
    flag_set = int(flag[-1] > vdd / 2)
    return flag_set, (rises[-1] - release if flag_set and len(rises) else None)


def settle(env, fit, settings, library, pacer_library):
    """Settling run from the model's locked vctrl with the reference leading by 200 ps."""
    top = Path(env["dir"])
    env = own_folder(env, "settle")
    vdd = env["vdd"]
    wave = settling_run(env, fit, settings, library, "settle_open", RELEASE, None, RELEASE + LATENCY_RUN,
                        "settle_latency", pacer_library)
    latency, ref_lag = first_edges(wave, vdd, RELEASE)
    check_ring(wave, vdd, fit.frequency(settings["band"], settings["vctrl"]))
    plan = placed_release(latency, ref_lag, SETTLE_ERROR, 0)
    stop = plan["release"] + SETTLE_TIME
    wave = settling_run(env, fit, settings, library, "settle", plan["release"], plan["hold_fall"], stop, "settle",
                        pacer_library)
    ring = crossings(wave["time"], wave["v(ring)"], vdd / 2, "rise")
    ppm = settle_ppm(ring, wave["time"][-1], TARGET)
    flag, rose = flag_figures(wave["time"], wave["v(lock)"], vdd, plan["release"])
    ref = crossings(wave["time"], wave["v(ref)"], vdd / 2, "rise")
    fdiv = crossings(wave["time"], wave["v(fdiv)"], vdd / 2, "rise")
    fdiv = fdiv[fdiv > plan["release"]]
    errors = loop.phase_errors(ref, fdiv, REF_PERIOD)
    np.savetxt(top / "settle_phase.csv", np.column_stack([fdiv[:len(errors)], errors]),
               delimiter=",", header="fdiv_edge_s,error_s", comments="")
    return {"ppm": ppm, "flag": flag, "rose": rose, "first_error": errors[0], "vctrl_end": wave["v(vctrl)"][-1]}


def worst_sign(signs):
    """Most count errors, least correction and widest disagreement over the signs of the step."""
    if not signs:
        raise MeasurementError("no step run")
    return {"count_errors": max(figures["count_errors"] for figures in signs.values()),
            "correction": min(figures["correction"] for figures in signs.values()),
            "agreement": max(figures["agreement"] for figures in signs.values())}


def worst_standby(runs):
    """Largest standby supply current of the core over the runs."""
    currents = [run["standby"] for run in runs.values() if "standby" in run]
    if len(currents) != len(runs) or not currents:
        raise MeasurementError("a step run has no standby current")
    return max(currents)


def step_figures(measured, modelled):
    """Correction and agreement of the loop's own response, half the difference of the two signs.

    After its restart the ring drifts by about as much as the loop corrects in ten cycles, and the
    drift is the same for both signs of the step. The rows judge the loop's correction of the step,
    so the drift is cancelled in the difference rather than counted for one sign and against the
    other. The model is differenced the same way.
    """
    for runs in (measured, modelled):
        if set(runs) != {"late", "early"}:
            raise MeasurementError(f"step runs {sorted(runs)}, a late and an early one needed")
    response = agreement.step_difference(measured["late"]["residual"], measured["early"]["residual"])
    model = agreement.step_difference(modelled["late"]["residual"], modelled["early"]["residual"])
    return {"response": response, "model": model,
            "correction": agreement.step_correction(response),
            "model_correction": agreement.step_correction(model),
            "agreement": agreement.agreement_pct(response, model),
            "drift": agreement.common_drift(measured["late"]["residual"], measured["early"]["residual"])}


def main():
    env = bench_environment("lock")
    folder, header, netlist, vdd = env["dir"], env["header"], env["netlist"], env["vdd"]
    started = time.time()

    # Fit the blocks as the model bench does, whose runs at this corner the two benches share
    with charged_to("fit"):
        fit = characterise(env, Path(folder) / "blocks", read_steps=READ_STEPS, held=True)

    # Pick band and control voltage on the transistor ring from the fitted table, as the loop bench does
    def oscillator(band, vctrl):
        return oscillator_deck(folder, header, netlist, vdd, band, vctrl)

    with charged_to("search"):
        band, vctrl = lock_point(oscillator, TARGET, vdd, fit)
        print(f"band {band}, vctrl {vctrl:.5f} V", flush=True)
        ring = oscillator_state(folder, header, netlist, vdd, vctrl, band)
    code = agreement.trim_code(fit, band, TARGET, vdd)
    model_vctrl = agreement.locked_vctrl(fit, band, TARGET)
    print(f"pump code {code} from the trim on the fitted ring", flush=True)
    print(f"model vctrl {model_vctrl:.5f} V, transistor vctrl {vctrl:.5f} V", flush=True)
    settings = {"band": band, "code": code, "modulus": MODULUS, "fraction": FRACTION, "vctrl": vctrl}
    model_settings = settings | {"vctrl": model_vctrl}

    # Time the first divider edge after the release on transistors
    latency, ref_lag = step_latency(env, settings, ring)

    # Build the lock block and pacer once, ahead of the workers that load them
    building = cpu_minutes()
    library = build_lock_flag(folder)
    print(f"lock block built into {library}", flush=True)
    pacer_library = build_pacer(folder)

    # The compilers run outside ngspice, so their CPU is the children's total while nothing else runs
    with charged_to("lock_build"):
        charge((cpu_minutes() - building) * 60)

    # Run ten transistor cycles from each sign of a 100 ps step beside the settling run
    # The settling run is the longest, so it goes first and keeps its core on a busy machine
    jobs = {"settle": partial(settle, env, fit, model_settings, library, pacer_library)}
    jobs |= {label: partial(transistor_step, env, settings, ring, latency, ref_lag, label) for label in STEP_SIGNS}
    results = dict(zip(jobs, side_by_side(lambda job: job(), list(jobs.values()), workers=len(jobs))))
    measured = {label: results[label] for label in STEP_SIGNS}
    settled = results["settle"]

    # Model the same ten cycles from the transistors' own start
    modelled = model_steps(env, fit, model_settings, measured)
    signs = {label: {"count_errors": agreement.count_errors(run["counts"], MODULUS, FRACTION),
                     "correction": agreement.step_correction(run["residual"]),
                     "agreement": agreement.agreement_pct(run["residual"], modelled[label]["residual"])}
             for label, run in measured.items()}
    steady = step_figures(measured, modelled)
    print(f"step response ps {' '.join(f'{value * 1e12:.1f}' for value in steady['response'])}", flush=True)
    print(f"model step response ps {' '.join(f'{value * 1e12:.1f}' for value in steady['model'])}", flush=True)

    print(f"pump_code = {code}")
    for label, figures in signs.items():
        print(f"count_errors_{label} = {figures['count_errors']}")
        print(f"start_error_{label}_ps = {measured[label]['residual'][0] * 1e12:.2f}")
        print(f"correction_with_drift_{label}_ps = {figures['correction'] * 1e12:.2f}")
        print(f"agreement_with_drift_{label}_pct = {figures['agreement']:.2f}")
    worst = worst_sign(signs)
    print(f"count_errors = {worst['count_errors']}")
    print(f"standby_ua = {worst_standby(measured) * 1e6:.3f}")
    print(f"correction_with_drift_ps = {worst['correction'] * 1e12:.2f}")
    print(f"agreement_with_drift_pct = {worst['agreement']:.2f}")
    print(f"common_drift_ps = {steady['drift'] * 1e12:.2f}")
    print(f"model_correction_ps = {steady['model_correction'] * 1e12:.2f}")
    print(f"correction_ps = {steady['correction'] * 1e12:.2f}")
    print(f"agreement_pct = {steady['agreement']:.2f}")
    print(f"settle_first_error_ps = {settled['first_error'] * 1e12:.2f}")
    print(f"settle_vctrl_end_v = {settled['vctrl_end']:.5f}")
    print(f"settle_ppm = {abs(settled['ppm']):.3f}")
    print(f"flag = {settled['flag']}")
    if settled["rose"] is not None:
        print(f"flag_rose_ns = {settled['rose'] * 1e9:.1f}")
    charged = part_minutes()
    for part in PARTS:
        print(f"{part}_cpu_min = {charged.get(part, 0.0):.2f}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    print(f"wall_min = {(time.time() - started) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"lock bench failed: {error}", file=sys.stderr)
        sys.exit(1)
