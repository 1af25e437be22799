"""Write a Yosys JSON netlist of standard cells as one SPICE subcircuit.

Ports are the supply and ground, then the module's ports as declared, each bus
from its highest bit down as NAME_BIT.
"""

import argparse
import json
import re
import sys

SUPPLY_PINS = ("VPWR", "VPB")
GROUND_PINS = ("VGND", "VNB")


class NetlistError(Exception):
    """A netlist or a cell library that can't give a complete subcircuit."""


def read_kit_pins(path):
    """{cell name: [pins in order]} from the .subckt lines of a SPICE library."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library {path}: {error}") from error

    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"{path} defines no .subckt")
    return pins


def read_module(path, top):
    """The top module of a Yosys JSON netlist."""
    try:
        with open(path) as handle:
            design = json.load(handle)
    except (OSError, ValueError) as error:
        raise NetlistError(f"cannot read the Yosys netlist {path}: {error}") from error
    try:
        module = design["modules"][top]
        module["ports"], module["cells"], module["netnames"]
    except (KeyError, TypeError) as error:
        raise NetlistError(f"{path} has no complete module {top} ({error})") from error
    return module


def spice_name(name):
    return re.sub(r"\W", "_", name.lstrip("\\")).strip("_").lower()


def bit_names(bits, name, offset=0):
    if len(bits) == 1:
        return {bits[0]: spice_name(name)}
    return {bit: f"{spice_name(name)}_{offset + index}" for index, bit in enumerate(bits)}


def net_names(module, supply, ground):
    """{bit: net name}: ports first, then the named wires, then n<bit> for the rest."""
    names = {}
    taken = {supply, ground}
    for port, entry in module["ports"].items():
        for bit, name in bit_names(entry["bits"], port, entry.get("offset", 0)).items():
            if name in taken:
                raise NetlistError(f"port net {name} is used twice")
            names[bit] = name
            taken.add(name)
    for wire, entry in module["netnames"].items():
        if entry.get("hide_name"):
            continue
        for bit, name in bit_names(entry["bits"], wire, entry.get("offset", 0)).items():
            if isinstance(bit, int) and bit not in names and name not in taken:
                names[bit] = name
                taken.add(name)
    return names


def port_list(module, supply, ground):
    ports = [supply, ground]
    for port, entry in module["ports"].items():
        if entry.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {port} is {entry.get('direction')}; only inputs and outputs are written")
        names = bit_names(entry["bits"], port, entry.get("offset", 0))
        ports += [names[bit] for bit in reversed(entry["bits"])]
    return ports


def instance_lines(module, kit_pins, supply, ground):
    names = net_names(module, supply, ground)
    lines = []
    for index, (cell, entry) in enumerate(module["cells"].items(), start=1):
        kind = entry.get("type", "")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell} is a {kind}, which the cell library does not define")
        connections = entry.get("connections", {})
        extra = sorted(set(connections) - set(kit_pins[kind]))
        if extra:
            raise NetlistError(f"cell {cell} ({kind}) connects {', '.join(extra)}, which the library's {kind} lacks")

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(supply)
            elif pin in GROUND_PINS:
                nodes.append(ground)
            elif pin not in connections:
                raise NetlistError(f"pin {pin} of cell {cell} ({kind}) is not connected")
            else:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"pin {pin} of cell {cell} has {len(bits)} bits")
                if not isinstance(bits[0], int):
                    raise NetlistError(f"pin {pin} of cell {cell} is tied to the constant {bits[0]}; map constants to tie cells")
                nodes.append(names.get(bits[0], f"n{bits[0]}"))
        lines.append(" ".join([f"x{index}", *nodes, kind]))
    if not lines:
        raise NetlistError("the module has no cells")
    return lines


def subcircuit(module, top, kit_pins, supply="vccd", ground="vss", source=""):
    ports = port_list(module, supply, ground)
    body = instance_lines(module, kit_pins, supply, ground)
    used = {node for line in body for node in line.split()[1:-1]}
    floating = [port for port in ports[2:] if port not in used]
    if floating:
        raise NetlistError(f"ports {', '.join(floating)} reach no cell")
    return "\n".join([f"* {top}, generated by tools/yosys_spice.py from {source or 'a Yosys netlist'}",
                      f".subckt {top} {' '.join(ports)}", *body, f".ends {top}"]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("library", help="the kit's SPICE of the cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--supply", default="vccd")
    parser.add_argument("--ground", default="vss")
    args = parser.parse_args(argv)

    try:
        text = subcircuit(read_module(args.netlist, args.top), args.top, read_kit_pins(args.library),
                          args.supply, args.ground, args.netlist)
    except NetlistError as error:
        print(f"yosys_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
