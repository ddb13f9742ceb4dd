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


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m bustar.netlist IN OUT")
    source, target = Path(argv[1]), Path(argv[2])
    text = source.read_text()
    if ".subckt" not in text.lower():
        sys.exit(f"{source}: no subcircuit")
    target.write_text(f"* {target.name}: made by bustar.netlist from {source.name}, wire loads added\n"
                      + add_wire_loads(text))


if __name__ == "__main__":
    main(sys.argv)
