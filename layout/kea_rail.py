# Layout macro top

import argparse
import sys

import gdstk

from common import LABEL, M2, M3, M4, PIN, VIA2, VIA3, Layout, snap, write
from macro_lef import LEF_LAYER, AbstractError, antenna_areas, write_lef

M2_WIDTH = 0.2
M3_WIDTH = 0.33  # a via2 cut (0.2) with the kit's 0.065 um metal3 enclosure on each side
COLUMN_PITCH = 0.6  # a via2 pad beside the next column's wire
CHANNEL_MARGIN = 2.0
BAR_WIDTH = 3.0
BAR_GAP = 1.5
NORTH_MARGIN = 3.0
PIN_DEPTH = 1.0
EDGE_GAP = 0.6  # least distance between metal3 stubs of different nets
PIN_GAP = 0.3  # metal3 spacing, kept clear round the iref pin

# receiver port -> macro net
RECEIVER = {"clk": "clk", "enable": "enable", "clk_seq": "clk_seq", "bias_en": "bias_en",
            "precharge": "precharge", "track": "track", "clk_en": "clk_en", "rx_data": "rx_data"}

# logic pin -> macro net
LOGIC = {"clk": "clk_seq"}

BUSES = {"addr": 8, "cmd": 8}
SIGNALS_NORTH = (["clk", "enable", "rst_n", "listen", "wake_ack"]
                 + [f"addr[{bit}]" for bit in reversed(range(8))]
                 + ["rx_data", "ready", "idle", "wake_cpu", "cmd_valid"]
                 + [f"cmd[{bit}]" for bit in reversed(range(8))])
DIRECTION = {name: "INPUT" for name in ["iref", "clk", "enable", "rst_n", "listen", "wake_ack"]
             + [f"addr[{bit}]" for bit in range(8)]}
SUPPLIES = {"vdd": "POWER", "vccd": "POWER", "vss": "GROUND"}


def box_of(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def gds_pins(cell):
    """Pin boxes of a cell's top: each label with the PIN shape under it."""
    pins = {}
    for label in cell.labels:
        layer = next((metal for metal, text in LABEL.items() if text == (label.layer, label.texttype)), None)
        if layer is None:
            continue
        x, y = label.origin
        for polygon in cell.get_polygons(depth=0, layer=PIN[layer][0], datatype=PIN[layer][1]):
            x0, y0, x1, y1 = box_of(polygon)
            if x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6:
                pins.setdefault(label.text, []).append((layer, (x0, y0, x1, y1)))
    return pins


def lef_pins(path):
    """Pin rectangles of a LEF macro, by pin name."""
    layers = {name: layer for layer, name in LEF_LAYER.items()}
    pins, pin, layer = {}, None, None
    for line in open(path):
        words = line.replace(";", " ").split()
        if words[:1] == ["PIN"]:
            pin = words[1]
        elif words[:1] == ["END"] and pin and words[1:2] == [pin]:
            pin = None
        elif words[:1] == ["LAYER"] and pin:
            layer = layers.get(words[1])
        elif words[:1] == ["RECT"] and pin and layer:
            x0, y0, x1, y1 = map(float, words[1:5])
            pins.setdefault(pin, []).append((layer, (x0, y0, x1, y1)))
    if not pins:
        raise AbstractError(f"{path}: no pins")
    return pins


def moved(pins, dx, dy):
    return {name: [(layer, (x0 + dx, y0 + dy, x1 + dx, y1 + dy)) for layer, (x0, y0, x1, y1) in shapes]
            for name, shapes in pins.items()}


def outermost(boxes):
    """Boxes that lie inside no other, one copy each."""
    unique = sorted(set(boxes))
    return [box for box in unique
            if not any(other != box and other[0] <= box[0] and other[1] <= box[1]
                       and other[2] >= box[2] and other[3] >= box[3] for other in unique)]


def shapes(cell):
    return sorted((p.layer, p.datatype, *map(snap, box_of(p))) for p in cell.polygons)


def merge(library, source):
    """Add a library's cells, keeping one copy of each name and refusing two that differ."""
    have = {cell.name: cell for cell in library.cells}
    for cell in source.cells:
        if cell.name not in have:
            library.add(cell)
            have[cell.name] = cell
        elif shapes(have[cell.name]) != shapes(cell):
            raise AbstractError(f"two different cells named {cell.name}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--receiver", required=True)
    parser.add_argument("--logic", required=True)
    parser.add_argument("--logic-lef", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--lef", required=True)
    args = parser.parse_args()

    # read both blocks
    library = gdstk.Library("kea_rail")
    receiver_library = gdstk.read_gds(args.receiver)
    logic_library = gdstk.read_gds(args.logic)
    receiver = next(cell for cell in receiver_library.cells if cell.name == "receiver")
    logic = next(cell for cell in logic_library.cells if cell.name == "kea_logic")
    merge(library, receiver_library)
    merge(library, logic_library)

    # name the logic's clock pin after the net it joins, apart from the macro's clk
    for label in logic.labels:
        label.text = LOGIC.get(label.text, label.text)
    top = library.new_cell("kea_rail")
    draw = Layout(top)

    # place the receiver west and the logic east, over the supply bars
    (rx0, ry0), (rx1, ry1) = receiver.bounding_box()
    logic_pins = lef_pins(args.logic_lef)
    (lx0, ly0), (lx1, ly1) = logic.bounding_box()
    base = 2 * (BAR_WIDTH + BAR_GAP)
    receiver_dx, receiver_dy = snap(-rx0), snap(base - ry0)
    top.add(gdstk.Reference(receiver, (receiver_dx, receiver_dy)))
    receiver_pins = moved(gds_pins(receiver), receiver_dx, receiver_dy)
    east = rx1 + receiver_dx

    # channel columns, one per net that crosses it
    channel_nets = []
    for port, net in RECEIVER.items():
        if net not in channel_nets:
            channel_nets.append(net)
    for pin in logic_pins:
        if pin in SUPPLIES:
            continue
        net = LOGIC.get(pin, pin)
        if net not in channel_nets:
            channel_nets.append(net)
    width = 2 * CHANNEL_MARGIN + (len(channel_nets) - 1) * COLUMN_PITCH
    logic_dx, logic_dy = snap(east + width - lx0), snap(base - ly0)
    top.add(gdstk.Reference(logic, (logic_dx, logic_dy)))
    logic_placed = moved(logic_pins, logic_dx, logic_dy)
    column = {net: snap(east + CHANNEL_MARGIN + index * COLUMN_PITCH) for index, net in enumerate(channel_nets)}
    north = snap(max(ry1 + receiver_dy, ly1 + logic_dy) + NORTH_MARGIN)
    macro_east = lx1 + logic_dx

    # stubs from each block's edge to its net's column
    stubs = []
    for port, net in RECEIVER.items():
        layer, (x0, y0, x1, y1) = receiver_pins[port][0]
        stubs.append((net, x1, column[net], (y0 + y1) / 2))
    for pin, shapes in logic_placed.items():
        if pin in SUPPLIES:
            continue
        layer, (x0, y0, x1, y1) = shapes[0]
        stubs.append((LOGIC.get(pin, pin), column[LOGIC.get(pin, pin)], x0, (y0 + y1) / 2))
    for index, (net, xa, xb, y) in enumerate(stubs):
        for other, oa, ob, oy in stubs[index + 1:]:
            if other != net and abs(oy - y) < M3_WIDTH + EDGE_GAP and min(xb, ob) > max(xa, oa):
                raise AbstractError(f"metal3 stubs of {net} and {other} meet at y {y:.2f}")

    # draw stubs, vias and columns
    reach = {}
    for net, xa, xb, y in stubs:
        draw.rect(M3, xa, y - M3_WIDTH / 2, xb, y + M3_WIDTH / 2)
        x = column[net]
        draw.rect(M3, x - M3_WIDTH / 2, y - M3_WIDTH / 2, x + M3_WIDTH / 2, y + M3_WIDTH / 2)
        draw.via2(x, y)
        draw.rect(M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        low, high = reach.get(net, (y, y))
        reach[net] = (min(low, y), max(high, y))
    for net, (low, high) in reach.items():
        if net in SIGNALS_NORTH:
            high = north
        draw.rect(M2, column[net] - M2_WIDTH / 2, low - 0.185, column[net] + M2_WIDTH / 2, high)

    # signal pins on the north edge, iref on the west
    pins = {}
    for net in SIGNALS_NORTH:
        x = column[net]
        box = (x - M2_WIDTH / 2, north - PIN_DEPTH, x + M2_WIDTH / 2, north)
        draw.label(M2, net, x, north - PIN_DEPTH / 2, *box)
        pins[net] = {"direction": DIRECTION.get(net, "OUTPUT"), "use": "SIGNAL", "shapes": [("met2", box)]}
    layer, (x0, y0, x1, y1) = receiver_pins["iref"][0]
    draw.label(M3, "iref", x0 + 0.15, (y0 + y1) / 2, x0, y0, x1, y1)
    pins["iref"] = {"direction": "INPUT", "use": "SIGNAL", "shapes": [("met3", (x0, y0, x1, y1))]}

    # supply bars under both blocks, joined to every metal4 strap
    bars = {"vss": 0.0, "vccd": BAR_WIDTH + BAR_GAP}
    for net, y in bars.items():
        draw.rect(M3, 0, y, macro_east, y + BAR_WIDTH)
    straps = {}
    for net in SUPPLIES:
        found = [box for layer, box in receiver_pins.get(net, []) + logic_placed.get(net, []) if layer == M4]
        for x0, y0, x1, y1 in outermost(found):
            bottom = bars.get(net, y0)
            draw.rect(M4, x0, bottom, x1, y1)
            if net in bars:
                draw.cuts(VIA3, 0.2, 0.2, x0 + 0.1, bottom + 0.1, x1 - 0.1, bottom + BAR_WIDTH - 0.1)
            draw.label(M4, net, (x0 + x1) / 2, (y0 + y1) / 2, x0, bottom, x1, y1)
            straps.setdefault(net, []).append(("met4", (x0, bottom, x1, y1)))
    for net, use in SUPPLIES.items():
        if net not in straps:
            raise AbstractError(f"no metal4 strap of {net}")
        pins[net] = {"direction": "INOUT", "use": use, "shapes": straps[net]}

    # antenna areas from the schematic
    areas = antenna_areas(args.schematic, "kea_rail")
    for net, entry in pins.items():
        if entry["use"] == "SIGNAL":
            entry["gate"] = areas[net]["gate"] if entry["direction"] == "INPUT" else 0.0
            entry["diff"] = areas[net]["diff"]

    # obstruct all but the pin edges; metal4 only where it is no pin
    size = (snap(macro_east), north)
    inner = (0.0, 0.0, size[0], north - PIN_DEPTH)
    _, (_, iref_y0, iref_x1, iref_y1) = pins["iref"]["shapes"][0]
    around_iref = [(0.0, 0.0, size[0], iref_y0 - PIN_GAP), (0.0, iref_y1 + PIN_GAP, *size),
                   (iref_x1 + PIN_GAP, iref_y0 - PIN_GAP, size[0], iref_y1 + PIN_GAP)]
    obstructions = {"li1": [(0.0, 0.0, *size)], "met1": [inner], "met2": [inner], "met3": around_iref}
    strap_boxes = [box for entry in straps.values() for _, box in entry]
    metal4 = []
    for polygon in top.get_polygons(layer=M4[0], datatype=M4[1]):
        box = box_of(polygon)
        if not any(box[0] >= s[0] - 1e-6 and box[2] <= s[2] + 1e-6 for s in strap_boxes):
            metal4.append(box)
    obstructions["met4"] = metal4
    write_lef(args.lef, "kea_rail", size, pins, obstructions)
    write(library, top, args.out, "kea_rail")


if __name__ == "__main__":
    try:
        main()
    except AbstractError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
