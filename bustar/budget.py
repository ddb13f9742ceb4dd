"""Loop budget and band search"""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from bustar.waves import MeasurementError

REF_FREQUENCY = 250e6
# Output frequencies of the bandwidth rows and the grid points whose calibration serves each
ENDS = {1.6e9: 1609.375e6, 2406.25e6: 2406.25e6, 3.2e9: 3203.125e6}
FILTER_PARTS = ("R1", "C1", "C2", "R3", "C3")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class Loop:
    """Linear loop at one setting: pump current, filter, ring gain, divider and delays."""

    icp: float
    kvco: float
    n: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    pole_hz: float = np.inf
    delay: float = 0.5 / REF_FREQUENCY

    def __post_init__(self):
        values = [self.icp, self.kvco, self.n, self.r1, self.c1, self.c2, self.r3, self.c3, self.pole_hz]
        if not all(np.isfinite(value) or value == np.inf for value in values) or min(values) <= 0:
            raise MeasurementError(f"loop figures must be positive: {values}")
        if self.delay < 0:
            raise MeasurementError("loop delay must not be negative")

    def gain(self, frequency):
        """Open-loop gain at frequencies in Hz."""
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        # Pump node: C2 beside the R1 C1 branch and the R3 C3 branch
        admittance = s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1)) + 1 / (self.r3 + 1 / (s * self.c3))
        control = 1 / admittance / (1 + s * self.r3 * self.c3)
        ring = self.kvco / (self.n * s) / (1 + s / (2 * np.pi * self.pole_hz))
        return self.icp * control * ring * np.exp(-s * self.delay)

    def phase(self, frequency):
        """Open-loop phase in degrees, summed term by term so that it never wraps."""
        s = 2j * np.pi * frequency
        admittance = s * self.c2 + 1 / (self.r1 + 1 / (s * self.c1)) + 1 / (self.r3 + 1 / (s * self.c3))
        terms = (-np.angle(admittance) - np.arctan(2 * np.pi * frequency * self.r3 * self.c3) - np.pi / 2
                 - np.arctan(frequency / self.pole_hz) - 2 * np.pi * frequency * self.delay)
        return float(np.degrees(terms))


def crossover(loop, low=1e3, high=1e9):
    """Unity-gain frequency in Hz and phase margin in degrees."""
    def excess(logf):
        return np.log(abs(loop.gain(10 ** logf)))

    if excess(np.log10(low)) <= 0 or excess(np.log10(high)) >= 0:
        raise MeasurementError("the loop gain does not cross unity between "
                               f"{low:g} and {high:g} Hz")
    bandwidth = 10 ** brentq(excess, np.log10(low), np.log10(high), xtol=1e-9)
    return float(bandwidth), 180 + loop.phase(bandwidth)


def filter_values(text, rscale=1.0, cscale=1.0):
    """R1, C1, C2, R3 and C3 of the filter subcircuit lf in a netlist, at the corner's scales."""
    body = re.search(r"^\.subckt\s+lf\b.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise MeasurementError("no subcircuit lf in the netlist")
    values = {}
    for part in FILTER_PARTS:
        line = re.search(rf"^{part}\s+\S+\s+\S+\s+\{{?\s*([0-9.]+)([a-z]*)\s*\*\s*([rc])scale\s*}}?",
                         body.group(0), re.I | re.M)
        if not line:
            raise MeasurementError(f"filter part {part} not found or not scaled")
        unit = line.group(2).lower()
        if unit and unit not in UNITS:
            raise MeasurementError(f"filter part {part}: unknown unit {unit}")
        scale = rscale if line.group(3).lower() == "r" else cscale
        values[part.lower()] = float(line.group(1)) * UNITS.get(unit, 1.0) * scale
    return values


def read_filter(path, rscale, cscale):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no filter netlist")
    return filter_values(path.read_text(), rscale, cscale)


def locking_voltage(fit, band, frequency, vdd):
    """Control voltage at which a band's fitted curve gives a frequency, searched from 0 to vdd."""
    def excess(vctrl):
        return fit.frequency(band, vctrl) - frequency

    if excess(0.0) > 0 or excess(vdd) < 0:
        raise MeasurementError(f"band {band} does not reach {frequency / 1e6:.3f} MHz between 0 and {vdd} V")
    return float(brentq(excess, 0.0, vdd, xtol=1e-7))


def loops(fit, calibration, filter_parts, ends=ENDS):
    """Loop at each end of the range, from the trimmed code and the ring's gain at the locked vctrl."""
    found = {}
    for output, grid in ends.items():
        point = calibration.get(grid)
        if point is None:
            raise MeasurementError(f"no calibration at {grid / 1e6:.3f} MHz")
        band, code, vctrl = point["band"], point["code"], point["vctrl"]
        if not 0 <= code <= 15 or not 0 <= band <= 15:
            raise MeasurementError(f"calibration at {grid / 1e6:.3f} MHz: band {band}, code {code}")
        found[output] = Loop(icp=fit.icp(code), kvco=fit.kvco(band, vctrl), n=output / REF_FREQUENCY,
                             pole_hz=fit.pole_hz, **filter_parts)
    return found


def delayed_margin(fit, calibration, filter_parts, extra, ends=ENDS):
    """Least phase margin over the ends with extra seconds of delay added to every loop."""
    if not extra >= 0:
        raise MeasurementError(f"added loop delay {extra:g} s must not be negative")
    margins = []
    for loop in loops(fit, calibration, filter_parts, ends).values():
        loop.delay += extra
        margins.append(crossover(loop)[1])
    return min(margins)


def end_label(output):
    return f"{output / 1e9:.1f}".replace(".", "g")


def end_figures(fit, calibration, filter_parts, ends=ENDS):
    """Bandwidth in MHz and phase margin in degrees at each end, keyed as bw_1g6_mhz and pm_1g6_deg."""
    result = {}
    for output, loop in loops(fit, calibration, filter_parts, ends).items():
        bandwidth, margin = crossover(loop)
        result[f"bw_{end_label(output)}_mhz"] = bandwidth / 1e6
        result[f"pm_{end_label(output)}_deg"] = margin
    return result


def figures(fit, calibration, filter_parts):
    """Least and greatest bandwidth and least phase margin over the three ends, with each end's own."""
    result = end_figures(fit, calibration, filter_parts)
    bandwidths = [value for name, value in result.items() if name.startswith("bw_")]
    margins = [value for name, value in result.items() if name.startswith("pm_")]
    result["bw_min_mhz"] = min(bandwidths)
    result["bw_max_mhz"] = max(bandwidths)
    result["pm_min_deg"] = min(margins)
    return result


# Calibration over the grid

SEARCH_WINDOW = 128
TRIM_WINDOW = 2048
TRIM_TAPS = (0.35, 0.65)
WINDOW_MARGIN = 0.15
ROOT = Path(__file__).resolve().parents[1]


@dataclass
class Calibrated:
    """What the calibration decided for one grid target; code is None where the trim refused."""

    integer: int
    fraction: int
    frequency: float
    band: int
    code: int | None
    park: int

    @property
    def failed(self):
        return self.code is None


def grid_targets(low=1609.375e6, high=3203.125e6):
    """Grid settings (N, F, frequency) from low to high; the defaults are the points nearest 1.6 and 3.2 GHz."""
    found = []
    for integer in range(6, 13):
        for fraction in range(16):
            frequency = REF_FREQUENCY * (integer + fraction / 16)
            if low <= frequency <= high:
                found.append((integer, fraction, frequency))
    return found


def window_count(fit, band, vctrl, frequency, cycles):
    """fdiv count over a window of reference cycles with vctrl forced, truncated as the counter holds it."""
    ring = fit.frequency(band, vctrl)
    if not np.isfinite(ring) or ring <= 0:
        raise MeasurementError(f"band {band} has no fitted frequency at {vctrl:.3f} V")
    return int(np.floor(cycles * ring / frequency))


def search_count(fit, band, frequency, vdd):
    """fdiv count over the search window at the middle tap."""
    return window_count(fit, band, vdd / 2, frequency, SEARCH_WINDOW)


def trim_counts(fit, band, frequency, vdd):
    """fdiv counts over the trim window at the 0.35 and 0.65 vdd taps."""
    return tuple(window_count(fit, band, tap * vdd, frequency, TRIM_WINDOW) for tap in TRIM_TAPS)


def parse_search(log, targets):
    """Band, the trimmed code or None where the trim failed, and the park tap of each target, from the testbench log."""
    found = {}
    for line in log.splitlines():
        if line.startswith("error"):
            raise MeasurementError(f"band search testbench: {line}")
        if line.startswith("target "):
            match = re.fullmatch(r"target (\d+) band (\d+) end ([01]) windows (\d+) code (\d+) failed ([01]) "
                                 r"park ([123])", line.strip())
            if not match:
                raise MeasurementError(f"line not understood: {line!r}")
            index, band, code, failed, park = (int(match.group(position)) for position in (1, 2, 5, 6, 7))
            if index in found:
                raise MeasurementError(f"target {index} reported twice")
            found[index] = (band, None if failed else code, park)
    done = re.findall(r"^searched (\d+)$", log, re.M)
    if not done or int(done[-1]) != targets or sorted(found) != list(range(targets)):
        raise MeasurementError(f"the band search testbench reported {len(found)} of {targets} targets")
    return [found[index] for index in range(targets)]


def holds(fit, band, frequency, vdd):
    """Whether a band reaches a frequency inside the control window."""
    return fit.frequency(band, WINDOW_MARGIN) <= frequency <= fit.frequency(band, vdd - WINDOW_MARGIN)


def band_search(fit, folder, vdd):
    """Run the RTL band search and gain trim in Icarus on counts from the fitted curves.

    Returns the misses as (N, F, frequency, band), a target being missed where the trim refuses
    its band or the band does not hold it between 0.15 V and vdd - 0.15 V, and what the
    calibration decided for every target.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    targets = grid_targets()
    most = 2 ** 14 - 1
    rows = []
    for _, _, frequency in targets:
        for band in range(16):
            counts = (search_count(fit, band, frequency, vdd),) + trim_counts(fit, band, frequency, vdd)
            rows.append(" ".join(f"{min(count, most):04x}" for count in counts))
    (folder / "counts.hex").write_text("\n".join(rows) + "\n")

    image = folder / "band_search.vvp"
    sources = [ROOT / "benches/band_search_tb.sv", ROOT / "rtl/ctrl_band_search.sv", ROOT / "rtl/ctrl_gain_trim.sv"]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "band_search_tb"]
                              + [str(source) for source in sources],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if compiled.returncode != 0:
        raise MeasurementError(f"iverilog failed: {compiled.stdout.strip()}")
    ran = subprocess.run(["vvp", "-n", str(image), f"+targets={len(targets)}"], cwd=folder,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
    (folder / "band_search.log").write_text(ran.stdout)
    if ran.returncode != 0:
        raise MeasurementError(f"vvp exit code {ran.returncode}")
    decided = [Calibrated(integer, fraction, frequency, *found)
               for (integer, fraction, frequency), found in zip(targets, parse_search(ran.stdout, len(targets)))]
    misses = [(point.integer, point.fraction, point.frequency, point.band) for point in decided
              if point.failed or not holds(fit, point.band, point.frequency, vdd)]
    return misses, decided
