# Pin table of a macro's LEF

import argparse
import re
import sys


def read_lef(path):
    """Size and pins (direction, layer and rectangles) of the one macro in a LEF."""
    text = open(path).read()
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)
    if not size:
        raise SystemExit(f"pin_table: no SIZE in {path}")
    pins = {}
    for match in re.finditer(r"  PIN (\S+)\n(.*?)\n  END \1", text, re.S):
        name, body = match.groups()
        direction = re.search(r"DIRECTION (\w+)", body).group(1)
        shapes = []
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                shapes.append((layer, tuple(map(float, words[1:5]))))
        if not shapes:
            raise SystemExit(f"pin_table: pin {name} has no rectangle")
        pins[name] = (direction, shapes)
    return (float(size.group(1)), float(size.group(2))), pins


def edge(box, size):
    """The die edge that a pin rectangle touches, or 'strap' for one that touches none."""
    x0, y0, x1, y1 = box
    width, height = size
    for name, touches, position in (("north", abs(y1 - height) < 1e-3, (x0 + x1) / 2),
                                    ("south", abs(y0) < 1e-3 and y1 - y0 < 5, (x0 + x1) / 2),
                                    ("west", abs(x0) < 1e-3, (y0 + y1) / 2),
                                    ("east", abs(x1 - width) < 1e-3, (y0 + y1) / 2)):
        if touches:
            return name, position
    return "strap", (x0 + x1) / 2


def rows(size, pins):
    """One row a pin; supplies list the x of each strap."""
    for name, (direction, shapes) in pins.items():
        layer = shapes[0][0]
        if direction == "INOUT":
            spans = ", ".join(f"{box[0]:.2f} to {box[2]:.2f}" for _, box in sorted(shapes, key=lambda s: s[1][0]))
            low = min(box[1] for _, box in shapes)
            high = max(box[3] for _, box in shapes)
            yield name, direction.lower(), layer, "straps", f"x {spans}; y {low:.2f} to {high:.2f}"
            continue
        side, position = edge(shapes[0][1], size)
        axis = "x" if side in ("north", "south", "strap") else "y"
        x0, y0, x1, y1 = shapes[0][1]
        yield name, direction.lower(), layer, side, f"{axis} {position:.2f}, {x1 - x0:.2f} by {y1 - y0:.2f}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("lef")
    args = parser.parse_args()
    size, pins = read_lef(args.lef)
    print(f"pin_table: {len(pins)} pins on a {size[0]:.2f} by {size[1]:.2f} um macro", file=sys.stderr)

    # print in the order of the LEF
    print("| Pin | Direction | Layer | Edge | Position (um) |")
    print("|---|---|---|---|---|")
    for row in rows(size, pins):
        print("| " + " | ".join(row) + " |")


if __name__ == "__main__":
    main()
