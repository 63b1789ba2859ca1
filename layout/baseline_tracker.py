# Layout baseline tracker

import argparse

import gdstk

from common import M1, M2, M3, M4, MCON, NWELL, VIA1, VIA2, VIA3, Layout, read_bodies, snap, terminals, write

TRACK_WIDTH = 0.3
STUB_WIDTH = 0.29
COLUMN_WIDTH = 0.4
TAP_WIDTH = 0.41
BAR_WIDTH = 2.0

# resistor segments left to right, with the nets at their bottom and top ends
# xr2 sits in the middle, so both joints (mid below, tap above) are between neighbours.
SEGMENTS = [
    ("xr3", "kr_res_l123p8", "mid", "baseline", 3.2),
    ("xr2", "kr_res_l123p8", "mid", "tap", 5.4),
    ("xr1", "kr_res_l123p8", "ls_out", "tap", 7.6),
]
RING = (1.0, 9.4)
BAND_BOTTOM = 3.91

# Baseline runs on metal3 between the resistors and the capacitor, where no
# logic net reaches, and meets each switch only in its own channel. The
# capacitor stands 1.6 um off it, because Magic keeps unrelated metal3 1.34 um
# from a MiM plate (capm.11).
BASELINE_X = 11.0
CAP_LEFT = 12.8

# switch cluster, left to right: name, body, gate, left pad, right pad, x
# The two switches share the channel's baseline and input tracks. The inverter
# sits beyond them, so its output and supply stubs never pass the baseline track.
CLUSTER = [
    ("sw_n", "kr_nlvt_w2_l0p35", "ctl", "baseline", "a", 13.4),
    ("sw_p", "kr_plvt_w2_l0p35", "ctl_n", "a", "baseline", 15.2),
    ("inv_p", "kr_p_w1_l0p35", "ctl", "vdd", "ctl_n", 16.9),
    ("inv_n", "kr_n_w0p5_l0p15", "ctl", "ctl_n", "vss", 18.5),
]
STRAP_X = 17.7

# channel tracks by depth from the band's end: source and drain side outward,
# gate side inward
DRAIN_TRACKS = {"baseline": 0.55, "ctl_n": 0.55, "a": 1.15, "vdd": 1.75, "vss": 2.35}
GATE_TRACKS = {"ctl_n": -3.0, "ctl": -3.6}
PAD_DEPTH = 0.1
NTAP_DEPTH = -4.3
PTAP_DEPTH = -5.4

# one cluster at each end of the band
ENDS = {
    "bottom": {"a": "ls_out", "ctl": "precharge", "ctl_n": "precharge_n"},
    "top": {"a": "tap", "ctl": "track", "ctl_n": "track_n"},
}

VSS_BAR = 46.0
VDD_BAR = 49.0
EDGE_RIGHT = 52.0


def tap(draw, kind, x0, y0, x1, y1, metal=True):
    """Substrate or well tie, strapped in metal1 along its length."""
    draw.tap(kind, x0, y0, x1, y1)
    if not metal:
        return
    if x1 - x0 > y1 - y0:
        draw.cuts(MCON, 0.17, 0.19, x0 + 0.06, y0, x1 - 0.06, y1)
    else:
        draw.cuts(MCON, 0.17, 0.19, x0, y0 + 0.06, x1, y1 - 0.06)
    draw.rect(M1, x0, y0, x1, y1)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read device bodies
    library, bodies = read_bodies(args.devices, "kea_rail_baseline_tracker")
    print(f"baseline_tracker: read {len(bodies)} device bodies")

    top = library.new_cell("baseline_tracker")
    draw = Layout(top)

    # resistor segments, bottom ends aligned
    ends = {"bottom": [], "top": []}
    for name, body_name, bottom_net, top_net, x in SEGMENTS:
        body = bodies[body_name]
        (_, by0), (_, by1) = body.bounding_box()
        origin = (x, snap(BAND_BOTTOM - by0))
        top.add(gdstk.Reference(body, origin))
        pins = terminals(body)
        ends["bottom"].append((bottom_net, x, origin[1] + pins["b"][0][1]))
        ends["top"].append((top_net, x, origin[1] + pins["t"][1][1]))
    longest = max(by1 - by0 for (_, by0), (_, by1) in (bodies[s[1]].bounding_box() for s in SEGMENTS))
    band_top = snap(BAND_BOTTOM + longest)
    print(f"baseline_tracker: placed {len(SEGMENTS)} resistor segments, band {band_top - BAND_BOTTOM:.2f} um")

    # substrate ring round the resistors
    outer = {"bottom": snap(BAND_BOTTOM - 0.5 - TAP_WIDTH), "top": snap(band_top + 0.5 + TAP_WIDTH)}
    left, right = RING
    tap(draw, "ptap", left, outer["bottom"], left + TAP_WIDTH, outer["top"])
    tap(draw, "ptap", right, outer["bottom"], right + TAP_WIDTH, outer["top"])
    tap(draw, "ptap", left + TAP_WIDTH, outer["bottom"], right, outer["bottom"] + TAP_WIDTH, metal=False)
    tap(draw, "ptap", left + TAP_WIDTH, outer["top"] - TAP_WIDTH, right, outer["top"], metal=False)

    # capacitor beside the band
    cap = bodies["kr_mim_w30_l30"]
    (cx0, cy0), (cx1, cy1) = cap.bounding_box()
    centre_y = snap((BAND_BOTTOM + band_top) / 2)
    cap_origin = (snap(CAP_LEFT - cx0), centre_y)
    top.add(gdstk.Reference(cap, cap_origin))
    cap_right = cap_origin[0] + cx1

    # find the top-plate contact strip, the leftmost metal4 of the body
    (sx0, _), (sx1, _) = min((p.bounding_box() for p in cap.get_polygons(layer=M4[0], datatype=M4[1])),
                             key=lambda box: box[0][0])
    strip_right = cap_origin[0] + sx1
    print(f"baseline_tracker: placed the capacitor, {cx1 - cx0:.2f} x {cy1 - cy0:.2f} um, "
          f"metal4 strip {sx1 - sx0:.2f} um wide")

    # switch clusters at both ends, drawn outward from the band
    reach = {}
    for end, nets in ENDS.items():
        side = 1 if end == "top" else -1
        base = outer[end]

        def y_at(depth):
            return base + side * depth

        def hrect(layer, x0, x1, depth0, depth1):
            draw.rect(layer, x0, y_at(depth0), x1, y_at(depth1))

        # bodies with their source and drain pads facing the band's end
        spans = {}
        for _, body_name, gate, left_net, right_net, x in CLUSTER:
            body = bodies[body_name]
            pins = terminals(body)
            pad_edge = pins["l"][0][1]
            origin = (x, snap(base + side * (PAD_DEPTH + pad_edge)))
            top.add(gdstk.Reference(body, origin, x_reflection=(side == 1)))
            for pin, net in (("l", left_net), ("r", right_net)):
                (px0, _), (px1, _) = pins[pin]
                px = snap(x + (px0 + px1) / 2)
                depth = DRAIN_TRACKS[net]
                hrect(M1, px - STUB_WIDTH / 2, px + STUB_WIDTH / 2, PAD_DEPTH - 0.2, depth + 0.165)
                draw.via1(px, y_at(depth))
                spans.setdefault(("drain", net), []).append(px)
            (gx0, gy0), (gx1, gy1) = pins["g"]
            gx = snap(x + (gx0 + gx1) / 2)
            gate_depth = PAD_DEPTH + pad_edge - (gy0 + gy1) / 2
            depth = GATE_TRACKS[gate]
            hrect(M1, gx - STUB_WIDTH / 2, gx + STUB_WIDTH / 2, gate_depth, depth - 0.165)
            draw.via1(gx, y_at(depth))
            spans.setdefault(("gate", gate), []).append(gx)

        # resistor ends at this end of the band
        for net, x, y in ends[end]:
            local = {v: k for k, v in nets.items()}.get(net, net)
            if local not in DRAIN_TRACKS:
                continue
            depth = DRAIN_TRACKS[local]
            y_track = y_at(depth)
            draw.rect(M1, x - STUB_WIDTH / 2, y - side * 0.1, x + STUB_WIDTH / 2, y_track + side * 0.165)
            draw.via1(x, y_track)
            spans[("drain", local)].append(x)

        # joints between neighbouring segments
        joined = {}
        for net, x, y in ends[end]:
            joined.setdefault(net, []).append((x, y))
        for net, points in joined.items():
            if len(points) < 2 or net in nets.values():
                continue
            xs = [x for x, _ in points]
            y = points[0][1]
            draw.rect(M1, min(xs) - STUB_WIDTH / 2, y + side * 0.3, max(xs) + STUB_WIDTH / 2, y + side * 0.6)
            for x, y in points:
                draw.rect(M1, x - STUB_WIDTH / 2, y - side * 0.1, x + STUB_WIDTH / 2, y + side * 0.6)

        # channel tracks: baseline to its column, the input to the left edge, supplies and gate to the right
        spans[("drain", "baseline")].append(BASELINE_X)
        if end == "top":
            spans[("drain", "baseline")].append(0.0)
        if nets["a"] == "ls_out":
            spans[("drain", "a")].append(0.0)
        spans[("drain", "vss")].append(VSS_BAR + BAR_WIDTH - 0.4)
        spans[("drain", "vdd")].append(VDD_BAR + BAR_WIDTH - 0.4)
        spans[("gate", "ctl")].append(EDGE_RIGHT)
        spans[("drain", "ctl_n")].append(STRAP_X)
        spans[("gate", "ctl_n")].append(STRAP_X)
        for (kind, net), xs in spans.items():
            depth = (DRAIN_TRACKS if kind == "drain" else GATE_TRACKS)[net]
            x0 = max(0.0, min(xs) - 0.3)
            x1 = min(EDGE_RIGHT, max(xs) + 0.3)
            hrect(M2, x0, x1, depth - TRACK_WIDTH / 2, depth + TRACK_WIDTH / 2)
            reach[(end, nets.get(net, net))] = (x0, x1, y_at(depth))

        # inverter output strapped across the row to the switch gate
        hrect(M2, STRAP_X - 0.15, STRAP_X + 0.15, DRAIN_TRACKS["ctl_n"] + 0.15, GATE_TRACKS["ctl_n"] - 0.15)

        # baseline column and supply bars meet the tracks
        draw.via2(BASELINE_X, y_at(DRAIN_TRACKS["baseline"]))
        for net, bar in (("vss", VSS_BAR), ("vdd", VDD_BAR)):
            y = y_at(DRAIN_TRACKS[net])
            draw.cuts(VIA2, 0.2, 0.2, bar + 0.2, y - 0.1, bar + BAR_WIDTH - 0.2, y + 0.1)

        # well and substrate ties of the cluster
        well_x0 = CLUSTER[1][5] - 0.645
        well_x1 = CLUSTER[2][5] + 0.6
        hrect(NWELL, well_x0, well_x1, PAD_DEPTH + 0.31, NTAP_DEPTH - TAP_WIDTH - 0.18)
        ntap_y = sorted((y_at(NTAP_DEPTH), y_at(NTAP_DEPTH - TAP_WIDTH)))
        tap(draw, "ntap", well_x0 + 0.245, ntap_y[0], well_x1 - 0.3, ntap_y[1])
        draw.rect(M1, well_x1 - 0.4, ntap_y[0], VDD_BAR + BAR_WIDTH - 0.1, ntap_y[1])
        draw.bar_stack(VDD_BAR, VDD_BAR + BAR_WIDTH, *ntap_y, metal1=False)
        ptap_y = sorted((y_at(PTAP_DEPTH), y_at(PTAP_DEPTH - TAP_WIDTH)))
        tap(draw, "ptap", right + TAP_WIDTH, ptap_y[0], VSS_BAR - 0.5, ptap_y[1])
        draw.rect(M1, VSS_BAR - 0.6, ptap_y[0], VSS_BAR + BAR_WIDTH - 0.1, ptap_y[1])
        draw.bar_stack(VSS_BAR, VSS_BAR + BAR_WIDTH, *ptap_y, metal1=False)
        print(f"baseline_tracker: placed the {nets['ctl']} switch, {len(CLUSTER)} bodies")

    # baseline column, and its strap onto the capacitor's top plate
    # The strap stops at the contact strip. Magic counts metal4 over the MiM
    # plate as wiring to the bottom plate, which the device model already holds.
    y_low = reach[("bottom", "baseline")][2]
    y_high = reach[("top", "baseline")][2]
    draw.rect(M3, BASELINE_X - COLUMN_WIDTH / 2, y_low - 0.2, BASELINE_X + COLUMN_WIDTH / 2, y_high + 0.2)
    strap_y0, strap_y1 = centre_y - 10.0, centre_y + 10.0
    draw.rect(M4, BASELINE_X - 0.2, strap_y0, strip_right, strap_y1)
    draw.cuts(VIA3, 0.2, 0.2, BASELINE_X - 0.2, strap_y0, BASELINE_X + 0.2, strap_y1)

    # capacitor bottom plate and the ring to the ground bar
    # The ring's straps pass under the capacitor with no via there, since
    # Magic allows no via2 under a MiM plate (capm.8).
    draw.rect(M3, cap_right - 0.5, cap_origin[1] + cy0, VSS_BAR + 0.1, cap_origin[1] + cy1)
    for offset in (-12.0, 0.0, 12.0):
        y = centre_y + offset
        draw.rect(M2, right + 0.05, y - 0.5, VSS_BAR + BAR_WIDTH - 0.1, y + 0.5)
        draw.cuts(VIA1, 0.15, 0.17, right + 0.1, y - 0.45, right + TAP_WIDTH - 0.05, y + 0.45)
        draw.cuts(VIA2, 0.2, 0.2, VSS_BAR + 0.2, y - 0.4, VSS_BAR + BAR_WIDTH - 0.2, y + 0.4)

    # supply bars
    top_y = snap(outer["top"] + DRAIN_TRACKS["vss"] + 0.65)
    bottom_y = snap(outer["bottom"] - DRAIN_TRACKS["vss"] - 0.65)
    for net, bar in (("vss", VSS_BAR), ("vdd", VDD_BAR)):
        draw.rect(M3, bar, bottom_y, bar + BAR_WIDTH, top_y)
        draw.label(M3, net, bar + 1.0, centre_y, bar, bottom_y, bar + BAR_WIDTH, top_y)

    # port labels at the edges
    for key, edge in ((("top", "baseline"), "left"), (("bottom", "ls_out"), "left"),
                      (("bottom", "precharge"), "right"), (("top", "track"), "right")):
        x0, x1, y = reach[key]
        x = x0 if edge == "left" else x1 - 0.6
        draw.label(M2, key[1], x + 0.3, y, x, y - TRACK_WIDTH / 2, x + 0.6, y + TRACK_WIDTH / 2)

    # write the library
    write(library, top, args.out, "baseline_tracker")


if __name__ == "__main__":
    main()
