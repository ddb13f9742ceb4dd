"""Datasheet from a sign-off run"""

import argparse
import os
import re
import shutil
import sys
from pathlib import Path

from bustar import plots as drawing
from bustar.margins import (CONFIG, REPORT, Cell, Notes, ReportError, cell_text, check_rows, figure_values,
                            limit_text, load_config, load_report, read_log, row_cell, run_folder, run_label, run_log,
                            source, state, stop_line, twins)
from bustar.waves import MeasurementError

OUTPUT = "doc/datasheet.md"
RTL_README = "rtl/README.md"
CORE = "spice/core.sp"
PLOTS = "doc/plots"
RIPPLE_FIGURE = re.compile(r"ripple_tie_(\d+)mhz_ps")

# Figures beyond the rows: (section, what, BENCH.NAME, unit, corners or None for every corner)
EXTRA = [
    ("output", "swing at the far end of the clock root, 3.2 GHz, share of vdd", "buffer.swing_pct", "%", None),
    ("output", "swing at the far end of the clock root, 2.4 GHz, share of vdd", "buffer.swing_2g4_pct", "%", None),
    ("output", "duty cycle at the far end of the clock root, 3.2 GHz", "buffer.duty_pct", "%", None),
    ("output", "rise time at the far end, 20 to 80 %, 3.2 GHz", "buffer.rise_ps", "ps", None),
    ("output", "fall time at the far end, 80 to 20 %, 3.2 GHz", "buffer.fall_ps", "ps", None),
    ("output", "delay from the buffer input to the far end, 3.2 GHz", "buffer.delay_ps", "ps", None),
    ("output", "reference spur at 250 MHz offset, ring alone on a quiet supply", "supply.ref_spur_dbc", "dBc",
     None),
    ("output", "period jitter, peak to peak, ring alone on a quiet supply", "supply.period_jitter_pp_ps", "ps",
     None),
    ("timing", "cold start to lock, calibration included, worst of 1.6, 2.4 and 3.2 GHz", "model.cold_start_us",
     "us", None),
    ("timing", "calibration, release to calibration done, worst of 1.6, 2.4 and 3.2 GHz", "model.calibration_us",
     "us", None),
    ("timing", "lock flag after a 200 ps phase step (settling run)", "lock.flag_rose_ns", "ns", None),
    ("timing", "first divider edge against its reference edge at standby exit, model",
     "model.exit_error_model_ps", "ps", None),
    ("timing", "first divider edge against its reference edge at standby exit, transistor core",
     "model.exit_error_core_ps", "ps", None),
    ("tuning", "bend of the tuning curves, largest over the 16 bands", "osc.bend_max", "", None),
    ("matching", "pump up and down current mismatch, worst of ten mismatch seeds", "pump_mc.seed_mismatch_pct", "%",
     ["tt"]),
    ("matching", "static phase offset from the pump, worst of ten mismatch seeds", "pump_mc.static_offset_ps", "ps",
     ["tt"]),
    ("matching", "fractional spur at 2265.625 MHz with the worst seed's pump currents", "model.spur_worst_seed_dbc",
     "dBc", ["tt"]),
    ("power", "standby supply current of the analog core", "lock.standby_ua", "uA", None),
    ("power", "oscillator supply current in standby", "osc.standby_ua", "uA", None),
    ("power", "oscillator supply current running near 2406.25 MHz", "osc.running_ma", "mA", None),
    ("power", "analog core at 2406.25 MHz, buffer loaded", "loop.power_mw", "mW", ["tt"]),
    ("power", "ring, header and bias near 2406.25 MHz", "osc.power_mw", "mW", ["tt"]),
    ("power", "divider at 2406.25 MHz (N = 9, F = 10)", "divider_start.power_uw", "uW", ["tt"]),
    ("power", "modulator clocked at 600 MHz", "modulator.power_uw", "uW", ["tt"]),
    ("power", "pump, filter and trim ladder at code 6", "pump.power_uw", "uW", ["tt"]),
    ("power", "phase detector", "pfd.power_uw", "uW", ["tt"]),
    ("power", "lock window", "lockwin.power_uw", "uW", ["tt"]),
    ("power", "output buffer on the clock root at 2.4 GHz", "buffer.power_mw", "mW", ["tt"]),
]

# Plots from the report's own runs: (file, bench, corner, what the run leaves, caption)
PLOTS_DRAWN = [
    ("tuning.png", "osc", "tt", "tuning.csv", "Tuning curves of the 16 bands, read from the osc bench at tt "
                                              "(schematic, wires 1)."),
    ("lock.png", "loop", "tt", "phase.csv", "Phase error and control voltage after a standby exit with a "
                                            "200 ps error, from the loop bench at tt (schematic, wires 1)."),
    ("phase_noise.png", "model", "ss", "phase_noise.png", "Phase noise by source at 2406.25 MHz, an estimate "
                                                          "from the fitted model at ss, drawn by the model bench."),
]

# Analog core pins, grouped by name without the bit number
CORE_PINS = {
    "vdd": ("supply", "0.7 V supply"),
    "vss": ("supply", "ground"),
    "ref": ("in", "250 MHz reference"),
    "band": ("in", "ring band, bit 0 first"),
    "code": ("in", "pump code, Icp = Iunit x (4 + code)"),
    "hold": ("in", "pump hold and detector reset"),
    "force": ("in", "ladder tap forced onto the filter"),
    "run": ("in", "ring running, low stops the ring in a known state"),
    "restart": ("in", "divider and modulator held in reset, accumulator preset to 8"),
    "n": ("in", "integer divide ratio N"),
    "f": ("in", "fraction F in sixteenths"),
    "clk_out": ("out", "tile clock through the output buffer"),
    "fdiv": ("out", "divider output to the control logic"),
    "wide": ("out", "lock window flag"),
}

DESCRIPTION = (
    "BUSTAR is a fractional-N charge-pump PLL that clocks one tile of a many-tile accelerator. "
    "From a 250 MHz reference it makes 1.6 to 3.2 GHz on a 15.625 MHz grid, "
    "fout = 250 MHz x (N + F/16) with N from 6 to 12 and F from 0 to 15. "
    "A first-order modulator of modulus 16, built from transmission-gate adders and flip-flops and clocked by the "
    "divider, picks the larger divider modulus. The control logic searches the band, trims the pump code for a "
    "bandwidth of about 1.5 MHz and flags lock. A standby state parks the loop with its band, pump code and filter "
    "voltage held, so that a tile leaving idle relocks quickly.",
    "The design is pre-layout on the ASAP7 predictive FinFET PDK. Figures marked schematic come from "
    "transistor benches with estimated wire loads (0.15 fF on every local net), and the columns marked doubled "
    "wire loads come from the same benches with every wire load doubled. Figures marked model come from the "
    "behavioural loop fitted at that corner to the same corner's block runs. Random jitter and phase noise are "
    "estimates from simulated sensitivities and device noise, because ngspice's devices are silent in transient.",
)


def markdown_table(path, heading):
    """Header and rows of the first table under a '## heading' of a Markdown file."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        start = lines.index(f"## {heading}")
    except ValueError:
        raise ReportError(f"{path}: no section '{heading}'") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            break
    if len(table) < 3:
        raise ReportError(f"{path}: no table under '{heading}'")
    return table


def core_ports(path):
    """Pins of the analog core's subcircuit, grouped into buses, with their directions and descriptions."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    text = path.read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+bustar_core\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ReportError(f"{path}: no bustar_core subcircuit")
    groups = {}
    for pin in match.group(1).split():
        bus = re.fullmatch(r"([a-z]+)(\d)", pin)
        name = bus.group(1) if bus and bus.group(1) in CORE_PINS else pin
        groups.setdefault(name, []).append(pin)
    unknown = set(groups) - set(CORE_PINS)
    unused = set(CORE_PINS) - set(groups)
    if unknown or unused:
        raise ReportError(f"{path}: pins without a description {sorted(unknown)}, "
                          f"descriptions without a pin {sorted(unused)}")
    rows = ["| Pin | Dir | Description |", "|---|---|---|"]
    for name, pins in groups.items():
        label = ", ".join(pins) if len(pins) < 3 else f"{pins[0]} to {pins[-1]}"
        direction, about = CORE_PINS[name]
        rows.append(f"| {label} | {direction} | {about} |")
    return rows


def figure_cells(config, report, figure, corners):
    """A Cell at each corner for one figure at wires 1. A figure that no run printed fails."""
    bench, name = figure.split(".", 1)
    cells = {}
    for corner in corners or list(config.corners):
        values, cell = figure_values(report, bench, name, corner, 1)
        if values is not None:
            if len(values) > 1:
                raise ReportError(f"{figure} at {corner}: printed {len(values)} times")
            cell.value = values[0]
        cells[corner] = cell
    if all(cell.value is None for cell in cells.values()):
        raise ReportError(f"{figure}: printed by no run, " + "; ".join(
            f"{cell.run}: {cell.reason}" for cell in cells.values()))
    return cells


def extra_figures(config, report):
    """Every figure of EXTRA as a Cell at each of its corners, failing once for all that cannot be read."""
    found, problems = {}, []
    for _, _, figure, _, corners in EXTRA:
        try:
            found[figure] = figure_cells(config, report, figure, corners)
        except ReportError as error:
            problems.append(str(error))
    if problems:
        raise ReportError(f"{len(problems)} figures cannot be read: " + "; ".join(problems))
    return found


def ripple_figures(config, report):
    """The supply bench's ripple figures by frequency in MHz, from every one that any of its runs printed."""
    frequencies = {}
    for corner in config.corners:
        log = run_log(report, "supply", corner, 1)
        for name in read_log(log) if log else []:
            if name.startswith("ripple_tie_"):
                match = RIPPLE_FIGURE.fullmatch(name)
                if not match:
                    raise ReportError(f"{log}: no frequency in MHz in '{name}'")
                frequencies[int(match.group(1))] = name
    if not frequencies:
        raise ReportError("no supply.ripple_tie_<f>mhz_ps figure in any run of the supply bench")
    return {frequency: figure_cells(config, report, f"supply.{frequencies[frequency]}", None)
            for frequency in sorted(frequencies)}


def figure_list(config):
    """Every BENCH.NAME figure that the datasheet reads, ripple figures apart."""
    return sorted({row.figure for row in config.rows.values()} | {entry[2] for entry in EXTRA})


def wire_heading(corner):
    return f"{corner}, doubled wire loads"


def rows_table(config, report, notes, stretch):
    corners = list(config.corners)
    header = (["Row", "Meaning", "Limit", "Source", "Bench"] + corners
              + [wire_heading(corner) for corner in corners] + ["State"])
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for first, second in twins(config):
        main = first or second
        if main.stretch != stretch:
            continue
        cells, states = [], []
        for row in (first, second):
            if row is not None:
                states.append(state(report, row))
            for corner in corners:
                if row is None or corner not in row.corners:
                    cells.append("")
                else:
                    cells.append(cell_text(row_cell(report, row, corner), notes))
        # Stretch rows carry no words of their own, so take those of the binding row they tighten
        plain = config.rows.get(main.name.removesuffix("_stretch"))
        about = main.about or (plain.about if plain else "")
        columns = [main.name, about, limit_text(main), source(config, main.figure), main.bench] + cells
        if len(set(states)) == 2:
            columns.append(f"{states[0]}, {states[1]} with doubled wire loads")
        else:
            columns.append(states[0] if states else "")
        lines.append("| " + " | ".join(columns) + " |")
    return lines


def extra_table(config, found, section, notes):
    corners = list(config.corners)
    header = ["Figure", "Unit", "Source", "Bench"] + corners
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for chosen, about, figure, unit, _ in EXTRA:
        if chosen != section:
            continue
        cells = [cell_text(found[figure].get(corner, Cell(None)), notes) for corner in corners]
        lines.append("| " + " | ".join([about, unit, source(config, figure), figure.split(".")[0]] + cells) + " |")
    return lines


def ripple_table(config, ripple, notes):
    corners = list(config.corners)
    lines = ["| Ripple frequency | Source | Bench | " + " | ".join(f"{corner} (ps)" for corner in corners) + " |",
             "|" + "---|" * (len(corners) + 3)]
    for frequency, cells in ripple.items():
        lines.append(f"| {frequency} MHz | {source(config, 'supply.ripple')} | supply | "
                     + " | ".join(cell_text(cells[corner], notes) for corner in corners) + " |")
    return lines


def conditions_table(config):
    lines = ["| Corner | Process | vdd (V) | Temperature (C) | R scale | C scale |", "|---|---|---|---|---|---|"]
    for name, corner in config.corners.items():
        params = corner.get("params", {})
        lines.append(f"| {name} | {corner.get('process', '')} | {corner['vdd']} | {corner['temp']} | "
                     f"{params.get('rscale', '')} | {params.get('cscale', '')} |")
    return lines


def draw(name, folder, output, title):
    """Draw or copy one plot from its run's folder."""
    try:
        if name == "tuning.png":
            drawing.tuning_plot(drawing.read_tuning(folder / "tuning.csv"), output,
                                f"Oscillator tuning, 16 bands, bench osc\n{title}")
        elif name == "lock.png":
            drawing.lock_plot(folder, output, f"Loop from standby exit, 2406.25 MHz, bench loop\n{title}")
        else:
            shutil.copyfile(folder / name, output)
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        raise ReportError(f"{name} from {folder}: {error}") from None


def plots(report, folder, target, notes):
    """Plots drawn from the report's own runs into folder, each captioned with its run, or a note on why not."""
    lines = []
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, bench, corner, left, caption in PLOTS_DRAWN:
        source_folder = run_folder(report, bench, corner, 1)
        if not (source_folder / left).is_file():
            log = run_log(report, bench, corner, 1)
            stopped = stop_line(log) if log else ""
            if not stopped:
                raise ReportError(f"{name}: {source_folder} holds no {left} and its run gives no reason")
            cell = Cell(None, reason=f"the run stopped with: {stopped}", run=run_label(bench, corner, 1))
            lines += [f"{caption} The run made no plot{notes.mark(cell)}.", ""]
            continue
        output = folder / name
        draw(name, source_folder, output, f"schematic, {corner}, wires 1, sign-off run {report.run.label()}")
        relative = Path(os.path.relpath(output, Path(target).parent)).as_posix()
        lines += [f"![{name}]({relative})", "", f"{caption} Drawn from the run named above.", ""]
    return lines


def render(config, report, found, ripple, paths, command):
    check_rows(config, report)
    notes = Notes()
    binding = rows_table(config, report, notes, stretch=False)
    stretch = rows_table(config, report, notes, stretch=True)
    sections = {section: extra_table(config, found, section, notes) for section, *_ in EXTRA}
    ripples = ripple_table(config, ripple, notes)
    plotted = plots(report, paths["plots"], paths["out"], notes)
    lines = [
        "# BUSTAR clock generator",
        "",
        f"Generated by `{command}` from {report.folder}/report.json and its run logs, do not edit.",
        "",
        *[paragraph + "\n" for paragraph in DESCRIPTION],
        f"Every figure below comes from the sign-off run {report.run.words()}. Each figure was printed by the "
        "run of the bench that its row names, at the corner of its column. Signoff "
        f"{report.version} gave the run the verdict {report.verdict}.",
        "",
        "## Operating conditions",
        "",
        "The reference is 250 MHz with a duty cycle of 50 +-5 % and 20 ps edges. The output drives the tile's "
        "clock root, modelled as 0.5 pF, 50 ohm and 0.5 pF. Every figure is given at the three corners below, "
        "where resistors and capacitors are ideal and scaled as shown.",
        "",
        *conditions_table(config),
        "",
        "## Ports",
        "",
        "The control logic's ports are listed below. `ref`, `int` and `force` are SystemVerilog keywords, so those "
        "ports are named `ref_clk`, `int_n` and `force_tap`.",
        "",
        *markdown_table(paths["rtl"], "Ports"),
        "",
        "The analog core (`bustar_core`) takes its controls from the logic and returns `fdiv` and `wide`.",
        "",
        *core_ports(paths["core"]),
        "",
        "## Registers",
        "",
        "You set the output frequency with INT and FRAC, and a FRAC write reaches the divider only with the next "
        "INT write. Setting MODE run starts the loop, and MODE auto calibrates the band and pump code first.",
        "",
        *markdown_table(paths["rtl"], "Registers"),
        "",
        "## Specification",
        "",
        "Each row is given with the figure that its bench printed at each corner, with estimated wire loads and "
        "with every wire load doubled. The state is signoff's verdict, and a row that signoff found on the "
        "project's pending list is shown as pending. A blank cell is a corner where the row is not judged. "
        "A number in brackets refers to a note at the end: \"no figure\" means that the bench stopped there before "
        "it printed the figure, and a figure with a note was printed by a run that stopped afterwards, from which "
        "signoff took no value.",
        "",
        *binding,
        "",
        "Stretch rows are printed and gate nothing.",
        "",
        *stretch,
        "",
        "## Output clock",
        "",
        *sections["output"],
        "",
        "## Start-up and lock",
        "",
        *sections["timing"],
        "",
        "## Tuning",
        "",
        *sections["tuning"],
        "",
        "## Matching",
        "",
        "These figures come from ten fixed seeds of 10 mV sigma threshold mismatch at tt.",
        "",
        *sections["matching"],
        "",
        "## Power",
        "",
        "Block powers are at tt from each block's own bench, and the supply currents are given at every corner.",
        "",
        *sections["power"],
        "",
        "## Supply ripple",
        "",
        "The table gives the peak-to-peak time error that 10 mV of peak supply ripple puts on the ring alone, "
        "near 2406.25 MHz, with the same run on a quiet supply taken out edge by edge. The loop's own correction "
        "is not included, so the figures at low ripple frequencies overstate what a locked tile sees.",
        "",
        *ripples,
        "",
        "## Plots",
        "",
        *plotted,
    ]
    if notes.numbers:
        lines += ["## Notes", "", *notes.lines(), ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report", default=REPORT, help="signoff run folder holding report.json")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--rtl", default=RTL_README)
    parser.add_argument("--core", default=CORE)
    parser.add_argument("--plots", default=PLOTS)
    parser.add_argument("--out", default=OUTPUT)
    parser.add_argument("--list", action="store_true", help="print every figure that the datasheet reads, and stop")
    arguments = parser.parse_args(argv)
    paths = {"rtl": arguments.rtl, "core": arguments.core, "plots": arguments.plots, "out": arguments.out}
    try:
        print(f"datasheet: reading {arguments.config}", flush=True)
        config = load_config(arguments.config)
        if arguments.list:
            print("\n".join(figure_list(config) + ["supply.ripple_tie_<f>mhz_ps"]))
            return
        print(f"datasheet: reading {arguments.report} and its run logs", flush=True)
        report = load_report(arguments.report)
        found = extra_figures(config, report)
        ripple = ripple_figures(config, report)
        text = render(config, report, found, ripple, paths, "python3 -m bustar.datasheet")
    except ReportError as error:
        sys.exit(f"datasheet: {error}")
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"datasheet: wrote {arguments.out}", flush=True)


if __name__ == "__main__":
    main()
