# Layout level shifter

import argparse
import math

import gdstk

from common import M1, M2, M3, M4, MCON, NWELL, VIA3, Layout, read_bodies, snap, terminals, write

TRACK_WIDTH = 0.3
STUB_WIDTH = 0.29
COLUMN_WIDTH = 0.4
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

# channel below the rows, bottom up, with a free track between vbn and vbn_ls
VBN_Y = -0.25
FILTERED_Y = 0.95

# heights and gaps, bottom up
SINK_BOTTOM = 1.7
PTAP_GAP = 0.6
LINE_GAP = 0.45
NTAP_GAP = 0.45

# Filter segments stand left of the rows, both end segments' lower pads facing
# the channel. The joints alternate between the band's top and bottom ends.
SEGMENTS = 6
SEGMENT_PITCH = 2.2
BAND_BOTTOM = 2.0
BAND_GAP = 1.2

# The bypass stands right of the sinks, gate up, so that precharge leaves to
# the right edge and crosses neither vbn nor vbn_ls. Its edge would otherwise
# couple into both and add to the bypass's own charge when it opens.
BYPASS_GAP = 0.8
PRECHARGE_RISE = 1.7

# The clamp's drain reaches the ls_out line beside its gate pad, 0.15 um off
# the gate's own stub.
JOG = 0.295

# The capacitor stands above the rows, its bottom plate joined to the vss bar
# in metal3. The vbn_ls column meets the top plate's contact strip through a
# metal4 strap below the plate, so metal4 covers no more plate than the strip.
# Unrelated metal3 keeps 1.34 um from the plate (capm.11).
CAP_GAP = 2.0
STRAP_DROP = 1.6
STRAP_WIDTH = 0.6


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


def width(body):
    (x0, _), (x1, _) = body.bounding_box()
    return x1 - x0


def tie(draw, x, y):
    """Tie a tap strip to the metal2 track above it at one point."""
    centre = y + TAP_HEIGHT / 2
    draw.rect(M1, x - STUB_WIDTH / 2, y, x + STUB_WIDTH / 2, y + TAP_HEIGHT)
    draw.rect(MCON, x - 0.085, centre - 0.085, x + 0.085, centre + 0.085)
    draw.via1(x, centre)


def landing(draw, x, y, top):
    """Drop a metal1 stub from a pad to a via1 on a channel track."""
    draw.rect(M1, x - STUB_WIDTH / 2, y - 0.165, x + STUB_WIDTH / 2, top)
    draw.via1(x, y)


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
    bypass = bodies["kr_nlvt_w0p6_l0p15"]
    clamp = bodies["kr_p_w3_l0p15"]
    segment = bodies["kr_res_l50"]
    cap = bodies["kr_mim_w15_l15"]

    top = library.new_cell("level_shifter")
    draw = Layout(top)

    # place the sinks, gates down to vbn_ls
    (_, sink_y0), (_, sink_y1) = sink.bounding_box()
    sink_origin = SINK_BOTTOM + sink_y1
    sink_xs = centres(bodies, ["kr_n_w5_l1"] * len(SINKS))
    sink_pads = [place(top, sink, x, sink_origin, mirrored) for x, (_, mirrored) in zip(sink_xs, SINKS)]
    ptap_y = snap(sink_origin - sink_y0 + PTAP_GAP)
    line_y = snap(ptap_y + TAP_HEIGHT + LINE_GAP)
    print(f"level_shifter: placed {len(SINKS)} sink units")

    # place the bypass right of the sinks, gate up to precharge
    (_, bypass_y0), _ = bypass.bounding_box()
    bypass_x = snap(sink_xs[-1] + width(sink) / 2 + BYPASS_GAP + width(bypass) / 2)
    bypass_y = snap(SINK_BOTTOM - bypass_y0)
    top.add(gdstk.Reference(bypass, (bypass_x, bypass_y)))
    bypass_pads = {pin: (bypass_x + x0, bypass_y + y0, bypass_x + x1, bypass_y + y1) for pin, ((x0, y0), (x1, y1)) in terminals(bypass).items()}
    print("level_shifter: placed the filter bypass")

    # place the load fingers, gates down to ls_out
    gate_bottom = terminals(load)["g"][1][1]
    load_origin = line_y + LINE_GAP + gate_bottom
    load_xs = centres(bodies, ["kr_plvt_w5_l0p5"] * len(LOAD_FINGERS))
    load_pads = [place(top, load, x, load_origin, mirrored) for x, (_, mirrored) in zip(load_xs, LOAD_FINGERS)]
    print(f"level_shifter: placed {len(LOAD_FINGERS)} load fingers")

    # place the clamp right of the load, drain pad towards it
    clamp_x = snap(load_xs[-1] + width(load) / 2 + BODY_GAP + width(clamp) / 2)
    clamp_origin = line_y + LINE_GAP + terminals(clamp)["g"][1][1]
    clamp_pads = place(top, clamp, clamp_x, clamp_origin, False)
    print("level_shifter: placed the output clamp")

    # size the supply bars beside the rows
    (load_x0, load_y0), (load_x1, load_y1) = load.bounding_box()
    (sink_x0, _), (sink_x1, _) = sink.bounding_box()
    ntap_y = snap(load_origin - load_y0 + NTAP_GAP)
    row_left = min(load_xs[0] + load_x0, sink_xs[0] + sink_x0) - 0.5
    row_right = max(clamp_x + width(clamp) / 2, bypass_x + width(bypass) / 2) + 0.5
    bar_left = (row_left - 0.6 - BAR_WIDTH, row_left - 0.6)
    bar_right = (row_right + 0.6, row_right + 0.6 + BAR_WIDTH)
    top_y = snap(ntap_y + TAP_HEIGHT + 1.1)

    # place the filter segments left of the vss bar
    column_x = snap(bar_left[0] - 0.3 - COLUMN_WIDTH / 2)
    (_, seg_y0), (_, seg_y1) = segment.bounding_box()
    seg_origin_y = snap(BAND_BOTTOM - seg_y0)
    pins = terminals(segment)
    last_x = snap(column_x - BAND_GAP)
    seg_xs = [snap(last_x - (SEGMENTS - 1 - i) * SEGMENT_PITCH) for i in range(SEGMENTS)]
    for x in seg_xs:
        top.add(gdstk.Reference(segment, (x, seg_origin_y)))
    pad_bottom = seg_origin_y + pins["b"][0][1]
    pad_top = seg_origin_y + pins["t"][1][1]
    band_top = seg_origin_y + seg_y1
    edge_left = snap(seg_xs[0] - 1.5)
    print(f"level_shifter: placed {SEGMENTS} filter segments, band {band_top - BAND_BOTTOM:.2f} um")

    # join the segments in series, alternately at the top and bottom ends
    for i in range(SEGMENTS - 1):
        x0, x1 = seg_xs[i], seg_xs[i + 1]
        if i % 2 == 0:
            y = pad_top
            draw.rect(M1, x0 - STUB_WIDTH / 2, y + 0.3, x1 + STUB_WIDTH / 2, y + 0.6)
            for x in (x0, x1):
                draw.rect(M1, x - STUB_WIDTH / 2, y - 0.1, x + STUB_WIDTH / 2, y + 0.6)
        else:
            y = pad_bottom
            draw.rect(M1, x0 - STUB_WIDTH / 2, y - 0.6, x1 + STUB_WIDTH / 2, y - 0.3)
            for x in (x0, x1):
                draw.rect(M1, x - STUB_WIDTH / 2, y - 0.6, x + STUB_WIDTH / 2, y + 0.1)

    # end segments down to the channel: vbn in, vbn_ls out
    landing(draw, seg_xs[0], VBN_Y, pad_bottom + 0.1)
    landing(draw, seg_xs[-1], FILTERED_Y, pad_bottom + 0.1)

    # vbn_ls track and sink gate stubs
    filtered_xs = [column_x, seg_xs[-1]]
    for placed in sink_pads:
        x0, y0, x1, y1 = placed["g"]
        x = (x0 + x1) / 2
        draw.rect(M1, x - STUB_WIDTH / 2, FILTERED_Y - 0.165, x + STUB_WIDTH / 2, y0 + 0.1)
        draw.via1(x, FILTERED_Y)
        filtered_xs.append(x)

    # bypass: left pad to vbn_ls, right pad to vbn, gate up to precharge
    left = bypass_pads["l"]
    right = bypass_pads["r"]
    side_x = (left[0] + left[2]) / 2
    vbn_x = (right[0] + right[2]) / 2
    landing(draw, side_x, FILTERED_Y, left[1] + 0.1)
    landing(draw, vbn_x, VBN_Y, right[1] + 0.1)
    filtered_xs.append(side_x)
    gx0, gy0, gx1, gy1 = bypass_pads["g"]
    gate_x = (gx0 + gx1) / 2
    precharge_y = snap(SINK_BOTTOM + PRECHARGE_RISE)
    draw.rect(M1, gate_x - STUB_WIDTH / 2, gy1 - 0.1, gate_x + STUB_WIDTH / 2, precharge_y + 0.165)
    draw.via1(gate_x, precharge_y)

    # channel tracks: vbn from the left edge, vbn_ls from the column
    draw.rect(M2, edge_left, VBN_Y - TRACK_WIDTH / 2, vbn_x + 0.2, VBN_Y + TRACK_WIDTH / 2)
    draw.rect(M2, min(filtered_xs) - 0.3, FILTERED_Y - TRACK_WIDTH / 2, side_x + 0.2, FILTERED_Y + TRACK_WIDTH / 2)

    # substrate strip above the sinks, tied at each source
    draw.tap("ptap", bar_left[0] + 0.2, ptap_y, row_right, ptap_y + TAP_HEIGHT)
    draw.rect(M2, bar_left[0] + 0.1, ptap_y, row_right, ptap_y + TAP_HEIGHT)
    draw.bar_stack(bar_left[0], bar_left[1], ptap_y, ptap_y + TAP_HEIGHT, metal2=False)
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

    # clamp drain down to the ls_out line beside its gate pad
    cx0, cy0, cx1, cy1 = clamp_pads["g"]
    clamp_gate_x = (cx0 + cx1) / 2
    drain = clamp_pads["l"]
    draw.rect(M1, clamp_gate_x - JOG - 0.19, line_y - TRACK_WIDTH / 2, clamp_gate_x - JOG, drain[3])
    line_xs.append(clamp_gate_x - JOG)
    draw.rect(M1, min(line_xs), line_y - TRACK_WIDTH / 2, max(line_xs), line_y + TRACK_WIDTH / 2)

    # clamp gate onto the bias_en track in the gap above the line
    enable_y = snap(line_y + LINE_GAP)
    draw.rect(M1, clamp_gate_x - STUB_WIDTH / 2, enable_y - 0.16, clamp_gate_x + STUB_WIDTH / 2, cy1)
    draw.via1(clamp_gate_x, enable_y)

    # well strip above the load and clamp, tied at each source
    ntap_left = row_left + 0.3
    draw.tap("ntap", ntap_left, ntap_y, bar_right[1] - 0.3, ntap_y + TAP_HEIGHT)
    draw.rect(M2, ntap_left, ntap_y, bar_right[1] - 0.1, ntap_y + TAP_HEIGHT)
    draw.bar_stack(bar_right[0], bar_right[1], ntap_y, ntap_y + TAP_HEIGHT, metal2=False)
    for placed in load_pads + [{SOURCE: clamp_pads["r"]}]:
        x0, y0, x1, y1 = placed[SOURCE]
        x = (x0 + x1) / 2
        draw.rect(M1, x - STUB_WIDTH / 2, y1 - 0.1, x + STUB_WIDTH / 2, ntap_y)
        tie(draw, x, ntap_y)
    draw.rect(NWELL, row_left, load_origin - load_y1, bar_right[1], ntap_y + TAP_HEIGHT + 0.5)

    # ls_out and bias_en out to the right edge on metal2
    edge_right = snap(bar_right[1] + 1.0)
    via_x = max(line_xs) - 0.2
    draw.via1(via_x, line_y)
    draw.rect(M2, via_x - 0.2, line_y - TRACK_WIDTH / 2, edge_right, line_y + TRACK_WIDTH / 2)
    draw.rect(M2, clamp_gate_x - 0.2, enable_y - TRACK_WIDTH / 2, edge_right, enable_y + TRACK_WIDTH / 2)
    draw.rect(M2, gate_x - 0.2, precharge_y - TRACK_WIDTH / 2, edge_right, precharge_y + TRACK_WIDTH / 2)

    # capacitor above the rows, bottom plate on the vss bar
    (cap_x0, cap_y0), (cap_x1, cap_y1) = cap.bounding_box()
    cap_bottom = snap(top_y + CAP_GAP)
    cap_origin = (snap(bar_left[0] - cap_x0), snap(cap_bottom - cap_y0))
    top.add(gdstk.Reference(cap, cap_origin))
    cap_top = cap_origin[1] + cap_y1
    strip = [p.bounding_box() for p in cap.polygons if (p.layer, p.datatype) == M4]
    (sx0, sy0), (sx1, _) = min(strip, key=lambda b: b[0][0])
    strip_x0, strip_x1 = cap_origin[0] + sx0, cap_origin[0] + sx1
    strip_bottom = cap_origin[1] + sy0
    print(f"level_shifter: placed the filter capacitor, {cap_x1 - cap_x0:.2f} x {cap_y1 - cap_y0:.2f} um")

    # vbn_ls column up from the channel, strap onto the top plate's strip
    strap_y = snap(cap_bottom - STRAP_DROP)
    draw.via2(column_x, FILTERED_Y)
    draw.rect(M3, column_x - COLUMN_WIDTH / 2, FILTERED_Y - 0.2, column_x + COLUMN_WIDTH / 2, strap_y + STRAP_WIDTH / 2)
    draw.rect(M4, column_x - COLUMN_WIDTH / 2, strap_y - STRAP_WIDTH / 2, strip_x1, strap_y + STRAP_WIDTH / 2)
    draw.rect(M4, strip_x0, strap_y - STRAP_WIDTH / 2, strip_x1, strip_bottom + 0.1)
    draw.cuts(VIA3, 0.2, 0.2, column_x - 0.1, strap_y - 0.2, column_x + 0.1, strap_y + 0.2)

    # supply bars, vss up the capacitor's side
    bar_bottom = VBN_Y - 0.15
    draw.rect(M3, bar_left[0], bar_bottom, bar_left[1], cap_top)
    draw.rect(M3, bar_right[0], bar_bottom, bar_right[1], top_y)
    draw.label(M3, "vss", sum(bar_left) / 2, top_y / 2, bar_left[0], bar_bottom, bar_left[1], top_y)
    draw.label(M3, "vdd", sum(bar_right) / 2, top_y / 2, bar_right[0], bar_bottom, bar_right[1], top_y)

    # port labels at the edges
    draw.label(M2, "vbn", edge_left + 0.3, VBN_Y, edge_left, VBN_Y - TRACK_WIDTH / 2, edge_left + 0.6, VBN_Y + TRACK_WIDTH / 2)
    for net, y in (("precharge", precharge_y), ("ls_out", line_y), ("bias_en", enable_y)):
        draw.label(M2, net, edge_right - 0.3, y, edge_right - 0.6, y - TRACK_WIDTH / 2, edge_right, y + TRACK_WIDTH / 2)

    # write the library
    write(library, top, args.out, "level_shifter")


if __name__ == "__main__":
    main()
