"""Lock window bench."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from bustar import detector  # noqa: E402
from bustar.detector import cycle_power, delay, wide_errors  # noqa: E402
from bustar.netlist import add_wire_loads  # noqa: E402
from bustar.waves import MeasurementError, cpu_minutes, crossings, read_wrdata, run_with_retry  # noqa: E402

PERIOD = 4e-9
FIRST_EDGE = 1e-9
# Hold the step to 2 ps; BUSTAR_TMAX sets a longer one for solver trials
LONGEST_STEP = os.environ.get("BUSTAR_TMAX", "2p")
RETRY_STEP = "1p"
FB_HIGH = 0.8e-9
SKIPPED = 2
JUDGED = 2


# Drivers, the pump's switch gates and the control flip-flop's input
SUPPORT = detector.BENCH_CELLS + add_wire_loads("""
.subckt detector_flop in vdd vss
Nf1 sink in vss vss nmos_lvt l=20n nfin=2
Nf2 sink in vdd vdd pmos_lvt l=20n nfin=2
.ends
""")


def header_lines(header, netlist):
    return ["* lockwin bench\n", f".include {header}\n", f".include {netlist}\n", SUPPORT,
            detector.RAMP, "vvss vss 0 0\n", "vmid mid 0 {vdd/2}\n"]


def window_deck(folder, header, netlist, longest):
    """A lone wide pulse on up, to time the delay line."""
    text = header_lines(header, netlist) + [
        "vup up_ideal 0 pulse(0 {vdd} 1n 20p 20p 2.5n 10n)\n",
        "xup up_ideal up vdd vss detector_drive\n",
        "xref vss ref vdd vss detector_drive\n",
        "xdut vdd vss ref up vss wide lockwin\n",
        ".option method=trap\n", f".tran 1p 4.5n 0 {longest}\n", ".control\n", "run\n",
        "set wr_singlescale\n", "set wr_vecnames\n",
        "wrdata window_waves.txt v(xdut.pulse_b) v(xdut.late_b)\n",
        "echo BUSTAR_DONE\n", ".endc\n", ".end\n"]
    path = folder / "window.sp"
    path.write_text("".join(text))
    return path


def clock_source(name, phases, high, stop):
    """Behavioural clock held after its last edge.

    A B source sets no breakpoints, because ngspice stalls on the breakpoints of two
    sources a few picoseconds apart.
    """
    points = [(0.0, "0")]
    for cycle, phase in enumerate(phases):
        if phase is None:
            continue
        rise = FIRST_EDGE + cycle * PERIOD + phase
        points += [(rise, "0"), (rise + 20e-12, "vdd"), (rise + high, "vdd"), (rise + high + 20e-12, "0")]
    points.append((max(stop, points[-1][0]) + 1e-9, points[-1][1]))
    return f"b{name} {name}_ideal 0 v=pwl(time, {', '.join(f'{t:.6e}, {v}' for t, v in points)})\n"


def schedule(window):
    """Feedback phase for each reference edge (None: no feedback edge) and the wide level expected there."""
    rows = []
    for kind, phase, want in [("lead_short", -0.5, False), ("lead_long", -1.5, True),
                              ("lag_short", 0.5, False), ("lag_long", 1.5, True)]:
        rows += [(kind, phase * window, None)] * SKIPPED + [(kind, phase * window, want)] * JUDGED
    rows += [("stopping", 0.0, None)] * SKIPPED + [("stopped", None, None)]
    rows += [("stopped", None, True)] * (JUDGED + 1)
    return rows


def cases_deck(folder, header, netlist, window, longest):
    rows = schedule(window)
    stop_time = FIRST_EDGE + (len(rows) - 1) * PERIOD + 0.2e-9
    text = header_lines(header, netlist) + [
        clock_source("ref", [0.0] * len(rows), PERIOD / 2, stop_time),
        clock_source("fb", [phase for _, phase, _ in rows], FB_HIGH, stop_time),
        "xref ref_ideal ref vdd vss detector_drive\n",
        "xfb fb_ideal fb vdd vss detector_drive\n",
        "* lock window on its own supply for its power\n",
        "vvdut vdut 0 pwl(0 0 100p {vdd})\n",
        "xpfd vdd vss ref fb vdd up upb dn dnb pfd\n",
        "xdut vdut vss ref up dn wide lockwin\n",
        "xwide wide vdd vss detector_flop\n"]
    for pin in ("up", "upb", "dn", "dnb"):
        text.append(f"xload_{pin} {pin} vdd vss mid detector_pump\n")
    text += [".option method=trap\n", f".tran 1p {stop_time:.6e} 0 {longest}\n", ".control\n", "run\n",
             "set wr_singlescale\n", "set wr_vecnames\n", "wrdata cases_waves.txt v(ref) v(fb) v(up) v(dn) v(wide) v(xdut.clear_b) i(vvdut)\n",
             "echo BUSTAR_DONE\n", ".endc\n", ".end\n"]
    path = folder / "cases.sp"
    path.write_text("".join(text))
    return path


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    level = vdd / 2
    folder.mkdir(parents=True, exist_ok=True)

    # Time the delay line
    print("timing the delay line", file=sys.stderr)
    run_with_retry(lambda longest: window_deck(folder, header, netlist, longest), [LONGEST_STEP, RETRY_STEP])
    waves = read_wrdata(folder / "window_waves.txt")
    window = delay(waves["time"], waves["v(xdut.pulse_b)"], waves["v(xdut.late_b)"], level, "fall", "fall")
    print(f"Tw {window * 1e9:.3f} ns", file=sys.stderr)

    # Leads, lags and a stopped feedback clock in one run
    rows = schedule(window)
    run_with_retry(lambda longest: cases_deck(folder, header, netlist, window, longest),
                      [LONGEST_STEP, RETRY_STEP])
    waves = read_wrdata(folder / "cases_waves.txt")
    time = waves["time"]
    edges = crossings(time, waves["v(ref)"], level, "rise")
    if len(edges) != len(rows):
        raise MeasurementError(f"{len(edges)} reference edges, {len(rows)} scheduled")
    errors = 0
    for kind in dict.fromkeys(kind for kind, _, _ in rows):
        expected = [want if other == kind else None for other, _, want in rows]
        if all(want is None for want in expected):
            continue
        found = wide_errors(time, waves["v(wide)"], level, edges, expected)
        print(f"{kind}: {found} of {sum(want is not None for want in expected)} cycles wrong", file=sys.stderr)
        errors += found

    # When wide may change after the edge that reads it
    clears = crossings(time, waves["v(xdut.clear_b)"], level, "fall")
    after = [clear - edges[edges < clear][-1] for clear in clears if clear > edges[0]]
    if after:
        print(f"clear pulse starts {min(after) * 1e12:.0f} ps after the reference edge", file=sys.stderr)

    # Take the supply power from the last cycle at zero phase error, because the one before it still clears wide
    last = max(index for index, (kind, _, _) in enumerate(rows) if kind == "stopping")
    power = cycle_power(time, -waves["i(vvdut)"], vdd, edges, [last])

    print(f"errors = {errors}")
    print(f"tw_ns = {window * 1e9:.4f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"cpu_min = {cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"lockwin bench failed: {error}")
