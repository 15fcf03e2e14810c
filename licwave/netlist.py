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


# ----------------------------------------------------------------------------
# Nodesets from operating points
# ----------------------------------------------------------------------------

NODESET_HEADER = """* ============================================================================
* {name}   starting voltages for the operating points of the benches
* ============================================================================
* Written by python3 -m licwave.netlist from the operating points of the
* sign-off corners (make nodesets); do not edit.
* From ngspice's own start the HBT self-heating returns NaN on the first
* Newton step, and gmin stepping then takes most of each run. These values
* start each corner and state near its answer instead. A state with no entry
* here solves as before, and a name that a changed circuit no longer has is
* ignored with a warning.
"""

# the DUT's signal pins, which every bench names alike; supplies and control
# pins are left to the bench's own sources
PINS = ("rf_inp", "rf_inn", "rf_outp", "rf_outn", "iref", "det_out")


def circuit_nodes(volts, instance):
    """Voltages of the pins and of the nodes inside one instance, without model-internal nodes."""
    return {name: value for name, value in volts.items()
            if "#" not in name and (name in PINS or name.startswith(instance + "."))}


def nodeset_lines(volts, per_line=6):
    names = sorted(volts)
    lines = []
    for start in range(0, len(names), per_line):
        group = names[start:start + per_line]
        lines.append(".nodeset " + " ".join(f"v({name})={volts[name]:.5g}" for name in group))
    return lines


def condition(state):
    """.if condition of a bench state, a dict of parameter values."""
    return " && ".join(f"abs({name}-({value:g}))<0.01" for name, value in sorted(state.items()))


def nodeset_file(name, entries):
    """entries: (state, volts) pairs, each written under its own .if branch; the first of a state wins."""
    unique = {}
    for state, volts in entries:
        unique.setdefault(tuple(sorted(state.items())), (state, volts))
    entries = list(unique.values())
    lines = [NODESET_HEADER.format(name=name).rstrip("\n")]
    for index, (state, volts) in enumerate(entries):
        lines.append(f"{'.if' if index == 0 else '.elseif'} ({condition(state)})")
        lines += nodeset_lines(volts)
    if entries:
        lines.append(".endif")
    return "\n".join(lines) + "\n"


def deck_conditions(deck):
    """Supply, logic supply and temperature of a signoff run deck."""
    found = {}
    for line in Path(deck).read_text().splitlines():
        words = line.lower().split()
        if len(words) == 2 and words[0] == ".temp":
            found["optemp"] = float(words[1])
        elif words[:1] == [".param"]:
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key in ("vdd", "vdd_logic"):
                    found[key] = float(value)
    if set(found) != {"optemp", "vdd", "vdd_logic"}:
        raise BenchDataError(f"{deck}: no .temp, vdd or vdd_logic")
    return found


OP_CONTROL = """.control
set filetype=ascii
foreach code 0 1 2 3 4 5 6 7
  alterparam code = $code
  alterparam optemp = $temp
  reset
  op
  write op_code{$code}.raw
  destroy all
end
.endc"""


def licwave_points(folder):
    """Operating points of a licwave bench run folder at each code, solved again here."""
    import os
    import re
    import subprocess

    folder = Path(folder).resolve()
    deck = (folder / "run.sp").read_text()
    control = re.compile(r"(?ims)^\.control$.*?^\.endc$")
    if not control.search(deck):
        raise BenchDataError(f"{folder}/run.sp has no control section")
    (folder / "nodeset_op.sp").write_text(control.sub(lambda match: OP_CONTROL, deck, count=1))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.parents[2] / "spice"))
    with open(folder / "nodeset_op.log", "w") as log:
        subprocess.run(["ngspice", "-b", "nodeset_op.sp"], cwd=folder, env=environment,
                       stdout=log, stderr=subprocess.STDOUT, check=True, timeout=3600)
    state = deck_conditions(folder / "run.sp")
    return [(dict(state, code=code), circuit_nodes(read_ascii_raw(folder / f"op_code{code}.raw"), "xdut"))
            for code in range(8)]


def rf_points(folder):
    """Operating points that the dc bench wrote, at the corner and at 2.75 V and 85 C."""
    folder = Path(folder)
    state = deck_conditions(folder / "run.sp")
    points = []
    for hot in (0, 1):
        for det in (0, 1):
            for code in range(8):
                where = dict(state, code=code, det=det)
                if hot:
                    where.update(vdd=2.75, optemp=85.0)
                volts = read_ascii_raw(folder / f"op_hot{hot}_det{det}_code{code}.raw")
                points.append((where, circuit_nodes(volts, "xrf")))
    return points


def write_nodesets(out, licwave_folders, rf_folders):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    from concurrent.futures import ThreadPoolExecutor

    if licwave_folders:
        # two ngspice runs at a time
        with ThreadPoolExecutor(2) as pool:
            solved = list(pool.map(licwave_points, licwave_folders))
        entries = [point for points in solved for point in points]
        (out / "licwave.nodeset").write_text(nodeset_file("licwave.nodeset", entries))
    if rf_folders:
        entries = [point for folder in rf_folders for point in rf_points(folder)]
        (out / "licwave_rf.nodeset").write_text(nodeset_file("licwave_rf.nodeset", entries))


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="nodesets of the benches from their operating points")
    parser.add_argument("out", help="folder for licwave.nodeset and licwave_rf.nodeset")
    parser.add_argument("--licwave", nargs="+", default=[], help="run folders of a licwave bench, one a corner")
    parser.add_argument("--rf", nargs="+", default=[], help="run folders of the dc bench, one a corner")
    args = parser.parse_args(argv)
    write_nodesets(args.out, args.licwave, args.rf)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
