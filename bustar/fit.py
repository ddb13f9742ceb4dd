"""Block figures that the behavioural loop is fitted to."""

import os
import re
import sys
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from bustar import budget, detector, osc, pump
from bustar.waves import (MeasurementError, cpu_minutes, crossings, read_wrdata, run_ngspice, run_with_retry,
                          side_by_side, tally)

REF_FREQUENCY = 250e6
BANDS = 16


def curve(knots, values, vctrl):
    """Frequency and slope at vctrl along a tuning curve.

    Three points give the parabola through them, carried on outside them by its end slopes,
    exactly as vco_model computes it. Any other count is joined by straight lines.
    """
    knots = np.asarray(knots, dtype=float)
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("tuning curve not measured")
    if len(knots) != 3:
        index = int(np.clip(np.searchsorted(knots, vctrl) - 1, 0, len(knots) - 2))
        slope = (values[index + 1] - values[index]) / (knots[index + 1] - knots[index])
        return float(values[index] + slope * (vctrl - knots[index])), float(slope)
    (v0, v1, v2), (low, middle, high) = knots, values
    slope0 = (middle - low) / (v1 - v0)
    slope1 = (high - middle) / (v2 - v1)
    bend = (slope1 - slope0) / (v2 - v0)
    if vctrl < v0:
        slope = slope0 + bend * (v0 - v1)
        value = low + slope * (vctrl - v0)
    elif vctrl > v2:
        slope = slope0 + bend * (2 * v2 - v0 - v1)
        value = high + slope * (vctrl - v2)
    else:
        slope = slope0 + bend * (2 * vctrl - v0 - v1)
        value = low + slope0 * (vctrl - v0) + bend * (vctrl - v0) * (vctrl - v1)
    return float(value), float(slope)


@dataclass
class Fit:
    """Figures of one corner's block runs, and the loop model they give."""

    corner: str
    vdd: float
    temp: float
    rscale: float
    cscale: float
    wires: float
    # Ring: frequency in Hz at each band (rows) and control voltage (columns)
    vctrl: np.ndarray
    tuning: np.ndarray
    # Ring tuning pole between vctrl and frequency
    pole_hz: float
    # Pump unit currents, Icp = unit x (pump.BASE_UNITS + code), up and down
    iunit_up: float
    iunit_dn: float
    # Worst leakage into the held filter, positive toward vdd
    hold_leak: float
    # Detector reset pulse and divider clock-to-output delay
    pfd_reset: float
    divider_delay: float
    extra: dict = field(default_factory=dict)
    # Ring periods from the release to the ring's first rising edge; the model's own start is a
    # quarter period, and restart_fit sets it from the transistor core's open run
    restart: float = 0.25

    def __post_init__(self):
        self.vctrl = np.asarray(self.vctrl, dtype=float)
        self.tuning = np.asarray(self.tuning, dtype=float)
        if self.tuning.ndim != 2 or self.tuning.shape[1] != len(self.vctrl):
            raise MeasurementError("tuning table does not match its control voltages")
        if np.any(np.diff(self.vctrl) <= 0):
            raise MeasurementError("control voltages must rise")

    def frequency(self, band, vctrl):
        """Ring frequency of one band along its fitted curve, as vco_model follows it."""
        return float(curve(self.vctrl, self.tuning[band], vctrl)[0])

    def kvco(self, band, vctrl):
        """Slope of one band's fitted curve in Hz per volt at a control voltage."""
        return float(curve(self.vctrl, self.tuning[band], vctrl)[1])

    def icp(self, code):
        """Mean of the up and down currents at a pump code."""
        return 0.5 * (self.iunit_up + self.iunit_dn) * (pump.BASE_UNITS + code)


# Characterisation at one corner

ROOT = Path(__file__).resolve().parents[1]
VCO_ASSEMBLY = ROOT / "build/netlist/vco.sp"
DIV_ASSEMBLY = ROOT / "build/netlist/div.sp"
WINDOW_MARGIN = 0.15
RING_STEPS = osc.RING_STEPS
POLE_BAND = 8
POLE_STEP = 0.01
POLE_AT = 15e-9
POLE_STOP = 50e-9
DIVIDER_RATIO = 9
DIVIDER_INPUT = 2406.25e6
# Model delays that the fitted delays replace: the divider's bridges add 11 ps to its core delay
DIVIDER_BRIDGES = 11e-12
PFD_FLOP_RESET = 20e-12
# With a divider core delay under 40 ps, the logic and modulator cores in the same deck report
# their XSPICE time behind their own (ngspice 45), so the fitted delay is held at 40 ps or more
DIVIDER_CORE_LEAST = 40e-12
# The full table measures five bands and a check band at each control voltage and takes the rest
# from a spline of the period over the band code. A spline through these bands of full settled
# tables at ss and ff missed the other bands by up to 305 ppm, and the check band must lie within
# one count of the trim's 2048-cycle window.
SPLINE_BANDS = (0, 2, 10, 14, 15)
CHECK_BANDS = (1,)
CHECK_TOLERANCE = 1 / 2048
# A step that opens a bank switch leaves the capacitor's far node floating, and the ring then drifts
# for longer than a plateau shows: such reads at ff lay up to 0.12 % below runs from the release at
# the same band. The run is therefore released at band 15
# and only closes switches, one bit a step, except for the check band at the end, which opens the
# smallest. Each plateau is the shortest that read within 50 ppm of a longer one at ss and ff, plus
# up to 1 ns.
TABLE_ORDER = (15, 14, 10, 2, 0, 1)
TABLE_PLATEAUS = {(15, 14): 16e-9, (14, 10): 16e-9, (10, 2): 20e-9, (2, 0): 17e-9, (0, 1): 14e-9}


def corner_figures(env):
    """Corner name, temperature and passive and wire scales, from signoff's variables or its header."""
    header = Path(env["header"])
    if not header.is_file():
        raise MeasurementError(f"{header}: no corner header")
    text = header.read_text()

    def value(variable, pattern):
        if variable in os.environ:
            return float(os.environ[variable])
        found = re.search(pattern, text, re.I | re.M)
        if not found:
            raise MeasurementError(f"{header}: {variable} not set and not in the header")
        return float(found.group(1))

    # signoff's header names its corner on the title line
    title = text.splitlines()[0].lstrip("* ").split() if text.strip() else []
    corner = os.environ.get("SIGNOFF_CORNER") or (title[0] if title else "corner")
    return {
        "corner": corner,
        "temp": value("SIGNOFF_TEMP", r"^\.temp\s+([-+0-9.eE]+)"),
        "rscale": value("SIGNOFF_RSCALE", r"^\.param\s+rscale\s*=\s*([-+0-9.eE]+)"),
        "cscale": value("SIGNOFF_CSCALE", r"^\.param\s+cscale\s*=\s*([-+0-9.eE]+)"),
        "wires": value("SIGNOFF_WIRES", r"^\.param\s+wires\s*=\s*([-+0-9.eE]+)"),
    }


def ring_bias(env, folder):
    """Settled state of the ring's switched-capacitor bias, from which every ring deck starts."""
    bias, settle = osc.settle_bias(folder, env["header"], env["netlist"], VCO_ASSEMBLY, env["vdd"])
    print(f"fit: ring bias settled in {settle * 1e9:.0f} ns", file=sys.stderr, flush=True)
    return bias


def bank_curve(measured, bands=range(BANDS)):
    """Frequency of each band from those measured, by a cubic spline of the period over the band code.

    The bank's capacitors are binary weighted, so the period falls smoothly with the code; the
    spline follows the bend at the top bands, where the fixed load takes a larger share.
    """
    known = sorted(measured)
    if len(known) < 4 or any(not 0 <= band < BANDS for band in known):
        raise MeasurementError(f"the bank curve needs four or more of bands 0 to {BANDS - 1}, not {known}")
    frequency = np.array([measured[band] for band in known], dtype=float)
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise MeasurementError(f"measured band frequencies must be positive: {frequency}")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"measured bands {known} do not rise with their code")
    spline = CubicSpline(known, 1 / frequency)
    curve = {}
    for band in bands:
        if not known[0] <= band <= known[-1]:
            raise MeasurementError(f"band {band} lies outside the measured bands {known[0]} to {known[-1]}")
        curve[band] = float(measured[band]) if band in measured else float(1 / spline(band))
    return curve


def bank_miss(curve, checked, tolerance=CHECK_TOLERANCE):
    """Largest relative miss of a bank curve at the check bands; fails beyond tolerance."""
    if not checked:
        raise MeasurementError("no check band measured")
    misses = {}
    for band, value in checked.items():
        if band not in curve or not np.isfinite(value) or value <= 0:
            raise MeasurementError(f"check band {band} has no prediction or no measured frequency")
        misses[band] = curve[band] / value - 1
    band = max(misses, key=lambda key: abs(misses[key]))
    if not abs(misses[band]) <= tolerance:
        raise MeasurementError(f"the bank curve misses check band {band} by {misses[band] * 1e6:.0f} ppm, "
                               f"over {tolerance * 1e6:.0f} ppm")
    return float(misses[band])


def table_plateau(previous, band):
    """Time the table's stepped run holds band after previous."""
    return TABLE_PLATEAUS[previous, band]


def table_column(env, folder, bands, column, vctrl, bias, steps=RING_STEPS, held=False):
    """Settled ring frequency of each band at one control voltage, run in its own folder; NaN where not asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist, vdd = env["header"], env["netlist"], env["vdd"]
    name = f"tune_v{column}"
    values = np.full(BANDS, np.nan)

    # The transconductor's state depends on vctrl alone, so each column settles it once
    state = dict(bias)
    state.update(osc.settle_tuning(folder, name, header, netlist, VCO_ASSEMBLY, vdd, vctrl, bias))
    if bands != list(range(BANDS)):
        frequencies, _ = osc.tuning_column(folder, name, header, netlist, VCO_ASSEMBLY, vdd, vctrl, bands, state,
                                           steps=steps, held=held)
        for band, value in frequencies.items():
            values[band] = value
        return values

    # Measure the spline and check bands, then fill in the rest
    measured, _ = osc.tuning_column(folder, name, header, netlist, VCO_ASSEMBLY, vdd, vctrl, TABLE_ORDER, state,
                                    plateau=table_plateau, steps=steps, held=held)
    curve = bank_curve({band: measured[band] for band in SPLINE_BANDS})
    miss = bank_miss(curve, {band: measured[band] for band in CHECK_BANDS})
    print(f"fit: bank curve at {vctrl:.4f} V misses its check band by {miss * 1e6:.0f} ppm",
          file=sys.stderr, flush=True)
    for band in range(BANDS):
        values[band] = measured.get(band, curve[band])
    return values


def column_jobs(env, folder, bands, window, bias, steps=RING_STEPS, held=False):
    """One job a control voltage for the tuning table, each in its own folder."""
    return [partial(table_column, env, Path(folder) / f"tune_v{column}", sorted(set(bands)), column, vctrl, bias,
                    steps, held)
            for column, vctrl in enumerate(window)]


def table_from_columns(bands, columns):
    """The tuning table from its columns, printed band by band."""
    bands = sorted(set(bands))
    whole = bands == list(range(BANDS))
    table = np.column_stack(columns)
    for band in bands:
        label = "" if not whole or band in TABLE_ORDER else " (bank curve)"
        print(f"fit: band {band}: " + ", ".join(f"{f / 1e9:.4f}" for f in table[band]) + f" GHz{label}",
              file=sys.stderr, flush=True)
    return table


def own_steps(job):
    """Run job with its own copy of the ring decks' finer steps; return its result and the steps it gained."""
    with osc.own_finer_steps() as finer:
        start = len(finer)
        result = job()
    return result, finer[start:]


def run_jobs(jobs):
    """Run independent fit jobs side by side and return their results in order.

    Each job starts from the finer steps known before the group; what the jobs gained is added
    afterwards in job order, so later decks do not depend on which worker finished first.
    """
    outcomes = side_by_side(own_steps, jobs)
    for _, gained in outcomes:
        osc.FINER_STEP.extend(gained)
    return [result for result, _ in outcomes]


def tuning_table(env, folder, bands, window, bias, steps=RING_STEPS, held=False):
    """Settled ring frequency of each band at each control voltage; bands left out stay NaN.

    Where every band is asked for, each column measures the spline and check bands and
    takes the others from the bank curve. The columns run side by side.
    """
    return table_from_columns(bands, run_jobs(column_jobs(env, folder, bands, window, bias, steps, held)))


def tuning_pole(env, folder, bias, steps=RING_STEPS):
    """Pole between vctrl and frequency from a 10 mV step about mid-rail, as bench ring_step runs it."""
    vdd = env["vdd"]
    low = vdd / 2 - POLE_STEP / 2
    control = f"pwl(0 {low} {POLE_AT} {low} {POLE_AT + 10e-12} {low + POLE_STEP})"
    wave = osc.simulate_ring(folder, "pole", env["header"], env["netlist"], VCO_ASSEMBLY, vdd, POLE_BAND,
                             control, f"{POLE_STOP}", bias, steps=steps, start_vctrl=low, lumped=True)
    rising = osc.edges(wave, "v(out_div)", vdd / 2)
    tau = osc.step_time_constant(rising, POLE_AT, POLE_STOP - 5e-9, (POLE_AT - 5e-9, POLE_AT),
                                 (POLE_STOP - 5e-9, POLE_STOP))
    return 1 / (2 * np.pi * tau)


def unit_current(currents):
    """Least-squares unit of I = unit x (pump.BASE_UNITS + code) over (code, current) pairs."""
    pairs = list(currents)
    if not pairs:
        raise MeasurementError("no pump current to fit")
    weight = np.array([pump.BASE_UNITS + code for code, _ in pairs], dtype=float)
    current = np.array([value for _, value in pairs], dtype=float)
    if not np.all(np.isfinite(current)) or np.any(current <= 0):
        raise MeasurementError(f"pump currents must be positive: {current}")
    return float(weight @ current / (weight @ weight))


def pump_figures(env, folder, codes):
    """Up and down unit currents at mid-rail and the signed worst hold leakage, from the pump DC deck."""
    from benches import pump as pump_bench

    missing = set(codes) - set(pump_bench.CODES)
    if missing or not codes:
        raise MeasurementError(f"pump codes {sorted(missing) or codes} are not swept by the pump deck")
    path = folder / "pump_dc.sp"
    path.write_text(pump_bench.sweep_deck(env))
    run_ngspice(path, timeout=600)
    currents = {}
    for code in codes:
        for direction in ("up", "dn"):
            data = pump.window_points(read_wrdata(folder / f"{direction}{code}.txt"))
            # The middle window point is mid-rail, where the loop locks
            currents[direction, code] = float(pump.pump_current(data, direction)[1])
    # Held with the detector idle and with either current asked for
    leaks = [pump.window_points(read_wrdata(folder / f"{name}.txt"))["i(vout)"]
             for name in ("hold", "hold_up", "hold_dn")]
    return {
        "iunit_up": unit_current((code, currents["up", code]) for code in codes),
        "iunit_dn": unit_current((code, currents["dn", code]) for code in codes),
        "hold_leak": pump.worst_abs(np.concatenate(leaks)),
        "currents": {f"{direction}{code}": value for (direction, code), value in currents.items()},
    }


def pfd_reset(env, folder, step="2p"):
    """Narrowest up or dn pulse with reference and feedback edges together: the detector's reset path."""
    period, first, count = 2e-9, 0.5e-9, 4
    stop = first + count * period
    points = [(0.0, "0")]
    for cycle in range(count):
        rise = first + cycle * period
        points += [(rise, "0"), (rise + 20e-12, "vdd"), (rise + period / 2, "vdd"), (rise + period / 2 + 20e-12, "0")]
    points.append((stop + 1e-9, "0"))
    clock = ", ".join(f"{time:.6e}, {value}" for time, value in points)

    def build(longest):
        path = folder / "pfd_reset.sp"
        path.write_text("".join([
            "* detector reset path\n", f".include {env['header']}\n", f".include {env['netlist']}\n",
            detector.BENCH_CELLS, detector.RAMP, "vvss vss 0 0\n", "vmid mid 0 {vdd/2}\n",
            f"bclock clock_ideal 0 v=pwl(time, {clock})\n",
            "ven en_ideal 0 {vdd}\n",
            "xref clock_ideal ref vdd vss detector_drive\n",
            "xfb clock_ideal fb vdd vss detector_drive\n",
            "xen en_ideal en vdd vss detector_drive\n",
            "xdut vdd vss ref fb en up upb dn dnb pfd\n",
            *[f"xload_{pin} {pin} vdd vss mid detector_pump\n" for pin in ("up", "upb", "dn", "dnb")],
            ".option method=trap\n", f".tran 1p {stop:.6e} 0 {longest}\n", ".control\n", "run\n",
            "set wr_singlescale\n", "set wr_vecnames\n", "wrdata pfd_reset.txt v(up) v(dn)\n",
            "echo BUSTAR_DONE\n", ".endc\n", ".end\n"]))
        return path

    run_with_retry(build, [step, "1p"])
    wave = read_wrdata(folder / "pfd_reset.txt")
    level = env["vdd"] / 2
    # The first cycle still carries the supply ramp
    start = first + period / 2
    return detector.least_width(detector.pulses(wave["time"], wave["v(up)"], level, start, stop),
                                detector.pulses(wave["time"], wave["v(dn)"], level, start, stop))


def divider_edge_delay(input_edges, output_edges):
    """Mean time from the last input rising edge before each output rising edge to that edge."""
    input_edges = np.asarray(input_edges, dtype=float)
    output_edges = np.asarray(output_edges, dtype=float)
    if len(output_edges) == 0:
        raise MeasurementError("no output edge")
    delays = []
    for edge in output_edges:
        before = input_edges[input_edges < edge]
        if len(before) == 0:
            raise MeasurementError(f"no input edge before the output edge at {edge:g} s")
        delays.append(edge - before[-1])
    delays = np.array(delays)
    period = np.median(np.diff(input_edges)) if len(input_edges) > 1 else np.inf
    if np.any(delays >= period):
        raise MeasurementError("an output edge lags its input edge by a whole input period")
    return float(np.mean(delays))


def divider_delay(env, folder, step="2p"):
    """Delay from the input edge that ends a divider cycle to the rising fdiv edge, N = 9 at 2406.25 MHz."""
    from benches import divider as divider_bench

    period = 1 / DIVIDER_INPUT
    ramp, hold, edge = 0.2e-9, 0.5e-9, 15e-12
    edges = 3 * DIVIDER_RATIO + 2
    clock = [(0, "0")]
    for index in range(edges):
        rise = hold + (index + 0.5) * period
        clock += [(rise, "0"), (rise + edge, "{vdd}"), (rise + period / 2, "{vdd}"),
                  (rise + period / 2 + edge, "0")]
    stop = hold + (edges + 0.5) * period
    clock_text = " ".join(f"{time:.6g} {value}" for time, value in clock)
    bits = "\n".join(f"vn{bit} nsrc{bit} 0 {'{vdd}' if DIVIDER_RATIO >> bit & 1 else 0}\n"
                     f"rn{bit} nsrc{bit} n{bit} 1k" for bit in range(4))

    def build(longest):
        path = folder / "divider_delay.sp"
        path.write_text(f"""* divider delay
.include {env['header']}
.include {env['netlist']}
.include {DIV_ASSEMBLY}
.option method=trap

* Supplies ramp under reset, as in the divider bench
vdut vdut 0 pwl(0 0 {ramp:.3g} {{vdd}})
vdrv vdrive 0 pwl(0 0 {ramp:.3g} {{vdd}})

* Input clock through its source resistance, mod low, reset released at {hold:.3g} s
vclk clk 0 pwl({clock_text})
rclk clk in 500
cin in 0 {{0.15f*wires}}
vmod modsrc 0 0
rmod modsrc mod 2k
vrst rstsrc 0 pwl(0 {{vdd}} {hold:.6g} {{vdd}} {hold + edge:.6g} 0)
rrst rstsrc rst 100
{bits}

xdut vdut 0 in n0 n1 n2 n3 mod rst out div
{divider_bench.LOADS}

.control
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 1p {stop:.6g} 0 {longest}
wrdata divider_delay.txt v(in) v(out)
echo BUSTAR_DONE
.endc
.end
""")
        return path

    run_with_retry(build, [step, "1p"])
    wave = read_wrdata(folder / "divider_delay.txt")
    level = env["vdd"] / 2
    inputs = crossings(wave["time"], wave["v(in)"], level, "rise")
    outputs = crossings(wave["time"], wave["v(out)"], level, "rise")
    return divider_edge_delay(inputs, outputs[outputs > hold])


def cost(part, spent):
    """Print the CPU minutes of one part of the fit, from its tally."""
    print(f"fit: {part} took {spent.minutes:.2f} CPU min", file=sys.stderr, flush=True)


def own_folder(folder):
    """Make a run folder and return it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def characterise(env, folder, bands=range(BANDS), codes=(0, 8, 15), read_steps=RING_STEPS, held=False,
                 window=None):
    """Run the block decks at the corner in folder and return their figures.

    read_steps are the time steps of the tuning table's runs, from the first tried, and held holds
    their load gates (osc.ring_deck). window gives the table's three control voltages, by default
    the range rows' ends and mid-rail.
    """
    if window is not None and (np.shape(window) != (3,) or np.any(np.diff(window) <= 0)):
        raise MeasurementError(f"the table takes three rising control voltages, not {window}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bands = sorted(set(bands))
    if not bands or any(not 0 <= band < BANDS for band in bands):
        raise MeasurementError(f"bands must lie in 0 to {BANDS - 1}: {bands}")
    for name in ("header", "netlist"):
        if not Path(env[name]).is_file():
            raise MeasurementError(f"{env[name]}: no {name}")
    vdd = env["vdd"]
    figures = corner_figures(env)

    # Filter as drawn, unscaled
    listed = Path(env["netlist"]).read_text()
    filter_parts = budget.filter_values(listed if re.search(r"^\.subckt\s+lf\b", listed, re.I | re.M)
                                        else (ROOT / "build/netlist/lf.sp").read_text())
    window = np.array([WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN] if window is None else window, dtype=float)

    # Ring tuning table and pole
    print(f"fit: {figures['corner']}: tuning {len(bands)} bands at {len(window)} control voltages",
          file=sys.stderr, flush=True)
    with tally() as spent:
        bias = ring_bias(env, folder)
    cost("ring bias", spent)

    # Run the table's columns, the pole, the pump, the detector and the divider side by side
    jobs = column_jobs(env, folder, bands, window, bias, read_steps, held) + [
        partial(tuning_pole, env, own_folder(folder / "pole"), bias),
        partial(pump_figures, env, own_folder(folder / "pump"), codes),
        partial(pfd_reset, env, own_folder(folder / "pfd_reset")),
        partial(divider_delay, env, own_folder(folder / "divider_delay")),
    ]
    with tally() as spent:
        *columns, pole, pumped, reset, delay = run_jobs(jobs)
    table = table_from_columns(bands, columns)
    print(f"fit: tuning pole {pole / 1e6:.2f} MHz", file=sys.stderr, flush=True)
    print(f"fit: pump units {pumped['iunit_up'] * 1e9:.2f} nA up, {pumped['iunit_dn'] * 1e9:.2f} nA down, "
          f"hold leakage {pumped['hold_leak'] * 1e9:.3f} nA", file=sys.stderr, flush=True)
    print(f"fit: detector reset {reset * 1e12:.1f} ps, divider delay {delay * 1e12:.1f} ps",
          file=sys.stderr, flush=True)
    cost("tuning table, pole, pump, detector and divider", spent)

    return Fit(corner=figures["corner"], vdd=vdd, temp=figures["temp"], rscale=figures["rscale"],
               cscale=figures["cscale"], wires=figures["wires"], vctrl=window, tuning=table, pole_hz=pole,
               iunit_up=pumped["iunit_up"], iunit_dn=pumped["iunit_dn"], hold_leak=pumped["hold_leak"],
               pfd_reset=reset, divider_delay=delay,
               extra={"bands": bands, "codes": list(codes), "pump_currents": pumped["currents"],
                      "filter": filter_parts})


# Model cards

def filter_lines(parts):
    """The loop filter's five parts as SPICE lines between nodes in, zero and out, scaled by rscale and cscale."""
    if set(parts) != {"r1", "c1", "c2", "r3", "c3"}:
        raise MeasurementError(f"the fit's filter has parts {sorted(parts)}")
    return f"""R1 in zero {{{parts['r1']:.6g}*rscale}}
C1 zero vss {{{parts['c1']:.6g}*cscale}}
C2 in vss {{{parts['c2']:.6g}*cscale}}
R3 in out {{{parts['r3']:.6g}*rscale}}
C3 out vss {{{parts['c3']:.6g}*cscale}}"""


def model_cards(fit, trap_step=0.0):
    """SPICE lines, included after build/model/models.sp, that define the fitted blocks.

    They define vco_fit, cp_fit, pfd_fit, div_fit and lf_fit, each with the ports of its model twin.
    trap_step pre-warps the ring for a deck whose step is held at that value. A fit without
    filter values takes the drawn filter from build/netlist/lf.sp.
    """
    figures = [fit.pole_hz, fit.iunit_up, fit.iunit_dn, fit.hold_leak, fit.pfd_reset, fit.divider_delay]
    if not all(np.isfinite(figures)) or min(fit.pole_hz, fit.iunit_up, fit.iunit_dn, fit.pfd_reset,
                                            fit.divider_delay) <= 0:
        raise MeasurementError(f"fitted figures must be finite and positive: {figures}")
    ring = "\n".join(f"+ {line}" for line in ring_parameters(fit, trap_step).splitlines())
    parts = fit.extra.get("filter") or budget.read_filter(ROOT / "build/netlist/lf.sp", 1.0, 1.0)
    delays = block_parameters(fit)
    return f"""* Blocks fitted at {fit.corner}: vdd {fit.vdd:g} V, {fit.temp:g} C, rscale {fit.rscale:g}, cscale {fit.cscale:g}, wires {fit.wires:g}
.model vco_fit_card vco_model
{ring}
.subckt vco_fit vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf
Nring vdd vss ref vctrl band0 band1 band2 band3 run out_div out_buf vco_fit_card
.ends vco_fit

.model cp_fit_card cp_model iunit_up={fit.iunit_up:.6g} iunit_dn={fit.iunit_dn:.6g} leak={fit.hold_leak:.6g}
.subckt cp_fit vdd vss up upb dn dnb code0 code1 code2 code3 hold out
Npump vdd vss up upb dn dnb code0 code1 code2 code3 hold out cp_fit_card
.ends cp_fit

.subckt pfd_fit vdd vss ref fb en up upb dn dnb
Xpfd vdd vss ref fb en up upb dn dnb pfd_model {delays['pfd']}
.ends pfd_fit

.subckt div_fit vdd vss in n0 n1 n2 n3 mod rst out
Xdiv vdd vss in n0 n1 n2 n3 mod rst out div_model {delays['div']}
.ends div_fit

.subckt lf_fit vss in out
{filter_lines(parts)}
.ends lf_fit
"""


def held_divider_excess(fit):
    """Time by which the model's divider, held at its least core delay, lags the fitted divider."""
    return max(fit.divider_delay, DIVIDER_CORE_LEAST + DIVIDER_BRIDGES) - fit.divider_delay


def block_parameters(fit):
    """Instance parameters of pfd_model and div_model for the fitted delays."""
    # The detector's flip-flop holds 20 ps of its reset path, so the AND takes the rest
    reset = max(fit.pfd_reset, PFD_FLOP_RESET + 1e-12)
    # A divider core faster than DIVIDER_CORE_LEAST sets off the other d_cosim instances in a deck
    core = max(fit.divider_delay - DIVIDER_BRIDGES, DIVIDER_CORE_LEAST)
    return {"pfd": f"reset_delay={reset:.4g}", "div": f"delay={core:.4g}"}


def ring_parameters(fit, trap_step=0.0):
    """Parameters of vco_model for the fitted curves and pole, one group a line."""
    if len(fit.vctrl) != 3:
        raise MeasurementError(f"the ring model takes three control voltages, not {len(fit.vctrl)}")
    table = []
    for band in range(BANDS):
        row = fit.tuning[band]
        if np.all(np.isfinite(row)):
            if np.any(np.diff(row) <= 0):
                raise MeasurementError(f"band {band} does not rise with vctrl")
            table.append(" ".join(f"f{band}_{column}={value:.7g}" for column, value in enumerate(row)))
    if not table:
        raise MeasurementError("the tuning table holds no band")
    if not np.isfinite(fit.pole_hz) or fit.pole_hz <= 0:
        raise MeasurementError(f"tuning pole must be positive: {fit.pole_hz}")
    voltages = " ".join(f"v{column}={value:.6g}" for column, value in enumerate(fit.vctrl))
    if not np.isfinite(fit.restart) or fit.restart < 0:
        raise MeasurementError(f"ring restart must not be negative: {fit.restart}")
    return "\n".join([voltages] + table + [f"pole={fit.pole_hz:.6g} trap_step={trap_step:.4g} "
                                           f"restart={fit.restart:.6g}"])


# Restart from standby

RESTART_MODULUS, RESTART_FRACTION = 9, 10
RESTART_TARGET = REF_FREQUENCY * (RESTART_MODULUS + RESTART_FRACTION / 16)
CORE_FINFETS = 603
CORE_STEP = 2.5e-12


def core_cost_minutes(stop, finfets=CORE_FINFETS, step=CORE_STEP, iterations=3.4, evaluation=8e-6):
    """Estimated CPU minutes of a transistor core run: FinFETs x time points x iterations x evaluation."""
    return finfets * stop / step * iterations * evaluation / 60


def restart_periods(core_latency, model_latency, model_restart, frequency):
    """Restart in ring periods that moves the model's first divider edge onto the core's."""
    if not (core_latency > 0 and model_latency > 0 and frequency > 0):
        raise MeasurementError(f"latencies {core_latency:g} and {model_latency:g} s at {frequency:g} Hz "
                               f"must be positive")
    restart = model_restart + (core_latency - model_latency) * frequency
    if restart < 0:
        raise MeasurementError(f"the core's first divider edge comes {model_latency - core_latency:.3g} s "
                               f"before the model's can")
    return restart


def restart_fit(env, folder, fit, point):
    """Fit the ring's restart to the core's open run from standby at a calibrated point near 2406.25 MHz.

    The transistor core and the fitted loop are both released from standby with the loop open at
    point's band, code and locked vctrl, and the model's restart is set so that its first divider
    edge comes as long after the release as the core's. Returns the latencies and the exit errors,
    each the first divider edge less one reference period after the release.
    """
    from bustar import agreement, core_deck

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd, vctrl = env["vdd"], point["vctrl"]
    settings = {"band": point["band"], "code": point["code"], "modulus": RESTART_MODULUS,
                "fraction": RESTART_FRACTION, "vctrl": vctrl}
    ring = fit.frequency(point["band"], vctrl)
    release = core_deck.RELEASE
    stop = release + (RESTART_MODULUS + 1) / ring

    # Run the core from its standby operating point to its first divider edge
    print(f"fit: core open run at band {point['band']}, vctrl {vctrl:.4f} V to {stop * 1e9:.2f} ns, "
          f"about {core_cost_minutes(stop):.2f} CPU min estimated", file=sys.stderr, flush=True)
    state = core_deck.oscillator_state(folder, env["header"], env["netlist"], vdd, vctrl)
    spent = cpu_minutes()
    wave = core_deck.loop_deck(folder, env["header"], env["netlist"], vdd, settings, "restart_core", release,
                               None, stop, state)
    core_latency, _ = core_deck.first_edges(wave, vdd, release)
    print(f"fit: core open run took {cpu_minutes() - spent:.2f} CPU min", file=sys.stderr, flush=True)

    # Run the model open from the same release, then again with the fitted restart
    def model_latency(name):
        wave = agreement.model_deck(folder, env["header"], fit, settings, name, release, None,
                                    release + (RESTART_MODULUS + 2) / ring)
        return core_deck.first_edges(wave, vdd, release)[0]

    first = model_latency("restart_model_start")
    fit.restart = restart_periods(core_latency, first, fit.restart, ring)
    fitted = model_latency("restart_model")
    period = core_deck.REF_PERIOD
    print(f"fit: first divider edge {core_latency * 1e12:.1f} ps after the release in the core, "
          f"{first * 1e12:.1f} ps in the model as it was, {fitted * 1e12:.1f} ps with the ring's restart at "
          f"{fit.restart:.3f} periods", file=sys.stderr, flush=True)
    return {"core_latency": core_latency, "model_latency": fitted, "model_latency_before": first,
            "exit_error_core": core_latency - period, "exit_error_fitted": fitted - period}
