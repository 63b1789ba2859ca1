# Routed logic top as a kit-cell SPICE subcircuit

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from cells_netlist import POWER_PINS, SUPPLIES, NetlistError, kit_subcircuits  # noqa: E402

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|\S")
RANGE = re.compile(r"^(.+)\[(\d+):(\d+)\]$")
DECLARATIONS = ("input", "output", "inout", "wire")


def statements(text):
    """Token lists of the Verilog text, one a statement, comments removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    current = []
    for token in TOKEN.findall(text):
        if token == ";":
            yield current
            current = []
        elif token == "endmodule":
            if current:
                raise NetlistError(f"statement not closed before endmodule: {' '.join(current)}")
            yield [token]
        else:
            current.append(token)
    if current:
        raise NetlistError(f"text after the last statement: {' '.join(current[:8])}")


def identifier(token):
    return token[1:] if token.startswith("\\") else token


def expect(tokens, position, value):
    if position >= len(tokens) or tokens[position] != value:
        found = tokens[position] if position < len(tokens) else "the end"
        raise NetlistError(f"expected '{value}', found '{found}' in: {' '.join(tokens[:6])} ...")
    return position + 1


def bus_range(tokens, position):
    """Bit indices of an optional [MSB:LSB], most significant first."""
    if position < len(tokens) and tokens[position] == "[":
        msb, lsb = int(tokens[position + 1]), int(tokens[position + 3])
        position = expect(tokens, position + 2, ":")
        position = expect(tokens, position + 1, "]")
        step = -1 if msb >= lsb else 1
        return list(range(msb, lsb + step, step)), position
    return None, position


def connection(tokens, position, buses):
    """Net bit named by .PIN(EXPRESSION), or None when the pin is left open."""
    if tokens[position] == ")":
        return None, position
    token = tokens[position]
    if "'" in token or token.isdigit():
        raise NetlistError(f"constant '{token}' on a cell pin; the flow ties constants to cells")
    if token in ("{", "}"):
        raise NetlistError("concatenations are not read")
    name = identifier(token)
    position += 1
    if tokens[position] == "[":
        index = int(tokens[position + 1])
        position = expect(tokens, position + 2, "]")
        if name not in buses or index not in buses[name]:
            raise NetlistError(f"{name}[{index}] is not a declared bus bit")
        return f"{name}[{index}]", position
    if name in buses:
        raise NetlistError(f"bus {name} used whole on a one-bit pin")
    return name, position


def read_verilog(text):
    """Ports, scalar nets and cell instances of one flat structural module."""
    module = None
    ports = {}
    buses = {}
    nets = set()
    cells = []
    ended = False
    for tokens in statements(text):
        if not tokens:
            continue
        head = tokens[0]
        if ended:
            raise NetlistError("text after endmodule")
        if head == "module":
            if module is not None:
                raise NetlistError("more than one module")
            module = identifier(tokens[1])
        elif head == "endmodule":
            ended = True
        elif module is None:
            raise NetlistError(f"statement before the module: {' '.join(tokens[:6])}")
        elif head in DECLARATIONS:
            indices, position = bus_range(tokens, 1)
            names = [identifier(token) for token in tokens[position:] if token != ","]
            for name in names:
                if name in buses or name in nets:
                    if head == "wire" and name in ports:
                        continue
                    raise NetlistError(f"{name} is declared twice")
                if indices is None:
                    nets.add(name)
                else:
                    buses[name] = indices
                if head != "wire":
                    ports[name] = (head, indices)
        elif head == "assign":
            raise NetlistError(f"assign is not read: {' '.join(tokens)}")
        else:
            kind, instance = head, identifier(tokens[1])
            position = expect(tokens, 2, "(")
            pins = {}
            while tokens[position] != ")":
                position = expect(tokens, position, ".")
                pin = tokens[position]
                position = expect(tokens, position + 1, "(")
                bit, position = connection(tokens, position, buses)
                position = expect(tokens, position, ")")
                if pin in pins:
                    raise NetlistError(f"pin {instance}.{pin} is connected twice")
                pins[pin] = bit
                if tokens[position] == ",":
                    position += 1
            if position != len(tokens) - 1:
                raise NetlistError(f"text after the pins of {instance}")
            cells.append((kind, instance, pins))
    if module is None or not ended:
        raise NetlistError("no complete module")
    for bit in (bit for _, _, pins in cells for bit in pins.values()):
        if bit is not None and "[" not in bit and bit not in nets:
            raise NetlistError(f"net {bit} is not declared")
    return module, ports, cells


def port_order(spec, ports):
    """Port bits in the order asked for, checked against the module's ports."""
    order = []
    for word in spec.split():
        match = RANGE.match(word)
        if match:
            name, msb, lsb = match.group(1), int(match.group(2)), int(match.group(3))
            step = -1 if msb >= lsb else 1
            order += [(name, f"{name}[{index}]") for index in range(msb, lsb + step, step)]
        else:
            order.append((word, word))
    declared = set()
    for name, (direction, indices) in ports.items():
        if name in SUPPLIES:
            if direction != "inout" or indices is not None:
                raise NetlistError(f"supply port {name} must be a one-bit inout")
            continue
        declared |= {name} if indices is None else {f"{name}[{index}]" for index in indices}
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise NetlistError(f"no supply port {', '.join(missing)}; write the netlist with its supplies")
    asked = [bit for _, bit in order]
    if len(set(asked)) != len(asked):
        raise NetlistError("the port order repeats a bit")
    if set(asked) != declared:
        missing = sorted(declared - set(asked))
        extra = sorted(set(asked) - declared)
        raise NetlistError(f"port order differs from the module: missing {missing}, unknown {extra}")
    return [(bit, ports[name][0]) for name, bit in order]


def empty_subcircuits(path):
    """Kit cells whose .subckt holds no device, such as fillers and taps."""
    empty = set()
    name = None
    devices = 0
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0] == "+":
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name, devices = words[1], 0
        elif keyword == ".ends":
            if name is not None and devices == 0:
                empty.add(name)
            name = None
        elif name is not None and not keyword.startswith("."):
            devices += 1
    return empty


def lef_directions(path):
    """Signal pin directions of every macro in a cell LEF."""
    directions = {}
    macro = pin = None
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "MACRO":
            macro = words[1]
            directions[macro] = {}
        elif words[0] == "PIN" and macro:
            pin = words[1]
        elif words[0] == "DIRECTION" and macro and pin:
            directions[macro][pin] = words[1].lower()
        elif words[0] == "END" and len(words) > 1:
            if words[1] == pin:
                pin = None
            elif words[1] == macro:
                macro = None
    if not directions:
        raise NetlistError(f"{path}: no MACRO found")
    return directions


def spice_net(bit, ports):
    """Port names stay as they are; other nets lose characters SPICE splits on."""
    return bit if bit in ports else re.sub(r"[^A-Za-z0-9_\[\]]", "_", bit)


def netlist(module, ports, cells, order, kit, directions, empty, name):
    port_bits = {bit for bit, _ in order}
    names = {}
    for bit in port_bits:
        names[bit] = bit
    lines = []
    left_out = {}
    instances = set()
    used = set()
    drivers = {}
    for kind, instance, pins in cells:
        if kind not in kit:
            raise NetlistError(f"cell {instance} is {kind}, which has no .subckt in the kit's SPICE")
        if kind not in directions:
            raise NetlistError(f"cell {instance} is {kind}, which has no LEF macro")
        unknown = set(pins) - set(kit[kind])
        if unknown:
            raise NetlistError(f"cell {instance} ({kind}) has pins {', '.join(sorted(unknown))} that the kit's SPICE lacks")
        label = "x" + re.sub(r"[^A-Za-z0-9_]", "_", instance)
        if label.lower() in instances:
            raise NetlistError(f"two instances map to {label}")
        instances.add(label.lower())

        # connect pins in the kit's order
        nodes = []
        for pin in kit[kind]:
            if pin in POWER_PINS:
                if pins.get(pin) != POWER_PINS[pin]:
                    raise NetlistError(f"supply pin {instance}.{pin} is on {pins.get(pin) or 'nothing'}, "
                                       f"not {POWER_PINS[pin]}")
                nodes.append(POWER_PINS[pin])
                continue
            direction = directions[kind].get(pin)
            if direction is None:
                raise NetlistError(f"pin {pin} of {kind} is in the kit's SPICE but not in its LEF")
            bit = pins.get(pin)
            if bit is None:
                if direction != "output":
                    raise NetlistError(f"input pin {instance}.{pin} of {kind} is not connected")
                nodes.append(f"{label}_{pin.lower()}_open")
                continue
            net = spice_net(bit, port_bits)
            if names.setdefault(net, bit) != bit:
                raise NetlistError(f"nets {names[net]} and {bit} both map to {net}")
            if net in SUPPLIES:
                raise NetlistError(f"net {bit} has the name of a supply")
            nodes.append(net)
            used.add(bit)
            if direction == "output":
                if bit in drivers:
                    raise NetlistError(f"net {bit} has two drivers, {drivers[bit]} and {instance}")
                drivers[bit] = instance
        # leave out cells with no device, which LVS cannot see
        if kind in empty:
            left_out[kind] = left_out.get(kind, 0) + 1
            continue
        lines.append(f"{label} {' '.join(nodes)} {kind}")

    # every port reaches a cell, and every output has a driver
    for bit, direction in order:
        if bit not in used:
            raise NetlistError(f"port {bit} reaches no cell")
        if direction == "output" and bit not in drivers:
            raise NetlistError(f"output {bit} has no driver")
        if direction == "input" and bit in drivers:
            raise NetlistError(f"input {bit} is driven by {drivers[bit]}")

    header = [bit for bit, _ in order] + list(SUPPLIES)
    rows = [" ".join(header[start:start + 10]) for start in range(0, len(header), 10)]
    text = "\n".join([f".subckt {name} {rows[0]}"] + [f"+ {row}" for row in rows[1:]] + lines + [".ends", ""])
    return text, len(lines), left_out


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", help="the flow's routed netlist")
    parser.add_argument("kit", help="the kit's cell SPICE")
    parser.add_argument("lef", help="the kit's cell LEF, for pin directions")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="port bits in order, a bus as NAME[MSB:LSB]")
    parser.add_argument("--name", help="name of the subcircuit written (default: the module's)")
    args = parser.parse_args()

    try:
        print(f"macro_netlist: reading {args.verilog}", file=sys.stderr)
        module, ports, cells = read_verilog(Path(args.verilog).read_text())
        order = port_order(args.ports, ports)
        kit = kit_subcircuits(args.kit)
        empty = empty_subcircuits(args.kit)
        directions = lef_directions(args.lef)
        name = args.name or module
        body, written, left_out = netlist(module, ports, cells, order, kit, directions, empty, name)
    except IndexError:
        print(f"error: {args.verilog}: a statement ends early", file=sys.stderr)
        return 1
    except (NetlistError, OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    skipped = ", ".join(f"{count} {kind.split('__')[-1]}" for kind, count in sorted(left_out.items()))
    text = (f"* {name}: the routed {module} as kit cells\n"
            f"* Generated by tools/macro_netlist.py from {args.verilog}; do not edit.\n"
            f"* Cells with no device are left out: {skipped or 'none'}.\n" + body)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"macro_netlist: {written} cells, {len(order)} signal ports, left out {skipped or 'none'} "
          f"-> {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
