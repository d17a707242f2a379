"""Layout of the bolsterclamp macro: clamp stack, trigger core and test port, wired on met3 and met4, and its LEF."""

import math
import sys
from pathlib import Path

import gdstk

from shapes import LAYERS, Drawing, plot, snap

# between the leaves' guard rings
GAP = 3.0

# met4 wires: the clamp's gate and mid-node lanes, the test port's lanes and the rail risers
LANE = 1.5
LANE_PITCH = 2.3
PORT_LANE_PITCH = 2.5
RISER = 10.0
VSS_RISER = 4.0
SPACE = {"m3": 0.3, "m4": 0.4}
M4_LABEL = (71, 5)

PINS = {
    "VDDIO": ("INOUT", "POWER"),
    "VSS": ("INOUT", "GROUND"),
    "VCCD": ("INOUT", "POWER"),
    "TEST_KICK": ("INPUT", "SIGNAL"),
    "TRIG_SENSE": ("OUTPUT", "SIGNAL"),
}


class Box:
    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    def mid(self):
        return (self.x0 + self.x1) / 2, (self.y0 + self.y1) / 2

    def gap(self, other):
        return max(other.x0 - self.x1, self.x0 - other.x1, other.y0 - self.y1, self.y0 - other.y1)


class Leaf:
    """A leaf read from its GDS, and its labelled ports once placed, in the macro's coordinates."""

    def __init__(self, d, path):
        self.d = d
        self.cell = gdstk.read_gds(path).top_level()[0]
        d.library.add(self.cell)
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()

    def place(self, x, y, mirrored=False):
        """A mirrored leaf is flipped about the y axis, so that its left end lands on the right."""
        self.x, self.y, self.sign = snap(x), snap(y), -1 if mirrored else 1
        self.reference = gdstk.Reference(self.cell, (self.x, self.y), rotation=math.pi if mirrored else 0,
                                         x_reflection=mirrored)
        self.d.cell.add(self.reference)
        self.ports = {}
        for label in self.cell.labels:
            for polygon in self.cell.get_polygons(layer=label.layer, datatype=20, depth=0):
                if polygon.contain(label.origin):
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    self.ports[label.text] = self.moved(x0, y0, x1, y1)
        return self

    def moved(self, x0, y0, x1, y1):
        xs = sorted((self.x + self.sign * x0, self.x + self.sign * x1))
        return Box(xs[0], self.y + y0, xs[1], self.y + y1)

    def shapes(self, layer):
        return [Box(*p.bounding_box()[0], *p.bounding_box()[1])
                for p in self.reference.get_polygons(layer=LAYERS[layer][0], datatype=LAYERS[layer][1])]

    def top(self):
        return self.y + self.y1

    def right(self):
        return self.x + self.x1 if self.sign > 0 else self.x - self.x0


class Wiring:
    def __init__(self, d):
        self.d = d
        self.wires = []
        self.pads = []

    def wire(self, net, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        box = Box(x0, y0, x1, y1)
        self.d.box("m4", box.x0, box.y0, box.x1, box.y1)
        self.wires.append((net, box))
        return box

    def land(self, x0, x1, track):
        """Via3 from a met4 lane onto a met3 shape that it crosses."""
        self.d.cuts("via3", 0.2, 0.2, max(x0, track.x0) + 0.1, track.y0 + 0.1, min(x1, track.x1) - 0.1, track.y1 - 0.1)

    def land_m2(self, x0, x1, route):
        """A via2 and via3 row from a met2 route up to a met4 lane, with a met3 pad between them."""
        y = route.mid()[1]
        pad = Box(x0, y - 0.3, x1, y + 0.3)
        self.d.box("m3", pad.x0, pad.y0, pad.x1, pad.y1)
        self.pads.append(pad)
        for layer in ("via2", "via3"):
            self.d.cuts(layer, 0.2, 0.2, x0 + 0.15, y - 0.1, x1 - 0.15, y + 0.1)
        return pad

    def lane(self, net, x0, start, end, width=LANE, m2=False):
        """A straight met4 lane at x0 from a leaf port up or down to another port, landed at both ends."""
        x1 = x0 + width
        ys = [start.y0, start.y1, end.y0, end.y1]
        if m2:
            pad = self.land_m2(x0, x1, start)
            ys += [pad.y0, pad.y1]
        else:
            self.land(x0, x1, start)
        self.land(x0, x1, end)
        return self.wire(net, x0, min(ys), x1, max(ys))

    def label(self, text, x, y):
        self.d.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=M4_LABEL[0], texttype=M4_LABEL[1]))

    def check(self, leaves):
        """Pads and met4 wires closer than their spacing to a leaf's own met3 or met4, or to a wire of another net."""
        faults = []
        for layer, mine in (("m3", [(None, pad) for pad in self.pads]), ("m4", self.wires)):
            theirs = [shape for leaf in leaves for shape in leaf.shapes(layer)]
            for net, box in mine:
                faults += [f"{layer} {net} at {box.mid()} against a leaf's shape at {shape.mid()}"
                           for shape in theirs if box.gap(shape) < SPACE[layer]]
        for i, (net, box) in enumerate(self.wires):
            faults += [f"m4 {net} at {box.mid()} against {other} at {theirs.mid()}"
                       for other, theirs in self.wires[i + 1:] if other != net and box.gap(theirs) < SPACE["m4"]]
        return faults


def number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def rect(box):
    return f"RECT {number(box.x0)} {number(box.y0)} {number(box.x1)} {number(box.y1)} ;"


def write_lef(path, width, height, pins, obstructions):
    lines = ['VERSION 5.8 ;', 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', '',
             'MACRO bolsterclamp', '  CLASS BLOCK ;', '  FOREIGN bolsterclamp 0 0 ;', '  ORIGIN 0 0 ;',
             f'  SIZE {number(width)} BY {number(height)} ;', '  SYMMETRY X Y ;']
    for name, (direction, use) in PINS.items():
        lines += [f'  PIN {name}', f'    DIRECTION {direction} ;', f'    USE {use} ;', '    PORT', '      LAYER met4 ;']
        lines += [f'        {rect(box)}' for box in pins[name]]
        lines += ['    END', f'  END {name}']
    lines.append('  OBS')
    for layer, boxes in obstructions.items():
        lines.append(f'    LAYER {layer} ;')
        lines += [f'      {rect(box)}' for box in boxes]
    lines += ['  END', 'END bolsterclamp', '', 'END LIBRARY', '']
    Path(path).write_text("\n".join(lines))


def main(path):
    d = Drawing("bolsterclamp")
    folder = Path(path).parent
    clamp, core, port = (Leaf(d, folder / f"{name}.gds") for name in ("clamp_stack", "trigger_core", "test_port"))

    # clamp at the left with its rails by the macro's left and bottom edges, the test port beside it, and the
    # core above both, mirrored so that its MIM capacitors sit at the right, clear of the clamp's lanes
    clamp.place(-clamp.x0, -clamp.y0)
    port.place(clamp.right() + GAP - port.x0, -port.y0)
    core.place(core.x1, max(clamp.top(), port.top()) + GAP - core.y0, mirrored=True)
    width = snap(max(core.right(), port.right()))
    height = snap(core.top())
    w = Wiring(d)

    # VDDIO: a plate on the clamp's rail bus, out to the left edge, and a riser to the core's track
    bus = clamp.ports["VDDIO"]
    plate = w.wire("VDDIO", 0, bus.y0, bus.x1, clamp.top() + GAP)
    w.land(plate.x0, plate.x1, bus)
    riser = w.wire("VDDIO", 3.0, plate.y1, 3.0 + RISER, core.ports["VDDIO"].y1)
    w.land(riser.x0, riser.x1, core.ports["VDDIO"])
    vddio_pin = [plate]

    # gate lanes, side by side and equally long from the clamp's routes to the core's tracks, then VMID and VX
    lanes = bus.x1 + 0.6
    for i, (net, m2) in enumerate((("GLOW", True), ("GHI", True), ("VMID", False), ("VX", True))):
        w.lane(net, lanes + i * LANE_PITCH, clamp.ports[net], core.ports[net], m2=m2)

    # VSS: a plate on the clamp's bus, out to the bottom edge, and a strip along that edge to the test port's
    # riser. The strip stays below the clamp's VX landing.
    bus = clamp.ports["VSS"]
    plate = w.wire("VSS", 0, 0, bus.x1, bus.y1)
    w.land(plate.x0, plate.x1, bus)
    port_mim = max(box.x1 for box in port.shapes("m4"))
    riser_x = port_mim + 2.0
    strip = w.wire("VSS", bus.x1 - 1.0, 0, riser_x + VSS_RISER, clamp.ports["VX"].y0 - 1.0)
    riser = w.wire("VSS", riser_x, strip.y1, riser_x + VSS_RISER, core.ports["VSS"].y1)
    for track in (port.ports["VSS"], core.ports["VSS"]):
        w.land(riser.x0, riser.x1, track)
    vss_pin = [plate, strip]

    # the test port's lanes: its core-domain pins down to the bottom edge, its block nets up to the core
    x = riser.x1 + 1.0
    pins = {}
    for net in ("TEST_KICK", "VCCD", "TRIG_SENSE"):
        track = port.ports[net]
        w.land(x, x + LANE, track)
        pins[net] = [w.wire(net, x, 0, x + LANE, track.y1)]
        w.label(net, x + LANE / 2, 0.5)
        x += PORT_LANE_PITCH
    for net in ("DET", "VDDIO", "VX", "GLOW"):
        w.lane(net, x, port.ports[net], core.ports[net])
        x += PORT_LANE_PITCH

    w.label("VDDIO", 1.0, vddio_pin[0].mid()[1])
    w.label("VSS", 1.0, 1.0)
    pins |= {"VDDIO": vddio_pin, "VSS": vss_pin}

    faults = w.check((clamp, core, port))
    for fault in faults[:40]:
        print(fault, file=sys.stderr)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    d.library.write_gds(path)

    # LEF: pins on met4 where they meet the edge, everything below met4 obstructed, and the rest of met4 as drawn
    outline = Box(0, 0, width, height)
    pinned = {id(box) for boxes in pins.values() for box in boxes}
    fourth = [box for leaf in (clamp, core, port) for box in leaf.shapes("m4")]
    fourth += [box for _, box in w.wires if id(box) not in pinned]
    obstructions = {layer: [outline] for layer in ("li1", "met1", "met2", "met3")} | {"met4": fourth}
    write_lef(Path(path).with_suffix(".lef"), width, height, pins, obstructions)
    return 1 if faults else 0


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/bolsterclamp.gds"
    status = main(gds)
    if len(sys.argv) > 2:
        plot(gds, sys.argv[2], size=(8, 6))
    sys.exit(status)
