"""Margins of the sign-off rows"""

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/bustar.toml"
PENDING = "signoff/pending"
REPORT = "build/signoff/bustar"
OUTPUT = "doc/margins.md"

# Benches whose figures do not come from the transistor schematic. The lock bench's settling run
# holds the fitted oscillator, divider and modulator, so its figures count as the model's. A bench
# that holds cells and is not named here simulates transistors and counts as schematic.
MODEL_BENCHES = {"model", "logic"}
MODEL_FIGURES = {"lock.settle_ppm", "lock.flag", "lock.flag_rose_ns"}
OTHER_SOURCES = {"reset": "RTL", "flow": "layout"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")


class ReportError(RuntimeError):
    """A report, run log or configuration that cannot give the table asked for."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str = ""
    about: str = ""
    low: float | None = None
    high: float | None = None
    corners: list = field(default_factory=list)
    wires: int = 1
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def figure_name(self):
        return self.figure.split(".", 1)[1]


@dataclass
class Config:
    corners: dict
    rows: dict
    benches: dict


@dataclass
class Report:
    folder: Path
    verdict: str
    version: str
    items: dict
    notes: list
    values: dict


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not finite")
    return value


# Configuration

def read_toml(path, root, seen):
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such configuration file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    parts = [data]
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        parts += read_toml(Path(root) / name, root, seen)
    return parts


def load_config(path, root="."):
    """Corners, rows and benches of a configuration and everything it includes from the project's root."""
    path = Path(path)
    corners, rows, benches = {}, {}, {}
    for part in read_toml(path, root, set()):
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        for spec in part.get("spec", []):
            if "." not in spec.get("figure", ""):
                raise ReportError(f"{path}: row {spec.get('name')} has no BENCH.NAME figure")
            wires = spec.get("at", {}).get("wires", 1)
            rows[spec["name"]] = Row(
                name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""), about=spec.get("about", ""),
                low=spec.get("min"), high=spec.get("max"), corners=list(spec.get("corners", [])),
                wires=int(wires), stretch=bool(spec.get("stretch", False)))
    if not corners or not rows:
        raise ReportError(f"{path}: no corners or no rows")
    for row in rows.values():
        row.corners = row.corners or list(corners)
    return Config(corners, rows, benches)


def load_pending(path, name="bustar"):
    """Row patterns of the pending list's spec keys, with their reasons."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no pending list")
    rows = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatchcase(name, parts[0]) and parts[1] == "spec":
            rows[parts[2].split("/")[0]] = reason.strip()
    return rows


def is_pending(pending, row):
    return any(fnmatch.fnmatchcase(row, pattern) for pattern in pending)


# Report and run logs

def parse_where(text, where):
    """Corner and wire load of a values.csv 'where' cell, such as 'ss wires=2'."""
    fields = text.split()
    if not fields:
        raise ReportError(f"{where}: empty corner")
    wires = 1
    for extra in fields[1:]:
        key, _, value = extra.partition("=")
        if key != "wires":
            raise ReportError(f"{where}: unknown condition '{extra}'")
        wires = int(number(value, where))
    return fields[0], wires


def load_report(folder):
    """Verdict, row items and per-corner values of a signoff run folder."""
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise ReportError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
        verdict, version = report["verdict"], report.get("version", "")
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: unreadable report ({error})") from None

    table = folder / "spec/values.csv"
    if not table.is_file():
        raise ReportError(f"{table}: no values table")
    values = {}
    with table.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{table}: no row, where and value columns")
        for line, entry in enumerate(reader, start=2):
            where = f"{table}:{line}"
            corner, wires = parse_where(entry["where"] or "", where)
            values.setdefault((entry["row"], corner, wires), []).append(number(entry["value"], where))
    return Report(folder, verdict, version, items, notes, values)


def read_log(path):
    """Every 'name = text' line of a run log, in order."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def run_folder(report, bench, corner, wires):
    name = corner if wires == 1 else f"{corner}_wires_{wires}"
    return report.folder / "spec" / bench / name


def log_values(report, bench, figure, corner, wires):
    """Values a bench printed under a name at one corner, or None where the run printed none."""
    path = run_folder(report, bench, corner, wires) / "command.log"
    if not path.is_file():
        return None
    texts = read_log(path).get(figure)
    if not texts:
        return None
    return [number(text, f"{path}: {figure}") for text in texts]


def row_values(report, row, corner):
    """The row's values at one corner, from values.csv or else from the bench's own log."""
    key = (row.name, corner, row.wires)
    if key in report.values:
        return report.values[key]
    return log_values(report, row.bench, row.figure_name, corner, row.wires)


# Margins

def margin(row, value):
    """Distance from a value to the nearer limit in the row's unit, and as a share of that limit."""
    distances = []
    if row.low is not None:
        distances.append((value - row.low, row.low))
    if row.high is not None:
        distances.append((row.high - value, row.high))
    if not distances:
        raise ReportError(f"row {row.name} has no limit")
    distance, limit = min(distances, key=lambda pair: pair[0])
    share = distance / abs(limit) * 100 if limit != 0 else None
    return distance, share


def worst(row, values):
    """The value with the least margin."""
    if not values:
        raise ReportError(f"row {row.name}: no value to pick from")
    return min(values, key=lambda value: margin(row, value)[0])


def source(config, figure):
    """Model, schematic, RTL or layout for a BENCH.NAME figure, decided from its bench."""
    bench = figure.split(".", 1)[0]
    if bench in MODEL_BENCHES or figure in MODEL_FIGURES:
        return "model"
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    if bench not in config.benches:
        raise ReportError(f"{figure}: bench {bench} is not configured, so its source is unknown")
    if not config.benches[bench].get("cell"):
        raise ReportError(f"{figure}: bench {bench} holds no cells and is not a known model bench")
    return "schematic"


@dataclass
class Cell:
    value: float | None
    margin: float | None = None
    share: float | None = None
    note: str = ""


def row_cell(report, row, corner, pending):
    """One row at one corner. A row with no figure must be on the pending list."""
    values = row_values(report, row, corner)
    if values is None:
        if not is_pending(pending, row.name) and not row.stretch:
            raise ReportError(f"row {row.name} has no figure at {corner} and is not pending")
        bench_ran = run_folder(report, row.bench, corner, row.wires).is_dir()
        return Cell(None, note="no figure" if bench_ran else "not run")
    value = worst(row, values)
    distance, share = margin(row, value)
    return Cell(value, distance, share)


def state(report, row, pending):
    if row.stretch:
        return "stretch"
    item = report.items.get(row.name)
    if item is None:
        raise ReportError(f"row {row.name} is missing from the report")
    if item.get("status") not in ("pass", "fail"):
        raise ReportError(f"row {row.name}: unknown status {item.get('status')!r}")
    word = "met" if item["status"] == "pass" else "missed"
    return "pending" if word == "missed" and is_pending(pending, row.name) else word


def twins(config):
    """Rows paired with their wires 2 twins: (wires 1 row or None, wires 2 row or None)."""
    pairs, used = [], set()
    for row in config.rows.values():
        if row.wires != 1:
            continue
        twin = config.rows.get(f"{row.name}_wires2")
        if twin is not None and twin.wires == 2:
            used.add(twin.name)
        else:
            twin = None
        pairs.append((row, twin))
    for row in config.rows.values():
        if row.wires != 1 and row.name not in used:
            pairs.append((None, row))
    return pairs


def collect(config, report, pending):
    """Every pair of rows at each of its corners, checked against the report."""
    for name in config.rows:
        if not config.rows[name].stretch and name not in report.items:
            raise ReportError(f"row {name} is missing from the report")
    for name in report.items:
        if "/" not in name and name not in config.rows:
            raise ReportError(f"row {name} of the report is not configured")
    for row in config.rows.values():
        if not set(row.corners) <= set(config.corners):
            raise ReportError(f"row {row.name} names a corner that is not configured: {row.corners}")
    entries = []
    for first, second in twins(config):
        main = first or second
        rows = [row for row in (first, second) if row is not None]
        corners = [corner for corner in config.corners if any(corner in row.corners for row in rows)]
        for corner in corners:
            cells = []
            for row in (first, second):
                if row is None or corner not in row.corners:
                    cells.append(None)
                else:
                    cells.append((row_cell(report, row, corner, pending), state(report, row, pending)))
            entries.append((main, corner, cells))
    return entries


# Formatting

def figure_text(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.6g}"


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f">= {figure_text(row.low)}")
    if row.high is not None:
        parts.append(f"<= {figure_text(row.high)}")
    return " ".join(parts) + (f" {row.unit}" if row.unit else "")


def cell_columns(cell):
    if cell is None:
        return ["no row", "", "", ""]
    figure, word = cell
    if figure.value is None:
        return [figure.note, "", "", word]
    share = "" if figure.share is None else f"{figure.share:.1f}"
    return [figure_text(figure.value), figure_text(round(figure.margin, 9)), share, word]


def table(config, entries):
    lines = ["| Row | Bench | Source | Corner | Limit | Wires 1 | Margin | Share (%) | State "
             "| Wires 2 | Margin | Share (%) | State |",
             "|" + "---|" * 13]
    for row, corner, cells in entries:
        columns = [row.name.removesuffix("_wires2") if row.wires == 2 else row.name, row.bench,
                   source(config, row.figure), corner, limit_text(row)]
        for cell in cells:
            columns += cell_columns(cell)
        lines.append("| " + " | ".join(columns) + " |")
    return lines


def render(config, report, pending, command):
    entries = collect(config, report, pending)
    binding = [entry for entry in entries if not entry[0].stretch]
    stretch = [entry for entry in entries if entry[0].stretch]
    lines = [
        "# Margins",
        "",
        f"Generated by `{command}` from {report.folder}/report.json, do not edit.",
        "",
        f"These are the margins of the sign-off run (signoff {report.version}, verdict {report.verdict}). "
        "Each figure is the worst value that its bench printed at that corner, from the run's values table "
        "or, where a row has no value at some corner, from the bench's own log at each corner. "
        "The margin is the distance to the nearer limit in the row's unit, negative where the limit is missed, "
        "and the share is that distance as a percentage of the limit, left blank for a limit of 0. "
        "Wires 2 is the row's twin with every wire load doubled.",
        "",
        "A figure from a transistor bench is marked schematic. The `model` bench, the `logic` bench around the "
        "behavioural loop and the `lock` bench's settling run (`settle_ppm`, `flag`, `flag_rose_ns`), which "
        "holds the fitted oscillator, divider and modulator, are marked model. The reset test in Icarus is "
        "marked RTL, and the stock flow of the control logic is marked layout. A missed row that stands on the "
        "pending list is shown as pending.",
        "",
        "## Rows",
        "",
        *table(config, binding),
        "",
    ]
    if stretch:
        lines += ["## Stretch rows", "", "Stretch rows are printed and gate nothing.", "",
                  *table(config, stretch), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=REPORT, help="signoff run folder holding report.json")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    parser.add_argument("--out", default=OUTPUT)
    arguments = parser.parse_args(argv)
    try:
        print(f"margins: reading {arguments.config} and {arguments.pending}", flush=True)
        config = load_config(arguments.config)
        pending = load_pending(arguments.pending)
        print(f"margins: reading {arguments.report}", flush=True)
        report = load_report(arguments.report)
        text = render(config, report, pending, "python3 -m bustar.margins")
    except ReportError as error:
        sys.exit(f"margins: {error}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"margins: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
