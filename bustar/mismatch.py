"""Threshold mismatch for transistor netlists."""

import re
from pathlib import Path

import numpy as np

from bustar.waves import MeasurementError

SIGMA = 0.010
BASE_SEED = 20160
INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)['\"]?\s*$", re.I)


def _include_path(line, netlist):
    match = INCLUDE.match(line)
    if not match:
        return None
    path = Path(match.group(1))
    if not path.is_absolute():
        path = netlist.parent / path
    if not path.is_file():
        raise MeasurementError(f"{netlist}: included {path} is missing")
    return path.resolve()


def included_files(netlist):
    """Files that a netlist file includes, in order, with absolute paths."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    paths = (_include_path(line, netlist) for line in netlist.read_text().splitlines())
    return [path for path in paths if path is not None]


def add_offsets(text, rng, sigma=SIGMA):
    """Append one delvtrand to every device whose name starts with N, in file order."""
    lines = text.splitlines()
    out = list(lines)
    count = 0
    for index, line in enumerate(lines):
        if line[:1] not in ("N", "n"):
            continue
        last = index
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        device = " ".join(lines[index:last + 1])
        if "delvtrand" in device.lower():
            raise MeasurementError(f"{line.split()[0]} already has a threshold offset")
        out[last] = out[last] + f" delvtrand={rng.normal(0.0, sigma):.6g}"
        count += 1
    return "\n".join(out) + "\n", count


def _subcircuits(text):
    """Each subcircuit's name and its lines, .subckt to .ends."""
    found = {}
    lines = None
    for line in text.splitlines():
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            name = line.split()[1]
            lines = found.setdefault(name, [])
        if lines is not None:
            lines.append(line)
        if lower.startswith(".ends"):
            lines = None
    return found


def own_gates(text, gates, cell):
    """Give every gate instance of a cell its own renamed copy of the gate, so that it gets offsets of its own."""
    out = []
    copies = []
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0][:1] in ("x", "X"):
            nets = [token for token in tokens[1:] if "=" not in token]
            gate = nets[-1] if nets else ""
            if gate in gates:
                copy = f"{gate}__{cell}_{tokens[0]}"
                tokens[tokens.index(gate, 1)] = copy
                line = " ".join(tokens)
                definition = list(gates[gate])
                header = definition[0].split()
                header[1] = copy
                copies += [" ".join(header)] + definition[1:]
        out.append(line)
    return "\n".join(out + copies) + "\n"


def write_seed_netlist(netlist, sample, folder, prefix="sdm_", sigma=SIGMA, base_seed=BASE_SEED):
    """Write a netlist file for one seed with offsets on the cells named prefix*, and return its path.

    A gate that a prefix* cell instantiates is copied once for each of its instances there, and the
    copies are varied, so that the gates shared with other blocks keep their nominal devices.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rng = np.random.default_rng([base_seed, sample])
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist}: no such netlist")
    source = netlist.read_text().splitlines()
    paths = [_include_path(line, netlist) for line in source]
    gates = {}
    for path in paths:
        if path is not None and not path.stem.startswith(prefix):
            gates.update(_subcircuits(path.read_text()))
    lines = []
    varied = 0
    for line, path in zip(source, paths):
        if path is not None:
            if path.stem.startswith(prefix):
                text = own_gates(path.read_text(), gates, path.stem)
                text, count = add_offsets(text, rng, sigma)
                path = folder / f"{path.stem}.seed{sample}.sp"
                path.write_text(text)
                varied += count
            line = f".include {path}"
        lines.append(line)
    if varied == 0:
        raise MeasurementError(f"{netlist}: no transistor of a {prefix}* cell to vary")
    seed_netlist = folder / f"netlist.seed{sample}.sp"
    seed_netlist.write_text("\n".join(lines) + "\n")
    return seed_netlist
