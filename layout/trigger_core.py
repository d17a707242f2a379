"""Layout of the bolsterclamp trigger core: ladder, detector and on-time stage."""

import sys
from pathlib import Path

from shapes import TAP, Drawing, Port, nwell, plot, ring, well_tap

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
    """The drawing, the bus of met3 tracks and the risers that land on it."""

    def __init__(self, drawing, nets, wide):
        self.d = drawing
        self.nets = nets
        self.wide = wide
        self.links = []

    def link(self, net, x, taps, start="m1"):
        """A met2 riser at x from via1 taps (or met2 points) to the net's track, drawn once the bus is placed."""
        self.links.append((net, x, list(taps), start))

    def port(self, port, x=None):
        x = (port.x0 + port.x1) / 2 if x is None else x
        self.link(port.net, x, [(port.y0 + port.y1) / 2])

    def bus(self, y0, x0, x1):
        self.tracks, y = {}, y0
        for net in self.nets:
            half = 0.5 if net in self.wide else TRACK / 2
            y += half
            self.tracks[net] = y
            self.d.box("m3", x0, y - half, x1, y + half, net)
            y += half + TRACK_PITCH - TRACK
        return y

    def draw_links(self):
        for net, x, taps, start in self.links:
            track = self.tracks[net]
            ys = [track] + taps
            self.d.box("m2", x - RISER / 2, min(ys), x + RISER / 2, max(ys), net)
            for y in taps:
                if start == "m1":
                    self.d.via1(x, y, net)
            self.d.via2(x, track, net)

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


def cap_array(d, core, x0, y0, kind, columns, rows, nets):
    """MOS capacitor units of 10 x 10 um: rows of multi-finger devices, gates and plates tied by met2 columns."""
    _, gate, source, _ = nets
    pitch = 12.2
    gates, plates = [], []
    for j in range(rows):
        y = y0 + j * pitch
        ports, right = mos(d, x0, y, kind, 10, 10, columns, nets, tap_below=True)
        gates.append(ports["g"].centre()[1])
        plates += [ports["s"].centre()[1], ports["d"].centre()[1]]
    core.link(gate, x0 - 0.55, gates)
    core.link(source, x0 + 0.16, plates)
    return right, y0 + rows * pitch


def decoupling(d, core, x0, y0, w, fingers, groups, nets):
    """Accumulation-mode pfet capacitor of w um wide, 10 um long gates: groups of fingers side by side.

    Every diffusion strip of a w this tall must lie within 15 um of an n-tap (latch-up), so a group holds
    three fingers at most between its own body tap and the one before it, and a tap strip leads the first group.
    Plates and body join on met1 and the gates on met2, so each side takes one riser per net.
    """
    _, gate, source, _ = nets
    lead = well_tap(d, x0, y0, w, "n", source)
    d.box("m1", lead.x0, y0 + SOURCE_BUS[0] - 0.1, lead.x1, y0)
    first = x = x0 + 0.41 + 1.3
    gates = []
    for _ in range(groups):
        ports, right = mos(d, x, y0, "p", w, 10, fingers, nets, tap_below=True)
        gates.append(ports["g"].centre())
        d.box("m1", right - 0.32, y0 + w, right - 0.09, y0 + w + DRAIN_BUS[1])
        x = right + 1.3

    # plate straps
    d.box("m1", lead.x0, y0 + SOURCE_BUS[0] - 0.1, right - 0.09, y0 + SOURCE_BUS[1])
    d.box("m1", first, y0 + w + DRAIN_BUS[0], right - 0.09, y0 + w + DRAIN_BUS[1])

    # plate riser
    core.link(source, first + 0.16, [y0 + sum(SOURCE_BUS) / 2])

    # gate strap
    for gx, gy in gates:
        d.via1(gx, gy, gate)
    d.box("m2", gates[0][0], gy - RISER / 2, gates[-1][0], gy + RISER / 2, gate)
    core.link(gate, gates[0][0], [gy], start="m2")
    return right, y0 + w


# U runs between the quiet VSS and VX tracks: beside PG's track, PG's fall at turn-on pulled it 0.3 V
# below VX through 30 fF of bus coupling
NETS = ["GLOW", "GHI", "VMID", "DET", "PULSE", "TSET", "ON", "NA", "ONB", "Q", "Y", "YM", "Z", "ZM", "ZB", "ZC",
        "QU", "YU", "PG", "PGM", "PGR", "PGD", "N2", "N1", "VSS", "U", "VX", "VDDIO"]
WIDE = {"VSS", "VX", "VDDIO", "GLOW", "GHI"}
PORTS = ["VDDIO", "VX", "VSS", "DET", "VMID", "GHI", "GLOW"]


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


def lower_row(d, core):
    row = Row(d, core, 0, 0)

    # XC3, XCQY, XCUY, XCON and XCU
    right, top = mim_with_links(d, core, 1.0, 1.0, 32, "ZC", "PG")
    right, _ = mim_with_links(d, core, right + 2.0, 1.0, 18, "Q", "Y")
    for top_net, bottom_net in (("QU", "YU"), ("ON", "VX"), ("U", "VX")):
        right, _ = mim_with_links(d, core, right + 2.0, 1.0, 7, top_net, bottom_net)
    row.x = right + 2.0

    # XPC, XDP2, XC2 and XCZ, each in an n-well at its own net
    start = row.x
    row.fet("p", 5, 0.5, 4, ("Y", "VX", "Q", "Q"))
    nwell(d, start + 0.4, -0.6, row.x, 5.6)
    row.skip(2.0)
    start = row.x
    row.fet("p", 4, 0.5, 1, ("PG", "PG", "PGD", "PGD"))
    nwell(d, start + 0.4, -0.6, row.x, 4.6)
    row.skip(2.0)
    start = row.x
    right, _ = cap_array(d, core, row.x + 0.9, 0, "p", 3, 1, ("TSET", "VDDIO", "TSET", "TSET"))
    row.x = right + 0.4
    nwell(d, start + 0.4, -1.1, row.x, 10.6)
    row.skip(2.0)
    start = row.x
    row.fet("p", 3, 3, 1, ("VSS", "Z", "VSS", "VSS"))
    nwell(d, start + 0.4, -0.6, row.x, 3.6)
    row.skip(2.5)

    # XRZ, XND1, XND2, XNM1, XNM2, XNL1, XNL2, XNUL and XNUC in the substrate
    row.x = resistor(d, core, row.x, 2.5, 21.4, 5, ("VX", "Z"), "VSS") + 1.0
    row.fet("n", 4, 0.5, 4, ("Y", "Y", "YM", "VSS"), lvt=True)
    row.fet("n", 4, 0.5, 4, ("YM", "YM", "VSS", "VSS"), lvt=True)
    row.fet("n", 4, 0.5, 4, ("Z", "Y", "ZM", "VSS"), lvt=True)
    row.fet("n", 4, 0.5, 4, ("ZM", "YM", "VSS", "VSS"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("ZB", "Z", "VSS", "VSS"), lvt=True)
    row.fet("n", 5, 0.15, 2, ("ZC", "ZB", "VSS", "VSS"), lvt=True)
    row.fet("n", 0.42, 1, 1, ("QU", "ZB", "VSS", "VSS"))
    row.fet("n", 4, 0.5, 1, ("YU", "VX", "QU", "VSS"))
    row.skip(1.0)

    # XPL1, XPL2 and XPUK in an n-well at VX
    start = row.x
    row.fet("p", 2, 0.35, 1, ("ZB", "Z", "VX", "VX"), lvt=True)
    row.fet("p", 4, 0.35, 1, ("ZC", "ZB", "VX", "VX"), lvt=True)
    row.fet("p", 1, 0.15, 1, ("QU", "ZB", "VX", "VX"))
    nwell(d, start + 0.4, -0.6, row.x - 0.1, 4.6)
    row.skip(1.5)

    # gate drivers side by side, each next to its pull-down: XNL3, XPL3, XP3, then XN3 in the isolated well
    row.fet("n", 1, 0.5, 1, ("GLOW", "ZC", "VSS", "VSS"), lvt=True)
    row.skip(1.0)
    start = row.x
    row.fet("p", 5, 0.15, 20, ("GLOW", "ZC", "VX", "VX"))
    nwell(d, start + 0.4, -0.6, row.x - 0.1, 5.6)
    row.skip(1.5)
    start = row.x
    row.fet("p", 5, 0.15, 25, ("GHI", "PG", "VDDIO", "VDDIO"))

    # XN3, XN3V, XC1, XNI, XNS, XNA1, XNA2, XN2, XNQ, XNUP, XNPF, XDPG, XNPG and XNPO in the isolated
    # p-well at VX, whose ring at VDDIO the drivers' n-well joins
    row.skip(2.0)
    well = row.x
    nwell(d, start + 0.4, -0.6, well, 5.6)
    row.x += 3.0
    row.fet("n", 1, 0.6, 1, ("GHI", "PG", "VX", "VX"), lvt=True)
    row.fet("n", 4, 0.15, 1, ("GHI", "VMID", "VX", "VX"), lvt=True)
    row.fet("n", 6, 6, 1, ("VX", "DET", "VX", "VX"))
    row.fet("n", 1, 0.15, 1, ("PULSE", "DET", "VX", "VX"), lvt=True)
    row.fet("n", 5, 0.15, 4, ("TSET", "PULSE", "VX", "VX"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("ON", "TSET", "NA", "VX"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("NA", "DET", "VX", "VX"), lvt=True)
    row.fet("n", 4, 0.15, 1, ("ONB", "ON", "VX", "VX"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("Q", "ONB", "VX", "VX"))
    row.fet("n", 0.42, 1, 1, ("U", "ONB", "VX", "VX"), lvt=True)
    row.fet("n", 0.42, 0.7, 1, ("PG", "ON", "VX", "VX"), lvt=True)
    row.fet("n", 5, 0.15, 8, ("PG", "VX", "VX", "VX"), lvt=True)
    row.fet("n", 5, 0.15, 2, ("PG", "GHI", "PGM", "VX"))
    row.fet("n", 5, 0.15, 2, ("PGM", "ON", "VX", "VX"))
    row.x += 2.0
    isolated_well(d, core, well, -3.5, row.x, 10.0)

    # XPI, XPH, XPA1, XPA2, XP2, XPU, XPUD, XPUM, XPR1, XPR2 and XDP1, then R1 and R2, in the n-well
    # at VDDIO on the ring's other side
    start = row.x
    row.skip(2.0)
    row.fet("p", 4, 0.15, 1, ("PULSE", "DET", "VDDIO", "VDDIO"))
    row.fet("p", 1, 0.15, 1, ("TSET", "ON", "VDDIO", "VDDIO"))
    row.fet("p", 2, 0.15, 1, ("ON", "TSET", "VDDIO", "VDDIO"))
    row.fet("p", 4, 0.15, 1, ("ON", "DET", "VDDIO", "VDDIO"))
    row.fet("p", 4, 0.35, 1, ("ONB", "ON", "VDDIO", "VDDIO"), lvt=True)
    row.fet("p", 4, 0.35, 1, ("Q", "ONB", "VDDIO", "VDDIO"))
    row.fet("p", 1, 0.5, 1, ("YU", "YU", "VDDIO", "VDDIO"))
    row.fet("p", 4, 0.5, 1, ("U", "YU", "VDDIO", "VDDIO"))
    row.fet("p", 4, 0.35, 4, ("PGR", "U", "VDDIO", "VDDIO"), lvt=True)
    row.fet("p", 4, 0.35, 4, ("PG", "ON", "PGR", "VDDIO"), lvt=True)
    row.fet("p", 4, 0.5, 1, ("PGD", "PGD", "VDDIO", "VDDIO"))
    row.skip(1.0)
    row.x = resistor(d, core, row.x, 2.5, 20, 5, ("VDDIO", "DET"), "VDDIO") + 1.5
    row.x = resistor(d, core, row.x, 2.5, 20, 50, ("VDDIO", "TSET"), "VDDIO") + 1.0
    nwell(d, start, -2.6, row.x, 25.6)
    return row.x + 1.0, top


def upper_row(d, core, y):
    row = Row(d, core, 3.0, y + 1.5)

    # diode ladder: halves of each device in a common-centroid row, each in its own n-well, dummies at the ends
    ladder = {1: ("N1", "N1", "VDDIO", "VDDIO"), 2: ("VX", "VX", "N1", "N1"),
              3: ("N2", "N2", "VX", "VX"), 4: ("VSS", "VSS", "N2", "N2")}
    dummy = ("VDDIO", "VDDIO", "VDDIO", "VDDIO")
    for nets in [dummy] + [ladder[i] for i in (1, 2, 3, 4, 4, 3, 2, 1)] + [dummy]:
        start = row.x
        row.fet("p", 2, 0.3, 1, nets)
        nwell(d, start + 0.4, row.y - 0.6, row.x - 0.1, row.y + 2.6)
        row.skip(1.4)
    row.skip(1.0)

    # split decoupling: 12 gates of 100 by 10 um a side, in 4 groups of 3
    for nets in (("VX", "VDDIO", "VX", "VX"), ("VSS", "VX", "VSS", "VSS")):
        start = row.x
        right, top = decoupling(d, core, row.x + 0.9, row.y, 100, 3, 4, nets)
        nwell(d, start + 0.4, row.y - 1.1, right + 0.4, top + 1.2)
        row.x = right + 2.0
    return row.x


def guard_ring(d, core, x0, y0, x1, y1, net):
    """A p+ substrate ring, tied to its net's track at the left end of the bus."""
    ring(d, x0, y0, x1, y1, "p")
    x, y = x0 + TAP / 2, core.tracks[net]
    d.box("m3", x - 0.5, y - 0.5, -1.0, y + 0.5, net)
    d.via1(x, y, net)
    d.via2(x, y, net)


def main(path):
    d = Drawing("trigger_core")
    core = Core(d, NETS, WIDE)
    right, top = lower_row(d, core)
    bus_top = core.bus(top + 2.0, -1.0, right + 2.0)
    right = max(right, upper_row(d, core, bus_top + 1.0))
    core.draw_links()
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    guard_ring(d, core, x0 - 3.0, y0 - 2.0, x1 + 2.0, y1 + 2.0, "VSS")
    for net in PORTS:
        d.label("m3", net, 0.0, core.tracks[net])
    faults = core.check()
    for fault in faults[:40]:
        print(fault, file=sys.stderr)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(path)
    return 1 if faults else 0


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/trigger_core.gds"
    status = main(gds)
    if len(sys.argv) > 2:
        plot(gds, sys.argv[2])
    sys.exit(status)
