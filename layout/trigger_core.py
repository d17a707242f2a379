"""Layout of the bolsterclamp trigger core: ladder, detector and on-time stage."""

import sys
from pathlib import Path

from shapes import (DRAIN_BUS, RISER, SOURCE_BUS, Core, Drawing, Row, guard_ring, isolated_well,
                    mim_with_links, mos, nwell, plot, resistor, well_tap)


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
# below VX through 30 fF of bus coupling. The latch nodes GLE, GLEB, EQ and EQB keep clear of PG and ZC
# for the same reason, and GLE, GLEB and EQ lie beside the rail each rests at.
NETS = ["GLOW", "GHI", "VMID", "DET", "PULSE", "TSET", "ON", "NA", "ONB", "Q", "Y", "YM", "Z", "ZM", "ZB", "ZC",
        "QU", "YU", "PG", "PGM", "PGR", "PGD", "GLS", "GLEN", "GLEP", "EQP", "N2", "EQB", "GLEB", "VSS", "U", "VX",
        "GLE", "N1", "EQ", "VDDIO"]
WIDE = {"VSS", "VX", "VDDIO", "GLOW", "GHI"}
PORTS = ["VDDIO", "VX", "VSS", "DET", "VMID", "GHI", "GLOW"]

# each release resistor joins its switch on a short met3 strap, off the bus
LOCAL = {"GLR", "GHR"}


def lower_row(d, core):
    row = Row(d, core, 0, 0)

    # XC3 and XCQY
    right, top = mim_with_links(d, core, 1.0, 1.0, 32, "ZC", "PG")
    right, _ = mim_with_links(d, core, right + 2.0, 1.0, 24, "Q", "Y")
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

    # XRZ, XND1, XND2, XNM1, XNM2, XNL1, XNL2, XNUL, XNUC, then the GLE latch's XNGE1, XNGE2, XNGEF and XNGB,
    # in the substrate
    row.x = resistor(d, core, row.x, 2.5, 21.4, 5, ("VX", "Z"), "VSS") + 1.0
    row.fet("n", 4, 0.5, 4, ("Y", "Y", "YM", "VSS"), lvt=True)
    row.fet("n", 4, 0.5, 4, ("YM", "YM", "VSS", "VSS"), lvt=True)
    row.fet("n", 4, 0.5, 4, ("Z", "Y", "ZM", "VSS"), lvt=True)
    row.fet("n", 4, 0.5, 4, ("ZM", "YM", "VSS", "VSS"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("ZB", "Z", "VSS", "VSS"), lvt=True)
    row.fet("n", 5, 0.15, 2, ("ZC", "ZB", "VSS", "VSS"), lvt=True)
    row.fet("n", 0.42, 1, 1, ("QU", "ZB", "VSS", "VSS"))
    row.fet("n", 4, 0.5, 1, ("YU", "VX", "QU", "VSS"))
    row.fet("n", 2, 0.15, 1, ("GLE", "ZB", "VSS", "VSS"), lvt=True)
    row.fet("n", 3, 0.15, 2, ("GLE", "GLOW", "GLEN", "VSS"), lvt=True)
    row.fet("n", 3, 0.15, 2, ("GLEN", "GLEB", "VSS", "VSS"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("GLEB", "GLE", "VSS", "VSS"), lvt=True)
    row.skip(1.0)

    # XPL1, XPL2, XPUK and the GLE latch's XPGE1, XPGL, XPGF and XPGB in an n-well at VX
    start = row.x
    row.fet("p", 2, 0.35, 1, ("ZB", "Z", "VX", "VX"), lvt=True)
    row.fet("p", 4, 0.35, 1, ("ZC", "ZB", "VX", "VX"), lvt=True)
    row.fet("p", 1, 0.15, 1, ("QU", "ZB", "VX", "VX"))
    row.fet("p", 2, 0.35, 1, ("GLEP", "ZB", "VX", "VX"), lvt=True)
    row.fet("p", 0.42, 4, 1, ("GLE", "VSS", "GLEP", "VX"), lvt=True)
    row.fet("p", 2, 0.35, 1, ("GLE", "GLEB", "GLEP", "VX"), lvt=True)
    row.fet("p", 0.42, 0.5, 1, ("GLEB", "GLE", "VX", "VX"), lvt=True)
    nwell(d, start + 0.4, -0.6, row.x - 0.1, 4.6)
    row.skip(1.5)

    # GLOW release: XNLR, XNLS and XRLR, whose head sits level with the switch's drain bus
    row.fet("n", 1, 0.15, 1, ("GLS", "ZC", "VSS", "VSS"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("GLR", "GLEB", "GLS", "VSS"), lvt=True)
    row.skip(1.0)
    row.x = resistor(d, core, row.x, 5.85, 12.5, 2, ("GLR", "GLOW"), "VSS") + 1.0

    # gate drivers side by side, each next to its pull-down: XNL3, XPL3, XP3, then XN3 in the isolated well
    row.fet("n", 4, 0.5, 1, ("GLOW", "GLE", "VSS", "VSS"), lvt=True)
    row.skip(1.0)
    start = row.x
    row.fet("p", 5, 0.15, 20, ("GLOW", "ZC", "VX", "VX"))
    nwell(d, start + 0.4, -0.6, row.x - 0.1, 5.6)
    row.skip(1.5)
    start = row.x
    row.fet("p", 5, 0.15, 23, ("GHI", "PG", "VDDIO", "VDDIO"))

    # XN3, XN3V, the EQ latch's XNE2 and XNEB, XNEQ, XC1, XNI, XNS, XNA1, XNA2, XN2, XNQ, XNUP, XNPF, XDPG,
    # XNPG, XNPO and XNHR in the isolated p-well at VX, whose ring at VDDIO the drivers' n-well joins
    row.skip(2.0)
    well = row.x
    nwell(d, start + 0.4, -0.6, well, 5.6)
    row.x += 3.0
    row.fet("n", 1, 0.6, 1, ("GHI", "EQ", "VX", "VX"), lvt=True)
    row.fet("n", 4, 0.15, 1, ("GHI", "VMID", "VX", "VX"), lvt=True)
    row.fet("n", 3, 0.15, 2, ("EQ", "GHI", "VX", "VX"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("EQB", "EQ", "VX", "VX"), lvt=True)
    row.fet("n", 0.42, 4, 1, ("VMID", "EQ", "VX", "VX"))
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
    row.fet("n", 4, 0.15, 1, ("GHR", "PG", "VX", "VX"), lvt=True)
    row.x += 2.0
    isolated_well(d, core, well, -3.5, row.x, 10.0)

    # n+ strip in the ring's right side: with XRHR between the ring and the n-well at VDDIO, Magic's nwell.4
    # check took that side, over 70 um from the ring's own tap, as untapped
    core.port(well_tap(d, row.x - 0.81, -1.5, 9.5, "n", "VDDIO"))

    # XRHR in the substrate just past the ring, level with its switch's drain bus
    row.x = resistor(d, core, row.x + 3.0, 5.85, 15.5, 2, ("GHR", "GHI"), "VSS") + 2.0

    # XPI, XPH, XPA1, XPA2, XP2, XPU, XPUD, XPUM, XPR1, XPR2, XDP1 and the EQ latch's XPE1, XPEL, XPEF
    # and XPEB in an n-well at VDDIO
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
    row.fet("p", 2, 0.35, 1, ("EQP", "ON", "VDDIO", "VDDIO"), lvt=True)
    row.fet("p", 0.42, 4, 1, ("EQ", "VX", "EQP", "VDDIO"), lvt=True)
    row.fet("p", 2, 0.35, 1, ("EQ", "EQB", "EQP", "VDDIO"), lvt=True)
    row.fet("p", 0.42, 0.5, 1, ("EQB", "EQ", "VDDIO", "VDDIO"), lvt=True)
    nwell(d, start, -0.6, row.x - 0.1, 4.6)
    return top


def slide(core, lower, x, risers):
    """x moved right in 0.1 um steps until each riser, an (offset, net) pair from x, stays 0.55 um from those it
    would run beside: every riser already in the upper row, and each of the lower row's (the first lower links)
    that climbs as high."""
    while True:
        near = [(net, other, i) for offset, net in risers for i, (other, rx, _, _) in enumerate(core.links)
                if other not in LOCAL and abs(rx - x - offset) < 0.55]
        if all(i < lower and NETS.index(other) < NETS.index(net) for net, other, i in near):
            return x
        x += 0.1


def upper_row(d, core, y):
    lower = len(core.links)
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

    # R1 and R2 in an n-well at VDDIO with an n+ strip at each end. With a tap at one end only, Magic's nwell.4
    # check took the far end of a well this long as untapped.
    start = row.x
    core.port(well_tap(d, start + 0.5, row.y + 0.5, 22.0, "n", "VDDIO"))
    x = start + 3.0

    # R2 takes TSET at its left end: at the right end its riser found no gap among the lower row's
    for strips, ends in ((5, ("VDDIO", "DET")), (50, ("TSET", "VDDIO"))):
        risers = [(0.175, "VDDIO"), (1.175, ends[0]), (strips + 0.175, ends[1]), (strips + 1.175, "VDDIO")]
        x = slide(core, lower, x, risers)
        x = resistor(d, core, x, row.y + 2.5, 20, strips, ends, "VDDIO") + 1.5
    core.port(well_tap(d, x - 0.5, row.y + 0.5, 22.0, "n", "VDDIO"))
    nwell(d, start, row.y - 0.6, x + 1.0, row.y + 25.6)

    # XCUY, XCON, XCU, XCQX, XCGE and XCGB, then XCEQ, XCEB and XCGS above them
    y = row.y + 27.0
    first = ((7, "QU", "YU"), (7, "ON", "VX"), (7, "U", "VX"), (7, "Q", "VX"), (8, "GLE", "VX"), (5, "GLEB", "VSS"))
    second = ((8, "EQ", "VDDIO"), (5, "EQB", "VX"), (5, "GLS", "VSS"))
    for caps in (first, second):
        x, top = start + 0.5, y
        for size, top_net, bottom_net in caps:
            x = slide(core, lower, x, [(1.0, bottom_net), (size - 1.0, top_net)])
            x, height = mim_with_links(d, core, x, y, size, top_net, bottom_net)
            x += 2.0
            top = max(top, height)
        y = top + 1.5


def main(path):
    d = Drawing("trigger_core")
    core = Core(d, NETS, WIDE, LOCAL)
    top = lower_row(d, core)

    # upper row first, at the bus's height, so that the bus can end at the last riser of either row
    upper_row(d, core, top + 2.0 + core.height() + 1.0)
    core.bus(top + 2.0, -1.0, max(x for net, x, _, _ in core.links if net not in LOCAL) + 0.5)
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
