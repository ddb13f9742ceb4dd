"""Short benches at the crossings of the specification's ranges"""

import argparse
import io
import re
import resource
import shutil
import subprocess
import sys
import tarfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from bustar.waves import MeasurementError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
SUMMARY_PAIR = re.compile(rf"^[A-Za-z_]\w*=(?:{NUMBER}|nan|inf|-inf)$")
RETRY_LINE = re.compile(r"time step too small at (\S+), running again at (\S+)")
VERDICT = "own reading, not signoff's verdict"


@dataclass(frozen=True)
class Crossing:
    name: str
    title: str
    corner: str
    settings: dict

    def at(self):
        """The --at settings, wire loads held at the schematic estimate."""
        return {**self.settings, "wires": 1}


@dataclass(frozen=True)
class Bench:
    name: str
    block: str
    reason: str


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str = ""
    stretch: bool = False
    corners: tuple = ()

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f">= {self.low:g} <= {self.high:g}{unit}"
        if self.low is not None:
            return f">= {self.low:g}{unit}"
        return f"<= {self.high:g}{unit}"

    def margin(self, value):
        """Distance inside the nearer limit, negative outside it."""
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)


@dataclass
class Run:
    crossing: Crossing
    bench: Bench
    state: str = "not run"
    reason: str = ""
    figures: dict = field(default_factory=dict)
    run_cpu_min: float | None = None
    retries: list = field(default_factory=list)


CROSSINGS = [
    Crossing("slow_cold", "Slow and cold", "ss", {"temp": -40}),
    Crossing("fast_hot_low_supply", "Fast and hot at low supply", "ff", {"vdd": 0.665, "temp": 125}),
    Crossing("ss_passives_low", "Slow devices, R and C at 0.8", "ss", {"rscale": 0.8, "cscale": 0.8}),
    Crossing("ff_passives_high", "Fast devices, R and C at 1.2", "ff", {"rscale": 1.2, "cscale": 1.2}),
]

# Short benches first, so that a cut run still reaches every small block
BENCHES = [
    Bench("pfd", "detector", "its only bench, under a CPU minute"),
    Bench("lockwin", "lock window", "its only bench, under a CPU minute, with the real detector ahead of it"),
    Bench("pump", "pump, filter, trim ladder", "their only bench, under a CPU minute"),
    Bench("buffer", "output buffer", "its only bench, a few FinFETs on the clock root load"),
    Bench("ring_step", "oscillator: ring, bias, transconductor, header",
          "its shortest bench, about 1.2 CPU minutes, and it runs the switched-capacitor bias from power-up and "
          "the transconductor, the parts that meet R, C and devices together"),
    Bench("divider_start", "divider (with the modulator at N = 9, F = 10)",
          "about 4 CPU minutes, and it counts every cycle from the release"),
    Bench("divider", "divider",
          "about 5 to 7 CPU minutes, every ratio from 6 to 13 at 1.3 and 3.6 GHz on the divider alone, "
          "so that the divider is run even where divider_start cannot hold the modulator's leaves"),
    Bench("modulator", "modulator",
          "its shortest bench, about 2 CPU minutes, every fraction from 0 to 15"),
    Bench("supply", "oscillator and its bias on a rippled supply",
          "the supply-induced jitter row, 6 to 8 CPU minutes a run"),
    Bench("osc", "oscillator: bands, range, restart and spread",
          "the range, overlap, restart and spread rows, which the passive scales move most because the band "
          "capacitors and the switched-capacitor bias follow C while the devices do not, 13 to 22 CPU minutes "
          "a run"),
]

LEFT_OUT = {
    "modulator_mc": "ten mismatch seeds, drawn at tt alone",
    "loop": "whole core, about 27 CPU minutes a run, its rows are set at tt alone",
    "lock": "whole core and settling run, 27 to 30 CPU minutes a run, not a block bench",
    "model": "fitted loop, about 20 CPU minutes a run, not a block bench",
    "logic": "control logic around the behavioural loop, on which no corner bears",
    "reset": "zero-delay Icarus run, on which no corner bears",
}


def read_rows(config):
    """Every [[spec]] row of the configuration and its includes, by bench."""
    config = Path(config)
    if not config.is_file():
        raise MeasurementError(f"{config}: no such configuration")
    root = config.resolve().parents[1]
    data = tomllib.loads(config.read_text())
    paths = data.get("include", [])
    if isinstance(paths, str):
        paths = [paths]
    found = {}
    for entry in data.get("spec", []) + [row for path in paths for row in _read_included(root / path)]:
        if entry.get("at"):
            continue
        if "min" not in entry and "max" not in entry:
            raise MeasurementError(f"row {entry.get('name')} has no limit")
        bench, _, figure = entry["figure"].partition(".")
        if not figure:
            raise MeasurementError(f"row {entry['name']}: figure {entry['figure']} names no bench")
        found.setdefault(bench, []).append(Row(entry["name"], figure, entry.get("min"), entry.get("max"),
                                               entry.get("unit", ""), entry.get("stretch", False),
                                               tuple(entry.get("corners", ()))))
    return found


def _read_included(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: included file missing")
    return tomllib.loads(path.read_text()).get("spec", [])


def parse_figures(text):
    """Figures printed as "name = number", each name with every value it was given."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise MeasurementError(f"figure {name} is not a number: {value!r}")
        figures.setdefault(name, []).append(float(value))
    return figures


def retries(text):
    """Steps of the decks that ran again at a finer step."""
    return [f"{low} to {high}" for low, high in RETRY_LINE.findall(text)]


def summary(output, bench):
    """The text signoff sim prints after the bench's run label."""
    for line in output.splitlines():
        if line.startswith(f"{bench} ") and ": " in line:
            return line.split(": ", 1)[1].strip()
    raise MeasurementError(f"signoff printed no summary for bench {bench}")


def stopped_reason(text):
    """None where the summary is a list of figures, else the fault it states."""
    pairs = [pair.strip() for pair in text.split(",")]
    if pairs and all(SUMMARY_PAIR.match(pair) for pair in pairs):
        return None
    return text


def first_simulator_error(folder):
    """The first error line of the simulator logs in a run folder, if any."""
    for log in sorted(folder.glob("*.log")):
        if log.name == "command.log":
            continue
        for line in log.read_text(errors="replace").splitlines():
            if re.match(r"\s*error\b", line, re.I):
                return line.strip()
    return ""


def worst(row, values):
    """The value nearest to or furthest beyond the row's limits."""
    if not values:
        raise MeasurementError(f"row {row.name}: no value of {row.figure}")
    return min(values, key=row.margin)


def reading(row, values):
    value = worst(row, values)
    return value, "met" if row.margin(value) >= 0 else "missed"


def read_run(run, output, folder, rows):
    """Fill a run from signoff's output and the bench's own log."""
    reason = stopped_reason(summary(output, run.bench.name))
    logs = sorted(folder.glob(f"spec/{run.bench.name}/*/command.log"))
    if len(logs) != 1:
        raise MeasurementError(f"{run.bench.name}: {len(logs)} command logs in {folder}, not 1")
    text = logs[0].read_text()
    run.figures = parse_figures(text)
    run.retries = retries(text)
    if reason is not None:
        # Keep the run folder's path out of the document
        run.state, run.reason = "stopped", reason.split("; see ")[0]
        error = first_simulator_error(logs[0].parent)
        if error:
            run.reason += f" (first simulator error: {error})"
        return
    if "cpu_min" not in run.figures:
        raise MeasurementError(f"{run.bench.name}: no cpu_min in {logs[0]}")
    for row in rows:
        worst(row, run.figures.get(row.figure, []))
    run.state = "ran"


def command(config, crossing, bench, folder):
    line = ["signoff", "sim", str(config), bench.name, "--corner", crossing.corner, "-j", "1",
            "--out", str(folder)]
    for key, value in crossing.at().items():
        line += ["--at", f"{key}={value:g}"]
    return line


def simulate(tree, config, run, folder, rows):
    """Run one bench at one crossing through signoff sim, in the exported tree."""
    folder = Path(folder).resolve()
    line = command(config, run.crossing, run.bench, folder)
    print(" ".join(line), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(line, capture_output=True, text=True, cwd=tree)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    run.run_cpu_min = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "signoff.out").write_text(result.stdout + result.stderr)
    (folder / "cpu_min.txt").write_text(f"{run.run_cpu_min:.4f}\n")
    try:
        read_run(run, result.stdout, folder, rows)
    except MeasurementError as error:
        run.state, run.reason = "unreadable", str(error)
    reason = f" {run.reason}" if run.reason else ""
    print(f"{run.bench.name} at {run.crossing.name}: {run.state}{reason}, {run.run_cpu_min:.2f} CPU minutes",
          flush=True)


def read_earlier(run, folder, rows):
    """Fill a run from the folder of an earlier invocation, without simulating."""
    output, cpu = folder / "signoff.out", folder / "cpu_min.txt"
    if not output.is_file() or not cpu.is_file():
        raise MeasurementError(f"{folder}: no earlier run of {run.bench.name}")
    read_run(run, output.read_text(), folder, rows)
    text = cpu.read_text().strip()
    if not re.fullmatch(NUMBER, text):
        raise MeasurementError(f"{cpu}: not a number of minutes: {text!r}")
    run.run_cpu_min = float(text)


def _cell(text):
    return str(text).replace("|", r"\|")


def _figure(values):
    return ", ".join(f"{value:.4g}" for value in values)


def crossing_table(crossing, runs, rows):
    lines = [f"## {crossing.title}", "",
             f"Corner {crossing.corner} with " + ", ".join(f"{key} = {value:g}" for key, value in
                                                          crossing.at().items()) + ".", "",
             f"| Bench | Row | Figure | Limit | Reading ({VERDICT}) | cpu_min |", "|---|---|---|---|---|---|"]
    for run in runs:
        cpu = _figure(run.figures.get("cpu_min", [])) or "none printed"
        if run.state != "ran":
            words = {"stopped": "stopped", "unreadable": "output unreadable", "not run": "not run"}[run.state]
            reason = f": {run.reason}" if run.reason else ""
            lines.append(f"| {run.bench.name} | all | | | {words}{_cell(reason)} | {cpu} |")
            continue
        for row in rows.get(run.bench.name, []):
            value, state = reading(row, run.figures[row.figure])
            note = " (stretch)" if row.stretch else ""
            if row.corners:
                note += f" (row set at {', '.join(row.corners)} alone)"
            lines.append(f"| {run.bench.name} | {row.name} | {value:.5g} | {row.limit()} | {state}{note} | {cpu} |")
    notes = [f"{run.bench.name} ran again at a finer step ({', '.join(run.retries)})" for run in runs if run.retries]
    if notes:
        lines += [""] + [f"Note that {note}." for note in notes]
    return lines + [""]


def git(*words, cwd=None):
    try:
        return subprocess.run(["git", *words], capture_output=True, text=True, check=True, cwd=cwd).stdout.rstrip()
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or str(error)
        raise MeasurementError(f"git {' '.join(words)} failed: {detail.strip()}") from None


def export(revision, folder, cwd=None):
    """Export a committed revision into a folder of its own with git archive, for the benches to run on.

    The tree holds exactly what the revision holds, so an uncommitted change never reaches a run. A
    folder exported earlier from the same commit is kept, with whatever it has built.
    """
    full = git("rev-parse", "--verify", f"{revision}^{{commit}}", cwd=cwd)
    short = git("rev-parse", "--short", full, cwd=cwd)
    tree = Path(folder) / f"tree_{short}"
    mark = tree / ".revision"
    if not (mark.is_file() and mark.read_text().strip() == full):
        shutil.rmtree(tree, ignore_errors=True)
        tree.mkdir(parents=True)
        try:
            archive = subprocess.run(["git", "archive", "--format=tar", full], capture_output=True, check=True,
                                     cwd=cwd).stdout
        except (OSError, subprocess.CalledProcessError) as error:
            raise MeasurementError(f"git archive {short} failed: {error}") from None
        with tarfile.open(fileobj=io.BytesIO(archive)) as bundle:
            bundle.extractall(tree)
        mark.write_text(full + "\n")
    return short, tree


def build_tree(tree, python="python3"):
    """Netlists and models of the exported tree, built by its own Makefile."""
    log = tree / "build/make.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"building netlists and models in {tree}", flush=True)
    with log.open("w") as stream:
        done = subprocess.run(["make", "netlist", "model", f"PYTHON={python}"], cwd=tree, stdout=stream,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasurementError(f"make netlist model failed in {tree}; see {log}")


def tree_state(short, tree, cwd=None):
    """The revision that the runs were made on, and what the work tree held beyond it."""
    words = (f"The runs were made on revision {short}, exported with git archive into `{tree}`, where its own "
             "Makefile built the netlists and models.")
    changed = sorted(line[3:] for line in git("status", "--porcelain", cwd=cwd).splitlines())
    head = git("rev-parse", "--short", "HEAD", cwd=cwd)
    if head != short:
        words += f" The work tree stood at revision {head}."
    if changed:
        words += (" Files changed in the work tree and not committed are not in these runs: "
                  + ", ".join(f"`{name}`" for name in changed) + ".")
    return words


def write_doc(path, runs, rows, state="", root="."):
    total = sum(run.run_cpu_min or 0 for run in runs)
    lines = [
        "# Crossings of the specification's ranges", "",
        "The corners tt, ss and ff hold each process with one supply, temperature and passive scale. "
        "The specification's ranges also allow their crossings, and each block's shortest bench is run "
        "once at each of them, outside CI, before the corners count as closed. `make crossings` exports a "
        "committed revision (HEAD unless `REVISION` names another) with git archive, builds its netlists and "
        "models there, runs the benches through `signoff sim` with `--corner` and `--at`, reads the figures "
        "that each bench prints in its own log, and holds them against the limits of the revision's rows. "
        f"The readings in this file are the script's {VERDICT}. Every wire load stays at the schematic "
        "estimate (wires = 1).", "", state, "",
        "| Crossing | Devices | vdd (V) | temp (C) | rscale, cscale |", "|---|---|---|---|---|"]
    limits_file = Path(root) / "signoff/bustar.limits.toml"
    if not limits_file.is_file():
        raise MeasurementError(f"{limits_file}: no locked limits, so the crossings' base corners are unknown")
    limits = tomllib.loads(limits_file.read_text())
    corners = {corner["name"]: corner for corner in limits.get("corner", [])}
    for crossing in CROSSINGS:
        base = corners.get(crossing.corner, {})
        params = base.get("params", {})
        settings = crossing.at()
        vdd = settings.get("vdd", base.get("vdd", ""))
        temp = settings.get("temp", base.get("temp", ""))
        rscale = settings.get("rscale", params.get("rscale", ""))
        cscale = settings.get("cscale", params.get("cscale", ""))
        lines.append(f"| {crossing.title} | {crossing.corner} | {vdd} | {temp} | {rscale}, {cscale} |")

    lines += ["", "## Benches", "", "| Block | Bench | Why this bench |", "|---|---|---|"]
    lines += [f"| {bench.block} | {bench.name} | {bench.reason} |" for bench in BENCHES]
    lines += ["", "These benches are left out of the crossings:", ""]
    lines += [f"- {name}: {reason}" for name, reason in LEFT_OUT.items()]
    lines += [""]

    for crossing in CROSSINGS:
        lines += crossing_table(crossing, [run for run in runs if run.crossing == crossing], rows)

    lines += ["## CPU time", "",
              "The `cpu_min` column is the figure that each bench prints for its own simulations. "
              "The whole `signoff sim` process of each run took these CPU minutes:", "",
              "| Bench | " + " | ".join(crossing.title for crossing in CROSSINGS) + " |",
              "|---" * (len(CROSSINGS) + 1) + "|"]
    for bench in BENCHES:
        cells = []
        for crossing in CROSSINGS:
            run = next((run for run in runs if run.bench == bench and run.crossing == crossing), None)
            cells.append(f"{run.run_cpu_min:.2f}" if run and run.run_cpu_min is not None else "not run")
        lines.append(f"| {bench.name} | " + " | ".join(cells) + " |")
    lines += ["", f"The runs took {total:.1f} CPU minutes in all.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/bustar.toml", help="configuration, inside the revision")
    parser.add_argument("--revision", default="HEAD", help="committed revision to run on")
    parser.add_argument("--python", default="python3", help="Python for the exported tree's Makefile")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.md")
    parser.add_argument("--benches", help="run only these benches, with commas between them")
    parser.add_argument("--earlier", action="append", default=[],
                        help="--out folder of an earlier invocation, read for the other benches; the last "
                             "folder that holds a bench's runs is read")
    args = parser.parse_args(argv)
    names = [bench.name for bench in BENCHES]
    chosen = args.benches.split(",") if args.benches else names
    if unknown := [name for name in chosen if name not in names]:
        raise MeasurementError(f"no such bench in the crossings: {', '.join(unknown)}")

    # Export the revision, and read its rows before any run, so that a bad configuration costs nothing
    short, tree = export(args.revision, args.out)
    rows = read_rows(tree / args.config)
    for bench in BENCHES:
        if not rows.get(bench.name):
            raise MeasurementError(f"no row reads bench {bench.name}")
    build_tree(tree, args.python)
    runs = [Run(crossing, bench) for crossing in CROSSINGS for bench in BENCHES]
    state = tree_state(short, tree)
    print(state, flush=True)
    Path(args.out).mkdir(parents=True, exist_ok=True)
    (Path(args.out) / "state.txt").write_text(state + "\n")

    # Read the other benches from earlier invocations
    others = [name for name in names if name not in chosen]
    sources = {}
    for name in others:
        holding = [Path(folder) for folder in args.earlier
                   if (Path(folder) / CROSSINGS[0].name / name / "cpu_min.txt").is_file()]
        if holding:
            sources.setdefault(holding[-1], []).append(name)
    for earlier, names_read in sources.items():
        if not (earlier / "state.txt").is_file():
            raise MeasurementError(f"{earlier}: no state.txt of an earlier invocation")
        state += (f" The runs of {', '.join(names_read)} were read from an earlier invocation, whose state was "
                  "this: " + (earlier / "state.txt").read_text().strip())
        for run in runs:
            if run.bench.name in names_read:
                read_earlier(run, earlier / run.crossing.name / run.bench.name, rows[run.bench.name])
    for run in runs:
        if run.bench.name in others and run.state == "not run":
            run.reason = "not chosen in this invocation"

    # Run each bench at each crossing, cheapest benches first
    for bench in [bench for bench in BENCHES if bench.name in chosen]:
        for crossing in CROSSINGS:
            run = next(run for run in runs if run.bench == bench and run.crossing == crossing)
            simulate(tree, args.config, run, Path(args.out) / crossing.name / bench.name, rows[bench.name])
            write_doc(args.doc, runs, rows, state, tree)
    write_doc(args.doc, runs, rows, state, tree)

    # Report the readings
    for run in runs:
        if run.state == "ran":
            for row in rows[run.bench.name]:
                value, verdict = reading(row, run.figures[row.figure])
                print(f"{run.crossing.name} {row.name}: {value:.5g} against {row.limit()}, {verdict} ({VERDICT})")
    unreadable = [run for run in runs if run.state == "unreadable"]
    stopped = [run for run in runs if run.state == "stopped"]
    print(f"{len(runs)} runs, {len(stopped)} stopped, {len(unreadable)} unreadable; written to {args.doc}")
    if unreadable:
        sys.exit("crossings: " + "; ".join(f"{run.bench.name} at {run.crossing.name}: {run.reason}"
                                           for run in unreadable))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"crossings: {error}")
