"""Tuning and lock plots from bench runs"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from bustar.waves import MeasurementError, read_wrdata


def read_tuning(path):
    """Band, control voltage and frequency rows of an oscillator run."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no tuning table")
    with path.open() as handle:
        rows = [(int(row["band"]), float(row["vctrl"]), float(row["frequency"]))
                for row in csv.DictReader(handle)]
    if not rows:
        raise MeasurementError(f"{path}: empty tuning table")
    return rows


def tuning_plot(table, output, title):
    figure, axes = plt.subplots(figsize=(5.5, 4), dpi=110)
    for band in sorted({row[0] for row in table}):
        points = sorted((v, f) for b, v, f in table if b == band)
        axes.plot([p[0] for p in points], [p[1] / 1e9 for p in points], marker=".",
                  color=plt.cm.viridis(band / 15))
    axes.axhspan(1.6, 3.2, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def lock_plot(folder, output, title):
    folder = Path(folder)
    wave = read_wrdata(folder / "loop.txt")
    phase = np.loadtxt(folder / "phase.csv", delimiter=",", skiprows=1, ndmin=2)
    start = phase[0, 0]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), dpi=110, sharex=True)
    if phase.shape[1] < 3:
        raise MeasurementError(f"{folder / 'phase.csv'}: no drift-removed column")
    top.plot((phase[:, 0] - start) * 1e9, phase[:, 1] * 1e12, marker="o", markersize=3, label="as measured")
    top.plot((phase[:, 0] - start) * 1e9, phase[:, 2] * 1e12, marker=".", markersize=3, linewidth=0.8,
             label="ring's restart drift removed")
    top.legend(fontsize=7)
    top.axhline(0, color="0.5", linewidth=0.8)
    top.set_ylabel("phase error, pattern removed (ps)")
    top.set_title(title, fontsize=9)
    top.grid(alpha=0.3)
    inside = wave["time"] >= start
    bottom.plot((wave["time"][inside] - start) * 1e9, wave["v(xcore.vctrl)"][inside] * 1e3)
    bottom.set_xlabel("time from the first divider edge (ns)")
    bottom.set_ylabel("vctrl (mV)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", required=True, help="tuning.csv of an osc run")
    parser.add_argument("--loop", required=True, help="run folder of a loop run")
    parser.add_argument("--out", default="build/plots")
    parser.add_argument("--label", default="schematic, tt, wires 1")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    print("plotting tuning curves", flush=True)
    tuning_plot(read_tuning(arguments.tuning), out / "tuning.png",
                f"Oscillator tuning, 16 bands ({arguments.label}, bench osc)")
    print("plotting lock transient", flush=True)
    lock_plot(arguments.loop, out / "lock.png",
              f"Loop from standby exit, 2406.25 MHz ({arguments.label}, bench loop)")


if __name__ == "__main__":
    main()
