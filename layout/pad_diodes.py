"""Layout of the pad diode pair: the down diode to VSS and the up diode to VDDIO, side by side."""

import sys
from pathlib import Path

from shapes import TAP, Drawing, nwell, plot, ring, well_tap

# diode stripes and their gap to the tap stripes on either side
STRIPE = 0.25
LENGTH = 20.0
GAP = 0.27
# Tap stripes are wider than their contact row needs, to hold the rails' met1 and li away from PAD's:
# 1.2 um takes about 50 fF off PAD against 0.41 um.
TAP_STRIPE = 1.2
PITCH = STRIPE + 2 * GAP + TAP_STRIPE
DOWN_STRIPES = 29
UP_STRIPES = 10

# n-well edge beyond the up diode's n+ ring, and the substrate ring's gap to the n-well
WELL_EDGE = 0.25
WELL_GAP = 0.3

# via columns at the stripe ends, and the buses over them
STACK_PITCH = 0.45
STACKS = 6
VIA_PITCH = 0.32
VIAS = 9
BUS = 3.0


def diode_stripe(d, x0, y0, kind):
    """One diode stripe with its contact row and met1 along its whole length."""
    x1, y1 = x0 + STRIPE, y0 + LENGTH
    d.box("diff", x0, y0, x1, y1)
    d.box("diode", x0, y0, x1, y1)
    d.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    d.licons(x0 + 0.04, y0 + 0.06, x1 - 0.04, y1 - 0.06)
    d.box("li", x0 + 0.04, y0 - 0.02, x1 - 0.04, y1 + 0.02)
    d.mcons(x0 + 0.04, y0 + 0.06, x1 - 0.04, y1 - 0.06)
    d.box("m1", x0 + 0.01, y0, x1 - 0.01, y1)


def tap_stripe(d, x0, kind, net, bottom, top):
    """A tap stripe beside the diodes, its diffusion and met1 run on to the ring at each end."""
    port = well_tap(d, x0, 0, LENGTH, kind, net, TAP_STRIPE)
    for y0, y1 in ((bottom, 0), (LENGTH, top)):
        d.box("tap", x0, y0, x0 + TAP_STRIPE, y1)
        d.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0, x0 + TAP_STRIPE + 0.125, y1)
        d.box("m1", port.x0, y0 - 0.1, port.x1, y1 + 0.1)


def via_column(d, x, y0, count, pitch, stack, net):
    """Vias up a stripe's end from met1, to met2 only or on to met3."""
    y1 = y0 + (count - 1) * pitch
    d.box("m1", x - 0.16, y0 - 0.16, x + 0.16, y1 + 0.16)
    for k in range(count):
        d.via1(x, y0 + k * pitch, net)
        if stack:
            d.via2(x, y0 + k * pitch, net)
    if stack:
        d.box("m2", x - 0.185, y0 - 0.185, x + 0.185, y1 + 0.185, net)


def array(d, x0, count, kind, net, bottom, top):
    """Diode stripes between tap stripes, from the tap at x0 to the one after the last diode.

    The outer taps are the ring's sides, so only the stripes between are drawn here. Returns the
    centres of the diode stripes and of the tap stripes, and the left edge of the tap after the last diode.
    """
    tap_kind = "p" if kind == "n" else "n"
    diodes, taps = [], [x0 + TAP / 2]
    for i in range(count):
        x = x0 + TAP + GAP + i * PITCH
        diode_stripe(d, x, 0, kind)
        diodes.append(x + STRIPE / 2)
        tap = x + STRIPE + GAP
        if i < count - 1:
            tap_stripe(d, tap, tap_kind, net, bottom, top)
            taps.append(tap + TAP_STRIPE / 2)
    return diodes, taps, tap


def main(path):
    d = Drawing("pad_diodes")

    # up diode's n+ ring and n-well, and the substrate ring round both diodes
    ring_bottom, ring_top = -GAP - TAP, LENGTH + GAP + TAP
    outer_bottom = ring_bottom - WELL_EDGE - WELL_GAP
    outer_top = ring_top + WELL_EDGE + WELL_GAP

    # down diode: n+ stripes in the substrate between VSS taps, the last one shared with the up diode's ring
    down, down_taps, middle = array(d, 0, DOWN_STRIPES, "n", "VSS", outer_bottom, outer_top)
    tap_stripe(d, middle, "p", "VSS", outer_bottom, outer_top)
    down_taps.append(middle + TAP_STRIPE / 2)

    # up diode: p+ stripes in the n-well between VDDIO taps
    up_left = middle + TAP_STRIPE + WELL_GAP + WELL_EDGE
    up, up_taps, last = array(d, up_left, UP_STRIPES, "p", "VDDIO", ring_bottom + TAP, ring_top - TAP)
    up_right = last + TAP
    up_taps.append(last + TAP / 2)
    right = up_right + WELL_EDGE + WELL_GAP
    ring(d, 0, outer_bottom - TAP, right + TAP, outer_top + TAP, "p")
    ring(d, up_left, ring_bottom, up_right, ring_top, "n")
    nwell(d, up_left - WELL_EDGE, ring_bottom - WELL_EDGE, up_right + WELL_EDGE, ring_top + WELL_EDGE)

    # PAD on met3 over the diode stripes' top ends, the rails on met2 over the taps' bottom ends
    stack_bottom = LENGTH - 0.25 - (STACKS - 1) * STACK_PITCH
    for x in down + up:
        via_column(d, x, stack_bottom, STACKS, STACK_PITCH, True, "PAD")
    d.box("m3", down[0] - 0.2, LENGTH - BUS, up[-1] + 0.2, LENGTH, "PAD")
    for x in down_taps + up_taps:
        via_column(d, x, 0.25, VIAS, VIA_PITCH, False, None)
    d.box("m2", down_taps[0] - 0.16, 0, down_taps[-1] + 0.16, BUS, "VSS")
    d.box("m2", up_taps[0] - 0.16, 0, up_taps[-1] + 0.16, BUS, "VDDIO")

    d.label("m3", "PAD", (down[0] + up[-1]) / 2, LENGTH - BUS / 2)
    d.label("m2", "VSS", (down_taps[0] + down_taps[-1]) / 2, BUS / 2)
    d.label("m2", "VDDIO", (up_taps[0] + up_taps[-1]) / 2, BUS / 2)

    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(path)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pad_diodes.gds"
    main(gds)
    if len(sys.argv) > 2:
        plot(gds, sys.argv[2], size=(8, 2.8))
