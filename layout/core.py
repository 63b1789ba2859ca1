# Layout core

import argparse
import math

import gdstk

from common import LABEL, M1, M2, M3, MCON, NWELL, VIA2, Layout, read_bodies, snap, terminals, write

TRACK_WIDTH = 0.3
TRACK_PITCH = 0.6
STUB_WIDTH = 0.29
COLUMN_WIDTH = 0.4
TAP_HEIGHT = 0.41
TAP_GAP = 0.6
BAR_WIDTH = 2.0

# extractor rows, left to right
DUMMY = {"g": "vss", "l": "vss", "r": "vss"}
FINGER_P = {"g": "ls_out", "l": "outn", "r": "tail_e"}
FINGER_N = {"g": "baseline", "l": "outp", "r": "tail_e"}
TAIL_E = {"g": "vbn", "l": "tail_e", "r": "vss"}

EXTRACTOR_TAILS = [
    ("xtail1", "kr_n_w5_l1", TAIL_E, ""),
    ("xtail2", "kr_n_w5_l1", TAIL_E, ""),
    ("xtail3", "kr_n_w5_l1", TAIL_E, "m"),
    ("xtail4", "kr_n_w5_l1", TAIL_E, "m"),
]

EXTRACTOR_PAIR = [
    ("xdummy1", "kr_nlvt_w5_l1", DUMMY, ""),
    ("xinp1", "kr_nlvt_w5_l1", FINGER_P, "m"),
    ("xinn1", "kr_nlvt_w5_l1", FINGER_N, ""),
    ("xinn2", "kr_nlvt_w5_l1", FINGER_N, "m"),
    ("xinp2", "kr_nlvt_w5_l1", FINGER_P, ""),
    ("xinp3", "kr_nlvt_w5_l1", FINGER_P, "m"),
    ("xinn3", "kr_nlvt_w5_l1", FINGER_N, ""),
    ("xinn4", "kr_nlvt_w5_l1", FINGER_N, "m"),
    ("xinp4", "kr_nlvt_w5_l1", FINGER_P, ""),
    ("xdummy2", "kr_nlvt_w5_l1", DUMMY, "m"),
]

# Each load is split in two series halves, interleaved ABBA between two shorted
# dummies. The halves of one load meet at their top ends, so both load nodes
# reach the bottom channel.
LOAD_BODY = "kr_res_l11p85"
EXTRACTOR_LOADS = [
    ("xloadd1", LOAD_BODY, {"b": "vdd", "t": "vdd"}, ""),
    ("xloadp1", LOAD_BODY, {"b": "outp", "t": "midp"}, ""),
    ("xloadn1", LOAD_BODY, {"b": "outn", "t": "midn"}, ""),
    ("xloadn2", LOAD_BODY, {"b": "vdd", "t": "midn"}, ""),
    ("xloadp2", LOAD_BODY, {"b": "vdd", "t": "midp"}, ""),
    ("xloadd2", LOAD_BODY, {"b": "vdd", "t": "vdd"}, ""),
]

# restorer rows, left to right
# Flags: m mirrors a body about its own axis, t turns it against its row. The
# first inverter is turned in both rows so that out, the slowest node, stays in
# the channel between them.
RESTORER_N = [
    ("xo2n", "kr_n_w0p5_l0p15", {"g": "out_n", "l": "rx", "r": "vss"}, ""),
    ("xbinvn", "kr_n_w0p5_l0p15", {"g": "bias_en", "l": "bias_n", "r": "vss"}, ""),
    ("xo1n", "kr_n_w0p5_l0p15", {"g": "out", "l": "out_n", "r": "vss"}, "mt"),
    ("xclampo", "kr_n_w0p5_l0p15", {"g": "bias_n", "l": "out", "r": "vss"}, "m"),
    ("xmout", "kr_n_w2_l0p5", {"g": "m", "l": "out", "r": "vss"}, ""),
    ("xinp", "kr_n_w4_l0p5", {"g": "outp", "l": "a", "r": "tail_r"}, ""),
    ("xtail1", "kr_n_w5_l1", {"g": "vbn", "l": "vss", "r": "tail_r"}, ""),
    ("xtail2", "kr_n_w5_l1", {"g": "vbn", "l": "vss", "r": "tail_r"}, "m"),
    ("xinn", "kr_n_w4_l0p5", {"g": "outn", "l": "b", "r": "tail_r"}, "m"),
    ("xmdiode", "kr_n_w2_l0p5", {"g": "m", "l": "m", "r": "vss"}, "m"),
    ("xclampm", "kr_n_w0p5_l0p15", {"g": "bias_n", "l": "m", "r": "vss"}, ""),
]

RESTORER_P = [
    ("xo2p", "kr_p_w1_l0p15", {"g": "out_n", "l": "rx", "r": "vdd"}, ""),
    ("xbinvp", "kr_p_w1_l0p15", {"g": "bias_en", "l": "bias_n", "r": "vdd"}, ""),
    ("xo1p", "kr_p_w1_l0p15", {"g": "out", "l": "out_n", "r": "vdd"}, "mt"),
    ("xmira", "kr_plvt_w1_l0p5", {"g": "a", "l": "out", "r": "vdd"}, ""),
    ("xclampa", "kr_p_w0p5_l0p15", {"g": "bias_en", "l": "a", "r": "vdd"}, "m"),
    ("xloada", "kr_plvt_w2_l0p5", {"g": "a", "l": "a", "r": "vdd"}, ""),
    ("xcrossap", "kr_plvt_w1_l0p5", {"g": "b", "l": "a", "r": "vdd"}, ""),
    ("xholdap", "kr_plvt_w8_l0p5", {"g": "b", "l": "a", "r": "hsrc"}, ""),
    ("xholdsw", "kr_plvt_w4_l0p35", {"g": "clk_gated", "l": "hsrc", "r": "vdd"}, ""),
    ("xholdbp", "kr_plvt_w8_l0p5", {"g": "a", "l": "b", "r": "hsrc"}, "m"),
    ("xcrossbp", "kr_plvt_w1_l0p5", {"g": "a", "l": "b", "r": "vdd"}, "m"),
    ("xloadb", "kr_plvt_w2_l0p5", {"g": "b", "l": "b", "r": "vdd"}, "m"),
    ("xclampb", "kr_p_w0p5_l0p15", {"g": "bias_en", "l": "b", "r": "vdd"}, ""),
    ("xmirb", "kr_plvt_w1_l0p5", {"g": "b", "l": "m", "r": "vdd"}, "m"),
]

# rows bottom to top: name, devices, flipped (gate side down), centre pair, tie, gap
# A flipped row has its tie strip below it, any other above. The load row keeps
# the resistor implant (rpm) 0.84 um apart.
ROWS = [
    ("extractor tails", EXTRACTOR_TAILS, True, ("xtail2", "xtail3"), "ptap", 0.5),
    ("extractor pair", EXTRACTOR_PAIR, False, ("xinp2", "xinp3"), "ptap", 0.5),
    ("extractor loads", EXTRACTOR_LOADS, False, ("xloadn1", "xloadn2"), "ptap", 0.9),
    ("restorer nmos", RESTORER_N, True, ("xtail1", "xtail2"), "ptap", 0.5),
    ("restorer pmos", RESTORER_P, False, ("xholdsw", "xholdsw"), "ntap", 0.5),
]

# Nets that reach more than one channel zone meet on a metal3 column. The
# differential pairs sit mirrored about the axis like their devices. The outp
# and outn columns pass the pair and load rows in the gaps between bodies, so
# no segment or finger lies under either.
COLUMNS = {
    "outp": -2.17,
    "outn": 2.17,
    "a": -3.0,
    "b": 3.0,
    "m": 6.0,
    "out": -8.8,
    "bias_n": -10.4,
    "out_n": -12.2,
    "bias_en": -13.8,
    "rx": -15.4,
}

# Columns that join only some zones of their net, as (net, x, zones). vbn climbs
# the left edge to the channel below the restorer, and a short column on the
# axis takes it up between the restorer's input gates to the tails, so that no
# stub of the restorer's output stage comes near it. m still has to cross the
# axis under that column, because both of its gates face down.
BRIDGES = [
    ("vbn", -17.0, [(0, "high"), (3, "low")]),
    ("vbn", 0.0, [(3, "low"), (3, "high")]),
]

# A substrate ring, tied to vss, closes round the pair and its loads: strips
# below the pair and above the loads, and a side strip at each end.
RING = ("extractor pair", "extractor loads")
RING_CLEARANCE = 1.8
TIE_PITCH = 2.0

# Tracks of these nets sit next to their rows, for the shortest stubs.
NEAR = ["out"]

# Pads sent past their own zone, by row: the pair's sources and dummies drop to
# the tails' tracks, so their stubs cross outp and outn alike and tail_e runs
# beside neither.
PAD_ZONES = {
    ("extractor pair", "tail_e"): "low",
}

# Track order bottom to top, where it must be set. A shield is a supply track
# with no pads, so that both nets of a pair have the same neighbours. Below the
# restorer, vbn runs farthest from the rows on each side of its bridge, so that
# no other stub crosses it.
SHIELD = " shield"
TRACK_ORDER = {
    (1, "low"): ["vss", "tail_e"],
    (1, "high"): ["vss", "outn", "outp", "vss shield"],
    (2, "low"): ["vss", "baseline", "ls_out"],
    (2, "high"): ["vdd", "outp", "outn"],
    (3, "low"): ["midp", "midn", "vdd", "vbn"],
    (3, "high"): ["vdd shield", "out_n", "bias_en", "m", "vss", "bias_n", "outp", "outn", "vss shield", "vbn"],
    (5, "low"): ["clk_gated", "out_n", "bias_en", "vdd", "b", "a"],
}

# Each pair's tracks span the same width in every zone that holds both.
MATCHED = [("outp", "outn"), ("a", "b")]

# Tracks that reach past both columns of a pair, so that both cross them.
ACROSS = {(3, "low", "vbn"): ("outp", "outn")}

# Inner nets that benches probe. They are named by a text label alone, with no
# pin, so that the extraction of a planted layout fault keeps their names.
PROBED = ["outp", "outn"]

# port tracks by channel zone, and the edge each leaves from
# vbn stays in the lower channels and clk_gated in the top one, so the two never
# cross. clk_gated leaves upwards on metal3 from the hold switch's gate on the
# axis, so that it crosses a and b alike and runs beside neither.
PORTS = {
    (0, "high", "vbn"): "left",
    (2, "low", "ls_out"): "left",
    (2, "low", "baseline"): "left",
    (3, "high", "bias_en"): "left",
    (5, "low", "clk_gated"): "top",
    (4, "low", "rx"): "left",
}


def transform(box, origin, flipped, mirrored):
    (x0, y0), (x1, y1) = box
    sy = -1 if flipped else 1
    sx = -1 if mirrored else 1
    xs = sorted((origin[0] + sx * x0, origin[0] + sx * x1))
    ys = sorted((origin[1] + sy * y0, origin[1] + sy * y1))
    return xs[0], ys[0], xs[1], ys[1]


def reference(body, origin, flipped, mirrored):
    rotation = math.pi if mirrored else 0
    reflect = flipped != mirrored
    return gdstk.Reference(body, (snap(origin[0]), snap(origin[1])), rotation=rotation, x_reflection=reflect)


def height(body):
    (_, y0), (_, y1) = body.bounding_box()
    return y1 - y0


def pin_up(pin, flipped):
    return (pin in ("g", "t")) != flipped


def orientation(row_flipped, flags):
    return row_flipped != ("t" in flags), "m" in flags


def zone_of(index, pin, flipped, part=None):
    """Pads going up land in the low zone of the channel above, pads going down in the high zone below."""
    if pin_up(pin, flipped):
        return index + 1, part or "low"
    return index, part or "high"


def place_row(bodies, devices, centre_pair, gap):
    """Give each device an x centre, with the centre pair about x = 0."""
    xs = {}
    x = 0.0
    previous = None
    for name, body_name, _, _ in devices:
        (bx0, _), (bx1, _) = bodies[body_name].bounding_box()
        half = (bx1 - bx0) / 2
        if previous is not None:
            x += previous + gap + half
        xs[name] = x
        previous = half
    shift = (xs[centre_pair[0]] + xs[centre_pair[1]]) / 2
    return {name: snap(x - shift) for name, x in xs.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--devices", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    # read device bodies
    library, bodies = read_bodies(args.devices, "kea_rail_core")
    print(f"core: read {len(bodies)} device bodies")

    top = library.new_cell("core")
    draw = Layout(top)

    # place devices along each row
    xs_by_row = [place_row(bodies, row[1], row[3], row[5]) for row in ROWS]
    row_heights = [max(height(bodies[body]) for _, body, _, _ in row[1]) for row in ROWS]

    # sort pads into channel zones
    zones = {}
    for index, (title, devices, flipped, _, _, _) in enumerate(ROWS):
        for _, _, nets, flags in devices:
            for pin, net in nets.items():
                zone = zone_of(index, pin, orientation(flipped, flags)[0], PAD_ZONES.get((title, net)))
                zones.setdefault(zone, [])
                if net not in zones[zone]:
                    zones[zone].append(net)
    for net, _, joined in BRIDGES:
        for zone in joined:
            zones.setdefault(zone, [])
            if net not in zones[zone]:
                zones[zone].append(net)
    for zone, order in TRACK_ORDER.items():
        if sorted(net for net in order if not net.endswith(SHIELD)) != sorted(zones[zone]):
            raise SystemExit(f"core: zone {zone} holds {zones[zone]}, not {order}")
        zones[zone] = list(order)

    # size the supply bars beside the widest row
    x_min = min(x for xs in xs_by_row for x in xs.values()) - 2.0
    x_max = max(x for xs in xs_by_row for x in xs.values()) + 2.0
    column_xs = list(COLUMNS.values()) + [x for _, x, _ in BRIDGES]
    x_min = min(x_min, min(column_xs) - 1.0)
    x_max = max(x_max, max(column_xs) + 1.0)
    bar_left = (x_min - BAR_WIDTH, x_min)
    bar_right = (x_max, x_max + BAR_WIDTH)
    edge_left = bar_left[0] - 1.0
    edge_right = bar_right[1] + 1.0

    # stack channels and rows bottom up
    track_y = {}
    row_base = []
    y = 0.0
    for channel in range(len(ROWS) + 1):
        y += 0.8
        for part in ("low", "high"):
            nets = zones.get((channel, part), [])
            if (channel, part) not in TRACK_ORDER:
                nets = sorted(nets, key=lambda net: (net in NEAR) == (part == "high"))
            for net in nets:
                track_y[(channel, part, net)] = snap(y + TRACK_WIDTH / 2)
                y += TRACK_PITCH
            y += 0.2
        y += 0.6
        if channel < len(ROWS):
            tap_below = ROWS[channel][2]
            row_base.append((snap(y), tap_below))
            y += row_heights[channel] + TAP_HEIGHT + 2 * TAP_GAP + 0.7
            if ROWS[channel][0] == RING[0]:
                y += TAP_HEIGHT + 2 * TAP_GAP
    top_y = snap(y)

    # place bodies on their row's base line
    stubs = []
    strips = []
    ring_y = []
    for index, ((title, devices, flipped, _, tap, _), xs) in enumerate(zip(ROWS, xs_by_row)):
        base, tap_below = row_base[index]
        body_bottom = base + (TAP_HEIGHT + 2 * TAP_GAP if tap_below or title == RING[0] else 0.0)
        for name, body_name, nets, flags in devices:
            turned, mirrored = orientation(flipped, flags)
            body = bodies[body_name]
            (_, by0), (_, by1) = body.bounding_box()
            origin_y = body_bottom + by1 if turned else body_bottom - by0
            origin = (xs[name], snap(origin_y))
            top.add(reference(body, origin, turned, mirrored))
            pads = terminals(body)
            for pin, net in nets.items():
                x0, y0, x1, y1 = transform(pads[pin], origin, turned, mirrored)
                up = pin_up(pin, turned)
                zone = zone_of(index, pin, turned, PAD_ZONES.get((title, net)))
                stubs.append((net, snap((x0 + x1) / 2), y1 if up else y0, up, zone))

        # substrate or well tie along the row
        row_top = body_bottom + row_heights[index]
        tap_y = base + TAP_GAP if tap_below else row_top + TAP_GAP
        strips.append((strip(draw, tap, tap_y, bar_left, bar_right), tap))
        if title == RING[0]:
            strips.append((strip(draw, tap, base + TAP_GAP, bar_left, bar_right), tap))
            ring_y.append(base + TAP_GAP)
        if title == RING[1]:
            ring_y.append(tap_y + TAP_HEIGHT)
        if tap == "ntap":
            draw.rect(NWELL, bar_left[1] + 0.5, body_bottom - 0.5, bar_right[1] + 0.3, tap_y + TAP_HEIGHT)
        print(f"core: placed {title}, {len(devices)} bodies")

    # ring sides beside the pair and its loads
    ring_rows = [xs for row, xs in zip(ROWS, xs_by_row) if row[0] in RING]
    half = max(abs(x) for xs in ring_rows for x in xs.values()) + RING_CLEARANCE
    edges = sorted((y0, y1) for (_, y0, _, y1), _ in strips if ring_y[0] <= y0 and y1 <= ring_y[1])
    for (_, below), (above, _) in zip(edges, edges[1:]):
        for side in (-1, 1):
            draw.tap("ptap", side * half - TAP_HEIGHT / 2, below, side * half + TAP_HEIGHT / 2, above)

    # metal1 stubs from pads to their tracks
    reach = {}
    spans = []
    for net, x, y, up, zone in stubs:
        ty = track_y[(zone[0], zone[1], net)]
        end = ty + 0.165 if up else ty - 0.165
        bottom, top_end = sorted((y - (0.1 if up else -0.1), end))
        draw.rect(M1, x - STUB_WIDTH / 2, bottom, x + STUB_WIDTH / 2, top_end)
        spans.append((x, bottom, top_end))
        draw.via1(x, ty)
        reach.setdefault((zone[0], zone[1], net), []).append(x)

    # tie every strip to its supply along its length, between the stubs
    ties = 0
    for (x0, y0, x1, y1), kind in strips:
        blocked = [x for x, bottom, top_end in spans if bottom < y1 + 0.2 and top_end > y0 - 0.2]
        ties += tie_along(draw, kind, x0, y0, x1, y1, blocked, bar_left if kind == "ptap" else bar_right)
    print(f"core: {len(strips)} tie strips, {ties} ties along them")

    # track extents, the same for both nets of a matched pair
    extent = {}
    for key in track_y:
        xs = list(reach.get(key, []))
        if key[2] in COLUMNS:
            xs.append(COLUMNS[key[2]])
        xs += [x for net, x, joined in BRIDGES if net == key[2] and key[:2] in joined]
        if xs:
            extent[key] = (min(xs) - 0.3, max(xs) + 0.3)
    for first, second in MATCHED:
        for (channel, part, net) in list(extent):
            if net == first and (channel, part, second) in extent:
                pair = ((channel, part, first), (channel, part, second))
                span = (min(extent[key][0] for key in pair), max(extent[key][1] for key in pair))
                half = max(-span[0], span[1])
                for key in pair:
                    extent[key] = (-half, half)

    for key, pair in ACROSS.items():
        xs = [COLUMNS[net] for net in pair]
        extent[key] = (min(extent[key][0], min(xs) - 0.5), max(extent[key][1], max(xs) + 0.5))

    # shields span every track of their zone
    for key in track_y:
        if key[2].endswith(SHIELD):
            spans = [extent[other] for other in extent if other[:2] == key[:2]]
            extent[key] = (min(span[0] for span in spans), max(span[1] for span in spans))

    # metal2 tracks, reaching columns, bars and port edges
    for (channel, part, net), ty in track_y.items():
        left, right = extent[(channel, part, net)]
        supply = net.removesuffix(SHIELD)
        if supply == "vss" or PORTS.get((channel, part, net)) == "left":
            left = edge_left
        if supply == "vdd" or PORTS.get((channel, part, net)) == "right":
            right = edge_right
        draw.rect(M2, left, ty - TRACK_WIDTH / 2, right, ty + TRACK_WIDTH / 2)
        if supply == "vss":
            draw.cuts(VIA2, 0.2, 0.2, bar_left[0] + 0.1, ty - 0.1, bar_left[1] - 0.1, ty + 0.1)
        if supply == "vdd":
            draw.cuts(VIA2, 0.2, 0.2, bar_right[0] + 0.1, ty - 0.1, bar_right[1] - 0.1, ty + 0.1)

    # metal3 columns, each with a via on every track it joins
    columns = [(net, x, None) for net, x in COLUMNS.items()] + BRIDGES
    for net, x, joined in columns:
        ys = [ty for key, ty in track_y.items() if key[2] == net and (joined is None or key[:2] in joined)]
        for ty in ys:
            draw.via2(x, ty)
        draw.rect(M3, x - COLUMN_WIDTH / 2, min(ys) - 0.2, x + COLUMN_WIDTH / 2, max(ys) + 0.2)
    print(f"core: {len(track_y)} tracks, {len(columns)} columns")

    # supply bars
    draw.rect(M3, bar_left[0], 0.0, bar_left[1], top_y)
    draw.rect(M3, bar_right[0], 0.0, bar_right[1], top_y)
    draw.label(M3, "vss", sum(bar_left) / 2, top_y / 2, bar_left[0], 0.0, bar_left[1], top_y)
    draw.label(M3, "vdd", sum(bar_right) / 2, top_y / 2, bar_right[0], 0.0, bar_right[1], top_y)

    # port labels at the edges
    for (channel, part, net), edge in PORTS.items():
        ty = track_y[(channel, part, net)]
        if edge == "top":
            x = sum(extent[(channel, part, net)]) / 2
            draw.via2(x, ty)
            draw.rect(M3, x - COLUMN_WIDTH / 2, ty - 0.2, x + COLUMN_WIDTH / 2, top_y)
            draw.label(M3, net, x, top_y - 0.3, x - COLUMN_WIDTH / 2, top_y - 0.6, x + COLUMN_WIDTH / 2, top_y)
            continue
        x = edge_left if edge == "left" else edge_right - 0.6
        draw.label(M2, net, x + 0.3, ty, x, ty - TRACK_WIDTH / 2, x + 0.6, ty + TRACK_WIDTH / 2)

    # name the probed inner nets on their columns
    for net in PROBED:
        ty = min(ty for key, ty in track_y.items() if key[2] == net)
        top.add(gdstk.Label(net, (snap(COLUMNS[net]), snap(ty)), layer=LABEL[M3][0], texttype=LABEL[M3][1]))

    # write the library
    write(library, top, args.out, "core")


def tie_along(draw, kind, x0, y0, x1, y1, blocked, bar):
    """Strap a strip in metal2 from its bar, joined to it wherever no stub crosses."""
    reach = 0.145 + 0.14 + STUB_WIDTH / 2
    count = 0
    x = x0 + 0.5
    last = None
    while x < x1 - 0.5:
        clear = all(abs(x - stub) >= reach for stub in blocked) and not bar[0] - 0.5 < x < bar[1] + 0.5
        if clear and (last is None or x - last >= TIE_PITCH):
            draw.rect(MCON, x - 0.085, (y0 + y1) / 2 - 0.085, x + 0.085, (y0 + y1) / 2 + 0.085)
            draw.rect(M1, x - 0.145, y0, x + 0.145, y1)
            draw.via1(x, (y0 + y1) / 2)
            last = x
            count += 1
        x += 0.05
    draw.rect(M2, min(x0, bar[0] + 0.1), y0, max(x1, bar[1] - 0.1), y1)
    return count


def strip(draw, kind, y, bar_left, bar_right):
    """Tie strip in local interconnect, joined to its supply bar by a via stack."""
    if kind == "ptap":
        x0, x1 = bar_left[0] + 0.2, bar_right[0] + 0.5
    else:
        x0, x1 = bar_left[1] + 1.0, bar_right[1] - 0.2
        draw.rect(NWELL, x0 - 0.5, y - 0.5, x1 + 0.5, y + TAP_HEIGHT + 0.5)
    y1 = y + TAP_HEIGHT
    draw.tap(kind, x0, y, x1, y1)
    bar = bar_left if kind == "ptap" else bar_right
    draw.bar_stack(bar[0], bar[1], y, y1)
    return x0, y, x1, y1


if __name__ == "__main__":
    main()
