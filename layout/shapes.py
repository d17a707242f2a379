"""Drawing helpers that every layout script shares: layers, boxes, cuts, vias, taps, wells, rings, devices, the bus
of net tracks and plots."""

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


# source and drain strip between gates, and the bus layout around a transistor
SD = 0.36
SOURCE_BUS = (-0.62, -0.32)
DRAIN_BUS = (0.70, 1.00)
RISER = 0.28
TRACK = 0.40
TRACK_PITCH = 1.0


def mos(d, x0, y0, kind, w, l, nf, nets, lvt=False, tap_below=False):
    """A transistor of nf gate fingers along x, diffusion bottom left at (x0, y0).

    nets = (drain, gate, source, body). Strips alternate source, drain, source, ...; a body tap
    sits at the right and joins the source bus when both are one net. Returns the ports and the right edge.
    """
    drain, gate, source, body = nets
    tap_gap = 0.4
    x1 = x0 + nf * l + (nf + 1) * SD
    y1 = y0 + w
    diff_implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    d.box("diff", x0, y0, x1, y1)

    # gates and their poly bar above the diffusion
    bar = (y1 + 0.16, y1 + 0.50)
    b0, b1 = x0 + SD - 0.11, x1 - SD + 0.11
    for i in range(nf):
        g = x0 + SD + i * (l + SD)
        d.box("poly", g, y0 - 0.13, g + l, bar[1])
    d.box("poly", b0, bar[0], b1, bar[1])
    d.licons(b0 + 0.05, bar[0] + 0.08, b1 - 0.05, bar[1] - 0.08)
    d.box("npc", b0 - 0.05, bar[0] - 0.02, b1 + 0.05, bar[1] + 0.1)
    d.box("li", x0 - 0.7, bar[0] + 0.08, b1 + 0.05, bar[1] - 0.08)
    gx, gy = x0 - 0.55, (bar[0] + bar[1]) / 2
    d.box("mcon", gx - 0.085, gy - 0.085, gx + 0.085, gy + 0.085)
    d.box("m1", gx - 0.16, gy - 0.175, gx + 0.16, gy + 0.175)
    ports = {"g": Port(gate, gx - 0.16, gy - 0.175, gx + 0.16, gy + 0.175)}

    # source and drain strips
    for i in range(nf + 1):
        s = x0 + i * (l + SD)
        c0, c1 = s + (SD - 0.17) / 2, s + (SD + 0.17) / 2
        d.licons(c0, y0 + 0.06, c1, y1 - 0.06)
        d.box("li", c0, y0 - 0.02, c1, y1 + 0.02)
        d.mcons(c0, y0 + 0.06, c1, y1 - 0.06)
        if i % 2 == 0:
            d.box("m1", c0 - 0.03, y0 + SOURCE_BUS[0], c1 + 0.03, y1)
        else:
            d.box("m1", c0 - 0.03, y0, c1 + 0.03, y1 + DRAIN_BUS[1])
    source_bus = [x0, x1]

    # body tap
    t0, t1 = x1 + tap_gap, x1 + tap_gap + 0.41
    d.box("tap", t0, y0, t1, y1)
    d.box(tap_implant, x1 + tap_gap / 2, y0 - (0.875 if tap_below else 0.125), t1 + 0.125, y1 + 0.125)
    d.licons(t0 + 0.12, y0 + 0.06, t1 - 0.12, y1 - 0.06)
    d.box("li", t0 + 0.12, y0 - 0.02, t1 - 0.12, y1 + 0.02)
    d.mcons(t0 + 0.12, y0 + 0.06, t1 - 0.12, y1 - 0.06)
    if body == source:
        d.box("m1", t0 + 0.09, y0 + SOURCE_BUS[0], t1 - 0.09, y1)
        source_bus[1] = t1 - 0.09
    else:
        d.box("m1", t0 + 0.09, y0, t1 - 0.09, y1)
        ports["b"] = Port(body, t0 + 0.09, y0, t1 - 0.09, y1)
    d.box(diff_implant, x0 - 0.125, y0 - 0.125, x1 + tap_gap / 2, y1 + 0.125)
    if lvt:
        d.box("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, bar[1] + 0.05)

    d.box("m1", source_bus[0], y0 + SOURCE_BUS[0], source_bus[1], y0 + SOURCE_BUS[1])
    if tap_below:
        # a long row needs a tap strip along it, within 15 um of all its diffusion (latch-up)
        d.box("tap", x0, y0 - 0.75, x1, y0 - 0.40)
        d.box(tap_implant, x0 - 0.125, y0 - 0.875, x1 + tap_gap / 2, y0 - 0.2)
        d.licons(x0 + 0.12, y0 - 0.66, x1 - 0.12, y0 - 0.49)
        d.box("li", x0 + 0.04, y0 - 0.66, x1 - 0.04, y0 - 0.49)
        d.mcons(x0 + 0.12, y0 - 0.66, x1 - 0.12, y0 - 0.49)
        d.box("m1", x0, y0 - 0.72, source_bus[1], y0 + SOURCE_BUS[1])
    ports["s"] = Port(source, source_bus[0], y0 + SOURCE_BUS[0], source_bus[1], y0 + SOURCE_BUS[1])
    d.box("m1", x0, y1 + DRAIN_BUS[0], x1, y1 + DRAIN_BUS[1])
    ports["d"] = Port(drain, x0, y1 + DRAIN_BUS[0], x1, y1 + DRAIN_BUS[1])
    return ports, t1


def poly_resistor_strip(d, x0, y0, length):
    """One straight res_high_po strip, 0.35 um wide, body from y0 to y0 + length, with a contact head at each end.

    Returns the met1 boxes of the bottom and top heads.
    """
    w, head = 0.35, 2.08
    x1 = x0 + w
    d.box("poly", x0, y0 - head, x1, y0 + length + head)
    d.box("polyres", x0, y0, x1, y0 + length)
    d.box("rpm", x0 - 0.46, y0 - head - 0.2, x1 + 0.46, y0 + length + head + 0.2)
    d.box("psdm", x0 - 0.11, y0 - head - 0.11, x1 + 0.11, y0 + length + head + 0.11)
    d.box("npc", x0 - 0.095, y0 - head - 0.095, x1 + 0.095, y0 + length + head + 0.095)
    heads = []
    for c0 in (y0 - 2.0, y0 + length):
        d.box("licon", x0 + 0.08, c0, x1 - 0.08, c0 + 2.0)
        d.box("li", x0, c0 - 0.08, x1, c0 + 2.08)
        d.mcons(x0 + 0.09, c0 + 0.06, x1 - 0.09, c0 + 1.94)
        heads.append((x0 + 0.05, c0 + 0.03, x1 - 0.05, c0 + 1.97))
        d.box("m1", *heads[-1])
    return heads


def mim(d, x0, y0, size):
    """cap_mim_m3_1 of size x size: capm from (x0, y0). Returns the met4 top plate box and the met3 bottom plate box."""
    x1, y1 = x0 + size, y0 + size
    d.box("capm", x0, y0, x1, y1)
    d.cuts("via3", 0.2, 0.2, x0 + 0.2, y0 + 0.2, x1 - 0.2, y1 - 0.2)
    d.box("m4", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05)
    bottom = (x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    d.box("m3", *bottom)
    return (x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05), bottom


class Core:
    """The drawing, the bus of met3 tracks and the risers that land on it.

    A local net gets no track: its links are joined where they stand by a met3 strap.
    """

    def __init__(self, drawing, nets, wide, local=()):
        self.d = drawing
        self.nets = nets
        self.wide = wide
        self.local = set(local)
        self.links = []

    def link(self, net, x, taps, start="m1"):
        """A met2 riser at x from via1 taps (or met2 points) to the net's track, drawn once the bus is placed."""
        self.links.append((net, x, list(taps), start))

    def port(self, port, x=None):
        x = (port.x0 + port.x1) / 2 if x is None else x
        self.link(port.net, x, [(port.y0 + port.y1) / 2])

    def half(self, net):
        return 0.5 if net in self.wide else TRACK / 2

    def height(self):
        """The bus's height, as bus draws it, so that a row above can be placed before the bus."""
        return sum(2 * self.half(net) + TRACK_PITCH - TRACK for net in self.nets)

    def bus(self, y0, x0, x1):
        self.tracks, y = {}, y0
        for net in self.nets:
            half = self.half(net)
            y += half
            self.tracks[net] = y
            self.d.box("m3", x0, y - half, x1, y + half, net)
            y += half + TRACK_PITCH - TRACK
        return y

    def draw_links(self):
        cuts = {net: [] for net in self.nets}
        for net, x, taps, start in self.links:
            if net in self.local:
                continue
            track = self.tracks[net]
            ys = [track] + taps
            self.d.box("m2", x - RISER / 2, min(ys), x + RISER / 2, max(ys), net)
            for y in taps:
                if start == "m1":
                    self.d.via1(x, y, net)

            # risers of one net that land this close share a via2, since two cuts would merge into one too long,
            # and pads a little further apart are joined, since the gap between them is under met2 spacing
            if all(abs(x - other) >= 0.3 for other in cuts[net]):
                self.d.via2(x, track, net)
                for other in cuts[net]:
                    if abs(x - other) < 0.8:
                        self.d.box("m2", min(x, other), track - 0.185, max(x, other), track + 0.185, net)
                cuts[net].append(x)
        for net in self.local:
            self.strap(net)

    def strap(self, net):
        """Via stacks on a local net's links and a met3 strap at the height of the first, with a stub to each other."""
        points = [(x, y, start) for name, x, taps, start in self.links if name == net for y in taps]
        y = points[0][1]
        xs = [x for x, _, _ in points]
        self.d.box("m3", min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2, net)
        for x, tap, start in points:
            if start == "m1":
                self.d.via1(x, tap, net)
            self.d.via2(x, tap, net)
            if tap != y:
                self.d.box("m3", x - 0.2, min(y, tap) - 0.2, x + 0.2, max(y, tap) + 0.2, net)

    def check(self):
        """Different nets on met2 or met3 closer than their spacing."""
        space = {"m2": 0.14, "m3": 0.3}
        wires = sorted(self.d.wires, key=lambda wire: wire[1])
        faults = []
        for i, (layer, x0, y0, x1, y1, net) in enumerate(wires):
            for other in wires[i + 1:]:
                if other[1] > x1 + 0.3:
                    break
                if other[0] != layer or other[5] == net:
                    continue
                gap = space[layer]
                if other[1] < x1 + gap and x0 < other[3] + gap and other[2] < y1 + gap and y0 < other[4] + gap:
                    faults.append(f"{layer} {net} ({x0}, {y0}, {x1}, {y1}) against {other[5]} {other[1:5]}")
        return faults


def isolated_well(d, core, x0, y0, x1, y1):
    """Deep n-well from (x0, y0) to (x1, y1) with its n-well ring and an n+ tap on the left side at VDDIO."""
    d.box("dnwell", x0, y0, x1, y1)
    d.box("nwell", x0 - 0.5, y0 - 0.5, x1 + 0.5, y0 + 1.6)
    d.box("nwell", x0 - 0.5, y1 - 1.6, x1 + 0.5, y1 + 0.5)
    d.box("nwell", x0 - 0.5, y0 - 0.5, x0 + 1.6, y1 + 0.5)
    d.box("nwell", x1 - 1.6, y0 - 0.5, x1 + 0.5, y1 + 0.5)
    tap = well_tap(d, x0 + 0.4, y0 + 2.0, y1 - y0 - 4.0, "n", "VDDIO")
    core.port(tap)


def resistor(d, core, x0, y0, length, strips, ends, body, pitch=1.0):
    """Series res_high_po strips joined alternately at top and bottom, with a shorted dummy strip each side."""
    heads = [poly_resistor_strip(d, x0 + i * pitch, y0, length) for i in range(strips + 2)]
    for i in (0, strips + 1):
        bottom, top = heads[i]
        d.box("m1", bottom[0], bottom[1], bottom[2], top[3])
        core.link(body, (bottom[0] + bottom[2]) / 2, [top[3] - 0.2])
    for i in range(1, strips):
        end = 1 if i % 2 == 1 else 0
        a, b = heads[i][end], heads[i + 1][end]
        y = (a[3] - 0.3, a[3]) if end == 1 else (a[1], a[1] + 0.3)
        d.box("m1", a[0], y[0], b[2], y[1])
    first = heads[1][0]
    last = heads[strips][1 if strips % 2 == 1 else 0]
    for net, head in zip(ends, (first, last)):
        core.link(net, (head[0] + head[2]) / 2, [(head[1] + head[3]) / 2])
    return x0 + (strips + 2) * pitch


def mim_with_links(d, core, x0, y0, size, top_net, bottom_net):
    """A MIM with its bottom plate reached by a via2 above the plate and its top plate by a met4 strap and via3."""
    top, bottom = mim(d, x0, y0, size)
    d.box("m3", bottom[0], bottom[1], bottom[2], y0 + size + 1.2)
    bx, by = x0 + 1.0, y0 + size + 0.75
    d.via2(bx, by, bottom_net)
    core.link(bottom_net, bx, [by], start="m2")
    tx, ty = x0 + size - 1.0, y0 + size + 2.9
    d.box("m4", tx - 0.5, top[3] - 1.0, tx + 0.5, ty + 0.3)
    d.via3(tx, ty, top_net)
    d.via2(tx, ty, top_net)
    core.link(top_net, tx, [ty], start="m2")
    return x0 + size + 0.3, ty + 0.3


class Row:
    """Devices placed left to right along a row, each linked to the bus by its ports."""

    def __init__(self, d, core, x, y):
        self.d, self.core, self.x, self.y = d, core, x, y

    def fet(self, kind, w, l, nf, nets, lvt=False, gap=1.3):
        x0 = self.x + 0.9
        ports, right = mos(self.d, x0, self.y, kind, w, l, nf, nets, lvt=lvt)
        x1 = x0 + nf * l + (nf + 1) * SD
        self.core.port(ports["g"])
        self.core.port(ports["s"], x0 + 0.16)
        self.core.port(ports["d"], x1 - 0.16)
        if "b" in ports:
            self.core.port(ports["b"])
        self.x = right + gap - 0.9

    def skip(self, distance):
        self.x += distance


def guard_ring(d, core, x0, y0, x1, y1, net):
    """A p+ substrate ring, tied to its net's track at the left end of the bus."""
    ring(d, x0, y0, x1, y1, "p")
    x, y = x0 + TAP / 2, core.tracks[net]
    d.box("m3", x - 0.5, y - 0.5, -1.0, y + 0.5, net)
    d.via1(x, y, net)
    d.via2(x, y, net)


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
