"""Layout of the bolsterclamp clamp stack: the two clamp arrays, keeper, mid-node and gate coupling capacitors."""

import sys
from pathlib import Path

from shapes import TAP, Drawing, mim, mos, nwell, plot, poly_resistor_strip, ring

# unit finger and the arrays: 600 fingers a device, as 3 pairs of rows of two 50-finger halves
W = 5.0
L = 0.15
SD = 0.36
PITCH = L + SD
FINGERS = 50
PAIRS = 3
HALF = FINGERS * L + (FINGERS + 1) * SD
SPLIT = 1.6
WIDTH = 2 * HALF + SPLIT
CENTRE = HALF + SPLIT / 2

# one pair of rows, from the tap strip below it: tap, row, shared gate bar, mirrored row, next tap
TAP_GAP = 0.40
BAR = (0.16, 0.50)
BAR_GAP = 0.66
ROW_A = TAP + TAP_GAP
ROW_B = ROW_A + W + BAR_GAP
PAIR = ROW_B + W + TAP_GAP
HEIGHT = PAIRS * PAIR + TAP
STRAP_GAP = 0.3

# met3 columns over both arrays, VMID on the even ones
COLUMNS = 11
COLUMN_GAP = 0.4
COLUMN = (WIDTH - (COLUMNS - 1) * COLUMN_GAP) / COLUMNS

# the isolated p-well: its tap strips sit 0.3 um and the row ends 0.5 um inside the n-well ring, which
# reaches 1.6 um into the deep n-well and 0.5 um out of it, with its n+ tap 0.35 um inside the deep n-well's edge
RING_IN = 1.6
RING_OUT = 0.5
RING_TAP = 0.35
WELL_MARGIN = 0.3
SIDE_MARGIN = 0.5
GAP = WELL_MARGIN + RING_IN + RING_OUT + WELL_MARGIN
GATE_ROUTE = 0.7

# keeper: 4 strips of 80 um, 320 um in all, as the schematic's single strip
# The kit's model adds a contact head to every strip, so the drawn keeper reads 322 kOhm at tt against
# the single strip's 319 kOhm. We keep the schematic's length, which LVS compares after the series merge.
KEEPER_STRIPS = 4
KEEPER_LENGTH = 80.0
KEEPER_PITCH = 1.0

# mid-node capacitor: 24 gates of 10 x 10 um in 4 rows
CAP_COLUMNS = 6
CAP_ROWS = 4
CAP_PITCH = 12.2

MIM = 39.0
BUS = 4.3


class Array:
    """One clamp device, drawn in local y that runs away from the gap between the two arrays."""

    def __init__(self, d, origin, sign, drain, source, pairs=PAIRS):
        self.d, self.origin, self.sign = d, origin, sign
        self.drain, self.source = drain, source
        self.pairs = pairs

    def y(self, value):
        return self.origin + self.sign * value

    def box(self, layer, x0, y0, x1, y1, net=None):
        self.d.box(layer, x0, self.y(y0), x1, self.y(y1), net)

    def cuts(self, layer, size, space, x0, y0, x1, y1):
        y0, y1 = sorted((self.y(y0), self.y(y1)))
        return self.d.cuts(layer, size, space, x0, y0, x1, y1)

    def halves(self):
        return ((0.0, HALF), (HALF + SPLIT, WIDTH))

    def tap(self, y0):
        """A p+ strip across both halves, with its own met1 that the source strips run into."""
        self.box("tap", 0, y0, WIDTH, y0 + TAP)
        self.box("psdm", -0.125, y0 - 0.125, WIDTH + 0.125, y0 + TAP + 0.125)
        self.cuts("licon", 0.17, 0.17, 0.12, y0 + 0.12, WIDTH - 0.12, y0 + TAP - 0.12)
        self.box("li", 0.04, y0 + 0.12, WIDTH - 0.04, y0 + TAP - 0.12)
        self.cuts("mcon", 0.17, 0.19, 0.12, y0 + 0.12, WIDTH - 0.12, y0 + TAP - 0.12)
        self.box("m1", 0, y0 - 0.05, WIDTH, y0 + TAP + 0.05)

    def row(self, y0, tap_below):
        """Both halves of one row, diffusion from y0 to y0 + W, the gate bar on the side away from the tap."""
        y1 = y0 + W
        for x0, x1 in self.halves():
            self.box("diff", x0, y0, x1, y1)
            for i in range(FINGERS):
                g = x0 + SD + i * PITCH
                if tap_below:
                    self.box("poly", g, y0 - 0.13, g + L, y1 + BAR[0])
                else:
                    self.box("poly", g, y0 - BAR[0], g + L, y1 + 0.13)
            for i in range(FINGERS + 1):
                s = x0 + i * PITCH
                c0, c1 = s + (SD - 0.17) / 2, s + (SD + 0.17) / 2
                self.cuts("licon", 0.17, 0.17, c0, y0 + 0.06, c1, y1 - 0.06)
                self.box("li", c0, y0 - 0.02, c1, y1 + 0.02)
                self.cuts("mcon", 0.17, 0.19, c0, y0 + 0.06, c1, y1 - 0.06)

                # sources run on into the tap strip's met1
                if i % 2 == 0:
                    reach = (y0 - TAP_GAP, y1) if tap_below else (y0, y1 + TAP_GAP)
                else:
                    reach = (y0, y1)
                self.box("m1", c0 - 0.06, reach[0], c1 + 0.06, reach[1])

    def bar(self, y0):
        """The poly bar that the fingers of two facing rows share, with its met1 gate bus."""
        b0, b1 = SD - 0.11, WIDTH - SD + 0.11
        self.box("poly", b0, y0, b1, y0 + 0.34)
        self.cuts("licon", 0.17, 0.17, b0 + 0.05, y0 + 0.08, b1 - 0.05, y0 + 0.26)
        self.box("npc", b0 - 0.05, y0 - 0.02, b1 + 0.05, y0 + 0.36)
        self.box("li", b0, y0 + 0.08, b1, y0 + 0.26)
        self.cuts("mcon", 0.17, 0.19, b0 + 0.05, y0 + 0.08, b1 - 0.05, y0 + 0.26)
        self.box("m1", b0, y0, b1, y0 + 0.34)
        return y0 + 0.17

    def straps(self):
        """Met2 straps across each half: one on every tap strip with the source ends of the rows beside it,
        one on every gate bar with the drain ends. Returns (net, y0, y1, tap y0, tap y1) in local y."""
        straps = []
        for k in range(self.pairs + 1):
            base = k * PAIR
            low = base - TAP_GAP - W / 2 + STRAP_GAP / 2 if k else -0.05
            high = base + ROW_A + W / 2 - STRAP_GAP / 2 if k < self.pairs else base + TAP + 0.05
            straps.append((self.source, low, high, base, base + TAP))
        for k in range(self.pairs):
            base = k * PAIR
            straps.append((self.drain, base + ROW_A + W / 2 + STRAP_GAP / 2, base + ROW_B + W / 2 - STRAP_GAP / 2,
                           None, None))
        return straps

    def draw(self, columns):
        """The rows, taps, gate bars, straps and strap vias. columns: (net, x0, x1) of the met3 columns."""
        gates = []
        for k in range(self.pairs):
            base = k * PAIR
            self.tap(base)
            self.row(base + ROW_A, True)
            gates.append(self.bar(base + ROW_A + W + BAR[0]))
            self.row(base + ROW_B, False)
            self.box("nsdm", -0.125, base + ROW_A - 0.125, WIDTH + 0.125, base + ROW_B + W + 0.125)
        self.tap(self.pairs * PAIR)

        reach = {}
        for net, low, high, tap0, tap1 in self.straps():
            for x0, x1 in self.halves():
                self.box("m2", x0, low, x1, high, net)

                # via1 on the strips of this strap's net, over their half of the row
                for i in range(FINGERS + 1):
                    if (i % 2 == 0) != (net == self.source):
                        continue
                    centre = x0 + i * PITCH + SD / 2
                    for r0, r1 in self.strip_spans(low, high):
                        self.cuts("via1", 0.15, 0.17, centre - 0.075, r0 + 0.1, centre + 0.075, r1 - 0.1)
                if tap0 is not None:
                    self.cuts("via1", 0.15, 0.17, x0 + 0.1, tap0 + 0.13, x1 - 0.1, tap1 - 0.13)

                # via2 where a column of the same net crosses
                for column_net, c0, c1 in columns:
                    if column_net == net and min(x1, c1) - max(x0, c0) >= 0.6:
                        self.cuts("via2", 0.2, 0.2, max(x0, c0) + 0.1, low + 0.1, min(x1, c1) - 0.1, high - 0.1)
            start, end = reach.get(net, (low, high))
            reach[net] = (min(low, start), max(high, end))
        return gates, reach

    def strip_spans(self, low, high):
        """The parts of the diffusion rows that a strap from low to high covers."""
        spans = []
        for k in range(self.pairs):
            for start in (k * PAIR + ROW_A, k * PAIR + ROW_B):
                r0, r1 = max(low, start), min(high, start + W)
                if r1 - r0 > 0.5:
                    spans.append((r0, r1))
        return spans


def columns(nets):
    """Met3 columns across the arrays, alternating between the two nets."""
    return [(nets[i % 2], i * (COLUMN + COLUMN_GAP), i * (COLUMN + COLUMN_GAP) + COLUMN) for i in range(COLUMNS)]


def spine(d, gates, end, net):
    """The gate spine down the split of the rows, joined to every gate bus and run to its route at end."""
    for y in gates:
        d.via1(CENTRE, y, net)
    ys = gates + [end]
    d.box("m2", CENTRE - 0.3, min(ys) - 0.16, CENTRE + 0.3, max(ys) + 0.16, net)


def isolated_well(d, y0, y1):
    """Deep n-well under the upper array, with its n-well ring and the ring's n+ tap at VDDIO.
    Returns the deep n-well's box."""
    x0, x1 = -SIDE_MARGIN - RING_IN, WIDTH + SIDE_MARGIN + RING_IN
    d.box("dnwell", x0, y0, x1, y1)
    d.box("nwell", x0 - RING_OUT, y0 - RING_OUT, x1 + RING_OUT, y0 + RING_IN)
    d.box("nwell", x0 - RING_OUT, y1 - RING_IN, x1 + RING_OUT, y1 + RING_OUT)
    d.box("nwell", x0 - RING_OUT, y0 - RING_OUT, x0 + RING_IN, y1 + RING_OUT)
    d.box("nwell", x1 - RING_IN, y0 - RING_OUT, x1 + RING_OUT, y1 + RING_OUT)
    ring(d, x0 + RING_TAP, y0 + RING_TAP, x1 - RING_TAP, y1 - RING_TAP, "n")
    return x0, y0, x1, y1


def keeper(d, x0, y0):
    """Straight res_high_po strips joined on met1, alternately at top and bottom.
    Returns the centres of the first strip's and the last strip's bottom heads."""
    heads = [poly_resistor_strip(d, x0 + i * KEEPER_PITCH, y0, KEEPER_LENGTH) for i in range(KEEPER_STRIPS)]
    for i in range(KEEPER_STRIPS - 1):
        end = 1 if i % 2 == 0 else 0
        a, b = heads[i][end], heads[i + 1][end]
        y = (a[3] - 0.3, a[3]) if end == 1 else (a[1], a[1] + 0.3)
        d.box("m1", a[0], y[0], b[2], y[1])
    first, last = heads[0][0], heads[-1][0]
    return [((head[0] + head[2]) / 2, (head[1] + head[3]) / 2) for head in (first, last)]


def mid_capacitor(d, x0, y0):
    """Accumulation-mode pfets in an n-well at VMID, gates at VX: rows of 10 x 10 um fingers.
    Returns the x of the gate riser and of the plate riser, and the heights of the gates."""
    nets = ("VMID", "VX", "VMID", "VMID")
    gates, plates = [], []
    for j in range(CAP_ROWS):
        ports, right = mos(d, x0, y0 + j * CAP_PITCH, "p", 10, 10, CAP_COLUMNS, nets, tap_below=True)
        gates.append(ports["g"].centre()[1])
        plates += [ports["s"].centre()[1], ports["d"].centre()[1]]
    top = y0 + (CAP_ROWS - 1) * CAP_PITCH + 10
    nwell(d, x0 - 0.5, y0 - 1.1, right + 0.4, top + 0.6)
    for y in gates:
        d.via1(x0 - 0.55, y, "VX")
    for y in plates:
        d.via1(x0 + 0.16, y, "VMID")
    d.box("m2", x0 + 0.02, min(plates) - 0.16, x0 + 0.30, max(plates) + 0.16, "VMID")
    return x0 - 0.55, x0 + 0.16, gates


def main(path):
    d = Drawing("clamp_stack")

    # the two arrays, mirrored about the gap between them, with VMID's columns running through both
    upper_columns = columns(("VMID", "VDDIO"))
    lower_columns = columns(("VMID", "VSS"))
    upper = Array(d, GAP, 1, "VDDIO", "VMID")
    lower = Array(d, 0.0, -1, "VMID", "VSS")
    upper_gates, upper_reach = upper.draw(upper_columns)
    lower_gates, lower_reach = lower.draw(lower_columns)
    well = isolated_well(d, GAP - WELL_MARGIN - RING_IN, GAP + HEIGHT + WELL_MARGIN + RING_IN)

    # rail buses: VDDIO over the top of the n-well ring, VSS below the lower array
    vddio_bottom = upper.y(upper_reach["VMID"][1]) + COLUMN_GAP
    d.box("m3", well[0] - RING_OUT, vddio_bottom, well[2] + RING_OUT, vddio_bottom + BUS, "VDDIO")
    tap_y = well[3] - RING_TAP - TAP / 2
    x = well[0] + 1.2
    while x < well[2] - 1.1:
        d.via1(x, tap_y, "VDDIO")
        d.via2(x, tap_y, "VDDIO")
        x += 1.0
    vss_top = lower.y(lower_reach["VMID"][1]) - COLUMN_GAP

    # columns: VMID from the top of the upper array to the bottom of the lower one
    vmid_top = upper.y(upper_reach["VMID"][1])
    vmid_bottom = lower.y(lower_reach["VMID"][1])
    for (net, x0, x1), (other, _, _) in zip(upper_columns, lower_columns):
        if net == "VMID":
            d.box("m3", x0, vmid_bottom, x1, vmid_top, net)
        else:
            d.box("m3", x0, upper.y(upper_reach[net][0]), x1, vddio_bottom, net)
            d.box("m3", x0, vss_top, x1, lower.y(lower_reach[other][0]), other)

    # gate routes along the gap, GHI above GLOW
    ghi_y = GAP - 0.05 - 0.3 - GATE_ROUTE / 2
    glow_y = 0.05 + 0.3 + GATE_ROUTE / 2
    spine(d, [upper.y(g) for g in upper_gates], ghi_y, "GHI")
    spine(d, [lower.y(g) for g in lower_gates], glow_y, "GLOW")

    # keeper beside the arrays, its body in the substrate
    keeper_x = well[2] + RING_OUT + 2.5
    keeper_y = vddio_bottom + BUS - KEEPER_LENGTH - 2.1
    vmid_head, vx_head = keeper(d, keeper_x, keeper_y)

    # mid-node capacitor below the gate routes, and the coupling capacitor above them
    cap_x = keeper_x + KEEPER_STRIPS * KEEPER_PITCH + 3.0
    cap_y = -1.0 - (CAP_ROWS - 1) * CAP_PITCH - 10
    gate_x, plate_x, cap_gates = mid_capacitor(d, cap_x, cap_y)
    mim_x, mim_y = cap_x + 1.0, ghi_y + 1.9
    _, bottom = mim(d, mim_x, mim_y, MIM)

    # GLOW: a tongue of the bottom plate down to its route
    glow_x = mim_x + 1.0
    d.box("m3", glow_x - 0.5, glow_y - 0.25, glow_x + 0.5, bottom[1], "GLOW")
    d.via2(glow_x, glow_y, "GLOW")
    d.box("m2", CENTRE - 0.3, glow_y - GATE_ROUTE / 2, glow_x + 0.2, glow_y + GATE_ROUTE / 2, "GLOW")

    # GHI: a met4 strap from the top plate down to its route
    ghi_x = mim_x + MIM - 1.0
    d.box("m4", ghi_x - 0.5, ghi_y - 0.3, ghi_x + 0.5, mim_y + 1.05)
    d.via3(ghi_x, ghi_y, "GHI")
    d.via2(ghi_x, ghi_y, "GHI")
    d.box("m2", CENTRE - 0.3, ghi_y - GATE_ROUTE / 2, ghi_x + 0.2, ghi_y + GATE_ROUTE / 2, "GHI")

    # VMID: a band from the last column to the keeper and the capacitor's plates
    band_y = vmid_bottom + 2.0
    last = upper_columns[-1]
    d.box("m3", last[1], band_y - 1.0, plate_x + 0.2, band_y + 1.0, "VMID")
    d.via2(plate_x, band_y, "VMID")
    d.via1(*vmid_head, "VMID")
    d.via2(vmid_head[0], band_y, "VMID")
    d.box("m2", vmid_head[0] - 0.14, vmid_head[1], vmid_head[0] + 0.14, band_y, "VMID")

    # VX: the keeper's other end to the capacitor's gate riser
    d.via1(*vx_head, "VX")
    d.box("m2", vx_head[0] - 0.16, vx_head[1] - 0.25, gate_x + 0.14, vx_head[1] + 0.25, "VX")
    d.box("m2", gate_x - 0.14, vx_head[1] - 0.25, gate_x + 0.14, max(cap_gates) + 0.16, "VX")

    # substrate ring, tied to the VSS bus along its bottom side
    (x0, y0), (x1, y1) = d.cell.bounding_box()
    outer = (x0 - 1.0 - TAP, y0 - 1.0 - TAP, x1 + 1.0 + TAP, y1 + 1.0 + TAP)
    ring(d, *outer, "p")
    ring_y = outer[1] + TAP / 2
    d.box("m3", outer[0], ring_y - 0.2, well[2] + RING_OUT, vss_top, "VSS")
    x = outer[0] + 1.0
    while x < well[2]:
        d.via1(x, ring_y, "VSS")
        d.via2(x, ring_y, "VSS")
        x += 1.0

    d.label("m3", "VDDIO", CENTRE, vddio_bottom + BUS / 2)
    d.label("m3", "VSS", CENTRE, (ring_y + vss_top) / 2)
    d.label("m3", "VMID", (last[2] + keeper_x) / 2, band_y)
    d.label("m2", "GHI", (last[2] + keeper_x) / 2, ghi_y)
    d.label("m2", "GLOW", (last[2] + keeper_x) / 2, glow_y)
    d.label("m2", "VX", (vx_head[0] + gate_x) / 2, vx_head[1])

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(path)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/clamp_stack.gds"
    main(gds)
    if len(sys.argv) > 2:
        plot(gds, sys.argv[2], size=(8, 6))
