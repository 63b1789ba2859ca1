# Kit-cell SPICE netlist from a yosys netlist

import argparse
import json
import re
import sys
from pathlib import Path

POWER_PINS = {"VPWR": "vccd", "VPB": "vccd", "VGND": "vss", "VNB": "vss"}
SUPPLIES = ("vccd", "vss")
BIT_NAME = re.compile(r"^(.*)\[(\d+)\]$")


class NetlistError(Exception):
    pass


def kit_subcircuits(path):
    """Pin order of every .subckt in the kit's cell SPICE."""
    statements = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    cells = {}
    for statement in statements:
        words = statement.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def net_names(module, ports):
    """A SPICE name for each net bit: ports and source names kept, others numbered."""
    names = dict(ports)
    taken = {name.lower() for name in names.values()} | set(SUPPLIES)
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name", 0):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            label = spice_name(name if len(bits) == 1 else f"{name}[{index}]")
            if label.lower() in taken:
                raise NetlistError(f"two nets map to {label}")
            names[bit] = label
            taken.add(label.lower())
    return names


def net_name(names, bit):
    if bit not in names:
        label = f"n{bit}"
        if label.lower() in {name.lower() for name in names.values()}:
            raise NetlistError(f"net {label} is taken by a source name")
        names[bit] = label
    return names[bit]


def port_index(port, position):
    """HDL index of bit position of a yosys port, lowest bit at position 0."""
    width = len(port["bits"])
    offset = port.get("offset", 0)
    return offset + width - 1 - position if port.get("upto", 0) else offset + position


def port_bits(module):
    """Port bits in pin order: ports as declared, each bus from its lowest index up.

    A bus is either one multi-bit port or, after splitnets -ports, one port a
    bit named NAME[INDEX]. Either way bit INDEX of bus NAME becomes the pin
    NAME_INDEX, placed where the bus is first declared.
    """
    buses = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for position, bit in enumerate(bits):
            if len(bits) > 1:
                bus, index = name, port_index(port, position)
            else:
                match = BIT_NAME.match(name)
                bus, index = (match.group(1), int(match.group(2))) if match else (name, None)
            buses.setdefault(bus, []).append((index, bit, port["direction"]))

    ports = {}
    order = []
    for bus, members in buses.items():
        indices = [index for index, _, _ in members]
        if None in indices and len(members) > 1:
            raise NetlistError(f"port {bus} is both a scalar and a bus")
        if len(set(indices)) != len(indices):
            raise NetlistError(f"bus {bus} repeats a bit")
        for index, bit, direction in sorted(members, key=lambda member: member[0] or 0):
            label = spice_name(bus if index is None else f"{bus}[{index}]")
            if isinstance(bit, str):
                raise NetlistError(f"port {label} is tied to the constant '{bit}'")
            if bit in ports:
                raise NetlistError(f"ports {ports[bit]} and {label} are one net")
            if label in SUPPLIES:
                raise NetlistError(f"port {label} has the name of a supply")
            if label.lower() in {name.lower() for name, _ in order}:
                raise NetlistError(f"two ports map to {label}")
            ports[bit] = label
            order.append((label, direction))
    return ports, order


def cell_lines(module, library, kit, names):
    lines = []
    used = set()
    driven = set()
    counts = {}
    for instance, cell in sorted(module["cells"].items(), key=lambda item: (item[1]["type"], item[0])):
        kind = cell["type"]
        if kind not in kit:
            raise NetlistError(f"cell {instance} is {kind}, which has no .subckt in the kit's SPICE")
        if kind not in library:
            raise NetlistError(f"cell {instance} ({kind}) has no Liberty view in the netlist; read it before write_json")
        directions = {pin: port["direction"] for pin, port in library[kind]["ports"].items()}
        connections = cell["connections"]
        unknown = set(connections) - set(kit[kind])
        if unknown:
            raise NetlistError(f"cell {instance} ({kind}) has pins {', '.join(sorted(unknown))} that the kit's SPICE lacks")
        short = kind.split("__")[-1]
        counts[short] = counts.get(short, 0) + 1
        label = f"x{short}_{counts[short]}"

        # connect pins in the kit's order
        nodes = []
        for pin in kit[kind]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in directions:
                raise NetlistError(f"pin {pin} of {kind} is in the kit's SPICE but not in its Liberty view")
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"pin {instance}.{pin} is {len(bits)} bits wide")
            if not bits:
                if directions[pin] != "output":
                    raise NetlistError(f"input pin {instance}.{pin} of {kind} is not connected")
                nodes.append(f"{label}_{pin.lower()}_open")
                continue
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {instance}.{pin} is tied to the constant '{bit}'; map it to a tie cell")
            nodes.append(net_name(names, bit))
            used.add(bit)
            if directions[pin] == "output":
                if bit in driven:
                    raise NetlistError(f"net {names[bit]} has two drivers")
                driven.add(bit)
        lines.append(f"{label} {' '.join(nodes)} {kind}")
    return lines, used, driven


def netlist(module, library, kit, subcircuit):
    ports, order = port_bits(module)
    names = net_names(module, ports)
    lines, used, driven = cell_lines(module, library, kit, names)

    # every port reaches a cell, and every output has a driver
    for bit, label in ports.items():
        if bit not in used:
            raise NetlistError(f"port {label} reaches no cell")
    for label, direction in order:
        bit = next(bit for bit, name in ports.items() if name == label)
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output {label} has no driver")
        if direction == "input" and bit in driven:
            raise NetlistError(f"input {label} is driven by a cell")

    header = " ".join([label for label, _ in order] + list(SUPPLIES))
    return "\n".join([f".subckt {subcircuit} {header}"] + lines + [".ends", ""])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json", help="yosys write_json netlist")
    parser.add_argument("kit", help="the kit's cell SPICE")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="name of the subcircuit written")
    args = parser.parse_args()

    try:
        design = json.loads(Path(args.json).read_text())
        modules = design.get("modules", {})
        library = {name: module for name, module in modules.items()
                   if module.get("attributes", {}).get("blackbox")}
        designs = [name for name in modules if name not in library]
        if designs != [args.top]:
            raise NetlistError(f"{args.json} must hold {args.top} alone and flat, it holds {', '.join(designs) or 'nothing'}")
        kit = kit_subcircuits(args.kit)
        body = netlist(modules[args.top], library, kit, args.name)
    except (NetlistError, OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    cells = sum(1 for line in body.splitlines() if line.startswith("x"))
    text = (f"* {args.name}: {args.top} as kit cells\n"
            f"* Generated by tools/cells_netlist.py from {args.json}; do not edit.\n"
            f"* Pins are the ports as declared, each bus from its lowest bit up as NAME_INDEX, then vccd and vss.\n" + body)
    Path(args.output).write_text(text)
    print(f"cells_netlist: {cells} cells -> {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
