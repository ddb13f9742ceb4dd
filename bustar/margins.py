"""Margins of the sign-off rows"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/bustar.toml"
REPORT = "build/signoff/bustar"
OUTPUT = "doc/margins.md"
RUN_RECORD = "run.txt"
RUN_KEYS = ("revision", "changes", "run", "started")

# Benches whose figures do not come from the transistor schematic. The lock bench's settling run
# holds the fitted oscillator, divider and modulator, so its figures count as the model's. A bench
# that holds cells and is not named here simulates transistors and counts as schematic.
MODEL_BENCHES = {"model", "logic"}
MODEL_FIGURES = {"lock.settle_ppm", "lock.flag", "lock.flag_rose_ns"}
# The model bench also runs the transistor core once to place its standby exit
SCHEMATIC_FIGURES = {"model.exit_error_core_ps"}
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
    # Each combination of the row's other conditions (temperature, supply) as sorted (key, value) pairs;
    # a row without any has the one empty combination
    conditions: tuple = ((),)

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
class Run:
    revision: str
    changes: str
    command: str
    started: str

    def words(self):
        """The run in a clause, for a document's heading."""
        tree = ("with no change to the work tree" if self.changes == "none"
                else f"with these files changed in the work tree: {self.changes}")
        return f"made by `{self.command}` on revision {self.revision}, started {self.started}, {tree}"

    def label(self):
        """The run in a few words, for a plot's title."""
        return f"{self.command} on {self.revision}" + ("" if self.changes == "none" else " with changes")


@dataclass
class Report:
    folder: Path
    verdict: str
    version: str
    items: dict
    notes: list
    values: dict
    run: Run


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
            at = dict(spec.get("at", {}))
            wires = at.pop("wires", 1)
            rows[spec["name"]] = Row(
                name=spec["name"], figure=spec["figure"], unit=spec.get("unit", ""), about=spec.get("about", ""),
                low=spec.get("min"), high=spec.get("max"), corners=list(spec.get("corners", [])),
                wires=int(wires), stretch=bool(spec.get("stretch", False)),
                conditions=combinations(at, f"{path}: row {spec['name']}"))
    if not corners or not rows:
        raise ReportError(f"{path}: no corners or no rows")
    for row in rows.values():
        row.corners = row.corners or list(corners)
    return Config(corners, rows, benches)


def combinations(at, where):
    """Every combination of a row's conditions other than its wires, as sorted (key, value) tuples."""
    keys = sorted(at)
    if unknown := [key for key in keys if key not in CONDITIONS]:
        raise ReportError(f"{where}: unknown condition {', '.join(unknown)}")
    lists = [at[key] if isinstance(at[key], list) else [at[key]] for key in keys]
    if any(not values for values in lists):
        raise ReportError(f"{where}: a condition with no value")
    found = [()]
    for key, values in zip(keys, lists):
        found = [combo + ((key, number(value, where)),) for combo in found for value in values]
    return tuple(found)


# Report and run logs

# Conditions that a row's 'at' may set besides its wires, as signoff names them in a run's place;
# lean = 1 asks a bench for only the runs that such a row reads (bustar.waves.lean_run)
CONDITIONS = ("temp", "vdd", "lean")


def parse_where(text, where):
    """Corner, wire load and other conditions of a values.csv 'where' cell, such as 'ss wires=2' or
    'ff temp=125 vdd=0.665'. The other conditions come back as sorted (key, value) pairs."""
    fields = text.split()
    if not fields:
        raise ReportError(f"{where}: empty corner")
    wires, others = 1, {}
    for extra in fields[1:]:
        key, _, value = extra.partition("=")
        if key == "wires":
            wires = int(number(value, where))
        elif key in CONDITIONS and key not in others:
            others[key] = number(value, where)
        else:
            raise ReportError(f"{where}: unknown condition '{extra}'")
    return fields[0], wires, tuple(sorted(others.items()))


def parse_folder(name):
    """Corner, wire load and other conditions of a run folder's name, such as 'ff_wires_2' or
    'ff_temp_125_vdd_0.665', or None where the name is not of that form."""
    fields = name.split("_")
    if len(fields) % 2 == 0:
        return None
    try:
        return parse_where(" ".join([fields[0]] + [f"{key}={value}" for key, value in
                                                    zip(fields[1::2], fields[2::2])]), name)
    except ReportError:
        return None


def load_run(path):
    """Revision, work tree, command and start of the run that wrote a report, as the Makefile records them."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no record of the run, so the run that made the report is unknown")
    fields = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in RUN_KEYS or match.group(1) in fields or not match.group(2):
            raise ReportError(f"{path}: unreadable line '{line}'")
        fields[match.group(1)] = match.group(2)
    if missing := [key for key in RUN_KEYS if key not in fields]:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    if not re.fullmatch(r"[0-9a-f]{7,40}", fields["revision"]):
        raise ReportError(f"{path}: '{fields['revision']}' is not a git revision")
    return Run(fields["revision"], fields["changes"], fields["run"], fields["started"])


def load_report(folder):
    """Verdict, row items, per-corner values and run record of a signoff run folder."""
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
            corner, wires, others = parse_where(entry["where"] or "", where)
            values.setdefault((entry["row"], corner, wires, others), []).append(number(entry["value"], where))
    return Report(folder, verdict, version, items, notes, values, load_run(folder / RUN_RECORD))


def read_log(path):
    """Every 'name = text' line of a run log, in order."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def run_folder(report, bench, corner, wires, others=()):
    """A run's folder. One at other conditions is found by the conditions that its name gives."""
    if not others:
        name = corner if wires == 1 else f"{corner}_wires_{wires}"
        return report.folder / "spec" / bench / name
    folder = report.folder / "spec" / bench
    found = [path for path in sorted(folder.glob(f"{corner}_*"))
             if parse_folder(path.name) == (corner, wires, tuple(others))]
    if len(found) > 1:
        raise ReportError(f"{run_label(bench, corner, wires, others)}: {len(found)} run folders")
    return found[0] if found else folder / (corner + "".join(f"_{key}_{value:g}" for key, value in others))


def run_label(bench, corner, wires, others=()):
    return (f"{bench} at {corner}" + "".join(f", {key} {value:g}" for key, value in others)
            + (f", wires {wires}" if wires != 1 else ""))


def run_log(report, bench, corner, wires, others=()):
    """A run's own log, or None where the bench never ran there."""
    path = run_folder(report, bench, corner, wires, others) / "command.log"
    return path if path.is_file() else None


def stop_line(path):
    """The last line of a run's log where it is no figure: the benches print why they stop there."""
    lines = [line.strip() for line in Path(path).read_text(errors="replace").splitlines() if line.strip()]
    if not lines or FIGURE_LINE.match(lines[-1]):
        return ""
    return lines[-1]


def log_values(report, bench, figure, corner, wires, others=()):
    """Values a bench printed under a name at one corner, or None where the run printed none."""
    path = run_log(report, bench, corner, wires, others)
    if path is None:
        return None
    texts = read_log(path).get(figure)
    if not texts:
        return None
    return [number(text, f"{path}: {figure}") for text in texts]


@dataclass
class Cell:
    value: float | None
    margin: float | None = None
    share: float | None = None
    note: str = ""
    reason: str = ""
    run: str = ""


def figure_values(report, bench, figure, corner, wires, values=None, signoff="", others=()):
    """A figure's values at one corner and a Cell with the reason that its run gives, or None and "no figure".

    Values from signoff's own table need no reason. A value taken from the log of a run that then stopped
    keeps the run's last line as its reason. A bench that never ran there takes signoff's own words where
    there are any. A run that ended without a stop line and without the figure gives no reason, which fails.
    """
    if values is not None:
        return values, Cell(None)
    label = run_label(bench, corner, wires, others)
    log = run_log(report, bench, corner, wires, others)
    if log is None:
        if not signoff:
            raise ReportError(f"{bench}.{figure} at {corner}: {label} has no run folder")
        return None, Cell(None, note="not run", reason=f"signoff says: {signoff}", run=label)
    stopped = stop_line(log)
    reason = f"the run stopped with: {stopped}" if stopped else ""
    values = log_values(report, bench, figure, corner, wires, others)
    if values is not None:
        return values, Cell(None, reason=reason, run=label)
    if not stopped:
        raise ReportError(f"{bench}.{figure} at {corner}: {log} ends without the figure and without saying why")
    return None, Cell(None, note="no figure", reason=reason, run=label)


class Notes:
    """Numbered notes on the runs behind a document's cells, one number for each run and reason."""

    def __init__(self):
        self.numbers = {}

    def mark(self, cell):
        if not cell.reason:
            return ""
        text = f"{cell.run}: {cell.reason}"
        return f" [{self.numbers.setdefault(text, len(self.numbers) + 1)}]"

    def lines(self):
        return [f"{number}. {text}" for text, number in self.numbers.items()]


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
    if figure in SCHEMATIC_FIGURES:
        return "schematic"
    if bench in MODEL_BENCHES or figure in MODEL_FIGURES:
        return "model"
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    if bench not in config.benches:
        raise ReportError(f"{figure}: bench {bench} is not configured, so its source is unknown")
    if not config.benches[bench].get("cell"):
        raise ReportError(f"{figure}: bench {bench} holds no cells and is not a known model bench")
    return "schematic"


def signoff_text(report, row):
    """Signoff's own words on a row: its item's text, or the note that it prints for a stretch row."""
    if row.name in report.items:
        return str(report.items[row.name].get("text", ""))
    prefix = f"stretch row {row.name}, "
    return next((note.split(": ", 1)[-1] for note in report.notes if note.startswith(prefix)), "")


def row_cell(report, row, corner):
    """One row at one corner, from values.csv or else from the bench's own log.

    A row with other conditions takes the worst value over all of them; a combination that gives no value
    makes the cell that combination's note.
    """
    found = []
    for others in row.conditions:
        values, cell = figure_values(report, row.bench, row.figure_name, corner, row.wires,
                                     report.values.get((row.name, corner, row.wires, others)),
                                     signoff_text(report, row), others)
        if values is None:
            return cell
        found += [(worst(row, values), cell)]
    value, cell = min(found, key=lambda pair: margin(row, pair[0])[0])
    cell.value = value
    cell.margin, cell.share = margin(row, cell.value)
    return cell


def state(report, row):
    """Signoff's verdict on a row, pending where signoff found the row on its pending list."""
    if row.stretch:
        return "stretch"
    item = report.items.get(row.name)
    if item is None:
        raise ReportError(f"row {row.name} is missing from the report")
    status = item.get("status")
    if status == "pass":
        return "met"
    if status in ("fail", "error"):
        return "pending" if "pending" in item else "missed"
    raise ReportError(f"row {row.name}: unknown status {status!r}")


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


def check_rows(config, report):
    """Every configured row in the report and every row of the report configured."""
    for name in config.rows:
        if not config.rows[name].stretch and name not in report.items:
            raise ReportError(f"row {name} is missing from the report")
    for name in report.items:
        if "/" not in name and name not in config.rows:
            raise ReportError(f"row {name} of the report is not configured")
    for row in config.rows.values():
        if not set(row.corners) <= set(config.corners):
            raise ReportError(f"row {row.name} names a corner that is not configured: {row.corners}")


def collect(config, report):
    """Every pair of rows at each of its corners, checked against the report."""
    check_rows(config, report)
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
                    cells.append((row_cell(report, row, corner), state(report, row)))
            entries.append((main, corner, cells))
    return entries


# Formatting

def figure_text(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.6g}"


def cell_text(cell, notes):
    """A figure or its note, with the number of the note on its run."""
    return (figure_text(cell.value) if cell.value is not None else cell.note) + notes.mark(cell)


def limit_text(row):
    parts = []
    if row.low is not None:
        parts.append(f">= {figure_text(row.low)}")
    if row.high is not None:
        parts.append(f"<= {figure_text(row.high)}")
    return " ".join(parts) + (f" {row.unit}" if row.unit else "")


def cell_columns(cell, notes):
    if cell is None:
        return ["no row", "", "", ""]
    figure, word = cell
    if figure.value is None:
        return [cell_text(figure, notes), "", "", word]
    share = "" if figure.share is None else f"{figure.share:.1f}"
    return [cell_text(figure, notes), figure_text(round(figure.margin, 9)), share, word]


def table(config, entries, notes):
    lines = ["| Row | Bench | Source | Corner | Limit | Wires 1 | Margin | Share (%) | State "
             "| Wires 2 | Margin | Share (%) | State |",
             "|" + "---|" * 13]
    for row, corner, cells in entries:
        columns = [row.name.removesuffix("_wires2") if row.wires == 2 else row.name, row.bench,
                   source(config, row.figure), corner, limit_text(row)]
        for cell in cells:
            columns += cell_columns(cell, notes)
        lines.append("| " + " | ".join(columns) + " |")
    return lines


def summary(config, report):
    """The README's results table: each binding row once, its worst figure at each corner and wires setting."""
    entries = [entry for entry in collect(config, report) if not entry[0].stretch]
    corners = list(config.corners)
    rows, order = {}, []
    for row, corner, cells in entries:
        name = row.name.removesuffix("_wires2") if row.wires == 2 else row.name
        if name not in rows:
            order.append(name)
            rows[name] = {"limit": limit_text(row), "figures": {}, "states": []}
        for wires, cell in zip((1, 2), cells):
            if cell is None:
                continue
            figure, word = cell
            rows[name]["figures"][corner, wires] = figure_text(figure.value) if figure.value is not None else "no figure"
            rows[name]["states"].append(word)
    header = ["Row", "Limit", *corners, *(f"{corner}, wires 2" for corner in corners), "State"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name in order:
        entry = rows[name]
        states = entry["states"]
        word = next((state for state in ("missed", "pending") if state in states), "met")
        cells = [entry["figures"].get((corner, wires), "") for wires in (1, 2) for corner in corners]
        lines.append("| " + " | ".join([name, entry["limit"], *cells, word]) + " |")
    return "\n".join(lines) + "\n"


def render(config, report, command):
    entries = collect(config, report)
    notes = Notes()
    binding = table(config, [entry for entry in entries if not entry[0].stretch], notes)
    stretch = table(config, [entry for entry in entries if entry[0].stretch], notes)
    lines = [
        "# Margins",
        "",
        f"Generated by `{command}` from {report.folder}/report.json, do not edit.",
        "",
        f"These are the margins of the sign-off run {report.run.words()}. Signoff {report.version} gave it the "
        f"verdict {report.verdict}. Each figure is the worst value that its bench "
        "printed at that corner in that run, from the run's values table or, where signoff gave a row no value, "
        "from the bench's own log. The margin is the distance to the nearer limit in the row's unit, negative "
        "where the limit is missed, and the share is that distance as a percentage of the limit, left blank for "
        "a limit of 0. The wires 1 columns have estimated wire loads, and the wires 2 columns come from the same "
        "bench with every wire load doubled, which for the model means a fit to block runs with doubled loads.",
        "",
        "A figure from a transistor bench is marked schematic. The `model` bench, the `logic` bench around the "
        "behavioural loop and the `lock` bench's settling run (`settle_ppm`, `flag`, `flag_rose_ns`), which "
        "holds the fitted oscillator, divider and modulator, are marked model. The reset test in Icarus is "
        "marked RTL, and the stock flow of the control logic is marked layout. The state is signoff's verdict, "
        "and a missed row that signoff found on the pending list is shown as pending.",
        "",
        "A cell with a number in brackets has a note below on its run. \"No figure\" means that the bench ran "
        "at that corner and stopped before it printed the figure, and the note gives the line with which it "
        "stopped. A figure with a note was printed by a run that stopped afterwards, so signoff took no value "
        "from it. \"Not run\" means that the bench has no run there, and the note gives signoff's words.",
        "",
        "## Rows",
        "",
        *binding,
        "",
    ]
    if len(stretch) > 2:
        lines += ["## Stretch rows", "", "Stretch rows are printed and gate nothing.", "", *stretch, ""]
    if notes.numbers:
        lines += ["## Notes", "", *notes.lines(), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=REPORT, help="signoff run folder holding report.json")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--summary", action="store_true",
                        help="print the README's results table to standard output instead of writing the margins")
    arguments = parser.parse_args(argv)
    try:
        print(f"margins: reading {arguments.config}", file=sys.stderr, flush=True)
        config = load_config(arguments.config)
        print(f"margins: reading {arguments.report}", file=sys.stderr, flush=True)
        report = load_report(arguments.report)
        if arguments.summary:
            sys.stdout.write(summary(config, report))
            return
        text = render(config, report, "python3 -m bustar.margins")
    except ReportError as error:
        sys.exit(f"margins: {error}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"margins: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
