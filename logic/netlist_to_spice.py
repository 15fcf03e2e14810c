#!/usr/bin/env python3
# ============================================================================
# netlist_to_spice.py   Yosys JSON netlist to a SPICE subcircuit
# ============================================================================
"""Write the mapped licwave_tar as one .subckt of sg13g2 cell instances.

Yosys write_spice orders cell pins as the blackbox module does and drops the
supply pins, so pins are mapped here by name against the kit's .subckt lines,
and VDD and VSS of every cell are tied to the block's own supply ports.
"""

import argparse
import json
import os
import re
import sys

TOP = "licwave_tar"
PORTS = ["sclk", "sdata", "sload", "rst_n",
         "code_in0", "code_in1", "code_in2",
         "seg0", "seg1", "seg2", "seg3", "seg4", "seg5", "seg6",
         "det_en", "vdd_logic", "vss"]
SUPPLIES = {"VDD": "vdd_logic", "VSS": "vss"}
KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def spice_name(name):
    """seg[3] -> seg3, shadow[0] -> shadow_0 for internal nets"""
    flat = re.sub(r"\[(\d+)\]$", r"\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", flat)


def read_kit_pins(path):
    pins = {}
    with open(path) as kit:
        for line in kit:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    return pins


def net_names(module):
    names = {}

    # ports first, so a port bit always keeps the port's name
    for port, data in module["ports"].items():
        for bit in data["bits"]:
            if not isinstance(bit, int):
                sys.exit(f"port {port} is tied to constant {bit}")
            if bit in names:
                sys.exit(f"ports {names[bit]} and {port} share one net")
            names[bit] = spice_name(port)

    # then public internal nets, then numbered ones
    for net, data in sorted(module["netnames"].items()):
        if data.get("hide_name"):
            continue
        if len(data["bits"]) == 1:
            names.setdefault(data["bits"][0], spice_name(net))
        else:
            for index, bit in enumerate(data["bits"]):
                names.setdefault(bit, f"{spice_name(net)}_{index}")
    return names


def convert(json_path, kit_path, out_path):
    with open(json_path) as handle:
        module = json.load(handle)["modules"][TOP]
    kit = read_kit_pins(kit_path)
    names = net_names(module)

    have = sorted(spice_name(p) for p in module["ports"]) + list(SUPPLIES.values())
    if sorted(have) != sorted(PORTS):
        sys.exit(f"module ports {sorted(have)} differ from {sorted(PORTS)}")

    lines = [f"* {TOP}  sg13g2 cell netlist written by logic/netlist_to_spice.py",
             f".subckt {TOP} {' '.join(PORTS)}"]
    for number, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            sys.exit(f"cell {kind} is not in {kit_path}")
        nodes = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None:
                sys.exit(f"pin {pin} of {kind} is not connected")
            bit = bits[0]
            if not isinstance(bit, int):
                sys.exit(f"pin {pin} of {kind} is tied to constant {bit}")
            nodes.append(names.get(bit, f"n{bit}"))
        extra = set(cell["connections"]) - set(kit[kind])
        if extra:
            sys.exit(f"pins {sorted(extra)} of {kind} are not in the kit's subcircuit")
        lines.append(f"xu{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {TOP}")

    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("json", help="netlist from yosys write_json")
    parser.add_argument("spice", help="subcircuit file to write")
    parser.add_argument("--kit", help="the kit's cell netlist (default: under $PDK_ROOT)")
    args = parser.parse_args()
    if args.kit is None:
        if not os.environ.get("PDK_ROOT"):
            sys.exit("PDK_ROOT is not set, so the kit's cell netlist cannot be found")
        args.kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
    convert(args.json, args.kit, args.spice)


if __name__ == "__main__":
    main()
