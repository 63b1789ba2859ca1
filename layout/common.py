# Layout helpers

import pathlib

import gdstk

GRID = 0.005

NWELL = (64, 20)
DIFF_TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M3: (70, 16), M4: (71, 16)}


def snap(value):
    return round(value / GRID) * GRID


class Layout:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Fill a box with a centred array of square cuts."""
        nx = max(1, int((x1 - x0 - size) // (size + space)) + 1)
        ny = max(1, int((y1 - y0 - size) // (size + space)) + 1)
        span_x = nx * size + (nx - 1) * space
        span_y = ny * size + (ny - 1) * space
        left = snap((x0 + x1 - span_x) / 2)
        bottom = snap((y0 + y1 - span_y) / 2)
        for i in range(nx):
            for j in range(ny):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def via1(self, x, y):
        self.rect(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def tap(self, kind, x0, y0, x1, y1, inset=0.12):
        """Substrate (ptap) or well (ntap) tie in local interconnect, contacted along its length."""
        self.rect(DIFF_TAP, x0, y0, x1, y1)
        self.rect(PSDM if kind == "ptap" else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.rect(LI, x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            self.cuts(LICON, 0.17, 0.17, x0 + inset, y0, x1 - inset, y1)
        else:
            self.cuts(LICON, 0.17, 0.17, x0, y0 + inset, x1, y1 - inset)

    def bar_stack(self, x0, x1, y0, y1, metal1=True, metal2=True):
        """Join a strip to the metal3 supply bar between x0 and x1, from local interconnect or metal1 up."""
        if metal1:
            self.cuts(MCON, 0.17, 0.19, x0 + 0.2, y0, x1 - 0.2, y1)
            self.rect(M1, x0 + 0.1, y0, x1 - 0.1, y1)
        self.cuts(VIA1, 0.15, 0.17, x0 + 0.2, y0 + 0.06, x1 - 0.2, y1 - 0.06)
        if metal2:
            self.rect(M2, x0 + 0.1, y0, x1 - 0.1, y1)
        self.cuts(VIA2, 0.2, 0.2, x0 + 0.2, y0, x1 - 0.2, y1)

    def label(self, layer, text, x, y, x0, y0, x1, y1):
        self.rect(PIN[layer], x0, y0, x1, y1)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))


def terminals(body):
    """Name the metal1 pads of a generated body by where they sit: b and t for a
    resistor, source and drain sides l and r and gate g for a transistor."""
    pads = [p.bounding_box() for p in body.polygons if (p.layer, p.datatype) == M1]
    pads.sort(key=lambda b: (b[0][1] + b[1][1], b[0][0]))
    if len(pads) == 2:
        return {"b": pads[0], "t": pads[1]}
    sides = sorted(pads[:2], key=lambda b: b[0][0])
    return {"l": sides[0], "r": sides[1], "g": pads[2]}


def read_bodies(folder, library_name):
    """Read every generated device body in a folder into a new library."""
    library = gdstk.Library(library_name)
    bodies = {}
    for path in sorted(pathlib.Path(folder).glob("kr_*.gds")):
        for cell in gdstk.read_gds(str(path)).cells:
            if cell.name not in bodies:
                bodies[cell.name] = cell
                library.add(cell)
    return library, bodies


def write(library, top, out, title):
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{title}: wrote {out}, {x1 - x0:.2f} x {y1 - y0:.2f} um")
