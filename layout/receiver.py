# Layout receiver

import argparse
import math
import os
import pathlib

import gdstk

from common import LABEL, M1, M2, M3, M4, MCON, VIA1, VIA2, VIA3, Layout, snap, write

KIT = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
PREFIX = "sky130_fd_sc_hd__"

TRACK = 0.3
WIDE = 0.4
BAR = 1.0
STRAP = 2.5

# gaps round the leaves
CHANNEL = 4.0          # tracker top to the core's pin edge
RISER_GAP = 2.6        # tracker's west edge to the ls_out riser
CAP_CLEAR = 1.5        # level shifter's capacitor to the ls_out riser
MIRROR_DROP = 5.6      # level shifter's bottom to the bias mirror's top
MIRROR_GAP = 1.0       # bias mirror to the level shifter's vss bar
COLUMN_GAP = 1.2       # vbn column outside the leaves
ROW_GAP = 1.0          # tracker's east edge to the kit row

# The kit row stands east of the tracker, ground rail 1.42 um above the
# tracker's track pin, so the rail's extension onto the vss bar passes between
# the tracker's own top-end metal1 and its switch cluster.
ROW_LIFT = 1.42

# row, west to east
ROW = [
    ("xtapw", "tapvpwrvgnd_1"),
    ("xbuftrk", "buf_2"),
    ("xbufpre", "buf_2"),
    ("xbufbias", "buf_2"),
    ("xbufrx", "buf_2"),
    ("xbufclk", "buf_2"),
    ("xclkand", "and2_1"),
    ("xclkgate", "dlclkp_1"),
    ("xtape", "tapvpwrvgnd_1"),
]

# pin access points on each kit cell's local interconnect, cell frame
ACCESS = {
    ("buf_2", "A"): (0.2625, 1.17),
    ("buf_2", "X"): (1.1875, 1.87),
    ("and2_1", "A"): (0.2325, 1.40),
    ("and2_1", "B"): (1.165, 1.20),
    ("and2_1", "X"): (2.09, 1.19),
    ("dlclkp_1", "GATE"): (1.855, 1.56),
    ("dlclkp_1", "GCLK"): (6.2225, 1.87),
}

# east ports top down, each on a kit pin
PORT_PITCH = 2.0
PORT_TOP_DROP = 3.5    # kit row's ground rail to the first port track
PORTS = [
    ("clk", "xclkand", "A"),
    ("enable", "xclkand", "B"),
    ("clk_seq", "xclkand", "X"),
    ("bias_en", "xbufbias", "A"),
    ("precharge", "xbufpre", "A"),
    ("track", "xbuftrk", "A"),
    ("clk_en", "xbufclk", "A"),
    ("rx_data", "xbufrx", "X"),
]
EDGE_MARGIN = 1.1

# The logic bus runs under the tracker, below a vss shield track. bias_en
# leaves the level shifter between ls_out and the bus, so it crosses ls_out
# once, in metal1 under a vss plate in metal2, with ls_out in metal3 above.
BUS_PRECHARGE_DROP = 0.0
BUS_BIAS_DROP = 0.8
SHIELD_DROP = 2.75     # ls_out track to the shield track
CROSS_RUN = 0.74       # level shifter's pin edge to the bias_en crossing
PLATE_HALF = 0.4

# channel tracks above the tracker
CHANNEL_BIAS = 2.98
CHANNEL_RX = 1.78
CHANNEL_VBN = 1.98
CHANNEL_GATE = 5.18    # clk_en_i over the kit row, from its ground rail

VSS_LINK_DROP = 1.6    # level shifter's bottom to the vss link (metal4)


def read_leaf(library, path, name):
    """Copy a leaf's cells into the library; a cell of an existing name must be identical."""
    source = gdstk.read_gds(str(path))
    known = {cell.name: cell for cell in library.cells}
    for cell in source.cells:
        if cell.name in known:
            if signature(known[cell.name]) == signature(cell):
                for owner in source.cells:
                    for ref in owner.references:
                        if ref.cell is cell:
                            ref.cell = known[cell.name]
                continue
            cell.name = f"{name}_{cell.name}"
        library.add(cell)
        known[cell.name] = cell
    top = [cell for cell in source.top_level() if cell.name in (name, f"{name}_{name}")][0]
    return top


def signature(cell):
    shapes = sorted((p.layer, p.datatype, tuple(map(tuple, p.points.round(4).tolist()))) for p in cell.polygons)
    paths = sorted((tuple(p.layers), tuple(map(tuple, p.spine().round(4).tolist()))) for p in cell.paths)
    refs = sorted((r.cell.name, tuple(r.origin), r.rotation, r.x_reflection) for r in cell.references)
    texts = sorted((l.text, l.layer, l.texttype, tuple(l.origin)) for l in cell.labels)
    return shapes, paths, refs, texts


def pins(cell):
    """Every labelled pin rectangle of a top cell, by name."""
    found = {}
    for text in cell.labels:
        if text.texttype != 5:
            continue
        layer = (text.layer, 20)
        for shape in cell.polygons:
            if (shape.layer, shape.datatype) == (text.layer, 16) and shape.contain(text.origin):
                (x0, y0), (x1, y1) = shape.bounding_box()
                found.setdefault(text.text, []).append((layer, (x0, y0, x1, y1)))
    return found


class Placed:
    """A leaf placed by a reference, with its pins and box in the top frame."""

    def __init__(self, top, cell, origin, rotation=0.0, reflect=False):
        self.cell = cell
        self.origin = (snap(origin[0]), snap(origin[1]))
        self.rotation = rotation
        self.reflect = reflect
        top.add(gdstk.Reference(cell, self.origin, rotation=rotation, x_reflection=reflect))
        self.pins = {name: [(layer, self.box(box)) for layer, box in found] for name, found in pins(cell).items()}
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bounds = self.box((x0, y0, x1, y1))

    def point(self, x, y):
        if self.reflect:
            y = -y
        c, s = round(math.cos(self.rotation)), round(math.sin(self.rotation))
        return self.origin[0] + x * c - y * s, self.origin[1] + x * s + y * c

    def box(self, box):
        x0, y0, x1, y1 = box
        (ax, ay), (bx, by) = self.point(x0, y0), self.point(x1, y1)
        return snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by))

    def pin(self, name, layer=None):
        boxes = [box for found_layer, box in self.pins[name] if layer is None or found_layer == layer]
        return boxes[0]

    def centre(self, name, layer=None):
        x0, y0, x1, y1 = self.pin(name, layer)
        return snap((x0 + x1) / 2), snap((y0 + y1) / 2)


def frame(cell, rotation=0.0, reflect=False):
    """A leaf's box in a turned frame about its own origin."""
    probe = Placed(gdstk.Cell("probe"), cell, (0, 0), rotation, reflect)
    return probe


class Wires(Layout):
    """Straight tracks and via stacks."""

    def hwire(self, layer, x0, x1, y, width=TRACK):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vwire(self, layer, x, y0, y1, width=TRACK):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via12(self, x, y):
        self.via1(x, y)
        self.rect(M1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.rect(M2, x - 0.16, y - 0.16, x + 0.16, y + 0.16)

    def via23(self, x, y, pad2=True):
        self.via2(x, y)
        if pad2:
            self.rect(M2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via34(self, x, y):
        self.rect(VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(M3, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        self.rect(M4, x - 0.2, y - 0.2, x + 0.2, y + 0.2)

    def via3_array(self, x0, y0, x1, y1):
        self.cuts(VIA3, 0.2, 0.2, x0 + 0.1, y0 + 0.1, x1 - 0.1, y1 - 0.1)

    def kit_pin(self, x, y):
        """Contact a kit cell's local-interconnect pin and lift it to metal2."""
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        self.via12(x, y)

    def probe(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--leaves", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read the leaves and the kit cells
    library = gdstk.Library("kea_rail_receiver")
    leaves = {name: read_leaf(library, pathlib.Path(args.leaves) / f"{name}.gds", name)
              for name in ("bias_mirror", "level_shifter", "baseline_tracker", "core")}
    kit_library = gdstk.read_gds(os.path.join(os.environ["PDK_ROOT"], KIT))
    kit = {}
    for cell in kit_library.cells:
        short = cell.name.removeprefix(PREFIX)
        if short in {kind for _, kind in ROW}:
            if cell.dependencies(True):
                raise SystemExit(f"receiver: kit cell {cell.name} has subcells")
            kit[short] = cell
            library.add(cell)
    print(f"receiver: read {len(leaves)} leaves and {len(kit)} kit cells")

    top = library.new_cell("receiver")
    draw = Wires(top)

    # tracker upright at the origin
    tracker_box = frame(leaves["baseline_tracker"]).bounds
    tracker = Placed(top, leaves["baseline_tracker"], (-tracker_box[0], -tracker_box[1]))
    tx0, ty0, tx1, ty1 = tracker.bounds

    # core turned about its diagonal, pins facing down onto the channel above the tracker
    core_frame = frame(leaves["core"], math.pi / 2, True)
    riser_x = tx0 - RISER_GAP
    ls_out_core = core_frame.centre("ls_out")
    core = Placed(top, leaves["core"],
                  (riser_x - ls_out_core[0], ty1 + CHANNEL - core_frame.bounds[1]), math.pi / 2, True)
    strip_bottom = core.bounds[1]

    # level shifter west of the riser, ls_out level with the tracker's
    shifter_frame = frame(leaves["level_shifter"])
    ls_pin = shifter_frame.centre("ls_out")
    tracker_ls = tracker.centre("ls_out")
    shifter = Placed(top, leaves["level_shifter"],
                     (riser_x - CAP_CLEAR - shifter_frame.bounds[2], tracker_ls[1] - ls_pin[1]))
    vss_bar = shifter.pin("vss")
    vdd_bar = shifter.pin("vdd")

    # bias mirror below the level shifter, west of its vss bar
    mirror_frame = frame(leaves["bias_mirror"])
    mirror = Placed(top, leaves["bias_mirror"],
                    (vss_bar[0] - MIRROR_GAP - mirror_frame.bounds[2],
                     shifter.bounds[1] - MIRROR_DROP - mirror_frame.bounds[3]))
    column_x = snap(min(mirror.bounds[0], shifter.bounds[0]) - COLUMN_GAP)
    print(f"receiver: placed the leaves, core {core.bounds[2] - core.bounds[0]:.2f} um wide over the tracker")

    # kit row east of the tracker
    row_x = snap(tx1 + ROW_GAP)
    row_y = snap(tracker.centre("track")[1] + ROW_LIFT)
    cells = {}
    x = row_x
    for name, kind in ROW:
        top.add(gdstk.Reference(kit[kind], (x, row_y)))
        cells[name] = (kind, x)
        (cx0, _), (cx1, _) = kit[kind].bounding_box()
        x = snap(x + cx1 - cx0 - 0.38)
    row_end = x
    print(f"receiver: placed {len(ROW)} kit cells, {row_end - row_x:.2f} um")

    def access(name, pin):
        kind, x = cells[name]
        ax, ay = ACCESS[(kind, pin)]
        return snap(x + ax), snap(row_y + ay)

    # ls_out: level shifter to the tracker in metal3, and up the riser to the core
    ls_x, ls_y = shifter.centre("ls_out")
    ls_edge = shifter.pin("ls_out")[2]
    tracker_pin = tracker.centre("ls_out")
    core_ls = core.centre("ls_out")
    draw.via23(ls_x, ls_y, pad2=False)
    draw.via23(tracker_pin[0], tracker_pin[1], pad2=False)
    draw.hwire(M3, ls_x - 0.2, tracker_pin[0] + 0.2, ls_y, WIDE)
    draw.via23(core_ls[0], core_ls[1], pad2=False)
    draw.vwire(M3, riser_x, ls_y - 0.2, core_ls[1] + 0.2, WIDE)
    draw.probe(M3, "ls_out", riser_x, (ls_y + strip_bottom) / 2)

    # baseline: west from the tracker's pin, then up to the core, in metal2
    base_x, base_y = tracker.centre("baseline")
    core_base = core.pin("baseline")
    base_column = snap((core_base[0] + core_base[2]) / 2)
    draw.hwire(M2, base_column - TRACK / 2, base_x, base_y)
    draw.vwire(M2, base_column, base_y - TRACK / 2, core_base[3])
    draw.probe(M2, "baseline", base_column, (base_y + strip_bottom) / 2)

    # vbn: both leaves to a column outside them, and through the channel to the core
    vbn_core = core.pin("vbn")
    vbn_core_x = snap((vbn_core[0] + vbn_core[2]) / 2)
    channel_vbn = snap(strip_bottom - CHANNEL_VBN)
    column_bottom = None
    for leaf in (shifter, mirror):
        x0, y0, x1, y1 = leaf.pin("vbn")
        y = snap((y0 + y1) / 2)
        draw.hwire(M2, column_x - 0.185, x1, y)
        draw.via23(column_x, y)
        column_bottom = y if column_bottom is None else min(column_bottom, y)
    draw.vwire(M3, column_x, column_bottom - 0.2, channel_vbn + 0.2, WIDE)
    draw.hwire(M3, column_x - 0.2, vbn_core_x + 0.2, channel_vbn, WIDE)
    draw.via23(vbn_core_x, channel_vbn)
    draw.vwire(M2, vbn_core_x, channel_vbn, vbn_core[3])
    draw.probe(M3, "vbn", column_x, (column_bottom + channel_vbn) / 2)
    print("receiver: ran ls_out, baseline and vbn")

    # iref to the west edge
    iref_x0, iref_y0, iref_x1, iref_y1 = mirror.pin("iref")
    iref_y = snap((iref_y0 + iref_y1) / 2)
    west = snap(column_x - 1.5)
    draw.hwire(M2, column_x - 0.8 - 0.185, iref_x1, iref_y)
    draw.via23(column_x - 0.8, iref_y)
    draw.hwire(M3, west, column_x - 0.8 + 0.2, iref_y, WIDE)
    draw.label(M3, "iref", west + 0.3, iref_y, west, iref_y - WIDE / 2, west + 0.6, iref_y + WIDE / 2)

    # precharge_i and bias_en_i columns down the tracker's east side
    pre_x, pre_row_y = access("xbufpre", "X")
    bias_x, bias_row_y = access("xbufbias", "X")
    pre_pin = tracker.centre("precharge")
    shifter_pre = shifter.centre("precharge")
    bus_precharge = snap(shifter_pre[1] - BUS_PRECHARGE_DROP)
    bus_bias = snap(bus_precharge - BUS_BIAS_DROP)
    draw.kit_pin(pre_x, pre_row_y)
    draw.vwire(M2, pre_x, bus_precharge - TRACK / 2, pre_row_y)
    draw.hwire(M2, pre_pin[0], pre_x, pre_pin[1])
    draw.hwire(M2, shifter.pin("precharge")[0], pre_x + TRACK / 2, bus_precharge)

    # bias_en crosses ls_out once, in metal1 under a vss plate
    be_x0, be_y0, be_x1, be_y1 = shifter.pin("bias_en")
    be_y = snap((be_y0 + be_y1) / 2)
    cross_x = snap(be_x1 + CROSS_RUN)
    mirror_be = mirror.pin("bias_en")
    mirror_be_y = snap((mirror_be[1] + mirror_be[3]) / 2)
    draw.hwire(M2, be_x0, cross_x + 0.16, be_y)
    draw.via1(cross_x, be_y)
    draw.vwire(M1, cross_x, mirror_be_y - 0.16, be_y + 0.16)
    draw.via12(cross_x, bus_bias)
    draw.via12(cross_x, mirror_be_y)
    draw.hwire(M2, mirror_be[0], cross_x, mirror_be_y)
    draw.kit_pin(bias_x, bias_row_y)
    draw.vwire(M2, bias_x, bus_bias - TRACK / 2, bias_row_y)
    draw.hwire(M2, cross_x, bias_x + TRACK / 2, bus_bias)
    shield_y = snap(ls_y - SHIELD_DROP)
    plate_top = snap(be_y0 - 0.14)
    draw.rect(M2, cross_x - PLATE_HALF, shield_y - TRACK / 2, cross_x + PLATE_HALF, plate_top)

    # shield track between ls_out and the bus, onto the vss strap
    vss_strap = (snap(tracker.pin("vss")[0] - 0.5), snap(tracker.pin("vss")[2]))
    vdd_strap = (snap(tracker.pin("vdd")[0]), snap(tracker.pin("vdd")[2] + 0.5))
    shield_end = snap((vss_strap[0] + vss_strap[1]) / 2)
    draw.hwire(M2, cross_x - PLATE_HALF, shield_end + 0.2, shield_y)
    draw.via23(shield_end, shield_y)
    draw.via34(shield_end, shield_y)
    print("receiver: ran the logic bus under the tracker, bias_en shielded across ls_out")

    # core's bias_en and rx through the channel to the kit row
    rx_x, rx_row_y = access("xbufrx", "A")
    for net, x, row_pin_y, drop in (("bias_en", bias_x, bias_row_y, CHANNEL_BIAS), ("rx", rx_x, rx_row_y, CHANNEL_RX)):
        pin_x0, pin_y0, pin_x1, pin_y1 = core.pin(net)
        pin_x = snap((pin_x0 + pin_x1) / 2)
        y = snap(strip_bottom - drop)
        draw.vwire(M2, pin_x, y, pin_y1)
        draw.via23(pin_x, y)
        draw.hwire(M3, pin_x - 0.2, x + 0.2, y, WIDE)
        draw.via23(x, y)
        draw.vwire(M2, x, row_pin_y, y)
    draw.kit_pin(rx_x, rx_row_y)

    # track_i to the tracker's top pin, in metal3 over the port risers
    trk_x, trk_row_y = access("xbuftrk", "X")
    trk_pin = tracker.centre("track")
    draw.kit_pin(trk_x, trk_row_y)
    draw.vwire(M2, trk_x, trk_pin[1], trk_row_y)
    draw.via23(trk_x, trk_pin[1])
    draw.via23(trk_pin[0], trk_pin[1], pad2=False)
    draw.hwire(M3, trk_pin[0] - 0.2, trk_x + 0.2, trk_pin[1], WIDE)

    # clock gate: enable from its buffer over the row, clock from the and gate in metal1
    en_x, en_row_y = access("xbufclk", "X")
    gate_x, gate_row_y = access("xclkgate", "GATE")
    and_x, and_row_y = access("xclkand", "X")
    draw.kit_pin(en_x, en_row_y)
    gate_track = snap(row_y + CHANNEL_GATE)
    draw.vwire(M2, en_x, en_row_y, gate_track)
    draw.via23(en_x, gate_track)
    draw.hwire(M3, en_x - 0.2, gate_x + 0.2, gate_track, WIDE)
    draw.via23(gate_x, gate_track)
    draw.vwire(M2, gate_x, gate_row_y, gate_track)
    draw.rect(MCON, gate_x - 0.085, gate_row_y - 0.085, gate_x + 0.085, gate_row_y + 0.085)
    draw.rect(M1, gate_x - 0.16, gate_row_y - 0.115, gate_x + 0.16, gate_row_y + 0.27)
    draw.via1(gate_x, gate_row_y + 0.11)
    draw.rect(M2, gate_x - 0.16, gate_row_y - 0.05, gate_x + 0.16, gate_row_y + 0.27)
    draw.kit_pin(and_x, and_row_y)
    clock_pin_x = cells["xclkgate"][1] + 0.2
    draw.rect(M1, and_x, row_y + 1.075, clock_pin_x, row_y + 1.305)

    # clk_gated up the row's east end and west to the core
    gclk_x, gclk_row_y = access("xclkgate", "GCLK")
    core_gclk = core.centre("clk_gated")
    draw.kit_pin(gclk_x, gclk_row_y)
    draw.vwire(M2, gclk_x, gclk_row_y, core_gclk[1])
    draw.via23(gclk_x, core_gclk[1])
    draw.hwire(M3, core.pin("clk_gated")[0], gclk_x + 0.2, core_gclk[1], WIDE)
    draw.probe(M3, "clk_gated", (core.bounds[2] + gclk_x) / 2, core_gclk[1])
    print("receiver: ran the core's logic, the tracker's controls and the clock gate")

    # east ports in metal3, one track each below the row
    east = snap(row_end + EDGE_MARGIN)
    port_ys = {}
    for index, (port, name, pin) in enumerate(PORTS):
        x, pin_y = access(name, pin)
        y = snap(row_y - PORT_TOP_DROP - index * PORT_PITCH)
        if (name, pin) != ("xclkand", "X"):
            draw.kit_pin(x, pin_y)
        draw.vwire(M2, x, y, pin_y)
        draw.via23(x, y)
        draw.hwire(M3, x - 0.2, east, y, WIDE)
        draw.label(M3, port, east - 0.3, y, east - 0.6, y - WIDE / 2, east, y + WIDE / 2)
        port_ys[port] = y
    print(f"receiver: {len(PORTS)} east ports, {min(port_ys.values()):.2f} to {max(port_ys.values()):.2f} um")

    # level shifter's supplies: vss bar down to a metal4 link, vdd bar down to a metal3 link
    link_vss = snap(shifter.bounds[1] - VSS_LINK_DROP)
    mirror_vdd = mirror.centre("vdd")
    link_vdd = mirror_vdd[1]
    draw.rect(M3, vss_bar[0], link_vss - BAR / 2, vss_bar[2], vss_bar[1])
    draw.via3_array(vss_bar[0], link_vss - BAR / 2, vss_bar[2], link_vss + BAR / 2)
    draw.rect(M3, vdd_bar[0], link_vdd - BAR / 2, vdd_bar[2], vdd_bar[1])
    draw.hwire(M3, vdd_bar[0], vdd_strap[1], link_vdd, BAR)
    draw.via3_array(vdd_strap[0], link_vdd - BAR / 2, vdd_strap[1], link_vdd + BAR / 2)

    # bias mirror's supplies: vdd east onto the link, vss west and up to the metal4 link
    draw.hwire(M2, mirror.pin("vdd")[0], vdd_bar[0] + 1.0, link_vdd)
    draw.via23(vdd_bar[0] + 1.0, link_vdd)
    mirror_vss = mirror.centre("vss")
    vss_drop_x = snap(mirror.bounds[0] - 0.4)
    draw.hwire(M2, vss_drop_x - 0.185, mirror.pin("vss")[2], mirror_vss[1])
    draw.via23(vss_drop_x, mirror_vss[1])
    draw.via34(vss_drop_x, mirror_vss[1])
    draw.vwire(M4, vss_drop_x, mirror_vss[1] - 0.2, link_vss, 0.6)
    draw.hwire(M4, vss_drop_x - 0.3, vss_strap[1], link_vss, BAR)

    # shield the mirror's bias_en track from the level shifter's vbn track above it
    draw.hwire(M2, vss_drop_x - 0.3, cross_x - 0.5, link_vss)
    draw.cuts(VIA2, 0.2, 0.2, vss_bar[0] + 0.2, link_vss - 0.1, vss_bar[2] - 0.2, link_vss + 0.1)

    # kit row rails: ground onto the tracker's vss bar, power onto its own strap
    draw.rect(M1, vss_strap[0] + 0.1, row_y - 0.24, row_x + 0.2, row_y + 0.24)
    bar_x0, _, bar_x1, _ = tracker.pin("vss")
    draw.cuts(VIA1, 0.15, 0.17, bar_x0 + 0.2, row_y - 0.2, bar_x1 - 0.2, row_y + 0.2)
    draw.rect(M2, bar_x0 + 0.1, row_y - 0.24, bar_x1 - 0.1, row_y + 0.24)
    draw.cuts(VIA2, 0.2, 0.2, bar_x0 + 0.2, row_y - 0.2, bar_x1 - 0.2, row_y + 0.2)
    vccd_strap = (snap(cells["xclkgate"][1] + 2.5), snap(cells["xclkgate"][1] + 2.5 + STRAP))
    power_y = row_y + 2.72
    for cut_x in (vccd_strap[0] + 0.6, vccd_strap[1] - 0.6):
        draw.via12(cut_x, power_y)
        draw.via23(cut_x, power_y)
        draw.via34(cut_x, power_y)

    # supply straps over the whole height
    (_, bottom), (_, top_y) = top.bounding_box()
    bottom, top_y = snap(bottom), snap(top_y)
    straps = {"vss": vss_strap, "vdd": vdd_strap, "vccd": vccd_strap}
    for net, (x0, x1) in straps.items():
        draw.label(M4, net, (x0 + x1) / 2, (bottom + top_y) / 2, x0, bottom, x1, top_y)
        draw.rect(M4, x0, bottom, x1, top_y)
    for net in ("vss", "vdd"):
        x0, y0, x1, y1 = tracker.pin(net)
        draw.via3_array(x0, y0 + 0.2, x1, y1 - 0.2)
        cx0, cy0, cx1, cy1 = core.pin(net)
        sx0, sx1 = straps[net]
        draw.via3_array(max(sx0, cx0), cy0, min(sx1, cx1), cy1)
    print("receiver: straps " + ", ".join(f"{net} {x0:.2f} to {x1:.2f}" for net, (x0, x1) in straps.items()))

    # write the library
    write(library, top, args.out, "receiver")


if __name__ == "__main__":
    main()
