# Layout bias mirror

import argparse

import gdstk

from common import M1, M2, M3, MCON, NWELL, Layout, read_bodies, snap, terminals, write

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
STUB_WIDTH = 0.29
COLUMN_WIDTH = 0.4
TAP_WIDTH = 0.41
TAP_MARGIN = 0.35
WELL_GAP = 0.8
CHANNEL_GAP = 0.5
EDGE = 1.0

# one row, left to right: name, body, pads, tie region
# vbn leaves on the left, so the inverter sits at the far right and the diode
# has the clamp and the reference switch on either side.
ROW = [
    ("xclamp", "kr_n_w1_l0p15", {"l": "vss", "r": "vbn", "g": "bias_n"}, "ptap"),
    ("xdiode", "kr_n_w5_l1", {"l": "vbn", "r": "vss", "g": "vbn"}, "ptap"),
    ("xswitchn", "kr_nlvt_w2_l0p15", {"l": "vbn", "r": "iref", "g": "bias_en"}, "ptap"),
    ("xswitchp", "kr_plvt_w2_l0p35", {"l": "vbn", "r": "iref", "g": "bias_n"}, "ntap"),
    ("xinvp", "kr_p_w1_l0p15", {"l": "vdd", "r": "bias_n", "g": "bias_en"}, "ntap"),
    ("xinvn", "kr_n_w0p5_l0p15", {"l": "bias_n", "r": "vss", "g": "bias_en"}, "ptap"),
]

# channel tracks, nearest the row first
# bias_n is the last track below and the first above, so its column crosses
# neither vbn nor bias_en.
BELOW = ["vbn", "iref", "vss", "vdd", "bias_n"]
ABOVE = ["bias_n", "bias_en"]

TIE_NET = {"ptap": "vss", "ntap": "vdd"}

PORTS = {"vbn": "left", "iref": "left", "vss": "left", "vdd": "right", "bias_en": "right"}

def shifted(box, dx, dy):
    (x0, y0), (x1, y1) = box
    return x0 + dx, y0 + dy, x1 + dx, y1 + dy


def place(bodies):
    """Give each body its x centre, and each tie ring the x of its tap columns."""
    centres = {}
    rings = []
    x = 0.0
    for name, body_name, _, region in ROW:
        if rings and rings[-1][0] != region:
            rings[-1][1].append(x)
            x += TAP_WIDTH + WELL_GAP
        if not rings or rings[-1][0] != region:
            rings.append((region, []))
        rings[-1][1].append(x)
        x += TAP_WIDTH + TAP_MARGIN
        (bx0, _), (bx1, _) = bodies[body_name].bounding_box()
        centres[name] = snap(x - bx0)
        x += bx1 - bx0 + TAP_MARGIN
    rings[-1][1].append(x)
    return centres, rings


def ring(draw, kind, xs, y0, y1):
    """Tap ring round each body of one region, with licon along every side."""
    left = xs[0]
    right = xs[-1] + TAP_WIDTH
    for bottom in (y0, y1 - TAP_WIDTH):
        draw.tap(kind, left, bottom, right, bottom + TAP_WIDTH)
    for x in xs:
        draw.tap(kind, x, y0, x + TAP_WIDTH, y1, inset=TAP_WIDTH + 0.05)
    if kind == "ntap":
        draw.rect(NWELL, left - 0.4, y0 - 0.4, right + 0.4, y1 + 0.4)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read device bodies
    library, bodies = read_bodies(args.devices, "kea_rail_bias_mirror")
    print(f"bias_mirror: read {len(bodies)} device bodies")

    top = library.new_cell("bias_mirror")
    draw = Layout(top)

    # stack the lower channel, the row and the upper channel
    row_height = max(bodies[body].bounding_box()[1][1] - bodies[body].bounding_box()[0][1] for _, body, _, _ in ROW)
    track_y = {}
    y = 0.0
    for net in reversed(BELOW):
        track_y[("below", net)] = snap(y + TRACK_WIDTH / 2)
        y += TRACK_PITCH
    ring_bottom = snap(y + CHANNEL_GAP - TRACK_PITCH + TRACK_WIDTH)
    body_bottom = snap(ring_bottom + TAP_WIDTH + TAP_MARGIN)
    ring_top = snap(body_bottom + row_height + TAP_MARGIN + TAP_WIDTH)
    y = ring_top + CHANNEL_GAP
    for net in ABOVE:
        track_y[("above", net)] = snap(y + TRACK_WIDTH / 2)
        y += TRACK_PITCH

    # place bodies on the row's base line
    centres, rings = place(bodies)
    reach = {}
    for name, body_name, nets, _ in ROW:
        body = bodies[body_name]
        origin = (centres[name], snap(body_bottom - body.bounding_box()[0][1]))
        top.add(gdstk.Reference(body, origin))
        pads = terminals(body)
        for pin, net in nets.items():
            x0, y0, x1, y1 = shifted(pads[pin], *origin)
            x = snap((x0 + x1) / 2)
            if name == "xdiode" and pin == "g":
                continue
            if pin == "g":
                ty = track_y[("above", net)]
                draw.rect(M1, x - STUB_WIDTH / 2, y1 - 0.1, x + STUB_WIDTH / 2, ty + 0.165)
                reach.setdefault(("above", net), []).append(x)
            else:
                ty = track_y[("below", net)]
                draw.rect(M1, x - STUB_WIDTH / 2, y0 + 0.1, x + STUB_WIDTH / 2, ty - 0.165)
                reach.setdefault(("below", net), []).append(x)
            draw.via1(x, ty)

        # join the diode's gate to its drain pad
        if name == "xdiode":
            gx0, gy0, gx1, gy1 = shifted(pads["g"], *origin)
            dx0, dy0, dx1, dy1 = shifted(pads["l"], *origin)
            draw.rect(M1, dx0, dy1 - 0.15, gx0 + 0.1, gy1)
    print(f"bias_mirror: placed {len(ROW)} bodies")

    # tie rings, joined to their supply track at every column
    for region, xs in rings:
        ring(draw, region, xs, ring_bottom, ring_top)
        net = TIE_NET[region]
        ty = track_y[("below", net)]
        for x in xs:
            centre = snap(x + TAP_WIDTH / 2)
            draw.cuts(MCON, 0.17, 0.19, x, ring_bottom, x + TAP_WIDTH, ring_bottom + TAP_WIDTH)
            draw.rect(M1, centre - STUB_WIDTH / 2, ring_bottom + TAP_WIDTH, centre + STUB_WIDTH / 2, ty - 0.165)
            draw.rect(M1, x + 0.03, ring_bottom + 0.03, x + TAP_WIDTH - 0.03, ring_bottom + TAP_WIDTH)
            draw.via1(centre, ty)
            reach.setdefault(("below", net), []).append(centre)
    print(f"bias_mirror: {len(rings)} tie rings")

    # bias_n column beyond the last ring
    right_ring = rings[-1][1][-1] + TAP_WIDTH
    column_x = snap(right_ring + 0.8)
    for side in ("below", "above"):
        reach[(side, "bias_n")].append(column_x)
    edge_left = -EDGE
    edge_right = snap(column_x + EDGE)

    # metal2 tracks, reaching the column and the port edges
    for (side, net), ty in track_y.items():
        xs = reach[(side, net)]
        left = min(xs) - 0.3
        right = max(xs) + 0.3
        if PORTS.get(net) == "left":
            left = edge_left
        if PORTS.get(net) == "right":
            right = edge_right
        draw.rect(M2, left, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
    for side in ("below", "above"):
        draw.via2(column_x, track_y[(side, "bias_n")])
    low = track_y[("below", "bias_n")]
    high = track_y[("above", "bias_n")]
    draw.rect(M3, column_x - COLUMN_WIDTH / 2, low - 0.2, column_x + COLUMN_WIDTH / 2, high + 0.2)
    print(f"bias_mirror: {len(track_y)} tracks")

    # port labels at the edges
    for (side, net), ty in track_y.items():
        edge = PORTS.get(net)
        if edge is None:
            continue
        x = edge_left if edge == "left" else edge_right - 0.6
        draw.label(M2, net, x + 0.3, ty, x, ty - TRACK_WIDTH / 2, x + 0.6, ty + TRACK_WIDTH / 2)

    # write the library
    write(library, top, args.out, "bias_mirror")


if __name__ == "__main__":
    main()
