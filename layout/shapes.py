"""Drawing helpers that every layout script shares: layers, boxes, cuts, vias, taps, wells, rings and plots."""

import gdstk

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "diode": (81, 23), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"m1": (68, 5), "m2": (69, 5), "m3": (70, 5)}
GRID = 0.005

# ring sides, and tap strips unless given a width, with their contact row down the middle
TAP = 0.41


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.wires = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
        if net is not None and layer in ("m2", "m3"):
            self.wires.append((layer, x0, y0, x1, y1, net))

    def label(self, layer, text, x, y):
        number, kind = LABELS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        """Fill a box with square cuts, centred, as many as fit. Returns the box that the cuts take."""
        across = max(1, int((x1 - x0 - size) // (size + space)) + 1)
        up = max(1, int((y1 - y0 - size) // (size + space)) + 1)
        left = (x0 + x1) / 2 - (across * size + (across - 1) * space) / 2
        bottom = (y0 + y1) / 2 - (up * size + (up - 1) * space) / 2
        for i in range(across):
            for j in range(up):
                x = left + i * (size + space)
                y = bottom + j * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return left, bottom, left + across * size + (across - 1) * space, bottom + up * size + (up - 1) * space

    def licons(self, x0, y0, x1, y1):
        return self.cuts("licon", 0.17, 0.17, x0, y0, x1, y1)

    def mcons(self, x0, y0, x1, y1):
        return self.cuts("mcon", 0.17, 0.19, x0, y0, x1, y1)

    # stacked vias, one cut each, centred on a point

    def via1(self, x, y, net=None):
        self.box("m1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        self.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("m2", x - 0.16, y - 0.16, x + 0.16, y + 0.16, net)

    def via2(self, x, y, net=None):
        self.box("m2", x - 0.185, y - 0.185, x + 0.185, y + 0.185, net)
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)

    def via3(self, x, y, net=None):
        self.box("m3", x - 0.28, y - 0.28, x + 0.28, y + 0.28, net)
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Port:
    """A terminal on met1 that a riser can land on: a box and the net it carries."""

    def __init__(self, net, x0, y0, x1, y1):
        self.net, self.x0, self.y0, self.x1, self.y1 = net, x0, y0, x1, y1

    def centre(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2


def well_tap(d, x0, y0, height, kind, net, width=TAP):
    """A vertical tap strip with contacts up to met1: n+ in an n-well, p+ in a p-well or the substrate."""
    t1 = x0 + width
    d.box("tap", x0, y0, t1, y0 + height)
    d.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, t1 + 0.125, y0 + height + 0.125)
    c0, c1 = (x0 + t1) / 2 - 0.085, (x0 + t1) / 2 + 0.085
    d.licons(c0, y0 + 0.06, c1, y0 + height - 0.06)
    d.box("li", c0, y0 - 0.02, c1, y0 + height + 0.02)
    d.mcons(c0, y0 + 0.06, c1, y0 + height - 0.06)
    d.box("m1", c0 - 0.03, y0, c1 + 0.03, y0 + height)
    return Port(net, c0 - 0.03, y0, c1 + 0.03, y0 + height)


def nwell(d, x0, y0, x1, y1):
    d.box("nwell", x0, y0, x1, y1)


def ring(d, x0, y0, x1, y1, kind="p"):
    """A tap ring with contacts up to met1 on every side: p+ in the substrate, n+ in an n-well."""
    for box in ((x0, y0, x1, y0 + TAP), (x0, y1 - TAP, x1, y1),
                (x0, y0 + TAP, x0 + TAP, y1 - TAP), (x1 - TAP, y0 + TAP, x1, y1 - TAP)):
        d.box("tap", *box)
        d.box("nsdm" if kind == "n" else "psdm", box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
        upright = box[3] - box[1] > box[2] - box[0]
        inner = (box[0] + 0.12, box[1] + 0.12, box[2] - 0.12, box[3] - 0.12)
        if upright:
            inner = (inner[0], inner[1] + 0.3, inner[2], inner[3] - 0.3)
        d.licons(*inner)
        d.box("li", *box)

        # met1 ends 0.06 past the contacts along the side, however the row falls
        cuts = d.mcons(*inner)
        m1 = [box[0] + 0.09, box[1] + 0.09, box[2] - 0.09, box[3] - 0.09]
        if upright:
            m1[1], m1[3] = min(m1[1], cuts[1] - 0.06), max(m1[3], cuts[3] + 0.06)
        else:
            m1[0], m1[2] = min(m1[0], cuts[0] - 0.06), max(m1[2], cuts[2] + 0.06)
        d.box("m1", *m1)


def plot(path, png, size=(9, 5.5)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    colours = {(64, 18): "#c8c8c8", (64, 20): "#b0d8b0", (65, 20): "#2e8b57", (65, 44): "#6b8e23",
               (66, 20): "#d03030", (66, 13): "#f08080", (67, 20): "#9370db", (68, 20): "#4169e1",
               (69, 20): "#ff69b4", (70, 20): "#20b2aa", (71, 20): "#daa520", (89, 44): "#8b4513"}
    cell = gdstk.read_gds(path).top_level()[0]
    figure, axes = plt.subplots(figsize=size, dpi=110)
    for key, colour in colours.items():
        for polygon in cell.get_polygons(layer=key[0], datatype=key[1]):
            axes.add_patch(plt.Polygon(polygon.points, closed=True, facecolor=colour, edgecolor="none", alpha=0.45))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(cell.name)
    figure.tight_layout()
    figure.savefig(png)
