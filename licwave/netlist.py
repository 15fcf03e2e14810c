# ============================================================================
# netlist.py   HBT terminals of a flattened SPICE netlist
# ============================================================================

import re
from pathlib import Path

from .spdata import BenchDataError

HBT_MODELS = {"npn13g2"}
GROUND = {"0", "gnd"}


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def _tokens(line):
    words = line.split()
    return [word for word in words if "=" not in word]


def read_subcircuits(paths):
    """Top-level X lines and subcircuit bodies of the given files."""
    top, subckts, current = [], {}, None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise BenchDataError(f"missing netlist {path}")
        for line in _logical_lines(path.read_text()):
            lower = line.lower()
            if lower.startswith(".subckt"):
                words = _tokens(line)
                current = words[1].lower()
                subckts[current] = {"ports": [w.lower() for w in words[2:]], "body": []}
            elif lower.startswith(".ends"):
                current = None
            elif lower.startswith("x"):
                (subckts[current]["body"] if current else top).append(line)
    return top, subckts


def hbt_terminals(paths):
    """Each npn13G2 instance as (path, collector, base, emitter) node names."""
    top, subckts = read_subcircuits(paths)
    found = []

    def expand(lines, prefix, mapping):
        for line in lines:
            words = _tokens(line)
            name, nodes, model = words[0].lower(), [w.lower() for w in words[1:-1]], words[-1].lower()
            path = prefix + name
            local = [mapping.get(node, node if node in GROUND else prefix + node) for node in nodes]
            if model in HBT_MODELS:
                if len(local) < 3:
                    raise BenchDataError(f"HBT {path} has fewer than three nodes")
                found.append((path, local[0], local[1], local[2]))
            elif model in subckts:
                ports = subckts[model]["ports"]
                if len(ports) != len(local):
                    raise BenchDataError(f"{path}: {len(local)} nodes for {len(ports)} ports of {model}")
                expand(subckts[model]["body"], path + ".", dict(zip(ports, local)))

    expand(top, "", {})
    return found


def read_ascii_raw(path):
    """Node voltages of a one-point ngspice ascii rawfile, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"missing operating point {path}")
    text = path.read_text().splitlines()
    try:
        count = int(next(l for l in text if l.startswith("No. Variables:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [text[start + k].split()[1].lower() for k in range(count)]
        values_at = text.index("Values:") + 1
        numbers = " ".join(text[values_at:]).split()
        values = [float(word) for word in numbers[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchDataError(f"{path}: not a one-point ascii rawfile ({error})")
    if len(values) != count:
        raise BenchDataError(f"{path}: {len(values)} values for {count} variables")
    volts = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            volts[match.group(1)] = value
    return volts


def voltage(volts, node):
    if node in GROUND:
        return 0.0
    if node not in volts:
        raise BenchDataError(f"no voltage for node {node}")
    return volts[node]
