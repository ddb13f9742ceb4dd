#!/usr/bin/env python3
"""Control logic through the stock OpenROAD flow on asap7."""

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bustar.waves import MeasurementError

DESIGN = "asap7/bustar_ctrl/base"
CORNERS = ("slow", "fast")
THREADS = 1
TIME_UNITS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_report(path, empty_ok=False):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing report {path}")
    text = path.read_text()
    if not text.strip() and not empty_ok:
        raise MeasurementError(f"empty report {path}")
    return text


def route_violations(drc_report, route_log):
    """Violations left by the detailed router, whose report and log must agree."""
    log = read_report(route_log)
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise MeasurementError(f"no violation count in {route_log}")
    if "Complete detail routing" not in log:
        raise MeasurementError(f"detailed routing did not complete in {route_log}")

    # Read the type, sources and box of each entry. A clean route leaves the report empty.
    text = read_report(drc_report, empty_ok=True)
    boxes = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            boxes.append(0)
        elif boxes and re.fullmatch(rf"bbox = \( ({NUMBER}), ({NUMBER}) \) - \( ({NUMBER}), ({NUMBER}) \) "
                                    r"on Layer \S+", stripped):
            boxes[-1] += 1
        elif not (boxes and re.match(r"(srcs|comment):", stripped)):
            raise MeasurementError(f"line not understood in {drc_report}: {line!r}")
    if any(count != 1 for count in boxes):
        raise MeasurementError(f"a violation without exactly one box in {drc_report}")
    entries = len(boxes)
    if entries != int(counts[-1]):
        raise MeasurementError(f"{drc_report} lists {entries} violations, the router's log "
                               f"ends with {counts[-1]}")
    return entries


def worst_slacks(timing_report):
    """Worst setup and hold slack in ns over the slow and fast corners."""
    text = read_report(timing_report)
    unit = re.search(r"^\s*time 1(fs|ps|ns)\s*$", text, re.M)
    if not unit:
        raise MeasurementError(f"no time unit in {timing_report}")
    scale = TIME_UNITS[unit.group(1)]

    slacks = {}
    corner = None
    for line in text.splitlines():
        stripped = line.strip()
        heading = re.fullmatch(r"corner (\w+)", stripped)
        if heading:
            corner = heading.group(1)
            continue
        found = re.fullmatch(rf"worst slack (max|min) ({NUMBER})", stripped)
        if found:
            if corner is None:
                raise MeasurementError(f"slack before any corner in {timing_report}")
            key = (corner, found.group(1))
            if key in slacks:
                raise MeasurementError(f"two {found.group(1)} slacks at {corner} in {timing_report}")
            slacks[key] = float(found.group(2)) * scale
        elif stripped.startswith("worst slack"):
            raise MeasurementError(f"line not understood in {timing_report}: {line!r}")

    for corner in CORNERS:
        for check in ("max", "min"):
            if (corner, check) not in slacks:
                raise MeasurementError(f"no {check} slack at {corner} in {timing_report}")
    setup = min(slacks[(corner, "max")] for corner in CORNERS)
    hold = min(slacks[(corner, "min")] for corner in CORNERS)
    return setup, hold


def total_power_mw(power_report):
    """Total power in mW from the Total row of report_power."""
    text = read_report(power_report)
    if "(Watts)" not in text:
        raise MeasurementError(f"no power unit in {power_report}")
    rows = [line for line in text.splitlines() if line.strip().startswith("Total")]
    if len(rows) != 1:
        raise MeasurementError(f"expected one Total row in {power_report}, found {len(rows)}")
    fields = rows[0].split()
    if len(fields) != 6 or not all(re.fullmatch(NUMBER, field) for field in fields[1:5]):
        raise MeasurementError(f"Total row not understood in {power_report}: {rows[0]!r}")
    internal, switching, leakage, total = (float(field) for field in fields[1:5])
    if abs(internal + switching + leakage - total) > 0.01 * abs(total) + 1e-12:
        raise MeasurementError(f"power parts do not add up to the total in {power_report}")
    return total * 1e3


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "/tmp/bustar_flow")) / "flow"
    if work.exists():
        subprocess.run(["rm", "-rf", str(work)], check=True)
    if not os.environ.get("FLOW_HOME"):
        sys.exit("flow: FLOW_HOME is not set")

    # Run the flow
    start = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    # Run every tool on one thread, so that the routed block does not hang on how many cores stand idle
    print(f"flow: {THREADS} thread", flush=True)
    ran = subprocess.run(["sh", str(ROOT / "flow/run.sh"), str(work)], timeout=3600,
                         env=os.environ | {"FLOW_THREADS": str(THREADS)})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_min = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    wall_min = (time.time() - start) / 60
    if ran.returncode != 0:
        sys.exit(f"flow: flow/run.sh failed with exit code {ran.returncode}")

    # Read the reports
    try:
        violations = route_violations(work / "reports" / DESIGN / "5_route_drc.rpt",
                                      work / "logs" / DESIGN / "5_2_route.log")
        setup, hold = worst_slacks(work / "timing.rpt")
        power = total_power_mw(work / "power.rpt")
    except MeasurementError as error:
        sys.exit(f"flow: {error}")

    print("flow: slack is the worst of the slow and fast corners with a 5 % derate")
    print("flow: power is at the typical library (TT, 0.70 V, 25 C) with both clocks at 250 MHz "
          "and the default switching activity")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_mw = {power:.4f}")
    print(f"wall_min = {wall_min:.2f}")
    print(f"cpu_min = {cpu_min:.2f}")


if __name__ == "__main__":
    main()
