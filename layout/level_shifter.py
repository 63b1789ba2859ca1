# Layout level shifter

import argparse
import math

import gdstk

from common import DIFF_TAP, LI, LICON, M1, M2, M3, MCON, NSDM, NWELL, PSDM, VIA1, VIA2, Layout, read_bodies, snap, terminals, write

TRACK_WIDTH = 0.3
STUB_WIDTH = 0.29
TAP_HEIGHT = 0.41
BAR_WIDTH = 2.0
BODY_GAP = 0.5

# Every body has its drain on its own right-hand pad. Mirrored neighbours
# turn their drains towards each other, so ls_out stays at the centre.
DRAIN = "r"
SOURCE = "l"

# load fingers, left to right: name, mirrored
LOAD_FINGERS = [
    ("xload1", False),
    ("xload2", True),
]

# sink units, left to right
SINKS = [
    ("xsink1", False),
    ("xsink2", True),
]

# heights and gaps, bottom up
VBN_Y = 0.95
SINK_BOTTOM = 1.7
PTAP_GAP = 0.6
LINE_GAP = 0.45
NTAP_GAP = 0.45


def place(top, body, x, y, mirrored):
    """Place a body turned gate side down, and give its pads in the cell's frame."""
    rotation = math.pi if mirrored else 0
    top.add(gdstk.Reference(body, (snap(x), snap(y)), rotation=rotation, x_reflection=not mirrored))
    sx = -1 if mirrored else 1
    placed = {}
    for pin, ((x0, y0), (x1, y1)) in terminals(body).items():
        xs = sorted((x + sx * x0, x + sx * x1))
        ys = sorted((y - y0, y - y1))
        placed[pin] = (xs[0], ys[0], xs[1], ys[1])
    return placed


def centres(bodies, names):
    """Space bodies by their width about x = 0."""
    widths = [bodies[name].bounding_box()[1][0] - bodies[name].bounding_box()[0][0] for name in names]
    span = sum(widths) + BODY_GAP * (len(widths) - 1)
    xs = []
    x = -span / 2
    for width in widths:
        xs.append(snap(x + width / 2))
        x += width + BODY_GAP
    return xs


def tap_strip(draw, kind, x0, x1, y):
    """Tap diffusion in local interconnect along a row."""
    y1 = y + TAP_HEIGHT
    draw.rect(DIFF_TAP, x0, y, x1, y1)
    draw.rect(PSDM if kind == "ptap" else NSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y1 + 0.125)
    draw.cuts(LICON, 0.17, 0.17, x0 + 0.12, y, x1 - 0.12, y1)
    draw.rect(LI, x0, y, x1, y1)


def tie(draw, x, y):
    """Tie a tap strip to the metal2 track above it at one point."""
    centre = y + TAP_HEIGHT / 2
    draw.rect(M1, x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, y + TAP_HEIGHT)
    draw.rect(MCON, x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
    draw.via1(x, centre)


def bar_stack(draw, bar, y):
    """Join a tap strip and its track to a supply bar."""
    y1 = y + TAP_HEIGHT
    draw.cuts(MCON, 0.17, 0.19, bar[0] + 0.2, y, bar[1] - 0.2, y1)
    draw.rect(M1, bar[0] + 0.1, y, bar[1] - 0.1, y1)
    draw.cuts(VIA1, 0.15, 0.17, bar[0] + 0.2, y + 0.06, bar[1] - 0.2, y1 - 0.06)
    draw.cuts(VIA2, 0.2, 0.2, bar[0] + 0.2, y, bar[1] - 0.2, y1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read device bodies
    library, bodies = read_bodies(args.devices, "kea_rail_level_shifter")
    print(f"level_shifter: read {len(bodies)} device bodies")
    load = bodies["kr_plvt_w5_l0p5"]
    sink = bodies["kr_n_w5_l1"]

    top = library.new_cell("level_shifter")
    draw = Layout(top)

    # place the sinks, gates down to vbn
    (_, sink_y0), (_, sink_y1) = sink.bounding_box()
    sink_origin = SINK_BOTTOM + sink_y1
    sink_xs = centres(bodies, ["kr_n_w5_l1"] * len(SINKS))
    sink_pads = [place(top, sink, x, sink_origin, mirrored) for x, (_, mirrored) in zip(sink_xs, SINKS)]
    ptap_y = snap(sink_origin - sink_y0 + PTAP_GAP)
    line_y = snap(ptap_y + TAP_HEIGHT + LINE_GAP)
    print(f"level_shifter: placed {len(SINKS)} sink units")

    # place the load fingers, gates down to ls_out
    gate_bottom = terminals(load)["g"][1][1]
    load_origin = line_y + LINE_GAP + gate_bottom
    load_xs = centres(bodies, ["kr_plvt_w5_l0p5"] * len(LOAD_FINGERS))
    load_pads = [place(top, load, x, load_origin, mirrored) for x, (_, mirrored) in zip(load_xs, LOAD_FINGERS)]
    print(f"level_shifter: placed {len(LOAD_FINGERS)} load fingers")

    # size the supply bars beside the wider row
    (load_x0, load_y0), (load_x1, load_y1) = load.bounding_box()
    (sink_x0, _), (sink_x1, _) = sink.bounding_box()
    ntap_y = snap(load_origin - load_y0 + NTAP_GAP)
    row_left = min(load_xs[0] + load_x0, sink_xs[0] + sink_x0) - 0.5
    row_right = max(load_xs[-1] + load_x1, sink_xs[-1] + sink_x1) + 0.5
    bar_left = (row_left - 0.6 - BAR_WIDTH, row_left - 0.6)
    bar_right = (row_right + 0.6, row_right + 0.6 + BAR_WIDTH)
    edge_left = bar_left[0] - 1.0
    top_y = snap(ntap_y + TAP_HEIGHT + 1.1)

    # vbn track and sink gate stubs
    vbn_xs = []
    for placed in sink_pads:
        x0, y0, x1, y1 = placed["g"]
        x = (x0 + x1) / 2
        draw.rect(M1, x - STUB_WIDTH / 2, VBN_Y - 0.165, x + STUB_WIDTH / 2, y0 + 0.1)
        draw.via1(x, VBN_Y)
        vbn_xs.append(x)
    draw.rect(M2, edge_left, VBN_Y - TRACK_WIDTH / 2, max(vbn_xs) + 0.3, VBN_Y + TRACK_WIDTH / 2)

    # substrate strip above the sinks, tied at each source
    tap_strip(draw, "ptap", bar_left[0] + 0.2, row_right, ptap_y)
    draw.rect(M2, bar_left[0] + 0.1, ptap_y, row_right, ptap_y + TAP_HEIGHT)
    bar_stack(draw, bar_left, ptap_y)
    for placed in sink_pads:
        x0, y0, x1, y1 = placed[SOURCE]
        x = (x0 + x1) / 2
        draw.rect(M1, x - STUB_WIDTH / 2, y1 - 0.1, x + STUB_WIDTH / 2, ptap_y)
        tie(draw, x, ptap_y)

    # sink drains up to the ls_out line
    line_xs = []
    for placed in sink_pads:
        x0, y0, x1, y1 = placed[DRAIN]
        x = (x0 + x1) / 2
        draw.rect(M1, x - STUB_WIDTH / 2, y1 - 0.1, x + STUB_WIDTH / 2, line_y + TRACK_WIDTH / 2)
        line_xs.append(x)

    # join each load gate to its drain and down to the ls_out line
    # The join rises no higher than the gate pad, because the source pad ends
    # 0.2 um above it and only 0.05 um to its side.
    for placed in load_pads:
        gx0, gy0, gx1, gy1 = placed["g"]
        dx0, dy0, dx1, dy1 = placed[DRAIN]
        draw.rect(M1, min(gx0, dx0), line_y - TRACK_WIDTH / 2, max(gx1, dx1), gy1)
        draw.rect(M1, dx0, gy0, dx1, dy0 + 0.1)
        line_xs.extend([min(gx0, dx0), max(gx1, dx1)])
    line_left = min(line_xs)
    draw.rect(M1, line_left, line_y - TRACK_WIDTH / 2, max(line_xs), line_y + TRACK_WIDTH / 2)

    # ls_out to the left edge on metal2
    via_x = line_left + 0.2
    draw.via1(via_x, line_y)
    draw.rect(M2, edge_left, line_y - TRACK_WIDTH / 2, via_x + 0.2, line_y + TRACK_WIDTH / 2)

    # well strip above the load, tied at each source
    ntap_left = row_left + 0.3
    tap_strip(draw, "ntap", ntap_left, bar_right[1] - 0.3, ntap_y)
    draw.rect(M2, ntap_left, ntap_y, bar_right[1] - 0.1, ntap_y + TAP_HEIGHT)
    bar_stack(draw, bar_right, ntap_y)
    for placed in load_pads:
        x0, y0, x1, y1 = placed[SOURCE]
        x = (x0 + x1) / 2
        draw.rect(M1, x - STUB_WIDTH / 2, y1 - 0.1, x + STUB_WIDTH / 2, ntap_y)
        tie(draw, x, ntap_y)
    draw.rect(NWELL, row_left, load_origin - load_y1, bar_right[1], ntap_y + TAP_HEIGHT + 0.5)

    # supply bars
    draw.rect(M3, bar_left[0], 0.0, bar_left[1], top_y)
    draw.rect(M3, bar_right[0], 0.0, bar_right[1], top_y)
    draw.label(M3, "vss", sum(bar_left) / 2, top_y / 2, bar_left[0], 0.0, bar_left[1], top_y)
    draw.label(M3, "vdd", sum(bar_right) / 2, top_y / 2, bar_right[0], 0.0, bar_right[1], top_y)

    # port labels at the left edge
    for net, y in (("vbn", VBN_Y), ("ls_out", line_y)):
        draw.label(M2, net, edge_left + 0.3, y, edge_left, y - TRACK_WIDTH / 2, edge_left + 0.6, y + TRACK_WIDTH / 2)

    # write the library
    write(library, top, args.out, "level_shifter")


if __name__ == "__main__":
    main()
