#!/usr/bin/env python3
"""Reset test of the control logic in Icarus Verilog."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bustar.waves import MeasurementError

CHECKS = 16


def unknown_outputs(log):
    """Output bits reported unknown in a testbench log; the log must show every check."""
    done = re.findall(r"^checks (\d+)$", log, re.M)
    if not done:
        raise MeasurementError("the testbench did not finish")
    if int(done[-1]) != CHECKS:
        raise MeasurementError(f"{done[-1]} checks ran, {CHECKS} expected")
    unknown = set()
    for line in log.splitlines():
        if line.startswith("unknown "):
            fields = line.split()
            if len(fields) != 3:
                raise MeasurementError(f"line not understood: {line!r}")
            unknown.add(fields[1])
    return sorted(unknown)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/bustar_reset")) / "reset"
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("reset: no RTL under rtl/")

    # Compile and run
    print(f"reset: compiling {len(sources)} RTL files with iverilog -g2012", flush=True)
    image = folder / "logic_reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "logic_reset_tb",
                               str(ROOT / "benches/logic_reset_tb.sv"), *sources],
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout)
    if compiled.returncode != 0 or not image.is_file():
        print(compiled.stdout)
        sys.exit(f"reset: iverilog failed with exit code {compiled.returncode}")
    print("reset: running the testbench", flush=True)
    ran = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                         text=True, timeout=300)
    (folder / "vvp.log").write_text(ran.stdout)
    if ran.returncode != 0:
        print(ran.stdout)
        sys.exit(f"reset: vvp failed with exit code {ran.returncode}")

    try:
        unknown = unknown_outputs(ran.stdout)
    except MeasurementError as error:
        sys.exit(f"reset: {error}")
    for name in unknown:
        print(f"reset: {name} unknown after reset")
    print(f"unknown_outputs = {len(unknown)}")


if __name__ == "__main__":
    main()
