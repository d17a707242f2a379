"""Layout of the bolsterclamp test port: kick up-shifter, one-shot, injection switch and trigger-state return."""

import sys
from pathlib import Path

from shapes import (RISER, TRACK, TRACK_PITCH, Core, Drawing, Row, guard_ring, isolated_well, mim_with_links, nwell,
                    plot, resistor, well_tap)

# Each row has its own bus, so that no riser of one row meets a riser of the other. The nets of both
# rows close the lower bus and open the upper one, and a met2 strap at the left joins each pair.
# DET runs between KINJ, which only ever pulls it down, and the quiet VDDIO.
SHARED = ["VDDIO", "VX", "QK", "YK", "ZK", "ZKB", "ZKD"]
LOWER_NETS = ["GB", "NG", "KINJ", "DET"] + SHARED
# GLOW swings 1.8 V in a few ns as the clamp fires, so its track sits at the end beside VSS: next to
# SB it coupled 7 fF and lifted SB 60 mV above VCCD before the sense inverter pulled it down. VXLOW is
# held only by a 0.42/1 nfet, so it lies between the two quiet supplies: beside SB, SB's fall at a kick
# took it 0.21 V below VSS and XPV saw 2.16 V (kick, ff_hot).
UPPER_NETS = SHARED + ["TEST_KICK", "TRIG_SENSE", "SB", "VCCD", "VXLOW", "VSS", "GLOW"]
STRAP_PITCH = 0.8
WIDE = {"VSS", "VX", "VDDIO"}
PORTS = ["VDDIO", "VX", "VSS", "VCCD", "TEST_KICK", "DET", "GLOW", "TRIG_SENSE"]

# The kit's card adds a contact head of about 590 Ohm to every strip, so the strips are drawn 0.75%
# short of the schematic's 535 and 214 um in all. That wins back most of the extra heads and stays
# inside the 1% that LVS allows on a length.
STRIP = 53.1
XRZ_STRIPS = 10
XR3_STRIPS = 4


def lower_row(d, core):
    row = Row(d, core, 0, 0)

    # XNC alone in an isolated p-well at QK
    well = row.x
    row.x += 3.0
    row.fet("n", 5, 0.5, 2, ("YK", "VX", "QK", "QK"))
    row.x += 2.0
    isolated_well(d, core, well, -3.5, row.x, 10.0)

    # XPD1, XPM1, XPI1, XPG1, XPG2 and XPG3 in an n-well at VDDIO that joins both rings
    start = row.x
    row.skip(2.0)
    row.fet("p", 2, 0.5, 1, ("YK", "YK", "VDDIO", "VDDIO"))
    row.fet("p", 4, 0.5, 1, ("ZK", "YK", "VDDIO", "VDDIO"))
    row.fet("p", 1, 0.35, 1, ("ZKB", "ZK", "VDDIO", "VDDIO"), lvt=True)
    row.fet("p", 1, 0.35, 1, ("GB", "ZK", "VDDIO", "VDDIO"), lvt=True)
    row.fet("p", 1, 0.35, 1, ("GB", "ZKD", "VDDIO", "VDDIO"), lvt=True)
    row.fet("p", 2, 0.35, 1, ("KINJ", "GB", "VDDIO", "VDDIO"), lvt=True)
    row.skip(2.0)
    well = row.x
    nwell(d, start, -4.0, well, 10.5)

    # XNI1, XNG1, XNG2, XNG3 and XNJ in the isolated p-well at VX
    row.x += 3.0
    row.fet("n", 1, 0.15, 1, ("ZKB", "ZK", "VX", "VX"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("GB", "ZK", "NG", "VX"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("NG", "ZKD", "VX", "VX"), lvt=True)
    row.fet("n", 1, 0.15, 1, ("KINJ", "GB", "VX", "VX"), lvt=True)
    row.fet("n", 4, 0.15, 1, ("DET", "KINJ", "VX", "VX"))
    row.x += 2.0
    isolated_well(d, core, well, -3.5, row.x, 10.0)
    return row.x, 10.5


def upper_row(d, core, y):
    row = Row(d, core, 0, y + 1.5)

    # XCQY, top plate at QK
    right, _ = mim_with_links(d, core, 1.0, row.y + 0.5, 10, "QK", "YK")
    row.x = right + 1.0

    # XC3 in an n-well at ZKD, gate on the rail
    start = row.x
    row.fet("p", 8, 8, 1, ("ZKD", "VDDIO", "ZKD", "ZKD"))
    nwell(d, start + 0.4, row.y - 0.6, row.x - 0.1, row.y + 8.6)
    row.skip(2.0)

    # XR3 over an n-well at VDDIO with its own tap
    bottom = row.y + 2.5
    start = row.x
    tap = well_tap(d, start + 0.9, bottom - 2.0, STRIP + 4.0, "n", "VDDIO")
    core.port(tap)
    right = resistor(d, core, start + 2.3, bottom, STRIP, XR3_STRIPS, ("ZKB", "ZKD"), "VDDIO")
    nwell(d, start + 0.4, bottom - 2.9, right + 0.2, bottom + STRIP + 2.9)
    row.x = right + 2.0

    # XRZ in the substrate
    row.x = resistor(d, core, row.x, bottom, STRIP, XRZ_STRIPS, ("ZK", "VX"), "VSS") + 1.0

    # XNW, XNK, XNS1, XNS2, XNV and XNGK in the substrate
    row.fet("n", 0.42, 8, 1, ("TEST_KICK", "VX", "VSS", "VSS"))
    row.fet("n", 0.42, 2, 1, ("QK", "TEST_KICK", "VSS", "VSS"))
    row.fet("n", 0.5, 0.15, 1, ("SB", "GLOW", "VSS", "VSS"))
    row.fet("n", 2, 0.15, 1, ("TRIG_SENSE", "SB", "VSS", "VSS"))
    row.fet("n", 0.42, 1, 1, ("VXLOW", "VX", "VSS", "VSS"))
    row.fet("n", 2, 1, 1, ("GLOW", "VXLOW", "VSS", "VSS"))
    row.skip(1.0)

    # XPS1, XPS2, XPV and XCV in an n-well at VCCD
    start = row.x
    row.fet("p", 1, 0.15, 1, ("SB", "GLOW", "VCCD", "VCCD"))
    row.fet("p", 4, 0.15, 1, ("TRIG_SENSE", "SB", "VCCD", "VCCD"))
    row.fet("p", 0.42, 1, 1, ("VXLOW", "VX", "VCCD", "VCCD"))
    row.fet("p", 3, 3, 1, ("VCCD", "VXLOW", "VCCD", "VCCD"))
    nwell(d, start + 0.4, row.y - 0.6, row.x - 0.1, row.y + 4.6)
    row.skip(2.0)

    # XPK in an n-well at VX
    start = row.x
    row.fet("p", 1, 0.15, 1, ("QK", "TEST_KICK", "VX", "VX"))
    nwell(d, start + 0.4, row.y - 0.6, row.x - 0.1, row.y + 1.6)
    return row.x


def bus_height(nets):
    return sum(1.0 if net in WIDE else TRACK for net in nets) + len(nets) * (TRACK_PITCH - TRACK)


def main(path):
    d = Drawing("test_port")
    lower, upper = Core(d, LOWER_NETS, WIDE), Core(d, UPPER_NETS, WIDE)
    right, top = lower_row(d, lower)

    # the upper row is the wider, so the buses are laid once both rows are placed
    bus_bottom = top + 1.5
    upper_bottom = bus_bottom + bus_height(LOWER_NETS)
    right = max(right, upper_row(d, upper, upper_bottom + bus_height(UPPER_NETS)))
    left = -1.0 - STRAP_PITCH * len(SHARED)
    lower.bus(bus_bottom, left, right + 2.0)
    upper.bus(upper_bottom, left, right + 2.0)

    # straps between the two buses
    for i, net in enumerate(SHARED):
        x = -1.5 - STRAP_PITCH * i
        d.box("m2", x - RISER / 2, lower.tracks[net], x + RISER / 2, upper.tracks[net], net)
        d.via2(x, lower.tracks[net], net)
        d.via2(x, upper.tracks[net], net)
    lower.draw_links()
    upper.draw_links()

    (x0, y0), (x1, y1) = d.cell.bounding_box()
    guard_ring(d, upper, x0 - 3.0, y0 - 2.0, x1 + 2.0, y1 + 2.0, "VSS")
    for net in PORTS:
        core = lower if net in LOWER_NETS else upper
        d.label("m3", net, 0.0, core.tracks[net])
    faults = lower.check()
    for fault in faults[:40]:
        print(fault, file=sys.stderr)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(path)
    return 1 if faults else 0


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/test_port.gds"
    status = main(gds)
    if len(sys.argv) > 2:
        plot(gds, sys.argv[2], size=(7, 7))
    sys.exit(status)
