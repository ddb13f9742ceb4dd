"""Phase detector bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bustar import detector  # noqa: E402
from bustar.detector import (cycle_power, cycle_windows, held_low_errors, least_width, net_widths,  # noqa: E402
                             pulses, sign_errors)
from bustar.waves import MeasurementError, cpu_minutes, crossings, read_wrdata, run_with_retry  # noqa: E402

PERIOD = 4e-9
STEP = "1p"
# Hold the step to 2 ps for the pulse widths; BUSTAR_TMAX sets a longer one for solver trials
LONGEST_STEP = os.environ.get("BUSTAR_TMAX", "2p")
RETRY_STEP = "1p"
FIRST_EDGE = 0.5e-9
PHASES = [-200e-12, -20e-12, -5e-12, 5e-12, 20e-12, 200e-12]
HELD_PHASE = 200e-12
RELEASE_PHASE = 20e-12

# The flip-flops are reset every cycle, so each cycle can take its own phase error
SCHEDULE = ([("warm", 0.0)] + [("zero", 0.0)] * 2 + [("phase", phase) for phase in PHASES for _ in range(2)]
            + [("held", HELD_PHASE)] * 3 + [("released", RELEASE_PHASE)] * 2 + [("end", 0.0)])



def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def source(name, points, stop):
    """Behavioural source through the given points, held after the last one.

    A B source sets no breakpoints, because ngspice stalls on the breakpoints of two
    sources a few picoseconds apart.
    """
    points = points + [(max(stop, points[-1][0]) + 1e-9, points[-1][1])]
    return f"b{name} {name}_ideal 0 v=pwl(time, {', '.join(f'{t:.6e}, {v}' for t, v in points)})\n"


def clock_points(phases, high=PERIOD / 2):
    points = [(0.0, "0")]
    for cycle, phase in enumerate(phases):
        rise = edge_time(cycle) + phase
        points += [(rise, "0"), (rise + 20e-12, "vdd"), (rise + high, "vdd"), (rise + high + 20e-12, "0")]
    return points


def enable_points():
    kinds = [kind for kind, _ in SCHEDULE]
    hold = edge_time(kinds.index("held")) - PERIOD / 2
    release = edge_time(kinds.index("released")) - PERIOD / 2
    return [(0.0, "vdd"), (hold, "vdd"), (hold + 20e-12, "0"), (release, "0"), (release + 20e-12, "vdd")]


def deck(folder, header, netlist, longest):
    stop = edge_time(len(SCHEDULE) - 1) + 0.1e-9
    text = ["* pfd bench\n", f".include {header}\n", f".include {netlist}\n", detector.BENCH_CELLS,
            detector.RAMP, "vvss vss 0 0\n", "vmid mid 0 {vdd/2}\n",
            "* detector on its own supply for its power\n", "vvdut vdut 0 pwl(0 0 100p {vdd})\n",
            source("ref", clock_points([0.0] * len(SCHEDULE)), stop),
            source("fb", clock_points([phase for _, phase in SCHEDULE]), stop),
            source("en", enable_points(), stop),
            "xref ref_ideal ref vdd vss detector_drive\n",
            "xfb fb_ideal fb vdd vss detector_drive\n",
            "xen en_ideal en vdd vss detector_drive\n",
            "xdut vdut vss ref fb en up upb dn dnb pfd\n"]
    for pin in ("up", "upb", "dn", "dnb"):
        text.append(f"xload_{pin} {pin} vdd vss mid detector_pump\n")
    text += [".option method=trap\n", f".tran {STEP} {stop:.6e} 0 {longest}\n", ".control\n", "run\n",
             "set wr_singlescale\n", "set wr_vecnames\n",
             "wrdata pfd_waves.txt v(ref) v(fb) v(en) v(up) v(upb) v(dn) v(dnb) i(vvdut)\n",
             "echo BUSTAR_DONE\n", ".endc\n", ".end\n"]
    path = folder / "pfd.sp"
    path.write_text("".join(text))
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    folder.mkdir(parents=True, exist_ok=True)

    # Run the schedule
    print(f"pfd bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}", file=sys.stderr)
    run_with_retry(lambda longest: deck(folder, header, netlist, longest), [LONGEST_STEP, RETRY_STEP])
    waves = read_wrdata(folder / "pfd_waves.txt")
    time, up, dn = waves["time"], waves["v(up)"], waves["v(dn)"]
    edges = crossings(time, waves["v(ref)"], level, "rise")
    if len(edges) != len(SCHEDULE):
        raise MeasurementError(f"{len(edges)} reference edges, {len(SCHEDULE)} scheduled")
    nets = net_widths(time, up, dn, level, edges)
    windows = cycle_windows(edges)
    kinds = [kind for kind, _ in SCHEDULE[1:-1]]
    phases = [phase for _, phase in SCHEDULE[1:-1]]
    for kind, phase, net in zip(kinds, phases, nets):
        print(f"{kind:9s} {phase * 1e12:+6.0f} ps: up - dn {net * 1e12:+8.2f} ps", file=sys.stderr)

    # Net width against each phase error
    judged = [(phase, [net for kind, other, net in zip(kinds, phases, nets) if kind == "phase" and other == phase])
              for phase in PHASES]
    errors = sign_errors(judged)

    # Reset pulse at zero phase error
    zero = [window for kind, window in zip(kinds, windows) if kind == "zero"]
    reset = least_width(pulses(time, up, level, zero[0][0], zero[-1][1]),
                        pulses(time, dn, level, zero[0][0], zero[-1][1]))

    # Supply power at zero phase error
    chosen = [index for index, (kind, _) in enumerate(SCHEDULE) if kind == "zero"]
    power = cycle_power(time, -waves["i(vvdut)"], vdd, edges, chosen)

    # Held in reset while edges come, then released on a falling reference edge
    held = [window for kind, window in zip(kinds, windows) if kind == "held"]
    held_errors = held_low_errors(time, up, dn, level / 2, held)
    held_errors += sign_errors([(RELEASE_PHASE, [net for kind, net in zip(kinds, nets) if kind == "released"])])

    print(f"sign_errors = {errors}")
    print(f"reset_ps = {reset * 1e12:.2f}")
    print(f"en_errors = {held_errors}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"pfd bench failed: {error}")
