#!/usr/bin/env python3
"""Fitted loop model bench"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bustar import budget, jitter, relock, spur
from bustar.fit import characterise, held_divider_excess, restart_fit
from bustar.model_deck import calibrate
from bustar.osc import READ_STEPS
from bustar.waves import MeasurementError, bench_environment, charged_to, cpu_minutes, lean_run, part_minutes


def main():
    env = bench_environment("model")
    folder = Path(env["dir"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    lean = lean_run()

    # Fit the blocks at this corner
    with charged_to("fit"):
        fit = characterise(env, folder / "blocks", read_steps=READ_STEPS, held=True)
    print(f"model: block fit took {part_minutes().get('fit', 0.0):.2f} CPU min", flush=True)
    middle = env["vdd"] / 2
    print(f"model: fitted at {fit.corner}: pole {fit.pole_hz / 1e6:.2f} MHz, units {fit.iunit_up * 1e9:.2f} nA up "
          f"and {fit.iunit_dn * 1e9:.2f} nA down, hold leakage {fit.hold_leak * 1e9:.3f} nA, "
          f"detector reset {fit.pfd_reset * 1e12:.1f} ps, divider delay {fit.divider_delay * 1e12:.1f} ps",
          flush=True)
    figures["pole_mhz"] = fit.pole_hz / 1e6
    figures["f_low_ghz"] = fit.tuning[0, 0] / 1e9
    figures["f_high_ghz"] = fit.tuning[15, -1] / 1e9
    figures["kvco_mid_per_v"] = fit.kvco(8, middle) / fit.frequency(8, middle)

    # A lean run goes from the fit straight to the band search, for the search row at other conditions
    failures = {}
    if lean:
        search(fit, folder, env, figures)
        finish(figures, failures, ["fit", "search"])
        return

    # Calibrate the fitted loop with the logic
    with charged_to("calibration"):
        calibration = calibrate(fit, folder / "calibration", failures=failures)
    print(f"model: calibration took {part_minutes().get('calibration', 0.0):.2f} CPU min", flush=True)
    for frequency, point in calibration.items():
        name = budget.end_label(frequency)
        print(f"model: calibration at {frequency / 1e6:.3f} MHz: band {point['band']}, code {point['code']}, "
              f"vctrl {point['vctrl']:.4f} V, counts {point['count_low']:.1f} and {point['count_high']:.1f}, "
              f"lock {point['cold_start_us']:.2f} us after release", flush=True)
        figures[f"band_{name}"] = point["band"]
        figures[f"code_{name}"] = point["code"]
        figures[f"vctrl_{name}_v"] = point["vctrl"]
        # The fitted curve's own vctrl for the locked frequency shows how closely the model follows it
        expected = budget.locking_voltage(fit, point["band"], frequency, env["vdd"])
        figures[f"vctrl_{name}_error_mv"] = (point["vctrl"] - expected) * 1e3
    if calibration:
        figures["cold_start_us"] = max(point["cold_start_us"] for point in calibration.values())
        figures["calibration_us"] = max(point["calibration_us"] for point in calibration.values())

    # Bandwidth and phase margin, whole only where every end calibrated
    parts = {name: value * (fit.rscale if name.startswith("r") else fit.cscale)
             for name, value in fit.extra["filter"].items()}
    if any(grid not in calibration for grid in budget.ENDS.values()):
        ends = {output: grid for output, grid in budget.ENDS.items() if grid in calibration}
        figures.update(budget.end_figures(fit, calibration, parts, ends))
    else:
        figures.update(budget.figures(fit, calibration, parts))

        # The model's divider is held slower than the fitted one; the margin that costs the linear loop
        excess = held_divider_excess(fit)
        figures["divider_held_excess_ps"] = excess * 1e12
        figures["pm_min_held_divider_deg"] = budget.delayed_margin(fit, calibration, parts, excess)

    # Fit the ring's restart to the transistor core's open run from standby
    if 2406.25e6 in calibration:
        try:
            with charged_to("restart"):
                restart = restart_fit(env, folder / "restart", fit, calibration[2406.25e6])
            figures["restart_periods"] = fit.restart
            figures["first_edge_core_ps"] = restart["core_latency"] * 1e12
            figures["exit_error_core_ps"] = restart["exit_error_core"] * 1e12
        except MeasurementError as error:
            print(f"model: restart: {error}", flush=True)
            failures["restart"] = str(error)
    else:
        failures["restart"] = "no calibration at 2406.250 MHz to fit the restart at"
    print(f"model: restart fit took {part_minutes().get('restart', 0.0):.2f} CPU min", flush=True)

    search(fit, folder, env, figures)

    # Relock at every corner, jitter at ss and the spur at tt, where their rows are judged
    runs = [("relock", relock.figures)] if "restart" not in failures else []
    if fit.corner == "ss":
        runs.append(("jitter", lambda *arguments: jitter.figures(*arguments, plot=folder / "phase_noise.png")))
    if fit.corner == "tt":
        runs.append(("spur", spur.figures))
    for name, function in runs:
        try:
            with charged_to(name):
                figures.update(function(env, folder / name, fit, calibration))
        except MeasurementError as error:
            print(f"model: {name}: {error}", flush=True)
            failures[name] = str(error)
        print(f"model: {name} took {part_minutes().get(name, 0.0):.2f} CPU min", flush=True)

    finish(figures, failures, ["fit", "calibration", "restart", "search"] + [name for name, _ in runs])


def search(fit, folder, env, figures):
    """Band search over every grid target, into figures."""
    with charged_to("search"):
        misses, searched = budget.band_search(fit, folder / "search", env["vdd"])
    for integer, fraction, frequency, band in misses:
        print(f"model: band search: {frequency / 1e6:.3f} MHz (N {integer}, F {fraction}) "
              f"lands on band {band}, which does not hold it", flush=True)
    figures["search_misses"] = len(misses)
    figures["search_targets"] = len(searched)
    trimmed = [point.code for point in searched if point.code is not None]
    if trimmed:
        figures["search_code_min"] = min(trimmed)
        figures["search_code_max"] = max(trimmed)


def finish(figures, failures, parts):
    """Print the figures and the CPU of each part, and fail where a part failed."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    # Report CPU by part, since the parts' own runs overlap in wall time
    spent = part_minutes()
    for name in parts:
        print(f"{name}_cpu_min = {spent.get(name, 0.0):.2f}")
    print(f"cpu_min = {cpu_minutes():.2f}")
    if failures:
        reasons = "; ".join(f"{f'{key / 1e6:.3f} MHz' if isinstance(key, float) else key}: {reason}"
                            for key, reason in failures.items())
        sys.exit(f"model: failed: {reasons}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"model: {error}")
