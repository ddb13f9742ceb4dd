"""Wire loads for leaf and assembly netlists."""

import re
import sys
from pathlib import Path

GLOBAL_NETS = {"0", "gnd", "vss", "vdd"}
WIRE_CAP = "{0.15f*wires}"


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def _instance_nets(line):
    """Return the nets of one device or subcircuit line."""
    tokens = line.split()
    name = tokens[0].lower()
    kind = name[0]
    if kind in "rclvi":
        return tokens[1:3]
    if kind in "nmeg":
        return tokens[1:5]
    if kind == "d":
        return tokens[1:3]
    if kind == "x":
        nets = []
        for token in tokens[1:]:
            if "=" in token or token.lower() == "params:":
                break
            nets.append(token)
        return nets[:-1]
    if kind == "a":
        body = re.sub(r"\[|\]", " ", " ".join(tokens[1:-1]))
        return [t for t in body.split() if not t.startswith("%")]
    raise ValueError(f"unknown device line: {line}")


def add_wire_loads(text):
    """Add a wire capacitor from every local net of each subcircuit to ground."""
    out = []
    ports = None
    local = []
    for line in _logical_lines(text):
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            ports = {p.lower() for p in stripped.split()[2:] if "=" not in p}
            local = []
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if ports is None:
                raise ValueError(".ends without .subckt")
            for net in local:
                out.append(f"cwire_{net} {net} 0 {WIRE_CAP}")
            ports = None
            out.append(line)
            continue
        if ports is not None and stripped and stripped[0] not in "*.":
            for net in _instance_nets(stripped):
                key = net.lower()
                if key not in ports and key not in GLOBAL_NETS and key not in local:
                    local.append(key)
        out.append(line)
    if ports is not None:
        raise ValueError("subcircuit without .ends")
    return "\n".join(out) + "\n"


def top_cell(text, name):
    """Keep the subcircuit called name; the gates it instantiates are cells of their own."""
    out = []
    keep = True
    found = False
    for line in _logical_lines(text):
        lower = line.strip().lower()
        if lower.startswith(".subckt"):
            keep = lower.split()[1] == name.lower()
            found = found or keep
        if keep and not lower.startswith("* expanding"):
            out.append(line)
        if lower.startswith(".ends"):
            keep = True
    if not found:
        raise ValueError(f"no subcircuit named {name}")
    return "\n".join(out) + "\n"


def symbol_parameters(symbol_text):
    """Default parameters from an xschem symbol's template, name left out."""
    match = re.search(r'template="([^"]*)"', symbol_text)
    if not match:
        return []
    return [pair for pair in match.group(1).split() if "=" in pair and not pair.startswith("name=")]


def with_parameters(text, name, parameters):
    """Give the subcircuit line its default parameters where xschem left them off."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name.lower():
            if parameters and not any("=" in token for token in tokens):
                lines[index] = " ".join(tokens + parameters)
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m bustar.netlist IN OUT")
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{source}: no subcircuit")
    name = source.stem
    symbol = Path(__file__).resolve().parents[1] / "xschem" / f"{name}.sym"
    if source.suffix == ".spice":
        text = top_cell(text, name)
        if symbol.is_file():
            text = with_parameters(text, name, symbol_parameters(symbol.read_text()))
    target.write_text(f"* {target.name}: made by bustar.netlist from {source.name}, wire loads added\n"
                      + add_wire_loads(text))


if __name__ == "__main__":
    main(sys.argv)
